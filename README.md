# tiller-rom

tiller-rom is a 64-word by 4-bit mask-programmed NOR ROM slice on IHP SG13G2
sg13_lv devices. It reads at 200 MHz from 1.2 V (1.08 to 1.32 V, -40 to 85 C)
and holds bits 15 to 12 of the coefficients of a 64-tap decimation filter
beside a receiver's multiply-accumulate datapath. Four slices make a 16-bit
store.

NMOS followers precharge the bitlines to VDD minus Vt, so no bitline swings
above about 0.83 V (ff_hot, margin bench of the CI run below), and a PRE-gated diode bleeder on every bitline holds that
level through any idle time. A transmission gate equalizes each sense input
with its reference during precharge, and PMOS-input StrongARM latches compare
the selected bitline with a reference column of half-strength cells. TM adds
a quarter leg to every reference column for a margin read. Q is held in
keeper latches between accesses. The core, the sense latch and the keeper
are drawn by scripts, and every bench simulates their extraction.

A self-test controller (`rtl/rom_bist.sv`, the only synthesised logic)
walks the 64 addresses with TM high and compacts Q into a 16-bit MISR
signature, and a real-number model of the slice (`model/rom_slice_model.sv`)
takes its parameters from block simulations at each corner and stands for the
transistors in the self-test bench.

## 1 Block diagram

The slice is built from the blocks below, one subcircuit a file under
`circuits/`.

```
CLK ──► clk_buffer ──► timing ──► PRE, EQ, WLEN, SAE
A[5:0], CE, TM ─┐
BA[5:0], BSEL ──┴► input_register ──► predecoder ──► wl_driver x16 ──► WL[15:0], WLT[15:0]
                                   └► column decode ───────────────► CS[3:0]
rom_core : 16 x 16 cells + 4 reference columns, NMOS precharge, bleeders,
           4:1 NMOS column mux + dummy switches, equalizer TG
           ──► SA_IN[3:0], SA_REF[3:0] ──► sense_amp x4 ──► keeper x4 ──► Q[3:0]
rom_bist (SystemVerilog) : Q[3:0] ──► MISR ──► SIG[15:0], DONE ; drives BA, BSEL
```

| File                         | Block                                                             |
|------------------------------|-------------------------------------------------------------------|
| `circuits/clk_buffer.spice`     | Two-stage clock buffer, taper 4                               |
| `circuits/input_register.spice` | Eight flops (A[5:0], CE, TM), BA/A mux, CE and TM forced by BSEL |
| `circuits/predecoder.spice`     | Two row 2-to-4 predecoders and the column 2-to-4 decoder      |
| `circuits/wl_driver.spice`      | NAND3 and taper-4 wordline inverter, WLT = WL and TM          |
| `circuits/timing.spice`         | Replica delay, access gate and the delay line of the sequence |
| `circuits/rom_core.spice`       | Array, reference columns, precharge, bleeders, mux, equalizers (generated) |
| `circuits/sense_amp.spice`      | PMOS-input StrongARM latch with a tail keeper                 |
| `circuits/keeper.spice`         | NOR latch holding Q and the Q driver                          |
| `circuits/routing.spice`        | Estimated wiring between the blocks (SAE, EQB, Q)             |
| `circuits/rom_slice.spice`      | The slice joined from the blocks                              |
| `rtl/rom_bist.sv`               | Self-test controller: synchroniser, clock gate, counter, MISR |
| `model/rom_slice_model.sv`      | Real-number model of the slice, with the slice's ports        |

