* Written by snmdl::cell nn_buf from tcl/snmdl/templates/nn_buf.cdl
* @NAME@: NN MDL buffer stage, one device for each open drain (@DRAINS@)
.SUBCKT @NAME@ A VBN @OUTPUTS@ VDD VSS
MI0 A VBN VSS VSS sg13_lv_nmos w=@INJECTOR_W@ l=@INJECTOR_L@
@EACH MN@K@ @Y@ A VSS VSS sg13_lv_nmos w=@DRIVER_W@ l=@DRIVER_L@
.ENDS
