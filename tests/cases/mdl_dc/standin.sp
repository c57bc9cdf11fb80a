* Stand-in cells for tests/mdl_dc.test. Injectors are 10k resistors to
* their rail and drivers are switches, so every level is a resistor
* divider. The .param values come from the test.

.subckt inj_bias VBP VBN VDD VSS
vbp VDD VBP 0.9
vbn VBN VSS 0.85
.ends inj_bias

* N-type unit load and V_M stage: drains close onto {n_floor} above {n_threshold}
.subckt pn_inv1 A VBP Y VDD VSS
rinj VDD A 10k
vfloor floor VSS {n_floor}
s0 Y floor A VSS nload
.ends pn_inv1
.model nload sw vt={n_threshold} vh=0 ron=1 roff=1g

* P-type unit load and V_M stage: injector to VSS, drains close onto
* {p_floor} above {p_threshold}
.subckt nn_buf A VBN Y0 Y1 VDD VSS
rinj A VSS 10k
vfloor floor VSS {p_floor}
s0 Y0 floor A VSS pload
s1 Y1 floor A VSS pload
.ends nn_buf
.model pload sw vt={p_threshold} vh=0 ron=1 roff=1g

* N-type rows: A above 0.6 V pulls each output down through its own resistor
.subckt na A VBP Y0 Y1 VDD VSS
s0 Y0 d0 A VSS on
s1 Y1 d1 A VSS on
r0 d0 VSS {na_r0}
r1 d1 VSS {na_r1}
.ends na

.subckt nb A VBP Y0 Y1 VDD VSS
s0 Y0 d0 A VSS on
s1 Y1 d1 A VSS on
r0 d0 VSS {nb_r0}
r1 d1 VSS {nb_r1}
.ends nb

* P-type rows: A more than 0.6 V under VDD pulls each output up
.subckt pa A VBN Y0 Y1 VDD VSS
s0 VDD d0 VDD A on
s1 VDD d1 VDD A on
r0 d0 Y0 {pa_r0}
r1 d1 Y1 {pa_r1}
.ends pa

.subckt pb A VBN Y0 Y1 VDD VSS
s0 VDD d0 VDD A on
s1 VDD d1 VDD A on
r0 d0 Y0 {pb_r0}
r1 d1 Y1 {pb_r1}
.ends pb

.model on sw vt=0.6 vh=0 ron=1m roff=1g
