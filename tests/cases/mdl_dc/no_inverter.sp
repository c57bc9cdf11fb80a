* Stand-in cells for tests/mdl_dc.test: the bias alone, no inverter
.subckt inj_bias VBP VBN VDD VSS
vbp VDD VBP 0.9
vbn VBN VSS 0.85
.ends inj_bias
