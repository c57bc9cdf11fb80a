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
endmodule
`endcelldefine
