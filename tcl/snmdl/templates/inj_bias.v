// Written by snmdl::cell inj_bias from tcl/snmdl/templates/inj_bias.v
`timescale 1ns/10ps
`celldefine
module @NAME@ (VBP, VBN);
    output VBP;
    output VBN;

    // bias levels as logic sees them: VBP near ground, VBN above VDD/2
    assign VBP = 1'b0;
    assign VBN = 1'b1;
endmodule
`endcelldefine