`circuits/rom_core.spice` and `circuits/rom_core_weak.spice` (one stored 1 at
60% width) are written by `scripts/rom_image.py` from the golden image, with
estimated wire loads, and `circuits/rom_core_lvs.spice` and
`circuits/rom_core_weak_lvs.spice` without them, for LVS. `scripts/draw_core.py`
draws both cores from the same image and device table into `build/layout`,
and `scripts/draw_sense.py` draws the sense latch and the keeper at the
core's group pitch (`make layout`; the GDS is never committed). The slice-level decks
`benches/read.sp`, `benches/precharge.sp`, `benches/weakcell.sp`,
`benches/model_slice.sp`, `benches/standby.sp`, `benches/margin.sp` and
`benches/margin_weak.sp` are written by `benches/slice_decks.py`. The margin
decks place the slice's blocks at the top level, so the offset and model
benches, which run the margin deck's circuit, reach the core and its sense
nodes by name. The generated netlists and decks are
committed, and CI rebuilds them and fails if they differ.

## 2 Results

The table below holds the figures of the clean-clone CI run at 52eeee5
(`bash .ci/run` with an empty HOME: exit 0, 396 tests passed). Every bench simulates the C-only
extraction of the drawn core, sense latch and keeper, the other blocks as
schematics with estimated wire loads, and the routing estimate between the
blocks. The margin, weak-cell margin, offset and model benches run the whole
slice, as the read bench does. Worst is over the five corners (tt, ss_cold,
ff_hot, sf_hot, fs_cold) and, where the row has samples, over the
fixed-seed mismatch samples. The rom_core, sense_amp and keeper
configurations end with SIGNOFF PASS. tiller_rom ends with SIGNOFF OPEN:
the specification's sense margin for a 0 read is unmet (46.5 mV against
50 mV), and it stands in the pending list (below) with the project's
missed aims, the TM window's centre, the CPU budget and the plan's
row-invert encoding. The figures in brackets are those of the clean-clone
CI run at f253590, before the reference was balanced and the latch and
keeper were drawn. The split and margin rows have none, because until
52eeee5 those figures came from a margin path lighter than the slice
(design failures, entry 45).

| Row | Limit | Worst | Where | Status |
|-----|-------|-------|-------|--------|
| read_typical, words read at 200 MHz | at least 64 | 64 words | tt | met |
| read_corners, words read at 200 MHz | at least 64 | 64 words | every corner | met |
| access_time, clock to Q | at most 3.0 ns | 2.66 ns [2.48] (tt 1.89 ns [1.75]) | ss_cold | met |
| read_250mhz (stretch) | at least 64 | 64 words | ss_cold | met |
| bitline_split_0 (stretch), 20 samples | at least 50 mV | 61.3 mV | ss_cold | met |
| bitline_split_1 (stretch), 20 samples | at least 50 mV | 83.2 mV | sf_hot | met |
| latch_offset (stretch), sigma of 30 samples | at most 10 mV | 4.93 mV [9.48] | ff_hot | met |
| sense_margin_0_mv (split less 3 sigma) | at least 50 mV | 46.5 mV | ss_cold, ff_hot | unmet, pending |
| sense_margin_1_mv (split less 3 sigma) | at least 50 mV | 68.4 mV | sf_hot, ff_hot | met |
| equalization | at most 20 mV | 13.5 mV [12.8] | ss_cold | met |
| weak_cell_tm_low, weak_cell_tm_high, nominal_cell_tm_high | 1 each | 1 each | tt | met |
| read_power | at most 0.6 mW | 0.423 mW [0.460] | tt | met |
| bist_idle_power (stretch) | at most 0.05 mW | 0.042 mW | tt | met |
| supply_power_mw (read plus idle self-test) | at most 0.6 mW | 0.465 mW [0.502] | tt | met |
| model_access, model against transistors | at most 15% | 5.37% [2.68] | fs_cold | met |
| bist_bench, bist_signature, bist_reset | 0, 1, 0 | 0, 1 (0x6474), 0 | Icarus, model at tt | met |
| flow_violations | 0 | 0 | routed rom_bist | met |
| flow_setup_slack, 5% derate | at least 0 ns | 1.130 ns | slow Liberty | met |
| flow_hold_slack, 5% derate | at least 0 ns | 0.065 ns | fast Liberty | met |
| rom_core: DRC, LVS (both cores), bitline_tau 0.2 to 0.6 ns | | clean, matched, 0.36 to 0.40 ns | tt, ss_cold, ff_hot | met |
| rom_core: lu_b_distance, wide_spacing (own kit-rule script) | 20 um, 0 | 14.5 um, 0 | drawn GDS | met |
| sense_amp: DRC, LVS, decision_time for 10 mV (project row) | 800 ps | clean, matched, 769 ps | ss_cold | met |
| keeper: DRC, LVS, q_edge into 20 fF (project row) | 150 ps | clean, matched, 142 ps | ss_cold | met |
| sense_amp, keeper: lu_b_distance, wide_spacing | 20 um, 0 | 7.7 um, 0 | drawn GDS | met |

