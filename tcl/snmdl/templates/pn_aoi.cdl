* Written by snmdl::cell pn_aoi from tcl/snmdl/templates/pn_aoi.cdl
* @NAME@: PN MDL WIRE-AND of two NMOS stacks on Y, one injector an input,
* each stacked pair folded into fingers with a middle node of their own
.SUBCKT @NAME@ A B C D VBP Y VDD VSS
MPA A VBP VDD VDD sg13_lv_pmos w=@INJECTOR_W@ l=@INJECTOR_L@
MPB B VBP VDD VDD sg13_lv_pmos w=@INJECTOR_W@ l=@INJECTOR_L@
MPC C VBP VDD VDD sg13_lv_pmos w=@INJECTOR_W@ l=@INJECTOR_L@
MPD D VBP VDD VDD sg13_lv_pmos w=@INJECTOR_W@ l=@INJECTOR_L@
@FOR fingers MA@K@ Y A n1@L@ VSS sg13_lv_nmos w=@W@ l=@DRIVER_L@
@FOR fingers MB@K@ n1@L@ B VSS VSS sg13_lv_nmos w=@W@ l=@DRIVER_L@
@FOR fingers MC@K@ Y C n2@L@ VSS sg13_lv_nmos w=@W@ l=@DRIVER_L@
@FOR fingers MD@K@ n2@L@ D VSS VSS sg13_lv_nmos w=@W@ l=@DRIVER_L@
.ENDS
