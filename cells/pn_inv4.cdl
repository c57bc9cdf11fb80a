* PN MDL inverter with four drains. One straight gate crosses four split
* drains, so the driver is four parallel devices with a shared gate and
* source. MP0 is the injector of input A, biased from VBP; the layout folds
* it into vertical fingers where it is wider than 1.20 um.
.SUBCKT pn_inv4 A VBP Y0 Y1 Y2 Y3 VDD VSS
*.PININFO A:I VBP:I Y0:O Y1:O Y2:O Y3:O VDD:B VSS:B
MP0 A VBP VDD VDD sg13_lv_pmos w=1.0u l=0.25u
MN0 Y0 A VSS VSS sg13_lv_nmos w=0.65u l=0.13u
MN1 Y1 A VSS VSS sg13_lv_nmos w=0.65u l=0.13u
MN2 Y2 A VSS VSS sg13_lv_nmos w=0.65u l=0.13u
MN3 Y3 A VSS VSS sg13_lv_nmos w=0.65u l=0.13u
.ENDS
