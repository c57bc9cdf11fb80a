* three cells for the netlist readers and decks, written for tests/chain.test
.subckt mdl_cell A VBP Y0 Y1
+ VDD VSS
X0 Y0 A VSS VSS sg13_lv_nmos w=1u l=0.13u
X1 Y1 A VSS VSS sg13_lv_nmos w=1u l=0.13u
X2 VDD VBP A VDD sg13_lv_pmos w=0.5u l=0.13u
Cw0 A VSS 4.0e-16
Cw1 A Y0 1.0e-16
Cw2 VDD
+ A 2.5e-17
Cw3 Y0 VSS 3.0e-16
.ends mdl_cell
.SUBCKT kit_cell Y A VDD VSS
X0 Y A VSS VSS sg13_lv_nmos w=0.74u l=0.13u
X1 Y A VDD VDD sg13_lv_pmos w=1.12u l=0.13u
C0 A VSS 1e-16
.ENDS
.subckt bias_cell VBP VBN VDD VSS
X0 VDD VBP VBP VDD sg13_lv_pmos w=1u l=0.13u
.ends
