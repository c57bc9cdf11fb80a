* two rppd lines
.SUBCKT inj_bias VBP VBN VDD VSS
XR0 VBP VSS VDD rppd w=0.5u l=6.0u
XR1 VBP VSS VDD rppd w=0.5u l=6.0u
.ENDS
