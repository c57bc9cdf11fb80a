* Written by snmdl::cell pn_inv from tcl/snmdl/templates/pn_inv.cdl
* pn_inv4: PN MDL inverter, 4 drains, one device per drain
.SUBCKT pn_inv4 A VBP Y0 Y1 Y2 Y3 VDD VSS
MP0 A VBP VDD VDD sg13_lv_pmos w=0.5u l=0.13u
MN0 Y0 A VSS VSS sg13_lv_nmos w=1.0u l=0.13u
MN1 Y1 A VSS VSS sg13_lv_nmos w=1.0u l=0.13u
MN2 Y2 A VSS VSS sg13_lv_nmos w=1.0u l=0.13u
MN3 Y3 A VSS VSS sg13_lv_nmos w=1.0u l=0.13u
.ENDS
