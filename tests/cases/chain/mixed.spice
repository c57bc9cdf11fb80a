* stand-ins with the ports of the mixed and AOI chains' cells, written for
* tests/chain.test; each NAME.spice copy is read for subcircuit NAME
.subckt nn_buf A VBN Y0 Y1 VDD VSS
X0 A VBN VSS VSS sg13_lv_nmos w=0.3u l=0.13u
X1 Y0 A VSS VSS sg13_lv_nmos w=0.65u l=0.13u
X2 Y1 A VSS VSS sg13_lv_nmos w=0.65u l=0.13u
.ends nn_buf
.subckt sg13g2_inv_1 Y A VDD VSS
X0 Y A VSS VSS sg13_lv_nmos w=0.74u l=0.13u
X1 Y A VDD VDD sg13_lv_pmos w=1.12u l=0.13u
.ends sg13g2_inv_1
.subckt pn_inv4 A VBP Y0 Y1 Y2 Y3 VDD VSS
X0 A VBP VDD VDD sg13_lv_pmos w=1u l=0.25u
X1 Y0 A VSS VSS sg13_lv_nmos w=0.65u l=0.13u
X2 Y1 A VSS VSS sg13_lv_nmos w=0.65u l=0.13u
X3 Y2 A VSS VSS sg13_lv_nmos w=0.65u l=0.13u
X4 Y3 A VSS VSS sg13_lv_nmos w=0.65u l=0.13u
.ends pn_inv4
.subckt sg13g2_a22oi_1 Y A1 A2 B1 B2 VDD VSS
X0 Y A1 n1 VSS sg13_lv_nmos w=0.74u l=0.13u
X1 n1 A2 VSS VSS sg13_lv_nmos w=0.74u l=0.13u
X2 Y B1 n2 VSS sg13_lv_nmos w=0.74u l=0.13u
X3 n2 B2 VSS VSS sg13_lv_nmos w=0.74u l=0.13u
X4 n3 A1 VDD VDD sg13_lv_pmos w=1.12u l=0.13u
X5 n3 A2 VDD VDD sg13_lv_pmos w=1.12u l=0.13u
X6 Y B1 n3 VDD sg13_lv_pmos w=1.12u l=0.13u
X7 Y B2 n3 VDD sg13_lv_pmos w=1.12u l=0.13u
.ends sg13g2_a22oi_1
.subckt inj_bias VBP VBN VDD VSS
X0 VDD VBP VBP VDD sg13_lv_pmos w=1u l=0.25u
X1 VBN VBN VSS VSS sg13_lv_nmos w=0.3u l=0.13u
.ends inj_bias
.subckt pn_inv1 A VBP Y VDD VSS
X0 A VBP VDD VDD sg13_lv_pmos w=1u l=0.25u
X1 Y A VSS VSS sg13_lv_nmos w=0.65u l=0.13u
.ends pn_inv1
.subckt y_less A VBP VDD VSS
X0 A VBP VDD VDD sg13_lv_pmos w=1u l=0.25u
.ends y_less
.subckt a_less Y B VBP VDD VSS
X0 Y B VSS VSS sg13_lv_nmos w=0.65u l=0.13u
.ends a_less
