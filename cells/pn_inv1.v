// Written by snmdl::cell pn_inv (tcl/snmdl/cell.tcl)
`timescale 1ns/1ps
`celldefine
module pn_inv1 (A, VBP, Y);
    input A;
    input VBP;
    output Y;

    assign Y = ~A;
    // delays from snmdl_tt.lib, written by make char
    specify
        (A => Y) = (0.013, 0.050);
    endspecify
endmodule
`endcelldefine
