* Written by snmdl::cell np_oai from tcl/snmdl/templates/np_oai.cdl
* @NAME@: NP MDL WIRE-OR of two PMOS stacks on Y, one NMOS injector an input,
* each stacked pair folded into fingers with a middle node of their own
.SUBCKT @NAME@ A B C D VBN Y VDD VSS
MNA A VBN VSS VSS sg13_lv_nmos w=@INJECTOR_W@ l=@INJECTOR_L@
MNB B VBN VSS VSS sg13_lv_nmos w=@INJECTOR_W@ l=@INJECTOR_L@
MNC C VBN VSS VSS sg13_lv_nmos w=@INJECTOR_W@ l=@INJECTOR_L@
MND D VBN VSS VSS sg13_lv_nmos w=@INJECTOR_W@ l=@INJECTOR_L@
@FOR fingers MA@K@ Y A n1@L@ VDD sg13_lv_pmos w=@W@ l=@DRIVER_L@
@FOR fingers MB@K@ n1@L@ B VDD VDD sg13_lv_pmos w=@W@ l=@DRIVER_L@
@FOR fingers MC@K@ Y C n2@L@ VDD sg13_lv_pmos w=@W@ l=@DRIVER_L@
@FOR fingers MD@K@ n2@L@ D VDD VDD sg13_lv_pmos w=@W@ l=@DRIVER_L@
.ENDS
