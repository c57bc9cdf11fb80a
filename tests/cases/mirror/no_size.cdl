* Test input for tests/mirror.test: MND without its length
.SUBCKT inj_bias VBP VBN VDD VSS
MPM VBN VBP VDD VDD sg13_lv_pmos w=1.0u l=0.25u
MND VBN VBN VSS VSS sg13_lv_nmos w=2.4u
.ENDS
