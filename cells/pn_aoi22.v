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
        (A => Y) = (0.072, 0.063);
        (B => Y) = (0.084, 0.062);
        (C => Y) = (0.070, 0.062);
        (D => Y) = (0.085, 0.062);
    endspecify
endmodule
`endcelldefine
