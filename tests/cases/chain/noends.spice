* mdl_cell without its .ends, written for tests/chain.test
.subckt mdl_cell A VBP Y0 VDD VSS
X0 Y0 A VSS VSS sg13_lv_nmos w=1u l=0.13u
