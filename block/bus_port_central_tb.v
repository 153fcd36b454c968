// -----------------------------------------------------------------------------
// bus_port_central_tb.v   Logic testbench of the central bus port
// -----------------------------------------------------------------------------

`timescale 1ns / 1ps

module bus_port_central_tb;
    localparam WIDTH  = 4;
    localparam SETTLE = 20;

    reg    [WIDTH-1:0] a;
    reg                oe_n;
    wire   [WIDTH-1:0] bus;
    supply1            vddh;
    supply1            vddl;
    supply0            vss;

    integer            passed;
    integer            failed;
    integer            value;

    bus_port_central dut (.a(a), .oe_n(oe_n), .bus(bus), .VDDH(vddh), .VDDL(vddl), .VSS(vss));

    // Bus against the applied vector
    task check;
        reg [WIDTH-1:0] expected;
        begin
            expected = oe_n ? {WIDTH{1'bz}} : ~a;
            if (bus !== expected) begin
                $display("mismatch a=%b oe_n=%b: expected bus=%b, seen %b", a, oe_n, expected, bus);
                failed = failed + 1;
            end else begin
                passed = passed + 1;
            end
        end
    endtask

    initial begin
        passed = 0;
        failed = 0;

        // Driven
        oe_n = 1'b0;
        for (value = 0; value < 2 ** WIDTH; value = value + 1) begin
            a = value;
            #SETTLE check;
        end

        // Released
        oe_n = 1'b1;
        for (value = 0; value < 2 ** WIDTH; value = value + 1) begin
            a = value;
            #SETTLE check;
        end

        // $finish_and_return is an Icarus task. It sets the exit status of
        // vvp and prints nothing, so the summary stays the last line.
        $display("%0d passed, %0d failed", passed, failed);
        $finish_and_return(failed > 0);
    end
endmodule
