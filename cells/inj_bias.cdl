* inj_bias: injector bias for one row region of MDL cells
* XR0 sets the reference through the diode MPD (twice a unit injector, at
* the injector's length) into VBP. MPM, a unit injector, mirrors it into the
* NMOS diode MND for VBN, four fingers as narrow as those of the nn_buf
* injector. MPC and MNC are the MOS capacitors on VBP (to VDD)
* and VBN (to VSS). The rppd body lies in the NWell, so its third terminal
* is VDD.
.SUBCKT inj_bias VBP VBN VDD VSS
*.PININFO VBP:O VBN:O VDD:B VSS:B
XR0 VBP VSS VDD rppd w=0.5u l=3.75u
MPD VBP VBP VDD VDD sg13_lv_pmos w=2.0u l=0.25u
MPM VBN VBP VDD VDD sg13_lv_pmos w=1.0u l=0.25u
MND VBN VBN VSS VSS sg13_lv_nmos w=2.4u l=0.2u
MPC VDD VBP VDD VDD sg13_lv_pmos w=2.0u l=0.55u
MNC VSS VBN VSS VSS sg13_lv_nmos w=5.45u l=0.32u
.ENDS
