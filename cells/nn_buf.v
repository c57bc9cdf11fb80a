// Written by snmdl::cell nn_buf (tcl/snmdl/cell.tcl)
`timescale 1ns/1ps
`celldefine
module nn_buf (A, VBN, Y0, Y1);
    input A;
    input VBN;
    output Y0;
    output Y1;

    assign Y0 = ~A;
    assign Y1 = ~A;
    // delays from snmdl_tt.lib, written by make char
    specify
        (A => Y0) = (0.018, 0.045);
        (A => Y1) = (0.017, 0.045);
    endspecify
endmodule
`endcelldefine
