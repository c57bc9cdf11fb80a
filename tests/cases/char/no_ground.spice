* stand-in netlist for snmdl::recheck deck tests: a bias cell without its ground port
.subckt inj_bias VBP VBN VDD
R0 VBP VDD 1meg
.ends inj_bias
