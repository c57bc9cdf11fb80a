* inj_bias stand-in with the extracted port order
.subckt inj_bias VBP VBN VDD VSS
R0 VDD VBP 10k
R1 VBP VSS 2k
R2 VDD VBN 2k
R3 VBN VSS 10k
.ends inj_bias
