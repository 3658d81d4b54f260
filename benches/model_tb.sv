// ============================================================================
// model_tb.sv  Access sequence of the model bench, on the model
// ============================================================================

`timescale 1ns / 1ps

module model_tb;

    logic       CLK  = 1'b0;
    logic [5:0] A    = '0;
    logic       CE   = 1'b0;
    logic       TM   = 1'b0;
    logic [5:0] BA   = '0;
    logic       BSEL = 1'b0;
    logic [3:0] Q;

    rom_slice_model slice (
        .CLK(CLK), .A(A), .CE(CE), .TM(TM), .BA(BA), .BSEL(BSEL), .Q(Q),
        .VDD(1'b1), .VSS(1'b0)
    );

    // ------------------------------------------------------------------------
    // Sequence file: one cycle a line, address CE TM; the first line holds
    // through the idle time
    // ------------------------------------------------------------------------
    localparam int MAX_CYCLES = 256;

    int  addresses [MAX_CYCLES];
    int  enables   [MAX_CYCLES];
    int  margins   [MAX_CYCLES];
    int  cycles;
    real tclk, idle, thigh;

    task automatic read_sequence();
        string  path;
        integer file, fields, address, enable, margin;

        if (!$value$plusargs("sequence=%s", path))
            $fatal(1, "model_tb: no +sequence");
        if (!$value$plusargs("tclk=%f", tclk) || !$value$plusargs("idle=%f", idle)
                || !$value$plusargs("thigh=%f", thigh))
            $fatal(1, "model_tb: +tclk, +idle and +thigh are needed, in ns");
        file = $fopen(path, "r");
        if (file == 0)
            $fatal(1, "model_tb: cannot open %s", path);
        cycles = 0;
        while (!$feof(file)) begin
            fields = $fscanf(file, "%d %d %d\n", address, enable, margin);
            if (fields != 3)
                $fatal(1, "model_tb: unreadable line %0d in %s", cycles + 1, path);
            if (cycles == MAX_CYCLES)
                $fatal(1, "model_tb: more than %0d cycles", MAX_CYCLES);
            addresses[cycles] = address;
            enables[cycles]   = enable;
            margins[cycles]   = margin;
            cycles++;
        end
        $fclose(file);
        if (cycles < 2)
            $fatal(1, "model_tb: the sequence needs an idle line and an access");
    endtask

    // ------------------------------------------------------------------------
    // Pins and clock, timed as in the transistor deck
    // ------------------------------------------------------------------------
    // Cycle k (k >= 1) presents its pins at idle + (k - 1) tclk and is
    // clocked at idle + (k - 1/2) tclk.
    initial begin
        read_sequence();
        A  = addresses[0];
        CE = enables[0];
        TM = margins[0];
        #(idle);
        for (int index = 1; index < cycles; index++) begin
            A  = addresses[index];
            CE = enables[index];
            TM = margins[index];
            #(tclk / 2);
            CLK = 1'b1;
            $display("edge %0d %.6f", index, $realtime);
            #(thigh);
            CLK = 1'b0;
            #(tclk / 2 - thigh);
        end
        #(tclk);
        $display("end %.6f", $realtime);
        $finish;
    end

    // ------------------------------------------------------------------------
    // Q events
    // ------------------------------------------------------------------------
    for (genvar bit_index = 0; bit_index < 4; bit_index++) begin : watch
        always @(Q[bit_index])
            $display("q %.6f %0d %b", $realtime, bit_index, Q[bit_index]);
    end

endmodule