The project adds rows and goals of its own in `signoff/tiller_rom.toml`.

| Project row or goal | Bound | Worst | Where | Status |
|-----|-------|-------|-------|--------|
| the three weak-cell rows at every corner | 1 each | 1 each | every corner | met |
| margin_path_first_read, the margin path's first-read split less the whole slice's (model bench, no mismatch) | -3 to 3 mV | -0.62 to +0.37 mV | every corner | met |
| tm_high_margin_CORNER_mv, nominal TM-high split less 3 sigma | none | 11.2 mV (tt 21.1) | fs_cold | printed |
| tm_weak_margin_CORNER_mv, 60% cell's TM-high split, negated, less 3 sigma | none | 1.8 mV | tt | printed |
| tm_window_centre_tt_mv, the two worst TM-high splits added at tt | -5 to 5 mV | 19.3 mV | tt | unmet, pending |
| sense_margin_0_aim_mv | at least 75 mV | 46.5 mV | ss_cold, ff_hot | unmet, pending |
| sense_margin_1_aim_mv | at least 75 mV | 68.4 mV | sf_hot, ff_hot | unmet, pending |
| latch_offset_aim, sigma of 30 at every corner | at most 7 mV | 4.93 mV [9.48] | ff_hot | met, held |
| standby_stopped, standby_clocked (stretch) | at most 80 and 120 uA | 69.7 and 109.8 uA | ff_hot | met |

The worst-case access time is 2.967 ns [2.724], at ss with 1.08 V and 85 C,
which no locked corner holds (read bench at the ss_hot crossing, `signoff
sim` at 99a8f48; 2.970 ns with DIS at 54e9ae6). The drawn latch and keeper
cost 0.24 ns there against the 0.05 ns that the plan allows them, and that
aim stands open in the pending list. The offset is lower with the drawn latch than with its schematic
(8.43 mV at ff_hot on the same bench, `signoff sim` at 698ce97), a change
whose cause has not been analysed. The datasheet gives every corner, the
power of each block, the TM window, the standby current and the layout.

The stored-0 split is taken over the first read after idle (word 4 from
the operating point) and the stored-1 split over word 9, a column that no
earlier access selected. The margin bench does not read word 1 right after
word 0, which discharged its column one access before, nor word 4 right
after word 1. In a hand run of the whole slice at ss_cold without mismatch
(words 4, 0, 1 and 4 after idle, on the margin deck's circuit at 52eeee5,
extracted core, latch and keeper),
word 1 split 97.6 mV against 100.4 mV for word 9 in the model bench's path
run, and word 4 after word 1 split 102.2 mV against 88.8 mV after idle, so
the stored-1 figure above may be some 3 mV high. The worst stored-0 split of 20 samples
is the first read after idle at ss_cold, where the two sense inputs can
start up to 30 mV apart (design failures, entry 47). The margin path at the
crossing ss, 1.08 V and 85 C splits no worse than the locked corners
(74.3 and 83.5 mV, 20 samples, section 4 of `doc/crossings.rst`).

