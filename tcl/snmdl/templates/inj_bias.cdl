* Written by snmdl::cell inj_bias from tcl/snmdl/templates/inj_bias.cdl
* @NAME@: injector bias, rppd reference into a PMOS diode, NMOS mirror
.SUBCKT @NAME@ VBP VBN VDD VSS
XR0 VBP VSS VDD rppd w=@RESISTOR_W@ l=@RESISTOR_L@
MPD VBP VBP VDD VDD sg13_lv_pmos w=@DIODE_W@ l=@INJECTOR_L@
MPM VBN VBP VDD VDD sg13_lv_pmos w=@MIRROR_W@ l=@INJECTOR_L@
MND VBN VBN VSS VSS sg13_lv_nmos w=@DIODE_N_W@ l=@DIODE_N_L@
MPC VDD VBP VDD VDD sg13_lv_pmos w=2.0u l=0.55u
MNC VSS VBN VSS VSS sg13_lv_nmos w=@CAP_W@ l=0.32u
.ENDS
