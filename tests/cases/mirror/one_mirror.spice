* Test input for tests/mirror.test: an extracted bias cell with its mirror device
.subckt inj_bias VBP VBN VDD VSS
X0 VDD VBP VBP VDD sg13_lv_pmos w=2u l=0.25u
X4 VDD VBP VBN VDD sg13_lv_pmos ad=0.35p pd=2.7u as=0.45p ps=2.9u w=1u l=0.25u
X3 VBN VBN VSS VSS sg13_lv_nmos w=0.6u l=0.2u
.ends