The planted faults are latch_never_fires (one latch's enable tied low,
caught by nominal_cell_tm_high of the weakcell bench), reference_cell_full_width
(the half cell drawn at the data cell's width, caught by the self-test
signature through the model's reference parameters), misr_tap_bit4 (a MISR
tap on bit 4 instead of bit 3, caught by the self-test signature),
stored_zero_contacted (a source contact on every stored 0 of the drawn core,
caught by LVS) and reset_gate_on_sae (the gate of the latch's xd to xdb
reset device drawn on sae instead of saeb, caught by LVS of sense_amp).

### 2.1 DIS removed

The table below gives the figures with DIS, from the clean-clone CI run at
7cece46, and without it, from the clean-clone CI runs at cb7b4e5 and
eb5b11a, whose figures are the same but for the precharge bench's added
history (the crossing from `signoff sim` of the read bench at ss_hot on
99a8f48, whose slice is that of both). The split, offset, margin and model
rows of those runs came from the short margin path of design failures,
entry 45, so the last column gives the same slice on the whole-slice path
(clean-clone CI run at 52eeee5). Every figure is from the extracted core,
sense latch and keeper, with the other blocks as schematics and the
routing estimate between them.

| Figure | With DIS (7cece46) | Without DIS (eb5b11a) | Without DIS, whole-slice margin path (52eeee5) |
|--------|--------------------|-----------------------|------------------------------------------------|
| Access time, ss_cold | 2.667 ns | 2.663 ns | 2.663 ns |
| Access time, ss at 1.08 V and 85 C (crossing) | 2.970 ns | 2.967 ns | not run again (read bench unchanged) |
| Access time, tt | 1.890 ns | 1.889 ns | 1.889 ns |
| Worst stored-0 split, 20 samples | 94.7 mV (sf_hot), short path | 99.3 mV (sf_hot), short path | 61.3 mV (ss_cold) |
| Worst stored-1 split, 20 samples | 97.0 mV (sf_hot), short path | 101.2 mV (ss_cold), short path | 83.2 mV (sf_hot) |
| Offset sigma, 30 samples, worst corner | 4.99 mV (ff_hot), short path | 4.94 mV (ff_hot), short path | 4.93 mV (ff_hot) |
| sense_margin_0_mv, sense_margin_1_mv | 79.7, 82.0 mV, short path | 84.5, 86.4 mV, short path | 46.5, 68.4 mV |
| Equalization, worst corner | 13.7 mV (ss_cold) | 13.5 mV (ss_cold), 12.6 mV on the first eight accesses | 13.5 mV (ss_cold) |
| Read power at tt | 0.488 mW | 0.423 mW | 0.423 mW |
| timing, rom_core, sense_amp at tt | 0.170, 0.100, 0.084 mW | 0.158, 0.061, 0.070 mW | the same |
| clk_buffer, input_register, predecoder, wl_driver, keeper at tt | 0.025, 0.029, 0.021, 0.030, 0.029 mW | the same | the same |
| Standby, stopped and clocked, ff_hot | 69.7, 109.8 uA | 69.7, 109.8 uA | 69.7, 109.8 uA |
| Model access error, worst corner | 2.08% (sf_hot), short path | 2.19% (sf_hot), short path | 5.37% (fs_cold) |

Without DIS the precharge bench also replays the design review's history
(section 10 of `doc/design_review.rst`): a column left unselected for six
accesses, then read as a stored 1. It binds at ss_cold, so the equalization
figure in both tables is that of the bench with it.

The planned row-invert encoding, the second half of that change, was not
built: its design review found the planned swap of the latch outputs 231 ps
slow against the 30 ps allowed, and it stands open in the pending list.

## 3 Ports

The slice with its self-test controller has these ports. BA[5:0] and BSEL
run from rom_bist to the transistor slice `rom_slice` inside the macro.

