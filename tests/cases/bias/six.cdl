* inj_bias with a 0.5 by 6 um reference, for the hand-drawn bodies
.SUBCKT inj_bias VBP VBN VDD VSS
XR0 VBP VSS VDD rppd w=0.5u l=6.0u
.ENDS
