* stand-in netlist for snmdl::char deck tests: the ports as extracted, no devices
.subckt inj_bias VBP VBN VDD VSS
R0 VBP VSS 1meg
.ends inj_bias