| Port      | Dir | Description                                              |
|-----------|-----|----------------------------------------------------------|
| CLK       | in  | Clock, 200 MHz                                           |
| A[5:0]    | in  | Address; A[5:2] row, A[1:0] column                       |
| CE        | in  | Chip enable; low at the clock edge means no access       |
| TM        | in  | Margin read; adds the quarter-strength reference leg     |
| ST        | in  | Self-test start, asynchronous                            |
| RST_N     | in  | Asynchronous reset of the self-test logic                |
| Q[3:0]    | out | Data, bits 15 to 12; 20 fF load each                     |
| SIG[15:0] | out | Self-test signature, 0x6474 for the golden image         |
| DONE      | out | Self-test finished                                       |
| VDD, VSS  | pwr | 1.2 V supply                                             |

Q is undefined from power-up until the first access. An access takes its
sequence from the clock delayed by the replica path while CLK is high, so CLK
must stay high for at least 2.0 ns and low for at least 2.0 ns. The read
benches hold CLK high for exactly 2.0 ns at 200 and 250 MHz. Self-test may
be run at any corner of the range, and the production screen of weak cells
at the typical corner, where it is specified (datasheet, section 7).

## 4 Departures from the plan

The plan is followed with these changes.

- The input register holds eight flops (A[5:0], CE and TM). BSEL selects
  ahead of the flops and needs none of its own.
- The precharge followers are minimum length (0.13 um). Longer followers
  gave a higher Vp (0.82 V against 0.72 V after 3.4 ns at tt, about 1.0 V
  against 0.9 V after 1 us, from a two-bitline schematic deck run once at tt
  outside CI), which leaves the PMOS pair too little overdrive for a stored 0
  after a long idle at the low supply.
- The access is gated by the buffered clock delayed past the CE flop's
  clock-to-Q, so a CE-low edge after a read cannot start a runt access.
- Each bitline has a PRE-gated diode bleeder (0.15/3.0 um diode behind a
  0.15/0.13 um switch on PRE), which holds the idle precharge near the level
  of a normal precharge. Without it the bitlines crept above the conduction
  range of the mux and reference switches after a long idle.
- Each sense latch has a 0.15/3.0 um PMOS, on while EQB is low (the sense
  inputs equalized), that holds its tail at about 0.95 V at tt (about 1 uA a
  latch), so the first decision after an idle time is not slower than the
  others. It is off from the end of precharge until SAE has fired, so the
  input pair draws less and loads the sense inputs less while they split.
  EQB is therefore a port of the latch, and its driver in the timing block
  is twice the EQ driver.
- The mux, reference and dummy switches are 0.5/0.30 um, not minimum
  length. Vt falls with length in this process, so they conduct at the
  precharge level that the 0.13 um followers set, and the sense inputs
  follow the bitlines on the first read after idle.
- The half cell is 0.15/1.15 um, not 0.15/1.0 um. At 1.0 um it draws about
  half a cell's current, but because the discharge is exponential its column
  fell by 0.55 to 0.62 of a cell's fall by SAE, and the worst stored-0 split
  stood 24 mV above the worst stored-1 split. At 1.15 um the two are balanced
  (section 6 of the datasheet).
- The quarter leg is 0.15/1.07 um, which centres the TM-high reference
  between a nominal cell and the 60% cell at tt, where the screen is
  specified (section 7 of the datasheet). At the plan's 0.15/2.0 um the 60%
  cell passed with TM high on the extracted core. The quarter column is
  drawn with a longer drain than its rules need, so that its VSS line and
  the next data column clear the reference switches beneath it.
- The read testbench starts from the operating point with CE low, which is
  an unbounded idle, and runs four clocked CE-low cycles before the first
  access. The precharge and weakcell testbenches also start from the
  operating point.
- The model takes its time constants at the sense inputs (SA_IN and SA_REF),
  each with a lag behind the wordline, and it has a start level and a
  reference fit of their own for the first read after a cycle without an
  access, because the bleeders hold the idle level some 10 to 40 mV above a
  normal precharge.
- The self-test clock tree is built below the clock gate only, so the free
  clock reaches the synchroniser and the gate from the port's driver.
