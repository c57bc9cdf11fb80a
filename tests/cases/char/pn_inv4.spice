* stand-in netlist for snmdl::char deck tests: the ports as extracted, no devices
.subckt pn_inv4 A VBP Y0 Y1 Y2 Y3 VDD VSS
R0 A VSS 1meg
.ends pn_inv4
