// -----------------------------------------------------------------------------
// irv_tap.v            Well and substrate ties, no logic
// -----------------------------------------------------------------------------

`timescale 1ns / 1ps
`celldefine
module irv_tap ();
endmodule
`endcelldefine
