* pn_inv1 stand-in with the extracted port order
.subckt pn_inv1 A VBP Y VDD VSS
X0 Y A VSS VSS sg13_lv_nmos w=0.65u l=0.13u
X1 A VBP VDD VDD sg13_lv_pmos w=1u l=0.25u
.ends pn_inv1
