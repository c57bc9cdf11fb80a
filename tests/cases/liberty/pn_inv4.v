// pn_inv4: PN MDL inverter with four drains; VBP is the injector bias
`timescale 1ns/1ps
`celldefine
module pn_inv4 (A, VBP, Y0, Y1, Y2, Y3);
    input A;
    input VBP;
    output Y0;
    output Y1;
    output Y2;
    output Y3;

    not (Y0, A);
    not (Y1, A);
    not (Y2, A);
    not (Y3, A);
endmodule
`endcelldefine
