* Stand-in cells for tests/mdl_dc.test: a pn_inv4 with three drains
.subckt pn_inv1 A VBP Y VDD VSS
iinj VDD A 50u
rl0 Y VSS 1k
.ends pn_inv1

.subckt pn_inv4 A VBP Y0 Y1 Y2 VDD VSS
iinj VDD A 50u
rl0 Y0 VSS 1k
rl1 Y1 VSS 1k
rl2 Y2 VSS 1k
.ends pn_inv4

.subckt inj_bias VBP VBN VDD VSS
vbp VDD VBP 0.9
vbn VBN VSS 0.85
.ends inj_bias
