* Test input for tests/mirror.test: an extracted bias cell with two PMOS between VBN and VBP
.subckt inj_bias VBP VBN VDD VSS
X0 VDD VBP VBP VDD sg13_lv_pmos w=2u l=0.25u
X1 VBN VBP VDD VDD sg13_lv_pmos w=0.5u l=0.25u
X2 VBN VBP VDD VDD sg13_lv_pmos w=0.5u l=0.25u
X3 VBN VBN VSS VSS sg13_lv_nmos w=0.6u l=0.2u
.ends
