// ============================================================================
// bist_tb.sv  Self-checking self-test runs around the slice model
// ============================================================================

`timescale 1ns / 1ps

module bist_tb;

    localparam real PERIOD       = 5.0;
    localparam real CLOCK_HIGH   = 2.0;
    localparam real CLOCK_PHASE  = 1.0;
    localparam real SAMPLE_DELAY = 0.5;    // after the NBA updates, before Q moves
    localparam real WATCHDOG_NS  = 20000.0;

    localparam int START_LATENCY = 3;      // ST rise to the start edge, in edges
    localparam int READS         = 64;
    localparam int DONE_EDGE     = 65;     // edges after the start edge
    localparam int DONE_LIMIT    = 80;
    localparam int HELD_CYCLES   = 150;

    localparam logic [15:0] MISR_RESET = 16'hFFFF;

    logic        CLK, RST_N, ST;
    logic [5:0]  A;
    logic        CE, TM;
    logic [5:0]  BA;
    logic        BSEL;
    logic [3:0]  Q;
    logic [15:0] SIG;
    logic        DONE;
    logic        VDD, VSS;

    logic [15:0] golden;
    int          failures;
    int          checks;

    // ------------------------------------------------------------------------
    // Slice model and self-test controller, joined as in the slice
    // ------------------------------------------------------------------------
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
    // Clock, supplies, watchdog
    // ------------------------------------------------------------------------
    initial begin
        VDD = 1'b1;
        VSS = 1'b0;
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
        $fatal(1, "bist_tb: watchdog at %0.3f ns", $realtime);
    end

    // ------------------------------------------------------------------------
    // External pins, toggling throughout
    // ------------------------------------------------------------------------
    // The periods and phases are chosen so that no change ever lands on a
    // CLK edge, which would be a race in the model's input register.
    initial begin
        A = 6'd0;
        #0.417;
        forever #3.130 A = A + 6'd23;
    end

    initial begin
        CE = 1'b0;
        #1.237;
        forever #7.290 CE = ~CE;
    end

    initial begin
        TM = 1'b0;
        #2.593;
        forever #11.870 TM = ~TM;
    end

    // ------------------------------------------------------------------------
    // Checks
    // ------------------------------------------------------------------------
    function automatic logic [5:0] read_order(input int n);
        logic [5:0] count = n[5:0];
        return {count[5:3], count[0], count[2:1]};
    endfunction

    task automatic check(input logic ok, input string what);
        checks++;
        if (ok !== 1'b1) begin
            failures++;
            $display("bist_tb: FAIL at %0.3f ns: %s", $realtime, what);
        end
    endtask

    task automatic next_cycle();
        @(posedge CLK);
        #(SAMPLE_DELAY);
    endtask

    // idle cycles: no walk, DONE and SIG held
    task automatic idle(input int cycles, input logic done, input logic [15:0] signature);
        repeat (cycles) begin
            next_cycle();
            check(BSEL === 1'b0, $sformatf("BSEL %b while idle", BSEL));
            check(DONE === done, $sformatf("DONE %b while idle, expected %b", DONE, done));
            check(SIG === signature, $sformatf("SIG %h while idle, expected %h", SIG, signature));
        end
    endtask

    // ST rises at offset ns after a CLK edge; low again after high ns, or held
    task automatic raise_start(input real offset, input real high, input bit hold);
        @(posedge CLK);
        #(offset);
        ST = 1'b1;
        if (!hold)
            fork
                #(high) ST = 1'b0;
            join_none
    endtask

    // One run from the ST rise: latency, walk, DONE and signature
    task automatic self_test(input int run, input real offset, input real high, input bit hold,
                             output logic [15:0] signature);
        logic done_before;
        logic [15:0] signature_before;
        int latency;
        int edge_count;
        bit done_seen;

        done_before      = DONE;
        signature_before = SIG;
        raise_start(offset, high, hold);

        // synchroniser latency
        latency = 0;
        while (BSEL !== 1'b1 && latency < DONE_LIMIT) begin
            next_cycle();
            latency++;
            if (BSEL !== 1'b1) begin
                check(DONE === done_before, $sformatf("run %0d: DONE %b before the start edge", run, DONE));
                check(SIG === signature_before, $sformatf("run %0d: SIG %h before the start edge", run, SIG));
            end
        end
        check(latency == START_LATENCY,
              $sformatf("run %0d: start edge %0d edges after ST, expected %0d", run, latency, START_LATENCY));

        // start edge: DONE cleared, MISR loaded, first address
        check(DONE === 1'b0, $sformatf("run %0d: DONE %b after the start edge", run, DONE));
        check(SIG === MISR_RESET, $sformatf("run %0d: SIG %h after the start edge, expected %h", run, SIG, MISR_RESET));
        check(BA === read_order(0), $sformatf("run %0d: BA %0d after the start edge, expected %0d", run, BA, read_order(0)));

        // walk, edge_count edges after the start edge
        edge_count = 0;
        done_seen  = 0;
        while (!done_seen && edge_count < DONE_LIMIT) begin
            next_cycle();
            edge_count++;
            if (edge_count == 1)
                check(SIG === MISR_RESET, $sformatf("run %0d: SIG %h on the capture-less edge", run, SIG));
            if (edge_count < READS) begin
                check(BSEL === 1'b1, $sformatf("run %0d: BSEL %b at count %0d", run, BSEL, edge_count));
                check(BA === read_order(edge_count),
                      $sformatf("run %0d: BA %0d at count %0d, expected %0d", run, BA, edge_count, read_order(edge_count)));
            end else begin
                check(BSEL === 1'b0, $sformatf("run %0d: BSEL %b %0d edges after start", run, BSEL, edge_count));
            end
            if (DONE === 1'b1)
                done_seen = 1;
            else
                check(DONE === 1'b0, $sformatf("run %0d: DONE %b during the walk", run, DONE));
        end

        check(done_seen, $sformatf("run %0d: no DONE within %0d edges", run, DONE_LIMIT));
        if (done_seen)
            check(edge_count == DONE_EDGE,
                  $sformatf("run %0d: DONE %0d edges after the start edge, expected %0d", run, edge_count, DONE_EDGE));
        check(SIG === golden, $sformatf("run %0d: signature %h, expected %h", run, SIG, golden));
        $display("bist_tb: run %0d signature %h", run, SIG);
        signature = SIG;
    endtask

    // ------------------------------------------------------------------------
    // Sequence
    // ------------------------------------------------------------------------
    initial begin : runs
        logic [15:0] signature;

        failures = 0;
        checks   = 0;
        if (!$value$plusargs("golden=%h", golden))
            $fatal(1, "bist_tb: no +golden=HEX");

        // reset, released between edges
        ST    = 1'b0;
        RST_N = 1'b0;
        repeat (4) begin
            next_cycle();
            check(BSEL === 1'b0 && DONE === 1'b0 && SIG === MISR_RESET,
                  $sformatf("in reset: BSEL %b DONE %b SIG %h", BSEL, DONE, SIG));
        end
        #1.73 RST_N = 1'b1;
        idle(6, 1'b0, MISR_RESET);

        // run 1 after reset, short pulse
        self_test(1, 1.37, 12.71, 0, signature);
        idle(12, 1'b1, signature);

        // run 2 without reset, ST held beyond DONE: one run only
        self_test(2, 3.81, 0.0, 1, signature);
        idle(HELD_CYCLES, 1'b1, signature);
        @(posedge CLK);
        #2.64 ST = 1'b0;
        idle(10, 1'b1, signature);

        // run 3 without reset, short pulse
        self_test(3, 4.29, 9.93, 0, signature);
        idle(20, 1'b1, signature);

        $display("bist_tb: checks %0d", checks);
        $display("bist_tb: failures %0d", failures);
        $display("bist_tb: end");
        $finish(0);
    end

endmodule