- The model holds Q when the latch has not decided by SAE's fall, and it
  takes the keeper's delay from the latch's decision to Q from the latch
  runs, because the drawn keeper moves Q after SAE has fallen at ss_cold.
- The sense latch and keeper are drawn at the core's group pitch, one under
  each group, and the wiring between the blocks (SAE and EQB to the latches,
  Q to the edge) is held by `circuits/routing.spice` until the slice is
  assembled.
- There is no discharge pulse. The plan's DIS grounded every bitline after
  every access (the fix of its review case 1.1), and the bleeders added
  since hold the idle level, so DIS was removed from the core and the timing
  block. Every row holds without it, and the read power at tt fell by 13%
  (datasheet, section 5). The drawing keeps the place of the discharge
  devices between the tie rail and the followers.
- The core is about 1,850 um2 against the plan's 1,500 um2.

## 5 Sign-off

The project's sign-off is the command `signoff`, which is a required tool.
Only a run whose last line reads SIGNOFF PASS is signed off. SIGNOFF OPEN
means that everything that failed is on the list of open items,
`signoff/pending`, which CI prints. It now holds the specification's
sense margin for a 0 read (sense_margin_0_mv, 46.5 mV against 50 mV), the
project's aims of 75 mV on both margins and of 2.85 ns at ss, 1.08 V and
85 C, the project's goal of a centred TM window at tt, the CPU budget, each
with its figure, and the plan's row-invert encoding, which is not built.
The row margin_path_first_read holds the margin path to the whole slice: the
model bench runs both without mismatch into the same first read after idle
and prints the path's split at SAE less the slice's.
`signoff/tiller_rom.toml` is the configuration of the slice, and it includes
`signoff/tiller_rom.limits.toml`, the committed copy of the locked limits.
`signoff/rom_core.toml` is the configuration of the drawn core, where DRC,
LVS, the core's own time-constant row and the project's kit-rule
measurement are judged, and `signoff/sense_amp.toml` and
`signoff/keeper.toml` do the same for the drawn latch (its decision time
for 10 mV) and keeper (its Q edge into 20 fF) at tt, ss_cold and ff_hot.

## 6 Set-up and checks

On a fresh machine with the toolchain on PATH, two commands do all the
set-up and checking.

```
bash .ci/run        # installs what it uses, builds, runs signoff run whole and the tests
make test           # the unit tests alone
```

`make` builds the image, netlists and layout and runs the read testbench at
tt, and `make check` runs what CI runs. `.ci/run` needs apt's make, patch and
rsync (it installs them when missing) and pip's numpy, scipy, pytest and
klayout, and it fails at once when ngspice, signoff, Icarus, Yosys, OpenROAD
or KLayout is not on PATH. `make crossings` runs the shortest benches at the
crossings of the ranges (recorded in `doc/crossings.rst`), `make inplace
CORNER=ff_hot` searches the latch offset in the margin bench's own sample
decks at one corner (datasheet, section 6.2), `make plots`
redraws the datasheet plots (it needs pip's matplotlib, which CI does not install) from a finished sign-off run (`CI_RUN=` its
build folder, `RUN_NAME=` its name) and a sweep of the model bench, and
`make selftest` runs self-test on the transistor slice with rom_bist in
Icarus through d_cosim, at tt, outside CI.

The sign-off's CPU time is a budget of 150 minutes, so that a machine
with 2 cores stays within CI's 120 minutes. `.ci/run` prints the wall and
CPU minutes of `make signoff` (user and system time of every child, from
`/usr/bin/time`). The table below gives the minutes of each bench from the
run folders (first file to last) of two clean-clone runs of `.ci/run` with
an empty HOME on this machine (8 cores): before the cut at a52afe4, and
after it at c28e99f. The read, weak-cell, standby and model slice decks
and the offset bench's path run take KLU, the offset bench's path run runs
at a reltol of 3e-4, the margin deck stops after its last SAE, and the two
configurations share the eight cores (tiller_rom 7, rom_core 1) instead of
starting up to 16 runs at once. c28e99f also holds the sense-path change of
the design review's section 8, and the weak-cell bench runs at every corner
there. A whole sign-off of the cut alone, at 0cd649e on the sense path of
a52afe4, kept every figure within the bounds set for the cut except one
margin sample and the precharge deck at ff_hot, both moved by KLU, so after
c28e99f those two decks went back to the default solver (design failures,
entry 25).

