// ============================================================================
// bist_reset_tb.sv  Unknown self-test outputs after reset
// ============================================================================

`timescale 1ns / 1ps

module bist_reset_tb;

    localparam real PERIOD       = 5.0;
    localparam real CLOCK_HIGH   = 2.0;
    localparam real CLOCK_PHASE  = 1.0;
    localparam real EARLY_SAMPLE = 0.5;    // after the NBA updates
    localparam real LATE_SAMPLE  = 4.5;    // Q settled, before the next edge
    localparam real WATCHDOG_NS  = 10000.0;

    localparam int RESET_CYCLES  = 5;
    localparam int IDLE_CYCLES   = 40;
    localparam int RUN_LIMIT     = 80;
    localparam int AFTER_CYCLES  = 40;

    logic        CLK, RST_N, ST;
    logic [5:0]  A;
    logic        CE, TM;
    logic [5:0]  BA;
    logic        BSEL;
    logic [3:0]  Q;
    logic [15:0] SIG;
    logic        DONE;
    logic        VDD, VSS;

    int unknown_bits;
    int samples;
    int failures;

    // ------------------------------------------------------------------------
    // Slice model and self-test controller
    // ------------------------------------------------------------------------
    // A, CE and TM stay unknown, so the model drives Q unknown at every edge
    // that BSEL does not select its own read.
    rom_slice_model slice (
        .CLK  (CLK),
        .A    (A),
        .CE   (CE),
        .TM   (TM),
        .BA   (BA),
        .BSEL (BSEL),
        .Q    (Q),
        .VDD  (VDD),
        .VSS  (VSS)
    );

    rom_bist bist (
        .CLK   (CLK),
        .RST_N (RST_N),
        .ST    (ST),
        .Q     (Q),
        .SIG   (SIG),
        .DONE  (DONE),
        .BA    (BA),
        .BSEL  (BSEL)
    );

    // ------------------------------------------------------------------------
    // Reset from time 0, supplies, clock, watchdog
    // ------------------------------------------------------------------------
    initial begin
        RST_N = 1'b0;
        ST    = 1'bx;
        A     = 'x;
        CE    = 1'bx;
        TM    = 1'bx;
        VDD   = 1'b1;
        VSS   = 1'b0;
    end

    initial begin
        CLK = 1'b0;
        #(CLOCK_PHASE);
        forever begin
            CLK = 1'b1;
            #(CLOCK_HIGH);
            CLK = 1'b0;
            #(PERIOD - CLOCK_HIGH);
        end
    end

    initial begin
        #(WATCHDOG_NS);
        $fatal(1, "bist_reset_tb: watchdog at %0.3f ns", $realtime);
    end

    // ------------------------------------------------------------------------
    // Unknown bit count, twice a cycle
    // ------------------------------------------------------------------------
    task automatic sample();
        int unknown;

        unknown = $countbits(SIG, 1'bx, 1'bz) + $countbits(DONE, 1'bx, 1'bz)
                + $countbits(BA, 1'bx, 1'bz) + $countbits(BSEL, 1'bx, 1'bz);
        samples++;
        if (unknown != 0)
            $display("bist_reset_tb: UNKNOWN at %0.3f ns: SIG %h DONE %b BA %b BSEL %b",
                     $realtime, SIG, DONE, BA, BSEL);
        unknown_bits += unknown;
    endtask

    task automatic checked_cycle();
        @(posedge CLK);
        #(EARLY_SAMPLE);
        sample();
        #(LATE_SAMPLE - EARLY_SAMPLE);
        sample();
    endtask

    task automatic fail(input string what);
        failures++;
        $display("bist_reset_tb: FAIL at %0.3f ns: %s", $realtime, what);
    endtask

    // ------------------------------------------------------------------------
    // Sequence
    // ------------------------------------------------------------------------
    initial begin : runs
        int cycles;

        unknown_bits = 0;
        samples      = 0;
        failures     = 0;

        // ST comes out of unknown before reset is released, between edges
        repeat (RESET_CYCLES) @(posedge CLK);
        #2.19 ST = 1'b0;
        @(posedge CLK);
        #3.41 RST_N = 1'b1;

        // idle, Q still unknown
        repeat (IDLE_CYCLES) checked_cycle();
        if (Q !== 4'bxxxx)
            fail($sformatf("Q %b before the first access", Q));

        // one run, Q from the model's reads
        @(posedge CLK);
        #1.83 ST = 1'b1;
        #11.52 ST = 1'b0;
        cycles = 0;
        while (DONE !== 1'b1 && cycles < RUN_LIMIT) begin
            checked_cycle();
            cycles++;
        end
        if (DONE !== 1'b1)
            fail($sformatf("no DONE within %0d cycles of ST", RUN_LIMIT));

        // idle after DONE
        repeat (AFTER_CYCLES) checked_cycle();

        $display("bist_reset_tb: samples %0d", samples);
        $display("bist_reset_tb: unknown_bits %0d", unknown_bits);
        $display("bist_reset_tb: failures %0d", failures);
        $display("bist_reset_tb: end");
        $finish(0);
    end

endmodule
