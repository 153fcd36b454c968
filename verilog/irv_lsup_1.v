// -----------------------------------------------------------------------------
// irv_lsup_1.v         Level up-converter, VDDL to VDDH, 1x drive
// -----------------------------------------------------------------------------

`timescale 1ns / 1ps
`celldefine
module irv_lsup_1 (A, X);
    input  A;
    output X;

    buf (X, A);
endmodule
`endcelldefine
