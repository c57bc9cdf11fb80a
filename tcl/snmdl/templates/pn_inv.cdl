* Written by snmdl::cell pn_inv from tcl/snmdl/templates/pn_inv.cdl
* @NAME@: PN MDL inverter, one device for each open drain (@DRAINS@)
.SUBCKT @NAME@ A VBP @OUTPUTS@ VDD VSS
MP0 A VBP VDD VDD sg13_lv_pmos w=@INJECTOR_W@ l=@INJECTOR_L@
@EACH MN@K@ @Y@ A VSS VSS sg13_lv_nmos w=@DRIVER_W@ l=@DRIVER_L@
.ENDS
