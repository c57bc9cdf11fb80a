* an rppd line without l
.SUBCKT inj_bias VBP VBN VDD VSS
XR0 VBP VSS VDD rppd w=0.5u
.ENDS
