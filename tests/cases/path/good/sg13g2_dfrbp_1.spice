* sg13g2_dfrbp_1 stand-in with the extracted port order; only its ports are read
.subckt sg13g2_dfrbp_1 Q Q_N CLK D RESET_B VDD VSS
X0 Q CLK VSS VSS sg13_lv_nmos w=0.42u l=0.13u
X1 Q_N D VSS VSS sg13_lv_nmos w=0.42u l=0.13u
X2 Q RESET_B VDD VDD sg13_lv_pmos w=0.42u l=0.13u
.ends sg13g2_dfrbp_1
