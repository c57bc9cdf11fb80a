// Written by snmdl::cell pn_inv (tcl/snmdl/cell.tcl)
`timescale 1ns/1ps
`celldefine
module pn_inv4 (A, VBP, Y0, Y1, Y2, Y3);
    input A;
    input VBP;
    output Y0;
    output Y1;
    output Y2;
    output Y3;

    assign Y0 = ~A;
    assign Y1 = ~A;
    assign Y2 = ~A;
    assign Y3 = ~A;
    // delays from snmdl_tt.lib, written by make char
    specify
        (A => Y0) = (0.013, 0.051);
        (A => Y1) = (0.010, 0.049);
        (A => Y2) = (0.010, 0.049);
        (A => Y3) = (0.011, 0.050);
    endspecify
endmodule
`endcelldefine
