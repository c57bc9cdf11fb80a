* pn_inv4 stand-in with a folded injector and two drains
.subckt pn_inv4 A VBP Y0 Y1 VDD VSS
X0 VDD VBP A VDD sg13_lv_pmos w=1u l=0.25u
X1 A VBP VDD VDD sg13_lv_pmos w=1u l=0.25u
X2 Y0 A VSS VSS sg13_lv_nmos w=0.6u l=0.13u
X3 Y1 A VSS VSS sg13_lv_nmos w=0.6u l=0.13u
.ends pn_inv4
.subckt other A VBP VDD
X0 A VBP VDD VDD sg13_lv_pmos w=5u l=0.25u
.ends other
