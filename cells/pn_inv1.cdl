* PN MDL inverter with one drain, the unit receiver of NMOS open drains.
* MP0 is the injector of input A, biased from VBP.
.SUBCKT pn_inv1 A VBP Y VDD VSS
*.PININFO A:I VBP:I Y:O VDD:B VSS:B
MP0 A VBP VDD VDD sg13_lv_pmos w=1.0u l=0.25u
MN0 Y A VSS VSS sg13_lv_nmos w=0.65u l=0.13u
.ENDS
