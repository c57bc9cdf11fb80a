* PN MDL WIRE-AND gate: two NMOS stacks tied on Y. Each stacked device is
* folded into two fingers of 0.6 um, and each finger pair has its own
* middle node (n1a, n1b, n2a, n2b). MPA to MPD are the injectors of A to
* D, biased from VBP.
.SUBCKT pn_aoi22 A B C D VBP Y VDD VSS
*.PININFO A:I B:I C:I D:I VBP:I Y:O VDD:B VSS:B
MPA A VBP VDD VDD sg13_lv_pmos w=1.0u l=0.25u
MPB B VBP VDD VDD sg13_lv_pmos w=1.0u l=0.25u
MPC C VBP VDD VDD sg13_lv_pmos w=1.0u l=0.25u
MPD D VBP VDD VDD sg13_lv_pmos w=1.0u l=0.25u
MA0 Y A n1a VSS sg13_lv_nmos w=0.6u l=0.13u
MB0 n1a B VSS VSS sg13_lv_nmos w=0.6u l=0.13u
MA1 Y A n1b VSS sg13_lv_nmos w=0.6u l=0.13u
MB1 n1b B VSS VSS sg13_lv_nmos w=0.6u l=0.13u
MC0 Y C n2a VSS sg13_lv_nmos w=0.6u l=0.13u
MD0 n2a D VSS VSS sg13_lv_nmos w=0.6u l=0.13u
MC1 Y C n2b VSS sg13_lv_nmos w=0.6u l=0.13u
MD1 n2b D VSS VSS sg13_lv_nmos w=0.6u l=0.13u
.ENDS
