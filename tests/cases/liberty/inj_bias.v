// inj_bias: bias outputs as logic sees them, VBP low and VBN high
`timescale 1ns/10ps
`celldefine
module inj_bias (VBP, VBN);
    output VBP;
    output VBN;

    assign VBP = 1'b0;
    assign VBN = 1'b1;
endmodule
`endcelldefine
