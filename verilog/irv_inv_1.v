// -----------------------------------------------------------------------------
// irv_inv_1.v          Inverter, 1x drive, 3.3 V row
// -----------------------------------------------------------------------------

`timescale 1ns / 1ps
`celldefine
module irv_inv_1 (A, Y);
    input  A;
    output Y;

    not (Y, A);
endmodule
`endcelldefine
