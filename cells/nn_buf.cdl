* NN MDL buffer stage with two drains, the interface from NP to PN stages.
* MI0 is the NMOS injector of input A, biased from VBN, of the length of MND
* in inj_bias and drawn as three fingers. One straight gate crosses two split
* drains, so the driver is two parallel devices with a shared gate and source.
.SUBCKT nn_buf A VBN Y0 Y1 VDD VSS
*.PININFO A:I VBN:I Y0:O Y1:O VDD:B VSS:B
MI0 A VBN VSS VSS sg13_lv_nmos w=2.04u l=0.2u
MN0 Y0 A VSS VSS sg13_lv_nmos w=0.8u l=0.13u
MN1 Y1 A VSS VSS sg13_lv_nmos w=0.8u l=0.13u
.ENDS
