// ============================================================================
// rom_bist.sv  Self-test controller: address walk and MISR
// ============================================================================

`timescale 1ns / 1ps

module rom_bist (
    input  logic        CLK,
    input  logic        RST_N,
    input  logic        ST,
    input  logic [3:0]  Q,
    output logic [15:0] SIG,
    output logic        DONE,
    output logic [5:0]  BA,
    output logic        BSEL
);

    localparam logic [15:0] MISR_RESET = 16'hFFFF;
    localparam logic [6:0]  LAST_EDGE  = 7'd64;

    // ------------------------------------------------------------------------
    // Start synchroniser and edge detect, on the free clock
    // ------------------------------------------------------------------------
    logic st_meta, st_sync, st_last;
    logic running;
    logic start;
    logic finish;

    always_ff @(posedge CLK or negedge RST_N) begin
        if (!RST_N) begin
            st_meta <= 1'b0;
            st_sync <= 1'b0;
            st_last <= 1'b0;
        end else begin
            st_meta <= ST;
            st_sync <= st_meta;
            st_last <= st_sync;
        end
    end

    assign start = st_sync & ~st_last & ~running;

    // ------------------------------------------------------------------------
    // Clock gate: the walk's registers see edges only while a run is on
    // ------------------------------------------------------------------------
    logic gclk;

    rom_bist_clock_gate gate (
        .CLK   (CLK),
        .EN    (start | running),
        .GCLK  (gclk)
    );

    // ------------------------------------------------------------------------
    // Address counter and MISR
    // ------------------------------------------------------------------------
    // The slice registers the address of count n on the edge that moves the
    // count to n + 1, and its Q is captured one edge later, so the first edge
    // after start captures nothing and the run ends on count 64.
    logic [6:0]  count;
    logic [15:0] misr;
    logic        feedback;

    assign feedback = misr[15] ^ misr[14] ^ misr[12] ^ misr[3];
    assign finish   = running & (count == LAST_EDGE);

    always_ff @(posedge gclk or negedge RST_N) begin
        if (!RST_N) begin
            running <= 1'b0;
            count   <= '0;
            misr    <= MISR_RESET;
            DONE    <= 1'b0;
        end else if (start) begin
            running <= 1'b1;
            count   <= '0;
            misr    <= MISR_RESET;
            DONE    <= 1'b0;
        end else if (running) begin
            count <= count + 7'd1;
            if (count != 7'd0)
                misr <= {misr[14:0], feedback} ^ {12'b0, Q};
            if (finish) begin
                running <= 1'b0;
                DONE    <= 1'b1;
            end
        end
    end

    // ------------------------------------------------------------------------
    // Slice address port, read order {n[5:3], n[0], n[2:1]}
    // ------------------------------------------------------------------------
    assign BA   = {count[5:3], count[0], count[2:1]};
    assign BSEL = running & ~count[6];
    assign SIG  = misr;

endmodule


// ----------------------------------------------------------------------------
// Clock gate: the kit's latch-based cell in synthesis, its function otherwise
// ----------------------------------------------------------------------------
module rom_bist_clock_gate (
    input  logic CLK,
    input  logic EN,
    output logic GCLK
);

`ifdef SYNTHESIS
    sg13g2_lgcp_1 cell (.CLK(CLK), .GATE(EN), .GCLK(GCLK));
`else
    logic enable_latched;

    always_latch begin
        if (!CLK)
            enable_latched = EN;
    end

    assign GCLK = CLK & enable_latched;
`endif

endmodule
