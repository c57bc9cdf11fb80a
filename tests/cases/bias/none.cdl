* no rppd line
.SUBCKT inj_bias VBP VBN VDD VSS
MPD VBP VBP VDD VDD sg13_lv_pmos w=1.0u l=0.13u
.ENDS
