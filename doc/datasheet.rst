====================
tiller-rom datasheet
====================

1 Description
=============

tiller-rom is a 64-word by 4-bit mask-programmed NOR ROM slice on IHP SG13G2
sg13_lv devices, reading at 200 MHz from 1.2 V. It holds bits 15 to 12 of
the coefficients of a 64-tap low-pass filter (``scipy.signal.firwin(64,
0.25)``, largest tap scaled to 32767, 16-bit two's complement). Word k sits
in row k >> 2 and column k & 3 of every group, and a stored 1 is a cell with
its source contacted to VSS. Four slices make a 16-bit store.

The bitlines are precharged by minimum-length NMOS followers, so they settle
near VDD minus Vt. Each bitline also carries a PRE-gated diode bleeder that
draws about what the follower still delivers at the end of a normal
precharge, so a long idle leaves the bitlines at the level of a normal
precharge instead of letting them creep up. After an access each bitline
is left where the read took it, and the followers recharge the discharged
ones. An earlier discharge pulse (DIS), which grounded every bitline after
every access, was removed once the bleeders held the idle level (section
5).

A transmission gate equalizes each sense input with its reference during
precharge, and a PMOS-input StrongARM latch compares the selected bitline
with a reference column of half-strength cells. TM adds a quarter leg to
every reference column for the margin read. The mux and reference switches
are 0.5/0.30 um, longer than the followers, so their lower threshold lets
them conduct at the precharge level. A weak PMOS holds each latch's tail at
about 0.95 V while the sense inputs are equalized, at tt for about 1 uA a
latch, so the first decision after an idle time is as fast as any other.
It is off from the end of precharge to SAE, so the input pair loads the
sense inputs less while they split.

The self-test controller ``rom_bist`` is the only synthesised logic. It
takes the address port, reads all 64 words with TM high and compacts Q into
a 16-bit signature for the production tester. A real-number model of the
slice, ``rom_slice_model``, has the slice's ports and stands for it in the
self-test bench.

2 Ports
=======

The slice with its self-test controller has the ports below. BA[5:0] and
BSEL run from ``rom_bist`` to the transistor slice ``rom_slice`` and are not
pins of the whole.

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Description
   * - CLK
     - in
     - Clock, 200 MHz; high and low each for at least 2.0 ns
   * - A[5:0]
     - in
     - Address; A[5:2] row, A[1:0] column
   * - CE
     - in
     - Chip enable; low at the clock edge means no access
   * - TM
     - in
     - Margin read; adds the quarter leg to the reference
   * - ST
     - in
     - Self-test start, asynchronous, synchronised to CLK
   * - RST_N
     - in
     - Asynchronous reset of the self-test logic, active low
   * - Q[3:0]
     - out
     - Data, bits 15 to 12; 20 fF load each
   * - SIG[15:0]
     - out
     - Self-test signature, held from DONE until the next start
   * - DONE
     - out
     - Self-test finished, SIG valid
   * - VDD, VSS
     - power
     - 1.2 V supply (1.08 to 1.32 V)

Q is undefined from power-up until the first access. SIG is 0xFFFF and DONE
low after reset.

3 Registers
===========

The registers below hold the slice's state. The input register sits in the
transistor slice and is clocked by the buffered clock (ck). The self-test
registers are standard cells. The synchroniser runs on the free clock, and
the others on a clock gated off while no self-test runs.

.. list-table::
   :header-rows: 1

   * - Register
     - Bits
     - Clock
     - Reset
     - Function
   * - Address
     - 6
     - ck
     - none
     - A[5:0], or BA[5:0] when BSEL is high
   * - CE
     - 1
     - ck
     - none
     - CE, forced high by BSEL
   * - TM
     - 1
     - ck
     - none
     - TM, forced high by BSEL
   * - Start synchroniser
     - 3
     - CLK
     - 0
     - two stages on ST and a third for the edge
   * - Run flag
     - 1
     - gated
     - 0
     - set by a start, cleared on the last edge; drives the clock gate
   * - Counter
     - 7
     - gated
     - 0
     - address n of the walk, 0 to 64
   * - MISR
     - 16
     - gated
     - 0xFFFF
     - signature, output on SIG
   * - DONE
     - 1
     - gated
     - 0
     - set on the last edge, cleared by a start

BA is {n[5:3], n[0], n[2:1]} of the counter and BSEL is high while the run
flag is set and n is below 64. The MISR steps as next = {m[14:0], m[15] ^
m[14] ^ m[12] ^ m[3]} xor {12'b0, Q}.

4 Read sequence
===============

Every access follows the order below, started by the rising clock edge when
CE is registered high. The times are from the CLK pin's 50% point to each
signal's 50% point, at tt on the extracted core, for a stored 1 read in a
column not selected before. They come from a copy of the model bench's path
deck at tt with edge measures added, run once in ngspice outside CI
(nominal devices, the extracted core of the model bench's run at 6608075).

.. list-table::
   :header-rows: 1

   * - Step
     - Event
     - tt (ns)
   * - 1
     - CLK rises. A, CE and TM are registered, and the new column select
       turns on while PRE and EQ are still on.
     - 0
   * - 2
     - G rises when the clock, delayed by the replica of the register and
       decoder path, meets the registered CE. PRE and EQ fall.
     - 0.61
   * - 3
     - WLEN rises two inverter delays after G, and one wordline rises.
     - 0.79
   * - 4
     - SAE rises, about 1.0 to 1.6 bitline time constants after the wordline.
     - 1.28
   * - 5
     - The latches resolve and the keepers drive Q into 20 fF.
     - 1.56
   * - 6
     - WLEN falls, and the wordline with it.
     - 1.57
   * - 7
     - SAE falls, and PRE and EQ rise.
     - 1.96 to 1.99

The timing diagram shows one access at tt.

::

            0    0.61 0.79     1.28  1.56 1.57     1.96 1.99        2.0 (min)   5.0
            |    |    |        |     |    |        |    |            |          |
   CLK    __/‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾\__________/‾
   A, CE  ==X=============================================================================
   PRE,EQ ‾‾‾‾‾‾‾‾\___________________________________________/‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾
   WL     _____________/‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾\____________________________________________
   SAE    _________________________/‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾\_________________________
   Q      =================================X==============================================

The sequence runs from the delayed clock while CLK is high, and its pulses
end early once CLK falls. CLK must therefore stay high for at least 2.0 ns
and low for at least 2.0 ns. Every read testbench holds CLK high for exactly
2.0 ns, at 200 MHz and at 250 MHz, at every corner, so the minimum high time
is the one simulated. A shorter low time is not simulated. Between accesses
and while CE is low the array stays precharged with EQ on, and Q holds.
A, CE and TM must meet the input register's setup and hold at ck, which is
the CLK pin delayed by the clock buffer (90 ps at ff, 1.32 V, -40 C and 180
ps at ss, 1.08 V, 125 C, from the flow bench). The register's setup of 0.25
ns and hold of 0.15 ns at ck are design numbers that no bench measures.

5 Electrical characteristics
============================

The figures below come from the clean-clone CI run at 52eeee5 (``bash
.ci/run``, which runs ``signoff run`` on every configuration), on the slice
without DIS. Every bench simulates the C-only extraction of the drawn core,
sense latch and keeper with the schematics of the other blocks, which carry
estimated wire loads, and the routing estimate between the blocks. The
margin, weak-cell margin, offset and model benches run the whole slice, as
the read bench does. The corners are tt (1.2 V, 27 C), ss_cold (1.08 V,
-40 C), ff_hot (1.32 V, 85 C), sf_hot (1.08 V, 85 C) and fs_cold (1.08 V,
-40 C). Split figures are the worst of 20 fixed-seed mismatch samples, and
offsets are the sigma of 30.

.. list-table::
   :header-rows: 1

   * - Parameter
     - tt
     - ss_cold
     - ff_hot
     - sf_hot
     - fs_cold
     - Limit
   * - Words read at 200 MHz
     - 64
     - 64
     - 64
     - 64
     - 64
     - 64
   * - Clock-to-Q access time (ns)
     - 1.89
     - 2.66
     - 1.49
     - 2.40
     - 2.19
     - 3.0 max
   * - Words read at 250 MHz
     - not run
     - 64
     - not run
     - not run
     - not run
     - 64 (stretch, ss_cold)
   * - Supply power reading at 200 MHz (mW)
     - 0.423
     - 0.312
     - 0.575
     - 0.331
     - 0.334
     - 0.6 max at tt
   * - Stored-0 split at SAE (mV)
     - 105.6
     - 61.3
     - 122.9
     - 74.2
     - 108.2
     - 50 min (stretch)
   * - Stored-1 split at SAE (mV)
     - 111.3
     - 84.5
     - 120.8
     - 83.2
     - 98.9
     - 50 min (stretch)
   * - Stored-1 split with TM high (mV)
     - 33.0
     - 26.1
     - 29.3
     - 26.3
     - 21.2
     -
   * - SAE after the wordline, bitline time constants
     - 0.76 to 0.96
     - 0.95 to 1.24
     - 0.64 to 0.76
     - 0.71 to 0.92
     - 0.92 to 1.18
     - 0.8 to 2.0 (plan)
   * - Latch offset sigma (mV)
     - 3.97
     - 2.45
     - 4.93
     - 4.05
     - 3.33
     - 10 max (stretch)
   * - Sense input to reference at the wordline's 10% (mV)
     - 5.5
     - 13.5
     - 2.2
     - 6.6
     - 8.6
     - 20 max
   * - Selected bitline to reference bitline at the same time (mV)
     - 8.7
     - 16.6
     - 7.3
     - 12.3
     - 10.3
     -
   * - Column select settled to EQ falling (ns)
     - 0.15
     - 0.19
     - 0.15
     - 0.21
     - 0.14
     - above 0
   * - Model access error (%)
     - 4.97
     - 4.83
     - 4.58
     - 3.51
     - 5.37
     - 15 max
   * - Margin path's first-read split less the whole slice's (mV)
     - -0.62
     - +0.37
     - +0.09
     - +0.17
     - -0.48
     - -3 to 3 (project)

The slowest access is not at a locked corner. Slow process at 1.08 V and
85 C reads all 64 words with an access time of 2.967 ns, which is the
worst-case access time of the slice (the crossing ss_hot of the crossings
document, read bench run with ``signoff sim`` at commit 99a8f48). With the
schematic latch and keeper it was 2.724 ns, so the drawn latch and keeper
cost 0.24 ns there, against an aim of 0.05 ns that stands open.

SAE comes 0.64 to 0.76 bitline time constants after the wordline at ff_hot,
below the lower edge of the plan's window in every sample, and below it in
some samples at tt and sf_hot, where the stored-1 splits are 83 mV and
more. The 0.5/0.30 um switches couple the sense inputs to the bitline while
the wordline rises, so the bitline's time constant is longer than with the
0.13 um switches of earlier runs, and SAE sits earlier in time constants.
With the self-test logic idle (0.042 mW, section 9) the supply power reading
at 200 MHz is 0.465 mW at tt without DIS (0.530 mW with it), against 0.6 mW.

The read bench gives every block its own supply source, so each read run
prints the power of each block, and the blocks add up to the slice's read
power. The table below is the tt run at 200 MHz of the clean-clone CI run
at eb5b11a (extracted core, latch and keeper, the other blocks as
schematics, DIS removed), beside the same run of the clean-clone CI run at
7cece46 with DIS.

.. list-table::
   :header-rows: 1

   * - Block
     - Power at tt (mW)
     - Share
     - With DIS (mW)
   * - clk_buffer
     - 0.0250
     - 5.9%
     - 0.0250
   * - input_register (eight flops)
     - 0.0290
     - 6.9%
     - 0.0290
   * - predecoder
     - 0.0207
     - 4.9%
     - 0.0207
   * - wl_driver (16)
     - 0.0298
     - 7.1%
     - 0.0298
   * - timing
     - 0.1579
     - 37.4%
     - 0.1704
   * - rom_core
     - 0.0609
     - 14.4%
     - 0.0996
   * - sense_amp (4)
     - 0.0702
     - 16.6%
     - 0.0841
   * - keeper (4, with the 20 fF Q loads and the Q wire)
     - 0.0291
     - 6.9%
     - 0.0294
   * - Total
     - 0.4226
     - 100%
     - 0.4879

The timing block takes more than a third of the read power, most of it in
the delay line and the drivers of PRE, WLEN and SAE, each of which switches
every access. Without DIS a bitline is recharged only after a read has
discharged it, so the core draws 39% less. The latches draw 17% less as
well, a change whose cause has not been analysed.
The slowest access at the ss_hot crossing is 2.967 ns without DIS
(``signoff sim`` at 99a8f48), and the standby currents are unchanged.
Without DIS the precharge bench also replays the design review's history
of section 10 (a column left unselected for six accesses while the
reference and the other columns were discharged, then read as a stored 1),
which binds at ss_cold: the equalization there is 13.5 mV (clean-clone CI
run at eb5b11a),
against 12.6 mV for the bench's first eight accesses alone and 13.7 mV with
DIS.

The standby current with CE low is given in the table below, from the
standby bench in the clean-clone CI run at 41adb2e (the same figures as
``signoff sim`` of the bench at 8dff1f6). The slice starts from its operating point
with CE low, the clock is held low for 2 us and the current is averaged over
the second microsecond, then the clock runs at 200 MHz with CE still low and
the current is averaged over eight cycles.

.. list-table::
   :header-rows: 1

   * - Corner
     - Clock stopped (uA)
     - Clock running at 200 MHz (uA)
   * - tt
     - 35.7
     - 70.3
   * - ss_cold
     - 10.0
     - 40.5
   * - ff_hot
     - 69.7
     - 109.6
   * - sf_hot
     - 20.5
     - 51.7
   * - fs_cold
     - 27.6
     - 58.7

The operating point is no idle state at the hot corners. There it leaves
some keepers at their metastable point, where both halves of the NOR latch
conduct (402.6 uA at ff_hot, of which 333 uA is in two keepers), and only
the transient resolves them, after 146 ns at ff_hot, about 60 ns at sf_hot
and about 40 ns at fs_cold. The bench therefore averages only after 1 us,
and prints its figure only when every keeper has resolved and the two
halves of the window agree within 1%. With the clock running the clock
buffer, the register flops and the timing block's replica path add their
switching, while the access gate keeps PRE, WLEN and SAE still. The
bench's rows (``standby_stopped`` at most 80 uA and ``standby_clocked`` at
most 120 uA, every corner) are stretch rows of the project that state these
maxima.

6 Sense margin and offset
=========================

The sense margin is the worst split less three sigma of latch offset, each
taken at its worst corner. On the extracted core, sense latch and keeper the
specification's goal is met for a 1 read and missed for a 0 read, and the
project's aims of 75 mV are missed on both; the offset aim of 7 mV is met.
The table below is from the clean-clone CI run at 52eeee5 (extracted core,
latch and keeper).

.. list-table::
   :header-rows: 1

   * - Goal
     - Worst split
     - Worst offset sigma
     - Margin
     - Limit
   * - sense_margin_0_mv
     - 61.3 mV (ss_cold)
     - 4.93 mV (ff_hot)
     - 46.5 mV, unmet
     - 50 mV min (project aim 75)
   * - sense_margin_1_mv
     - 83.2 mV (sf_hot)
     - 4.93 mV (ff_hot)
     - 68.4 mV
     - 50 mV min (project aim 75)

The goals take the worst split and the worst sigma from any corner. Taken
at one corner, the split less three sigma of that corner's offset is given
in the table below, from the same run.

.. list-table::
   :header-rows: 1

   * - Corner
     - Stored 0 (mV)
     - Stored 1 (mV)
   * - tt
     - 93.7
     - 99.4
   * - ss_cold
     - 53.9
     - 77.2
   * - ff_hot
     - 108.1
     - 106.1
   * - sf_hot
     - 62.0
     - 71.0
   * - fs_cold
     - 98.2
     - 88.9

The stored-0 split is taken over the first read after idle (word 4 from the
operating point) and the stored-1 split over word 9, a column that no
earlier access selected. The bench does not read word 1 right after word 0,
which discharged its column one access before, nor word 4 right after
word 1. In a hand run of the whole slice at ss_cold without mismatch (words
4, 0, 1 and 4 after idle, on the margin deck's circuit at 52eeee5,
extracted core, latch and keeper) word 1
split 97.6 mV against 100.4 mV for word 9 in the model bench's path run, and
word 4 after word 1 split 102.2 mV against 88.8 mV after idle, so the
stored-1 figures may be some 3 mV high and the stored-0 figures hold.

The two worst splits are 22 mV apart. The first read after idle spreads
most: at ss_cold its 20 samples run from 61.3 to 112.6 mV, because the two
sense inputs sit near their own bitlines through a long idle, where the
equalizer conducts weakly against the mux and reference switches, and they
start the read up to 30 mV apart (design failures, entry 47). The
equalization row is measured without mismatch and reads 13.5 mV at
ss_cold. Every change of the simulated netlist renumbers its devices, so
each fixed seed draws its mismatch on other devices, and the samples of the
whole-slice path are not paired with those of the earlier short path or of
an earlier layout (design failures, entry 35).

6.1 Offset bench
----------------

The offset bench measures the latch as the slice drives it. It first runs
the margin bench's path, the whole slice, at the same corner and sample, and
records the group-0 bitlines, the reference bitline, the column selects,
EQ, EQB and SAE. For the first read after idle (a stored 0) and for the read
after it (a stored 1), a latch deck replays these waveforms into a copy of
the core's group-0 sense nodes: the four mux switches, the four reference
switches, the equalizer and the extracted wiring capacitance. Both decks
start from the operating point of a long idle, as the path run does, and
replay from 0.3 ns before the first read's EQB rises until 0.1 ns after the
judged read's SAE starts to fall, so the steady read's deck has the latch
decide the first read one cycle before, as in the slice. The keeper starts
holding the opposite of the first decision, so every judged read must flip
Q. The copied devices take no mismatch, because the path run holds the
core's own. The bitlines are replayed rather than SA_IN and SA_REF, which
already carry the kickback of the path run's latch, so the latch under test
kicks its sense inputs once and sees them still falling at SAE, as in the
slice. The replayed waveforms are behavioural sources that interpolate the
path run's points and set no breakpoints (design failures, entry 40).

Until that entry the keeper was preset by an SAE pulse 2 ns before a replay
of the judged read alone. The latch had not come back to the state of a
long idle by then: on sample 1 at tt the offset of the first read moved
from 3.2 to 6.3 mV as that wait grew from 2 to 10 ns (latch decks rerun on
the path run of the clean-clone CI run at a03755c), and the mean offset at
ff_hot was -3.0 mV against -0.5 mV with the slice's history, for a sigma
that moved by 0.1 mV (4.87 to 4.97 mV; ``signoff sim`` of the offset bench
at ff_hot on 1c0b13c and on the change). All of these ran on the extracted
core, latch and keeper.

A DC source in series with the latch gate that SA_IN drives is searched for
the value at which the decision turns, once with the latch connected as in
the slice (v_n) and once with its two gates exchanged (v_x), each to 0.5 mV
or finer.
The bench prints the figures below for each read, in mV, with SA_IN - SA_REF
at SAE (the split, signed) taken from the path run.

.. list-table::
   :header-rows: 1

   * - Figure
     - Definition
   * - offset_first_mv, offset_steady_mv
     - (v_n - v_x) / 2, the latch's own offset under the slice's inputs
   * - offset_mv
     - The one of the two with the larger magnitude. Its sigma over 30
       samples is the latch_offset row.
   * - flip_first_mv, flip_steady_mv
     - v_n plus the split: the planted value at which the read turns, less
       its split at SAE. This is the in-place figure of section 6.2.
   * - drift_first_mv, drift_steady_mv
     - -(v_n + v_x) / 2 less the split: how far the split grows after SAE
       while the latch integrates it
   * - replay_first_mv, replay_steady_mv
     - The latch deck's SA_IN - SA_REF 50 ps before SAE less the path
       run's, a check of the replay

The flip figure of a read is its offset less its drift. The drift has a
mean of -24 to +42 mV that differs between the two reads and between
corners, and a spread of 2.3 to 4.5 mV of its own from the path, so the
larger of a sample's two flip figures would mix two distributions. The
exchanged search removes the drift from each sample, and what is left is
the latch's. The replay check has a sigma of 2.1 to 3.4 mV, the share of the
split at SAE that the core's switch and equalizer mismatch makes in the
path run and the copied devices do not.

The table below gives the figures at each corner over 30 samples on the
schematic latch, from ``signoff sim signoff/tiller_rom.toml offset`` at 698ce97. Three samples
(ss_cold 19 and 23, fs_cold 19) ended there on a search check that was
too strict for the cold corners, and were run again at c0bd3f3, whose
search is the same. The last column is the bench as it was before, with
the inputs held still at the common mode at SAE behind 3 kohm and 12 fF
(clean-clone CI run at c28e99f). Both benches draw the same latch mismatch
in a given sample, so the columns compare sample by sample: at ff_hot the
two offsets of a read correlate at 0.99.

.. list-table::
   :header-rows: 1

   * - Corner
     - Common mode at SAE, first read (mV)
     - Offset sigma, first read (mV)
     - Common mode at SAE, steady read (mV)
     - Offset sigma, steady read (mV)
     - offset_mv sigma (mV)
     - Held inputs, before (mV)
   * - tt
     - 521 to 554
     - 6.63
     - 341 to 371
     - 6.44
     - 6.72
     - 7.77
   * - ss_cold
     - 397 to 433
     - 3.62
     - 224 to 258
     - 4.21
     - 4.24
     - 4.2
   * - ff_hot
     - 671 to 707
     - 8.27
     - 482 to 519
     - 8.11
     - 8.43
     - 9.48
   * - sf_hot
     - 476 to 512
     - 6.64
     - 321 to 351
     - 7.23
     - 7.26
     - 8.36
   * - fs_cold
     - 408 to 443
     - 5.32
     - 228 to 266
     - 5.18
     - 5.65
     - 5.6

Against the held inputs, the replay lowers the steady read's offset sigma
by 13 to 17% at tt, ff_hot and sf_hot and raises the first read's by 24 to
35% there. The cause of the first read's rise was not isolated. The judged
figure falls by 11 to 14% at those corners and is unchanged at the cold
corners. The aim of 7 mV is missed at ff_hot and sf_hot on these 30
samples.

The 30 fixed samples at ff_hot lie on the high side of the latch's spread.
Sixty more seeds (31 to 90, the bench run by hand on the same netlist at
c0bd3f3) give an offset_mv sigma of 7.19 mV, and all 90 give 7.58 mV. An
earlier version of the bench, whose copied switches drew mismatch of their
own ahead of the latch and so gave the latch other draws, gave 5.43 mV on
seeds 1 to 30 (design failures, entry 30).

6.2 Offset in place
-------------------

``make inplace CORNER=ff_hot`` checks the bench against the slice itself.
For each of the margin bench's 20 samples at the corner it puts a DC source
in series with the group-0 latch's SA_IN gate in the sample's own deck, and
searches, for the first read after idle and for the steady read, the
planted value at which Q turns, to 0.47 mV. That value less the sample's
split at SAE is the in-place figure, the bench's flip figure. The script of
698ce97, run at ff_hot on the margin bench's sample decks of the short path
(86 CPU minutes),
gave the figures below, with the bench's flip figures beside them.

.. list-table::
   :header-rows: 1

   * - Figure at ff_hot
     - In place, 20 samples
     - Offset bench, samples 1 to 30
     - Offset bench, 90 samples
   * - Flip figure sigma, first read (mV)
     - 6.19
     - 8.41
     - 7.69
   * - Flip figure sigma, steady read (mV)
     - 6.04
     - 9.08
     - 7.81
   * - Flip figure mean, first read (mV)
     - -42.5
     - -42.3
     -
   * - Flip figure mean, steady read (mV)
     - 30.1
     - 24.1
     -

The in-place run and the bench draw different latch mismatch, so each
sigma is a sample of the same spread. Two sample sigmas of 30 and 20 drawn
from one spread have a ratio within 0.67 to 1.55 with 95% probability (F
distribution with 29 and 19 degrees of freedom), and of 90 and 20 within
0.73 to 1.49. The ratios are 1.36 and 1.50 against samples 1 to 30 and 1.24
and 1.29 against all 90, so the bench and the slice agree within sampling
error, and the first read's mean agrees within 0.2 mV. In place, the first
read tolerates an adverse input of 252 mV on average and 222 mV at the mean
less three sigma, and the steady read 164 and 136 mV, against the splits of
203 and 130 mV at SAE, because the split keeps growing while the latch
integrates it.

7 Margin read and self-test
===========================

With TM high every reference column adds its quarter leg, so a stored 1 must
pull its bitline down faster to read correctly. The quarter cell is 0.15/1.07
um (about 0.48 of a cell's current at tt in a DC run, more than the
0.15/1.15 um half cell's 0.45, so the name is that of its place in the
plan). It was sized to place the TM-high reference midway between a nominal
cell and a cell of 60% width at tt, where the screen is specified, on the
earlier short margin path; on the whole slice the reference lies nearer the
60% cell (table below). At tt on the
extracted core a cell of 60% width reads correctly with TM low and fails
with TM high, and nominal cells read correctly with TM high (the weakcell
bench, nominal slice, no mismatch). The project's rows hold the same three
figures at every corner, and they are met at all five with these sizes
(sign-off at 585889b).

Both sides of the window are also measured under mismatch. The margin bench
gives the TM-high split of a nominal stored 1, and the weak-cell margin bench
(``benches/margin_weak.sp``, on rom_core_weak) reads word 4 after an idle
time and then the 60% cell at word 0, once with TM low and once with TM
high. Each
split is the reference less the sense input at SAE, so the 60% cell gives a
negative split when it fails as it should. The good side of the window is
the worst nominal split less three sigma of latch offset, and the weak side
is the worst 60% split, negated, less the same three sigma. Sigma cancels in
their difference, so the window is centred when the worst nominal and the
worst 60% split add to zero, which the goal tm_window_centre_tt_mv holds
within 5 mV at tt.

The table below gives both sides at each corner, from the clean-clone CI
run at 52eeee5 (extracted core, latch and keeper). The nominal split is the worst of 20 samples, the 60% cell's the
worst of 20 at tt and of 5 elsewhere (fewer samples away from tt keep the
sign-off's CPU time down), and the offset sigma is of 30.

.. list-table::
   :header-rows: 1

   * - Corner
     - Nominal TM-high split (mV)
     - 60% cell TM-high split (mV)
     - Offset sigma (mV)
     - Good side (mV)
     - Weak side (mV)
   * - tt
     - 33.0
     - -13.7
     - 3.97
     - 21.1
     - 1.8
   * - ss_cold
     - 26.1
     - -11.2
     - 2.45
     - 18.7
     - 3.8
   * - ff_hot
     - 29.3
     - -31.4
     - 4.93
     - 14.5
     - 16.6
   * - sf_hot
     - 26.3
     - -14.9
     - 4.05
     - 14.2
     - 2.8
   * - fs_cold
     - 21.2
     - -23.4
     - 3.33
     - 11.2
     - 13.4

At tt the two worst splits add to 19.3 mV, against the 5 mV of the goal
tm_window_centre_tt_mv, which stands open in the pending list (design
failures, entry 48). Both sides are positive at every corner, so under
these samples a good slice passes self-test and a 60% cell fails its
screen at any corner of the operating range, but the weak side has little
in hand: 1.8 mV at tt and 2.8 mV at sf_hot. The screen of a weak cell is
specified at tt, and a production screen should be run there.

Self-test is run as follows.

1. Hold RST_N low, then release it. SIG reads 0xFFFF and DONE is low.
2. Raise ST. It is sampled by a two-stage synchroniser, and the third rising
   CLK edge after ST rises starts the run. ST may stay high, and a held ST
   starts one run only. A rising edge of ST while a run is on is ignored.
3. The start edge clears DONE and the counter and loads the MISR with
   0xFFFF. BSEL goes high and the slice reads the 64 addresses in the order
   {n[5:3], n[0], n[2:1]} (0, 4, 1, 5, 2, 6, 3, 7, 8, 12 and so on) with TM
   high, whatever A, CE and TM do.
4. The MISR takes the Q of each address on the clock edge after the one
   that registered it. DONE rises on the 65th edge after the start edge,
   325 ns after it at 200 MHz.
5. Compare SIG with the golden signature 0x6474. SIG and DONE hold until the
   next start. A new run needs ST low for at least two clock periods and
   then high again.

The golden signature comes from ``scripts/rom_image.py``, which computes it
from the golden words in the same order. A signature of 0x376b means every
word read as 0000, and 0xFFFF with DONE low means that no run took place.

The signature detects a fault when the fault changes it.
``python3 -m scripts.rom_image coverage`` computes this for seven fault
classes and any image: a single flipped cell, a Q bit stuck at 0 or 1, an
address bit stuck at 0 or 1, a dead wordline, a dead column select, an open
data bitline, and a read of all zeros or all ones. A dead wordline leaves
neither the data bitlines nor the reference bitline of its row to fall, so
each latch settles on its own offset. The row is then taken to read any one
of the 16 words, and the fault counts as detected only if every such word
that differs from the row's contents changes the signature. A dead column
select and an open bitline read 0, because the sense input stays at the
precharge level while the reference falls. The table below gives the
detected and total faults of each class for the four images of the 16-bit
store, bits 15:12 being this slice.

.. list-table::
   :header-rows: 1

   * - Fault class
     - Bits 15:12
     - Bits 11:8
     - Bits 7:4
     - Bits 3:0
   * - Flipped cell
     - 256/256
     - 256/256
     - 256/256
     - 256/256
   * - Q bit stuck at 0 or 1
     - 8/8
     - 8/8
     - 8/8
     - 8/8
   * - Address bit stuck at 0 or 1
     - 12/12
     - 12/12
     - 12/12
     - 12/12
   * - Dead wordline
     - 16/16
     - 14/16
     - 13/16
     - 16/16
   * - Dead column select
     - 4/4
     - 4/4
     - 4/4
     - 4/4
   * - Open data bitline
     - 16/16
     - 16/16
     - 16/16
     - 16/16
   * - All-zero or all-one read
     - 2/2
     - 2/2
     - 2/2
     - 2/2

Only dead wordlines escape, in the images of bits 11:8 (rows 4 and 11) and
bits 7:4 (rows 0, 9 and 15), each for one word that the row may settle on.
The four words of a row are read two reads apart in the self-test order, so
a dead wordline makes a short burst of errors, which the MISR cancels when
each error equals the one before it shifted by two bits. An image can be
built whose signature equals that of an all-zero read (the unit tests hold
one), so a slice with such contents that read all zeros would pass. None of
the four images of the store is such an image.

The self-checking bench (``benches/bist_tb.sv``, the bist bench) runs
self-test around the model after reset, then twice more without reset, the
second time with ST held high for 150 cycles past DONE, while A, CE and TM
toggle. It checks the start latency, DONE and the MISR at the start edge,
the read order on BA, the end of BSEL, DONE's edge and the signature, and
that the held ST starts nothing more. The reset test
(``benches/bist_reset_tb.sv``) starts with every input unknown and counts
unknown bits on SIG, DONE, BA and BSEL through 40 idle cycles, a run and 40
more cycles. Both take the model's parameters from the model bench's block
runs at tt on the extracted core. In the clean-clone CI run at c28e99f the
bench gave no failure, three signatures of 0x6474 and no unknown output.

Self-test was also run once on transistors, outside CI: the whole slice at
tt on the extracted core in ngspice, with ``rom_bist`` in Icarus through
d_cosim (``make selftest``). The run (the script as at 87b9126, on the
netlists of the model bench's tt run at 1d0745c, rom_bist with a 0.35 ns
clock-to-output delay, a hand number for the routed logic at typical) ended
with DONE high and SIG 0x6474, the golden signature. The walk check that the
script has since d4a6237, applied afterwards to that run's waveforms, found
Q equal to the golden word before each capture at all 64 addresses.
BSEL was high for 320 ns, 64 periods.

8 Real-number model
===================

``model/rom_slice_model.sv`` is a SystemVerilog model of the slice with the
same ports as ``rom_slice``, and it runs in Icarus. On each rising CLK edge
with CE high, or BSEL high, it registers the address and TM (BA and TM high
under BSEL) and computes, for each bit, the sense inputs at SAE from the
precharge level and the time constants, measured at the sense inputs.
Each input falls exponentially once its lag behind the wordline is over.

.. code-block:: text

   t      = t_clk_sae - t_clk_wl                            wordline to SAE
   d(V0, tau, lag) = V0 exp(-(t - lag) / tau), or V0 while t < lag
   V_in   = d(vp, tau_cell, delay_cell)                     stored 1
   V_in   = vp - droop                                      stored 0
   V_ref  = d(vp_ref, tau_ref, delay_ref)                   TM low
   V_ref  = d(vp_ref, tau_ref_tm, delay_ref_tm)             TM high
   Q      = 1 when V_in - V_ref < offset
   t_Q    = t_clk_sae + t_fit + tau_latch ln(split_fit / |V_in - V_ref - offset|)

On the first access after a cycle without one, both inputs start from
vp_idle, the level that the bleeders hold, and with TM low the reference
falls with tau_ref_idle and delay_ref_idle, because the reference switch
conducts less at that level. t_fit and tau_latch are taken for Q rising or
falling. A latch whose decision would come after SAE falls (t_Q - t_clk_sae
above t_sae_high) leaves Q held, as the keeper does, and so does a cycle
with CE low. TM changes only the reference time constant and lag. A read
with an unknown select, address or TM drives Q unknown at SAE, and Q is
unknown until the first access.

The model bench (``benches/model.py``) gives every parameter again at the
corner it runs at, from block runs through the configuration's own netlists
(the extracted core and the schematics of the other blocks):

.. list-table::
   :header-rows: 1

   * - Parameter
     - Block run that gives it
   * - t_clk_wl, t_clk_sae, t_sae_high
     - Path run: the margin bench's circuit, the whole slice, with nominal
       devices. CLK to the wordline and to SAE at 50%, and SAE's high time,
       on a stored-1 read.
   * - vp, vp_ref, tau_cell, delay_cell, tau_ref, delay_ref, tau_ref_tm,
       delay_ref_tm
     - The same path run. vp and vp_ref are SA_IN and SA_REF when the
       wordline rises. Each decay is fitted through its crossings of
       exp(-0.1) and exp(-0.3) of its start (the cell and the TM-high
       reference) or exp(-0.05) and exp(-0.1) (the TM-low reference), which
       every corner reaches before SAE, on the stored-1 read and on the same
       read with TM high.
   * - vp_idle, droop, tau_ref_idle, delay_ref_idle
     - The same path run, on its first access, a stored 0 read from the
       operating point: the start level, the stored-0 input's change by SAE,
       and the reference fitted through exp(-0.05) and exp(-0.1).
   * - t_rise_fit, tau_rise, t_fall_fit, tau_fall
     - Latch runs: the sense latch and keeper with 20 fF on Q, inputs at the
       path run's common modes at SAE through 3 kohm and 12 fF, and the path
       run's SAE edge and high time. SAE to Q at splits of 30 and 120 mV for
       each direction.
   * - offset
     - A bisection on the same latch with its inputs held at the stored-1
       common mode behind 3 kohm and 12 fF (``benches/latch_held.sp``),
       nominal devices, so only the systematic part.

Some numbers come from no block run and are named here as hand numbers:
split_fit is the bench's chosen point of the latch fit (120 mV), the
stored-0 droop measured after idle is used for every stored-0 read, a
TM-high read after idle uses the steady TM-high fit, and the input
register's setup and hold are not modelled. The defaults in the model are
the tt values, rounded, and every bench overrides all of them. The bench
also prints the path run's splits at SAE beside the model's.

The model bench then runs the transistor slice on six accesses from the
operating point (the first read after idle, word 4, then words 9, 12 and 1,
and words 13 and 8 with TM high, each moving all four bits), runs the model
on the same accesses, and prints the largest relative difference of the
clock-to-Q times. The table gives the figures of the clean-clone CI run at
52eeee5 (extracted core, the path run on the whole slice).

.. list-table::
   :header-rows: 1

   * - Corner
     - Transistors, worst of six reads (ns)
     - Model (ns)
     - access_error_pct
     - Stored-0 split after idle, path and model (mV)
     - Stored-1 split, path and model (mV)
     - TM-high split, path and model (mV)
   * - tt
     - 1.877
     - 1.918
     - 4.97
     - 119.5, 112.8
     - 124.3, 122.5
     - 39.3, 21.9
   * - ss_cold
     - 2.635
     - 2.713
     - 4.83
     - 88.8, 84.5
     - 100.4, 98.1
     - 40.5, 19.4
   * - ff_hot
     - 1.483
     - 1.501
     - 4.58
     - 138.6, 128.2
     - 133.0, 132.8
     - 35.1, 19.0
   * - sf_hot
     - 2.389
     - 2.394
     - 3.51
     - 87.0, 82.6
     - 96.1, 95.7
     - 33.2, 18.4
   * - fs_cold
     - 2.180
     - 2.266
     - 5.37
     - 127.3, 117.7
     - 112.0, 111.1
     - 32.6, 15.0

The error is at most 5.37% (fs_cold) against the limit of 15%, and the
model's slowest read is later than the transistors' at every corner, by
0.2 to 4%. The stored-0 and stored-1 splits agree within 10.4 mV, but the
model's TM-high split is 15 to 21 mV below the path's at every corner. In
the run at c28e99f, on the short path with the earlier fit levels (design
failures, entry 46), it was within 9 mV; the cause has not been analysed,
and no row bounds the split. At tt, ss_cold and ff_hot the stored-0 input
is lifted by 14 to 17 mV by SAE instead of drooping (droop is negative).
The main parameters at three corners were the following (ns and V).

.. list-table::
   :header-rows: 1

   * - Parameter
     - tt
     - ss_cold
     - ff_hot
   * - t_clk_wl
     - 0.882
     - 1.312
     - 0.677
   * - t_clk_sae
     - 1.295
     - 1.773
     - 1.054
   * - vp
     - 0.637
     - 0.481
     - 0.796
   * - vp_idle
     - 0.631
     - 0.489
     - 0.787
   * - tau_cell
     - 0.567
     - 0.555
     - 0.603
   * - delay_cell
     - 0.134
     - 0.164
     - 0.120
   * - tau_ref
     - 1.178
     - 1.190
     - 1.211
   * - tau_ref_idle
     - 1.376
     - 1.427
     - 1.423
   * - tau_ref_tm
     - 0.588
     - 0.581
     - 0.614
   * - t_rise_fit
     - 0.392
     - 0.583
     - 0.289
   * - tau_rise
     - 0.048
     - 0.065
     - 0.031
   * - t_fall_fit
     - 0.619
     - 0.937
     - 0.451
   * - tau_fall
     - 0.072
     - 0.117
     - 0.050
   * - t_sae_high
     - 0.659
     - 0.819
     - 0.575

Every corner's full set, with the reference lags, vp_ref, the droop and the
offset, is printed in the model bench's log of that run.

9 Self-test logic implementation
================================

``rtl/rom_bist.sv`` is synthesised and routed by the kit's stock
OpenROAD-flow-scripts (platform ihp-sg13g2) in one script, the flow bench
(``benches/flow.py``, configuration in ``flow/``). The flow repairs at the
slow (1.08 V, 125 C) and fast (1.32 V, -40 C) Liberty corners, and timing
is judged at each corner alone with a 5% derate (late 1.05, early 0.95) on
the routed netlist and its extracted parasitics. The clock gate is the kit's
latch-based cell, and the clock tree is built below it only, so that no
buffer toggles while the logic is idle.

The ports are constrained as the slice uses them. Q arrives 0.5 to 3.0 ns
after CLK. BA and BSEL are outputs into the slice's input register, whose
setup (0.25 ns) and hold (0.15 ns) at ck are referred to the CLK pin through
the clock buffer's delay, simulated in ngspice at each flow corner with the
input register as its load (0.180 ns at the slow corner, 0.090 ns
at the fast one). Setup is taken against the smaller delay and hold against
the larger, so one constraint file covers both corners. ST is asynchronous
and meets the synchroniser.

The table gives the figures of the clean-clone CI run at d4a6237.

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
     - Limit
   * - Router DRC, antenna and KLayout DRC violations
     - 0 (router 0, antenna 0, KLayout 0)
     - 0
   * - Worst setup slack, slow corner, derated
     - 1.130 ns
     - 0 min
   * - Worst hold slack, fast corner, derated
     - 0.065 ns
     - 0 min
   * - Power while idle, clock running at 200 MHz, typical Liberty
     - 0.042 mW
     - 0.05 max (stretch)

The idle power comes from OpenSTA with the switching of a zero-delay
gate-level simulation of the routed netlist in Icarus (200 periods with ST
low), plus the CLK net's own charge, which OpenSTA leaves out for a net
driven by a port. The density rules of the KLayout deck are left out,
because they are judged on the filled chip.

10 Layout
=========

The core (array, reference columns, precharge followers, bleeders,
4:1 mux, reference and dummy switches, equalizers) is drawn by
``scripts/draw_core.py`` from the golden image and the generator's device
table. It measures 52.5 by 35.1 um (1,846 um2 against the plan's 1,500 um2).
The mux, reference and dummy switches are drawn 0.30 um long in the same
footprint as the earlier 0.13 um switches.
Each group is ordered data 0, data 1, half cells, quarter cells, data 2,
data 3, so the reference column sits in its middle. The reference switch
and its three dummies lie beneath the half and quarter cells, so the
quarter column's drain is drawn longer than its rules need, which keeps its
VSS line and the next data column clear of them. The SA_IN and SA_REF
tracks of each group lie each between two VSS shields and carry the same
length of wire, and a VSS line separates neighbouring groups. In an
extraction of the layout with the 0.13 um switches (``signoff extract
signoff/tiller_rom.toml rom_core``) SA_IN and SA_REF each had 0.23 fF to
EQ, and SA_IN 1.5 fF more than SA_REF to the column selects through its
switches' gates. The extraction with the 0.30 um switches has not been
read for these couplings.

``signoff run signoff/rom_core.toml`` in the CI run of section 5 finds it
DRC-clean in the kit's deck, LVS-matched for rom_core and rom_core_weak, and
its stored-1 bitline time constant (core alone, row bitline_tau, limit 0.2
to 0.6 ns) 0.37 ns at tt, 0.36 ns at ss_cold and 0.40 ns at ff_hot. The
project's own measurement of two kit rules on the
GDS finds the worst LU.b distance 14.5 um (limit 20 um) and no wide-line
spacing violation. The wordlines and PRE are poly lines of about 53 um
with no metal strap, and their resistance is not extracted (C-only
extraction). The self-test logic is routed on its own 150 by 150 um die by
the flow bench and is not placed beside the core in any layout.

.. figure:: plots/rom_core.png

   Figure 1. The drawn core (``scripts/plot_core.py`` from the GDS that
   ``make layout`` builds).

The sense latch and the keeper are drawn by ``scripts/draw_sense.py``
from one device table, one latch and its keeper under each group at the
core's group pitch (12.76 um, taken from the core's floor plan). The keeper
abuts the latch on a shared VSS rail, and their d and db Metal3 columns
meet there 2.4 um apart. The table below gives the size of each drawn
block.

.. list-table::
   :header-rows: 1

   * - Block
     - Width (um)
     - Height (um)
     - Area (um2)
   * - rom_core
     - 52.53
     - 35.13
     - 1,846
   * - sense_amp
     - 12.76
     - 28.24
     - 360
   * - keeper
     - 12.76
     - 10.14
     - 129

From the top the latch holds the VSS tap rail with the SAE rail beneath it,
the enable inverter, an N-tap row, the tail strip (enable PMOS, tail switch
and tail keeper), the input pair, a twist band in which the xd and xdb
straps are separated by a VDD strap, the cross-coupled block and the reset
strip. The input pair is a cross-quad of two strips with a dummy gate at
each end, so each device's centroid is the cell's centre. SA_IN and SA_REF
enter at the top edge on one Metal3 column each, 1.05 um either side of
the centre, and cross over the second input strip on gate tracks one empty
track apart. The cross-coupled pairs form a cross-quad at the keeper's
edge, each finger a PMOS above an NMOS on one gate with the d and db drains
2.4 um apart and a VSS line between them. The NMOS pair is drawn as two
0.15 um fingers a device. SAE stays within the top 3 um, and the enable
inverter drives saeb down one column at the cell's edge. The keeper is
mirrored the same way, with the Q driver in its middle fingers.

The table below gives the wiring capacitance of the latch's nets in its
C-only extraction (each net to all others, ``signoff run
signoff/sense_amp.toml`` at f0eccef, read by ``scripts/sense_caps.py``).

.. list-table::
   :header-rows: 1

   * - Net
     - Wiring (fF)
     - Largest coupling (fF)
   * - in, ref
     - 2.81, 2.81
     - in to ref 0.56
   * - d, db
     - 2.98, 2.99
     - d to db 0.46
   * - xd, xdb
     - 7.77, 7.76
     -
   * - tail
     - 7.14
     -
   * - sae
     - 5.44
     - sae to saeb 1.49

The in to ref and d to db differences are -0.001 and -0.004 fF. The
decision time of the extracted latch into its keeper for a 10 mV input
(row decision_time of ``signoff/sense_amp.toml``, bound 800 ps) is 437 ps
at tt, 769 ps at ss_cold and 292 ps at ff_hot, against 391, 684 and
271 ps on the schematic. The keeper's Q edge into 20 fF (row q_edge of
``signoff/keeper.toml``, bound 150 ps) is 98, 142 and 76 ps at the same
corners. Both cells are DRC-clean and LVS-matched, the worst LU.b distance
is 7.7 um and no wide-line spacing is violated. A planted slip, the gate
of the xd to xdb reset device drawn on sae instead of saeb, is caught by
LVS. The wiring between the blocks (SAE and EQB to the four latches, Q to
the slice's edge) is held by the routing estimate ``circuits/routing.spice``
until the slice is assembled and extracted.

.. figure:: plots/sense_keeper.png

   Figure 2. The drawn latch and keeper under the core
   (``scripts/plot_sense.py`` from the GDS that ``make layout`` builds).

11 Plots
========

Each plot is drawn by a committed script (``make plots``) and names its run
in its title. Figure 3 shows the first accesses of the read bench at
ss_cold: address 4 (0000) from the operating point, address 0 (1111), a
CE-low cycle in which Q holds, address 4 again and address 1. Figure 4 shows
the first read after idle at ss_cold, a stored 0 on column 0 of group 0,
from the margin bench with mismatch sample 1, the worst stored-0 split. The
sense inputs follow their bitlines, and SA_REF is 114 mV below SA_IN at
SAE. Figure 5 gives the split and the latch offset against corner, and
Figure 6 the worst clock-to-Q of the model bench's six transistor reads and
of the model on the same reads, against supply at three temperatures (tt
process, nine runs of ``signoff sim`` of the model bench at 081736b).
Figures 3 to 5 are from the clean-clone CI run at c28e99f, before the
reference was balanced and the latch and keeper were drawn, and Figures 4
and 5 from the short margin path of design failures, entry 45. They have
not been redrawn since, so their figures differ from the tables of section 5.

.. figure:: plots/read_ss_cold.png

   Figure 3. Clock, latch 0 outputs and Q at ss_cold (extracted core).

.. figure:: plots/first_read_ss_cold.png

   Figure 4. Wordline, SAE, sense inputs and bitlines, first read after idle
   at ss_cold (extracted core).

.. figure:: plots/corners.png

   Figure 5. Split at SAE (mean and range of 20 samples) and latch offset
   sigma (30 samples) at each corner (extracted core).

.. figure:: plots/supply.png

   Figure 6. Access time of transistors and model against supply at -40, 27
   and 85 C (extracted core).

12 Not yet met
==============

Every row of the specification is met but one: the sense margin of a 0
read is 46.5 mV against 50 mV (section 6), because the first read after a
long idle can start with its sense inputs up to 30 mV apart under mismatch
(design failures, entry 47). No circuit change has been tried for it yet.
The stretch rows (reads at 250 MHz, the two splits, the latch offset and the
self-test logic's idle power) are met, and gate nothing. The project's aims
of 75 mV on both margins are missed (46.5 and 68.4 mV), its aim of 7 mV on
the offset sigma is met, and its goal of a TM window centred within 5 mV at
tt is missed (19.3 mV, section 7). With the latch and keeper drawn, the
access at ss, 1.08 V and 85 C is 2.967 ns against the project's aim of
2.85 ns, although within the specification's 3.0 ns. The whole-slice margin
path takes the sign-off over its budget of 150 CPU minutes (README, section
6). Each of these stands open in ``signoff/pending`` with its figure, and so
does the plan's row-invert encoding, which is not built (design review,
section 10).

The core is about 23% over its area budget, and the four latches and
keepers take about as much again. The equalization figure at
ss_cold is 13.5 mV against 20, more than before the switches were
lengthened, and the matched reference follower that the review proposes is
not built. At ff_hot SAE comes below 0.8 bitline time constants, and at tt
and sf_hot it can. The screen of a weak cell is specified at tt, and its escape
rate under latch mismatch is not measured. The model bench bounds the
access time only. Its split at SAE is printed, and no row holds it.
