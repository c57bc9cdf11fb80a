* pn_inv4 stand-in with the extracted port order
.subckt pn_inv4 A VBP Y0 Y1 Y2 Y3 VDD VSS
X0 Y0 A VSS VSS sg13_lv_nmos w=0.65u l=0.13u
X1 Y1 A VSS VSS sg13_lv_nmos w=0.65u l=0.13u
X2 Y2 A VSS VSS sg13_lv_nmos w=0.65u l=0.13u
X3 Y3 A VSS VSS sg13_lv_nmos w=0.65u l=0.13u
X4 A VBP VDD VDD sg13_lv_pmos w=1u l=0.25u
.ends pn_inv4
