* pn_inv4 stand-in with one driver, one injector and wiring on A and off it
.subckt pn_inv4 A VBP Y0 VDD VSS
X0 Y0 A VSS VSS sg13_lv_nmos ad=0.221p pd=1.98u as=0.611p ps=4u w=0.65u l=0.13u pre_layout=0
X1 A VBP VDD VDD sg13_lv_pmos ad=0.34p pd=2.68u as=0.34p ps=2.68u w=1u l=0.25u pre_layout=0
Cw0 A VSS 1e-16
Cw1 Y0 A 2e-16
Cw2 VDD VSS 5e-16
.ends pn_inv4
