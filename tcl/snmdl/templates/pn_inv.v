// Written by snmdl::cell pn_inv from tcl/snmdl/templates/pn_inv.v
`timescale 1ns/10ps
`celldefine
module @NAME@ (@PORTS@);
    input A;
    input VBP;
@EACH     output @Y@;

@EACH     not (@Y@, A);
endmodule
`endcelldefine
