* rppd sizes in metres
.SUBCKT inj_bias VBP VBN VDD VSS
XR0 VBP VSS VDD rppd w=0.5e-6 l=6e-6
.ENDS
