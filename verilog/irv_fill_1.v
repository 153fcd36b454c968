// -----------------------------------------------------------------------------
// irv_fill_1.v         Filler, one site, no logic
// -----------------------------------------------------------------------------

`timescale 1ns / 1ps
`celldefine
module irv_fill_1 ();
endmodule
`endcelldefine