| Bench | Runs | a52afe4 (min) | c28e99f (min) | 41adb2e (min) | 585889b (min) | 7cece46 (min) | cb7b4e5 (min) | eb5b11a (min) | 52eeee5 (min) |
|-------|------|---------------|---------------|---------------|---------------|---------------|---------------|---------------|---------------|
| read | 10, then 6 | 86.1 | 57.3 | 59.2 | 47.4 | 44.9 | 38.4 | 33.5 | 78.0 |
| offset | 150 | 40.5 | 31.3 | 27.8 | 64.1 | 47.5 | 40.3 | 38.6 | 130.1 |
| margin | 100 | 26.3 | 19.6 | 23.1 | 29.4 | 27.4 | 22.3 | 19.7 | 89.8 |
| precharge | 5 | 8.4 | 6.6 | 6.9 | 7.4 | 10.7 | 6.3 | 9.5 | 25.2 |
| model | 5 | 8.2 | 7.5 | 5.2 | 8.0 | 8.6 | 6.0 | 5.9 | 17.0 |
| weakcell | 1, then 5 | 2.3 | 7.8 | 6.2 | 8.7 | 7.9 | 5.8 | 5.5 | 13.8 |
| standby | 5 | | | 4.7 | 7.2 | 6.0 | 4.7 | 4.6 | 11.0 |
| flow | 1 | 2.5 | 3.0 | 2.1 | 2.3 | 2.9 | 2.0 | 1.8 | 4.7 |
| bist | 1 | 0.3 | 0.4 | 0.3 | 0.5 | 0.7 | 0.4 | 0.3 | 1.4 |
| rom_core: core_tau, kit_rules | 6 | 1.7 | 3.3 | 2.3 | see below | see below | see below | see below | see below |
| margin_weak | 40 | | | | 11.1 | 9.8 | 8.1 | 8.0 | 34.5 |
| `make signoff`, CPU (user and system) | | not measured alone | 123.6 | 139.1 | 194.0 | 170.7 (clean clone) | 140.2 (clean clone) | 132.9 (clean clone) | 417.7 (clean clone) |
| `.ci/run`, CPU | | 165.3 | 124.4 | 140.1 | 210.5 (a03755c) | not measured | not measured | not measured | not measured |
| `.ci/run`, wall | | 25 | 22 | 22 | 33 (a03755c) | 26 | 21 | 20 | 64 |

At a52afe4 the run folders add up to more than the CPU time, because up to
16 runs shared the eight cores and a folder's span then includes waiting.
The run at c28e99f shared the machine with design-time runs of the
crossings and of the standby bench, so its figures are if anything high.
41adb2e adds the standby bench and takes the margin and precharge decks off
KLU, and its run had the machine to itself. Its figures equal those of
c28e99f in the results table above (splits within 0.6 mV, access times
within 0.05%), and it ended with SIGNOFF PASS for rom_core, SIGNOFF OPEN for
tiller_rom with only the two aims open, 339 tests passed and exit 0. The
faults rerun their rows after the benches and take about 2 minutes of wall
time.

