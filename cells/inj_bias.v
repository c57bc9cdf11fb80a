// Written by snmdl::cell inj_bias (tcl/snmdl/cell.tcl)
`timescale 1ns/1ps
`celldefine
module inj_bias (VBP, VBN);
    output VBP;
    output VBN;

    assign VBP = 1'b0;
    assign VBN = 1'b1;
endmodule
`endcelldefine
