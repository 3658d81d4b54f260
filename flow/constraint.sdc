# ============================================================================
# constraint.sdc  Clock, ports and derates of rom_bist
# ============================================================================

current_design rom_bist

# ----------------------------------------------------------------------------
# Clock
# ----------------------------------------------------------------------------
# The platform reads the period for ABC from this line, so it stays a literal.
set clk_period 5.0

create_clock -name CLK -period $clk_period [get_ports CLK]

# ----------------------------------------------------------------------------
# Drive, load and derate
# ----------------------------------------------------------------------------
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]

# Estimated gate and wire loads. BSEL drives the selects of the eight muxes
# in the input register and the bselb inverter, each BA bit one mux input.
set_load 0.040 [get_ports BSEL]
set_load 0.010 [get_ports BA*]
set_load 0.005 [get_ports {SIG* DONE}]

set_timing_derate -early 0.95
set_timing_derate -late  1.05

# ----------------------------------------------------------------------------
# Inputs
# ----------------------------------------------------------------------------
# Q comes from the slice's sense latches, and RST_N is released by logic on
# the same clock.
set_input_delay -clock CLK -max 3.0 [get_ports {Q* RST_N}]
set_input_delay -clock CLK -min 0.5 [get_ports {Q* RST_N}]

# ST is asynchronous and meets a two-stage synchroniser, so its path to the
# first stage keeps only a bound, one period without clock latency.
set_input_delay -clock CLK 0.0 [get_ports ST]
set_max_delay $clk_period -ignore_clock_latency -from [get_ports ST]
set_false_path -hold -from [get_ports ST]

# ----------------------------------------------------------------------------
# Outputs into the slice's input register
# ----------------------------------------------------------------------------
# The register captures on the CLK pin delayed by clk_buffer. Its setup is
# taken against the smallest buffer delay and its hold against the largest,
# so that one SDC covers both corners. The bench sets the variables from its
# ngspice runs.
set register_setup   $::env(BIST_REGISTER_SETUP_NS)
set register_hold    $::env(BIST_REGISTER_HOLD_NS)
set clock_buffer_min $::env(BIST_CLOCK_BUFFER_MIN_NS)
set clock_buffer_max $::env(BIST_CLOCK_BUFFER_MAX_NS)

set slice_inputs [get_ports {BA* BSEL}]
set_output_delay -clock CLK -max [expr {$register_setup - $clock_buffer_min}] $slice_inputs
set_output_delay -clock CLK -min [expr {-($register_hold + $clock_buffer_max)}] $slice_inputs

# ----------------------------------------------------------------------------
# Outputs to the test access
# ----------------------------------------------------------------------------
# SIG and DONE are registered outside on the same clock, with 1 ns of the
# period left to that side.
set_output_delay -clock CLK -max 1.0 [get_ports {SIG* DONE}]
set_output_delay -clock CLK -min 0.0 [get_ports {SIG* DONE}]