585889b holds the balanced reference, the weak-cell margin bench, the
replay offset bench, the drawn latch and keeper, and the 250 MHz row at
ss_cold alone. Its column is a whole `make signoff` in the work tree with
nothing else running on the eight cores (29 minutes of wall time), and the
rom_core, sense_amp and keeper configurations and the faults take the
8 minutes between the benches' sum (186.2) and the total. The sign-off is
over its budget of 150 CPU minutes, and the clean-clone run of `.ci/run` at
a03755c, whose sign-off printed 31 minutes of wall time and 208.9 CPU
minutes, more so. That is mostly through the replay offset bench
(about 26 CPU seconds a sample against 11 before) and the extracted latch in
every slice bench, and the budget stands open in the pending list (design
failures, entry 39).

The column at 7cece46 is the clean-clone run of `.ci/run` with an empty
HOME at that commit (sign-off 25 minutes of wall time and 170.7 CPU
minutes, SIGNOFF PASS for every configuration), with a reviewer's
single-core runs on the machine beside it. The offset bench there
replays the slice's own history through behavioural sources, its path run
and the margin decks stop after their last edge, and the weak-cell and
standby decks run at a reltol of 2e-4 (design failures, entries 40 and
41). A whole `make signoff` in the work tree an hour earlier, with these
changes but the reltol one, took 198.4 CPU minutes, and every deck
that had not changed took longer there than at 585889b, so this machine's
CPU time moves with its host's load by as much as the cuts.

The column at cb7b4e5 is the clean-clone run of `.ci/run` with an empty
HOME on the slice without DIS (sign-off 20 minutes of wall time and 140.2
CPU minutes, SIGNOFF PASS for every configuration), with nothing else
running on the machine. Without DIS a bitline moves only when a read
discharges it, and every slice bench took less time; the sign-off is
within its budget of 150 CPU minutes there, by less than this machine's
run-to-run spread. The column at eb5b11a adds the precharge bench's six
accesses of the design review's history (sign-off 19 minutes of wall time
and 132.9 CPU minutes on a machine that ran faster than an hour before).
Clean-clone runs of the same benches later printed 130.4 (at 9f808f2) and
148.8 CPU minutes (at 1c83645, which changes no deck), so the sign-off
stayed within its budget of 150 on this machine with the short margin
path, but by as little as 1.2 minutes when the host was busy.

The column at 52eeee5 is the clean-clone run of `.ci/run` with an empty
HOME on the whole-slice margin path (sign-off 62 minutes of wall time and
417.7 CPU minutes; SIGNOFF PASS for rom_core, sense_amp and keeper and
SIGNOFF OPEN for tiller_rom, 396 tests passed, exit 0). The machine ran
slower that day: the read, precharge, weak-cell, standby and flow benches,
which did not change, took 2.3 to 2.7 times their minutes at eb5b11a.
Scaled by that, the sign-off would take about 160 to 180 CPU minutes on the
machine of the earlier columns, with the margin bench about 1.8 times, the
weak-cell margin bench 1.8 and the offset bench 1.4 times their cost on the
short path, so the budget stands open in the pending list (design
failures, entry 45). The clean-clone run at 432edac, which changes only documents and
the pending list's reasons, printed 377.4 CPU minutes (55 minutes of wall
time), the same verdicts and figures, and exit 0.

One run of the read, margin and offset benches at tt was timed with
`signoff sim` before and after the first drawing of the latch and keeper,
with three helpers' runs sharing the machine, so the absolute figures are
high: read 872 s before (schematic latch, at ef62541) and 966 s after (first
drawing, at 7b65c6f), margin 19.2 and 19.0 s a sample, and offset 20.7 s a
sample before on the held-input bench. In the sign-off at 585889b one
replay offset sample at tt took 26.4 s (path run 9.3 s, latch searches 7.6
and 9.5 s).

## 7 Documents

`doc/datasheet.rst` is the datasheet, `doc/design_review.rst` the review
tables, `doc/failures.rst` the design failures met and their fixes, and
`doc/crossings.rst` the runs at the crossings of the ranges. The
design draws on "Survey of Low Power Techniques for ROMs" (E. de Angel and
E. E. Swartzlander, Jr.), section 3 on NMOS precharge and buffer tapering.
