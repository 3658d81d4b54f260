// ============================================================================
// rom_slice_model.sv  Real-number model of the ROM slice
// ============================================================================

`timescale 1ns / 1ps

module rom_slice_model (
    input  logic       CLK,
    input  logic [5:0] A,
    input  logic       CE,
    input  logic       TM,
    input  logic [5:0] BA,
    input  logic       BSEL,
    output logic [3:0] Q,
    input  logic       VDD,
    input  logic       VSS
);

    `include "rom_slice_words.svh"

    // ------------------------------------------------------------------------
    // Parameters, in ns and V
    // ------------------------------------------------------------------------
    // The defaults are the tt values that the model bench's block runs gave on
    // the extracted core (signoff sim of the model bench at tt, rounded).
    // Every bench gives all of them again from its own block runs at the
    // corner it judges, through +model_params=FILE.
    real t_clk_wl       = 0.789;   // CLK to the selected wordline at 50%
    real t_clk_sae      = 1.276;   // CLK to SAE at 50%
    real vp             = 0.612;   // SA_IN when the wordline rises
    real vp_ref         = 0.610;   // SA_REF when the wordline rises
    real vp_idle        = 0.621;   // both inputs on the first read after idle
    real droop          = -0.016;  // fall of a stored 0's SA_IN by SAE, after idle
    real tau_cell       = 0.430;   // SA_IN decay through a stored 1
    real delay_cell     = 0.153;   // its lag behind the wordline
    real tau_ref        = 0.793;   // SA_REF decay, half cell
    real delay_ref      = 0.180;   // its lag behind the wordline
    real tau_ref_idle   = 1.021;   // SA_REF decay, half cell, first read after idle
    real delay_ref_idle = 0.189;   // its lag behind the wordline
    real tau_ref_tm     = 0.506;   // SA_REF decay, half cell and quarter leg
    real delay_ref_tm   = 0.184;   // its lag behind the wordline
    real offset         = 0.000;   // latch input offset, in minus ref at balance
    real split_fit      = 0.120;   // split of the latch runs' reference point
    real t_rise_fit     = 0.288;   // SAE to Q rising at split_fit
    real tau_rise       = 0.041;   // regeneration time constant, Q rising
    real t_fall_fit     = 0.457;   // SAE to Q falling at split_fit
    real tau_fall       = 0.052;   // regeneration time constant, Q falling
    real t_sae_high     = 0.700;   // SAE high time, the latest decision
    real t_keep_rise    = 0.150;   // latch decision to Q rising, the keeper
    real t_keep_fall    = 0.200;   // latch decision to Q falling

    // ------------------------------------------------------------------------
    // Parameter file
    // ------------------------------------------------------------------------
    // Icarus turns a case on a string variable into a vector compare that
    // fails at run time and keeps every default, so the name is read into a
    // vector. 32 characters leave a longer name unmatched.
    initial begin : load_parameters
        string           path;
        logic [8*32-1:0] name;
        real             value;
        integer          file, fields;

        if ($value$plusargs("model_params=%s", path)) begin
            file = $fopen(path, "r");
            if (file == 0)
                $fatal(1, "rom_slice_model: cannot open %s", path);
            while (!$feof(file)) begin
                fields = $fscanf(file, "%s %f\n", name, value);
                if (fields != 2)
                    $fatal(1, "rom_slice_model: unreadable line in %s", path);
                case (name)
                    "t_clk_wl":       t_clk_wl       = value;
                    "t_clk_sae":      t_clk_sae      = value;
                    "vp":             vp             = value;
                    "vp_ref":         vp_ref         = value;
                    "droop":          droop          = value;
                    "tau_cell":       tau_cell       = value;
                    "delay_cell":     delay_cell     = value;
                    "tau_ref":        tau_ref        = value;
                    "delay_ref":      delay_ref      = value;
                    "tau_ref_idle":   tau_ref_idle   = value;
                    "delay_ref_idle": delay_ref_idle = value;
                    "vp_idle":        vp_idle        = value;
                    "tau_ref_tm":     tau_ref_tm     = value;
                    "delay_ref_tm":   delay_ref_tm   = value;
                    "offset":         offset         = value;
                    "split_fit":      split_fit      = value;
                    "t_rise_fit":     t_rise_fit     = value;
                    "tau_rise":       tau_rise       = value;
                    "t_fall_fit":     t_fall_fit     = value;
                    "tau_fall":       tau_fall       = value;
                    "t_sae_high":     t_sae_high     = value;
                    "t_keep_rise":    t_keep_rise    = value;
                    "t_keep_fall":    t_keep_fall    = value;
                    default: $fatal(1, "rom_slice_model: unknown parameter %0s in %s", name, path);
                endcase
            end
            $fclose(file);
        end
    end

    // ------------------------------------------------------------------------
    // Equations
    // ------------------------------------------------------------------------
    // time since the wordline rose, at SAE
    function automatic real sense_time();
        return t_clk_sae - t_clk_wl;
    endfunction

    // a sense input falls exponentially once its lag behind the wordline is over
    function automatic real decay(input real start, input real tau, input real lag, input real t);
        return (t > lag) ? start * $exp(-(t - lag) / tau) : start;
    endfunction

    // After a cycle without an access the bitlines stand at the bleeders'
    // level, where the reference switch conducts less.
    function automatic real sense_input(input logic stored_one, input logic after_idle, input real t);
        real start;
        start = after_idle ? vp_idle : vp;
        return stored_one ? decay(start, tau_cell, delay_cell, t) : start - droop;
    endfunction

    // TM changes only the reference strength
    function automatic real reference(input logic margin_read, input logic after_idle, input real t);
        real start;
        start = after_idle ? vp_idle : vp_ref;
        if (margin_read)
            return decay(start, tau_ref_tm, delay_ref_tm, t);
        if (after_idle)
            return decay(start, tau_ref_idle, delay_ref_idle, t);
        return decay(start, tau_ref, delay_ref, t);
    endfunction

    // SAE to Q, from the exponential regeneration of the latch
    function automatic real resolve_time(input logic rising, input real overdrive);
        if (rising)
            return t_rise_fit + tau_rise * $ln(split_fit / overdrive);
        return t_fall_fit + tau_fall * $ln(split_fit / overdrive);
    endfunction

    // ------------------------------------------------------------------------
    // Input register and access
    // ------------------------------------------------------------------------
    logic [5:0] address;
    logic       margin_read;
    logic       after_idle = 1'b1;

    initial Q = 'x;

    always @(posedge CLK) begin : access
        real        difference, overdrive, delay;
        logic       value;
        logic [3:0] stored;

        // Q can move no earlier than SAE, so an unknown is scheduled there too
        if (VDD !== 1'b1 || VSS !== 1'b0) begin
            Q <= #(t_clk_sae) 'x;
        end else if (BSEL === 1'b1 || CE === 1'b1) begin
            address     = BSEL ? BA : A;
            margin_read = BSEL ? 1'b1 : TM;
            stored      = word(address);

            // The equations would turn an unknown select, address or TM into
            // a known Q, so such a read leaves Q unknown instead. Icarus 13
            // can give 1 for $isunknown of a known concatenation, hence the XOR.
            if ((^{BSEL, address, margin_read}) === 1'bx) begin
                Q <= #(t_clk_sae) 'x;
            end else begin
                for (int bit_index = 0; bit_index < 4; bit_index++) begin
                    difference = sense_input(stored[bit_index], after_idle, sense_time())
                               - reference(margin_read, after_idle, sense_time());
                    value      = (difference < offset);
                    overdrive  = (difference > offset) ? difference - offset : offset - difference;

                    // A latch that has not decided when SAE falls leaves Q held.
                    // The keeper latches the decision, so Q itself may move later.
                    if (overdrive > 0.0) begin
                        delay = resolve_time(value, overdrive);
                        if (delay - (value ? t_keep_rise : t_keep_fall) < t_sae_high && value !== Q[bit_index])
                            Q[bit_index] <= #(t_clk_sae + delay) value;
                    end
                end
            end
        end else if (BSEL !== 1'b0 || CE !== 1'b0) begin
            Q <= #(t_clk_sae) 'x;
        end

        after_idle = (BSEL !== 1'b1 && CE !== 1'b1);
    end

endmodule
