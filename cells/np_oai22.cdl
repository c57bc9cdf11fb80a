* NP MDL WIRE-OR gate: two PMOS stacks tied on Y. Each stacked device is
* folded into three fingers of 0.9 um, and each finger pair has its own
* middle node (n1a to n1c, n2a to n2c). MNA to MND are the injectors of A
* to D, biased from VBN, each drawn as three fingers.
.SUBCKT np_oai22 A B C D VBN Y VDD VSS
*.PININFO A:I B:I C:I D:I VBN:I Y:O VDD:B VSS:B
MNA A VBN VSS VSS sg13_lv_nmos w=2.04u l=0.2u
MNB B VBN VSS VSS sg13_lv_nmos w=2.04u l=0.2u
MNC C VBN VSS VSS sg13_lv_nmos w=2.04u l=0.2u
MND D VBN VSS VSS sg13_lv_nmos w=2.04u l=0.2u
MA0 Y A n1a VDD sg13_lv_pmos w=0.9u l=0.13u
MB0 n1a B VDD VDD sg13_lv_pmos w=0.9u l=0.13u
MA1 Y A n1b VDD sg13_lv_pmos w=0.9u l=0.13u
MB1 n1b B VDD VDD sg13_lv_pmos w=0.9u l=0.13u
MA2 Y A n1c VDD sg13_lv_pmos w=0.9u l=0.13u
MB2 n1c B VDD VDD sg13_lv_pmos w=0.9u l=0.13u
MC0 Y C n2a VDD sg13_lv_pmos w=0.9u l=0.13u
MD0 n2a D VDD VDD sg13_lv_pmos w=0.9u l=0.13u
MC1 Y C n2b VDD sg13_lv_pmos w=0.9u l=0.13u
MD1 n2b D VDD VDD sg13_lv_pmos w=0.9u l=0.13u
MC2 Y C n2c VDD sg13_lv_pmos w=0.9u l=0.13u
MD2 n2c D VDD VDD sg13_lv_pmos w=0.9u l=0.13u
.ENDS
