# tiller-rom

tiller-rom is a 64-word by 4-bit mask-programmed NOR ROM slice on IHP SG13G2
sg13_lv devices. It reads at 200 MHz from 1.2 V (1.08 to 1.32 V, -40 to 85 C)
and holds bits 15 to 12 of the coefficients of a 64-tap decimation filter
beside a receiver's multiply-accumulate datapath. Four slices make a 16-bit
store.

NMOS followers precharge the bitlines to VDD minus Vt, so no bitline swings
above about 0.9 V. A transmission gate equalizes each sense input with its
reference during precharge, and PMOS-input StrongARM latches compare the
selected bitline with a reference column of half-strength cells. TM adds a
quarter-strength leg to every reference column for a margin read. Q is held
in keeper latches between accesses.

## 1 Block diagram

The slice is built from the blocks below, one subcircuit a file under
`circuits/`.

```
CLK ──► clk_buffer ──► timing ──► PRE, EQ, WLEN, SAE, DIS
A[5:0], CE, TM ─┐
BA[5:0], BSEL ──┴► input_register ──► predecoder ──► wl_driver x16 ──► WL[15:0], WLT[15:0]
                                   └► column decode ───────────────► CS[3:0]
rom_core : 16 x 16 cells + 4 reference columns, NMOS precharge, DIS discharge,
           4:1 NMOS column mux + dummy switches, equalizer TG
           ──► SA_IN[3:0], SA_REF[3:0] ──► sense_amp x4 ──► keeper x4 ──► Q[3:0]
rom_bist (not built yet) : Q[3:0] ──► MISR ──► SIG[15:0], DONE ; drives BA, BSEL
```

| File                         | Block                                                             |
|------------------------------|-------------------------------------------------------------------|
| `circuits/clk_buffer.spice`     | Two-stage clock buffer, taper 4                               |
| `circuits/input_register.spice` | Eight flops (A[5:0], CE, TM), BA/A mux, CE and TM forced by BSEL |
| `circuits/predecoder.spice`     | Two row 2-to-4 predecoders and the column 2-to-4 decoder      |
| `circuits/wl_driver.spice`      | NAND3 and taper-4 wordline inverter, WLT = WL and TM          |
| `circuits/timing.spice`         | Replica delay, access gate and the delay line of the sequence |
| `circuits/rom_core.spice`       | Array, reference columns, precharge, discharge, mux, equalizers (generated) |
| `circuits/sense_amp.spice`      | PMOS-input StrongARM latch                                    |
| `circuits/keeper.spice`         | NOR latch holding Q and the Q driver                          |
| `circuits/rom_slice.spice`      | The slice joined from the blocks                              |

`circuits/rom_core.spice` and `circuits/rom_core_weak.spice` (one stored 1 at
60% width) are written by `scripts/rom_image.py` from the golden image. The
slice-level decks `benches/read.sp`, `benches/precharge.sp` and
`benches/weakcell.sp` are written by `benches/slice_decks.py`. Both are
committed, and CI rebuilds them and fails if they differ.

## 2 Results

The table below holds the figures of the whole sign-off run
(`signoff run signoff/tiller_rom.toml`), every one from the schematic with
estimated wire loads. Worst is over the five corners (tt, ss_cold, ff_hot,
sf_hot, fs_cold) and, where the row has samples, over the fixed-seed
mismatch samples.

| Row | Limit | Worst | Where | Status |
|-----|-------|-------|-------|--------|
| read_typical, words read at 200 MHz | at least 64 | 64 words | tt | met |
| read_corners, words read at 200 MHz | at least 64 | 64 words | every corner | met |
| access_time, clock to Q | at most 3.0 ns | 2.986 ns (tt 2.02 ns) | ss_cold | met |
| read_250mhz (stretch) | at least 64 | 64 words | every corner | met |
| bitline_split_0 (stretch), 20 samples | at least 50 mV | 53.2 mV | ss_cold | met |
| bitline_split_1 (stretch), 20 samples | at least 50 mV | 105.6 mV | sf_hot | met |
| latch_offset (stretch), sigma of 30 samples | at most 10 mV | 8.58 mV | ff_hot | met |
| sense_margin_0_mv (split less 3 sigma) | at least 50 mV | 27.5 mV | ss_cold, ff_hot | unmet, pending |
| sense_margin_1_mv (split less 3 sigma) | at least 50 mV | 79.9 mV | sf_hot, ff_hot | met |
| equalization | at most 20 mV | 10.9 mV | ss_cold | met |
| weak_cell_tm_low, weak_cell_tm_high, nominal_cell_tm_high | 1 each | 1 each | tt | met |
| read_power | at most 0.6 mW | 0.389 mW | tt | met |
| model, self-test and flow rows | | not measured | | not built, pending |

The precharge bench also prints the selected bitline against its reference
bitline when the wordline reaches 10% (at most 77 mV, at ff_hot, which the
equalizer removes from the sense inputs) and the time from column select
settled to EQ falling (at least 0.18 ns, at ff_hot).

## 3 Ports

The transistor slice `rom_slice` has these ports. ST, RST_N, SIG and DONE
belong to the self-test logic, which is not built yet.

| Port      | Dir | Description                                              |
|-----------|-----|----------------------------------------------------------|
| CLK       | in  | Clock, 200 MHz                                           |
| A[5:0]    | in  | Address; A[5:2] row, A[1:0] column                       |
| CE        | in  | Chip enable; low at the clock edge means no access       |
| TM        | in  | Margin read; adds the quarter-strength reference leg     |
| BA[5:0]   | in  | Self-test address                                        |
| BSEL      | in  | Selects BA and forces CE and TM high                     |
| Q[3:0]    | out | Data, bits 15 to 12; 20 fF load each                     |
| VDD, VSS  | pwr | 1.2 V supply                                             |

Q is undefined from power-up until the first access. An access takes its
sequence from the clock delayed by the replica path while CLK is high, so CLK
must stay high for at least 2.0 ns at 200 MHz.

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
- The read testbench keeps CE low for 1 us with the clock stopped except for
  the last four cycles, because a running clock only costs simulation time
  while CE is low. The precharge and weakcell testbenches start from the
  operating point, which is the fully crept precharge of an unbounded idle.

## 5 Sign-off

The project's sign-off is the command `signoff`, which is a required tool.
Only a run whose last line reads SIGNOFF PASS is signed off. SIGNOFF OPEN
means that everything that failed is on the list of open items,
`signoff/pending`, which CI prints. `signoff/tiller_rom.toml` is the
configuration, and it includes `signoff/tiller_rom.limits.toml`, the
committed copy of the locked limits.

## 6 Set-up and checks

On a fresh machine with the toolchain on PATH, two commands do all the
set-up and checking.

```
bash .ci/run        # installs what it uses, builds, runs signoff run whole and the tests
make test           # the unit tests alone
```

`make` builds the image and netlists and runs the read testbench at tt, and
`make check` runs what CI runs. On this machine (8 cores) `.ci/run` took
49 minutes on a clean clone with an empty HOME, and ended with SIGNOFF OPEN
(everything that failed is on the open list). Most of that time is the ten
read runs, about 20 minutes each, and the planted fault, which reruns the
read bench at tt after them. That is over the 30-minute aim.

## 7 Documents

`doc/datasheet.rst` is the datasheet, `doc/design_review.rst` the review
table, and `doc/failures.rst` the design failures met and their fixes. The
design draws on "Survey of Low Power Techniques for ROMs" (E. de Angel and
E. E. Swartzlander, Jr.), section 3 on NMOS precharge and buffer tapering.
