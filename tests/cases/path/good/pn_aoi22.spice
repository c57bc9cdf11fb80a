* pn_aoi22 stand-in with the extracted port order
.subckt pn_aoi22 A B C D VBP Y VDD VSS
X0 Y A ab VSS sg13_lv_nmos w=1.3u l=0.13u
X1 ab B VSS VSS sg13_lv_nmos w=1.3u l=0.13u
X2 Y C cd VSS sg13_lv_nmos w=1.3u l=0.13u
X3 cd D VSS VSS sg13_lv_nmos w=1.3u l=0.13u
X4 A VBP VDD VDD sg13_lv_pmos w=1u l=0.25u
X5 B VBP VDD VDD sg13_lv_pmos w=1u l=0.25u
X6 C VBP VDD VDD sg13_lv_pmos w=1u l=0.25u
X7 D VBP VDD VDD sg13_lv_pmos w=1u l=0.25u
.ends pn_aoi22
