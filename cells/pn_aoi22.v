// Written by snmdl::cell pn_aoi (tcl/snmdl/cell.tcl)
`timescale 1ns/1ps
`celldefine
module pn_aoi22 (A, B, C, D, VBP, Y);
    input A;
    input B;
    input C;
    input D;
    input VBP;
    output Y;

    assign Y = ~(A & B | C & D);
    // delays from snmdl_tt.lib, written by make char
    specify
        (A => Y) = (0.054, 0.053);
        (B => Y) = (0.067, 0.053);
        (C => Y) = (0.052, 0.053);
        (D => Y) = (0.068, 0.053);
    endspecify
endmodule
`endcelldefine
