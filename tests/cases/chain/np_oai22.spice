* stand-in for np_oai22 with the drawn devices unfolded: NMOS injectors
* on A to D, two stacked PMOS pairs tied at Y, written for tests/chain.test
.subckt np_oai22 A B C D VBN Y VDD VSS
X0 A VBN VSS VSS sg13_lv_nmos w=2.04u l=0.2u
X1 B VBN VSS VSS sg13_lv_nmos w=2.04u l=0.2u
X2 C VBN VSS VSS sg13_lv_nmos w=2.04u l=0.2u
X3 D VBN VSS VSS sg13_lv_nmos w=2.04u l=0.2u
X4 Y A ab VDD sg13_lv_pmos w=3u l=0.13u
X5 ab B VDD VDD sg13_lv_pmos w=3u l=0.13u
X6 Y C cd VDD sg13_lv_pmos w=3u l=0.13u
X7 cd D VDD VDD sg13_lv_pmos w=3u l=0.13u
Cw0 A VSS 3e-16
Cw1 Y VSS 4e-16
.ends np_oai22
