// -----------------------------------------------------------------------------
// unknown_cell.v       Central bus port naming a cell no set holds
// -----------------------------------------------------------------------------

module bus_port_central (a, oe_n, bus, VDDH, VDDL, VSS);
    input  [3:0] a;
    input        oe_n;
    inout  [3:0] bus;
    inout        VDDH;
    inout        VDDL;
    inout        VSS;

    wire   [3:0] a_high;
    wire   [3:0] a_bar;
    wire         oe_n_high;

    // enable, converted once for the four drivers
    irv_lsup_1  lsup_oe (.A(oe_n), .X(oe_n_high));

    // data bits
    irv_lsup_1  lsup_a0 (.A(a[0]), .X(a_high[0]));
    irv_lsup_1  lsup_a1 (.A(a[1]), .X(a_high[1]));
    irv_lsup_1  lsup_a2 (.A(a[2]), .X(a_high[2]));
    irv_lsup_1  lsup_a3 (.A(a[3]), .X(a_high[3]));

    irv_inv_1   inv_a0  (.A(a_high[0]), .Y(a_bar[0]));
    irv_inv_1   inv_a1  (.A(a_high[1]), .Y(a_bar[1]));
    irv_nand9   inv_a2  (.A(a_high[2]), .Y(a_bar[2]));
    irv_inv_1   inv_a3  (.A(a_high[3]), .Y(a_bar[3]));

    irv_ebufn_2 drv0    (.A(a_bar[0]), .TE_B(oe_n_high), .Z(bus[0]));
    irv_ebufn_2 drv1    (.A(a_bar[1]), .TE_B(oe_n_high), .Z(bus[1]));
    irv_ebufn_2 drv2    (.A(a_bar[2]), .TE_B(oe_n_high), .Z(bus[2]));
    irv_ebufn_2 drv3    (.A(a_bar[3]), .TE_B(oe_n_high), .Z(bus[3]));
endmodule
