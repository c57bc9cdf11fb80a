* stand-in for pn_aoi22 until its extracted netlist exists: PMOS injectors
* on A to D, two stacked NMOS pairs tied at Y, written for tests/chain.test
.subckt pn_aoi22 A B C D VBP Y VDD VSS
X0 A VBP VDD VDD sg13_lv_pmos w=1u l=0.25u
X1 B VBP VDD VDD sg13_lv_pmos w=1u l=0.25u
X2 C VBP VDD VDD sg13_lv_pmos w=1u l=0.25u
X3 D VBP VDD VDD sg13_lv_pmos w=1u l=0.25u
X4 Y A ab VSS sg13_lv_nmos w=1.3u l=0.13u
X5 ab B VSS VSS sg13_lv_nmos w=1.3u l=0.13u
X6 Y C cd VSS sg13_lv_nmos w=1.3u l=0.13u
X7 cd D VSS VSS sg13_lv_nmos w=1.3u l=0.13u
Cw0 A VSS 3e-16
Cw1 Y VSS 4e-16
.ends pn_aoi22
