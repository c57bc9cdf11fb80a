* Test input for tests/mirror.test: a bias cell in the form of cells/inj_bias.cdl
.SUBCKT inj_bias VBP VBN VDD VSS
XR0 VBP VSS VDD rppd w=0.5u l=3.75u
MPD VBP VBP VDD VDD sg13_lv_pmos w=2.0u l=0.25u
MPM VBN VBP VDD VDD sg13_lv_pmos w=1.0u l=0.25u
MND VBN VBN VSS VSS sg13_lv_nmos w=2.4u l=0.2u
.ENDS
