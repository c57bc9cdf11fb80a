// Written by snmdl::cell np_oai (tcl/snmdl/cell.tcl)
`timescale 1ns/1ps
`celldefine
module np_oai22 (A, B, C, D, VBN, Y);
    input A;
    input B;
    input C;
    input D;
    input VBN;
    output Y;

    assign Y = ~((A | B) & (C | D));
    // delays from snmdl_tt.lib, written by make char
    specify
        (A => Y) = (0.063, 0.139);
        (B => Y) = (0.061, 0.156);
        (C => Y) = (0.062, 0.137);
        (D => Y) = (0.061, 0.160);
    endspecify
endmodule
`endcelldefine
