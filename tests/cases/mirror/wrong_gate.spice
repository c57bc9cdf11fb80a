* Test input for tests/mirror.test: the PMOS between VDD and VBN has its gate on VBN
.subckt inj_bias VBP VBN VDD VSS
X0 VDD VBP VBP VDD sg13_lv_pmos w=2u l=0.25u
X4 VBN VBN VDD VDD sg13_lv_pmos w=1u l=0.25u
X3 VBN VBN VSS VSS sg13_lv_nmos w=0.6u l=0.2u
.ends
