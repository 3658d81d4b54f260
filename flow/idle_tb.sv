// ============================================================================
// idle_tb.sv  Routed rom_bist held idle, for its activity file
// ============================================================================

`timescale 1ns / 1ps

module rom_bist_idle_tb;

    localparam real HALF_PERIOD = 2.5;
    localparam int  RESET_TIME  = 11;
    localparam int  SETTLE_TIME = 49;
    localparam int  DUMP_TIME   = 1000;

    logic        CLK   = 1'b0;
    logic        RST_N = 1'b0;
    logic        ST    = 1'b0;
    logic [3:0]  Q     = 4'b0;
    logic [15:0] SIG;
    logic        DONE;
    logic [5:0]  BA;
    logic        BSEL;

    rom_bist dut (
        .CLK   (CLK),
        .RST_N (RST_N),
        .ST    (ST),
        .Q     (Q),
        .SIG   (SIG),
        .DONE  (DONE),
        .BA    (BA),
        .BSEL  (BSEL)
    );

    always #HALF_PERIOD CLK = ~CLK;

    // ------------------------------------------------------------------------
    // Reset, then 200 clock periods with ST low
    // ------------------------------------------------------------------------
    // The dump starts after reset, so the activity is that of the idle block
    // alone.
    initial begin
        #RESET_TIME  RST_N = 1'b1;
        #SETTLE_TIME;
        $dumpfile("idle.vcd");
        $dumpvars(0, dut);
        #DUMP_TIME;

        if (SIG !== 16'hFFFF || DONE !== 1'b0 || BA !== 6'd0 || BSEL !== 1'b0)
            $fatal(1, "idle outputs SIG=%h DONE=%b BA=%b BSEL=%b", SIG, DONE, BA, BSEL);
        $display("idle_ok");
        $finish;
    end

endmodule
