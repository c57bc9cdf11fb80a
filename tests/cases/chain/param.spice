* mdl_cell with a parameter on its .subckt line, written for tests/chain.test
.subckt mdl_cell A VBP Y0 VDD VSS w=1u
X0 Y0 A VSS VSS sg13_lv_nmos w={w} l=0.13u
.ends
