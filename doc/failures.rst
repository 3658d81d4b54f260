=========================
tiller-rom design failures
=========================

Each entry is a failure met while designing the slice, with its cause and
the fix now in the design. Entries 1 to 10 are from the schematic, and
entries 11 to 16 say which netlist each figure is from. Unless an
entry names the whole sign-off run (``signoff run signoff/tiller_rom.toml``),
it comes from a design-time deck run once with ``signoff sim`` or ngspice
outside CI: a two-bitline precharge deck (entries 2 and 6), the front-end
characterisation deck of clk_buffer, input_register, predecoder and the
wordline drivers (entries 3 and 4), the offset bench and a latch resolution
deck (entries 7 and 8), the read bench (entries 1, 6 and 10) and the
precharge bench (entry 5). Those design-time decks are not committed.

1 Operating point at -40 C
==========================

The whole-slice decks stopped at ss_cold with "Transient op failed,
timestep too small" after gmin and source stepping had failed. The cause is
the stored-0 cells, whose sources have no contact and float, so at -40 C a
few hundred nodes are held only by junction leakage. The fix is a 1 Tohm
shunt on every node (``rshunt`` in the ``[spice]`` options of the
configuration), which carries at most 1.3 pA and lets source stepping find
the operating point in about 15 s.

2 Precharge level too high with long followers
==============================================

With 0.5 um and 1.0 um followers the bitlines precharged to 0.82 V in 3.4 ns
and crept to about 1.0 V after 1 us of idle at tt. That leaves the PMOS
input pair of the latch about 0.2 V of gate drive at 1.2 V and less at
1.08 V, where a stored 0 after a long idle must still resolve. Minimum-length
followers precharge to 0.72 V and creep to 0.90 V, so they are used.

3 Undersized TM driver
======================

The tm_rb driver was sized for 20 fF, but it drives the NOR inputs of 16
wordline drivers, about 110 fF of gate and 12 fF of wire. It settled 0.79 ns
after CLK at tt, later than the row predecode. It is now 8/4 um and settles
in 0.43 ns.

4 Slow register clock-to-Q
==========================

The flops took 0.33 ns from ck to ra at tt, because the local ckb inverter
was small and the slave waited on it. The ckb inverter, slave pass gate and
output drivers were widened, which gives 0.19 ns.

5 Column decode glitch
======================

When A[1:0] changes from 01 to 10, CS0 rises briefly while the two address
bits cross. The first measurement of the time from column select settled to
EQ falling took the first crossing of each select line and so read the glitch
as the settling edge. The measurement now takes the last sample between the
clock edge and EQ falling at which any select is out of its band, so a decode
glitch counts. The glitch itself ends while PRE and EQ are still on.

6 Read testbench run time
=========================

The first read testbench ran the clock through the 1 us of CE low. It had not
finished after 30 minutes of one core at tt, so it would not fit in CI. The
clock now stops through the idle time except for its last four cycles, and a
run takes about 20 minutes of one core.

7 Slow sense latch
==================

The first cut of the latch resolved a 20 mV split in 0.51 ns at tt and
1.28 ns at ss_cold, so the access time at the slow corner was near 3 ns. Its
internal nodes xd and xdb were reset to ground, and the pair then had to
charge them before the cross-coupled PMOS could conduct. The reset now only
ties xd to xdb, the input pair is 8/0.25 um in four fingers (the same gate
area, so the same Vt mismatch, with 1.5 times the current at fs_cold), and
the enable inverter is skewed towards a fast tail turn-on. A 20 mV split now
resolves in 0.25 ns at tt and 0.54 ns at ss_cold (offset bench fixture, 0.5 V lower input). The tail is kept at 2 um,
because a wider tail gives an offset sigma above 10 mV at ff_hot.

8 Wider keeper inputs slowed the read
=====================================

Widening the keeper's input devices to 2.5 um made its own falling edge
95 ps faster when driven from a source, but in the slice the extra load on
d and db slowed the latch by about 120 ps at ss_cold, so Q came later on
both edges. The keeper is back at its first-cut sizes.

9 Weak cell sequence that a dead latch could pass
=================================================

The first weakcell sequence read nominal word 1 (1111) through BA right after
word 0 (1111) on the pins, so a latch that never fired would have kept Q and
passed that read. The sequence test found it. The sequence now places a read
of other data before every counted read, and the TM-high read of the weak
cell follows a 1111, so its failing bit must fall from 1.

10 Access time over the plan
============================

The first whole-slice read at tt took 2.33 ns from CLK to Q, against 1.35 ns
in the plan, and a shortened read at ss_cold took 3.04 ns on its first access
after idle, over the 3.0 ns limit. The replica path had three slow stages
where two cover the register and decoder, SAE came 1.5 to 1.7 bitline time
constants after the wordline instead of 1.3, and the latch was slow
(entry 7). One replica stage and two of the slow stages before SAE were
replaced by plain inverters, which puts SAE at 1.2 to 1.4 time constants at
tt. In the whole sign-off run the access time is 2.02 ns at tt and 2.986 ns
at ss_cold, which meets the limit with little reserve.

11 Sense inputs that did not follow the bitlines after idle
===========================================================

In the whole sign-off run of the first-cut slice the stored-0 split of the
first read after idle was 53.2 mV at ss_cold (worst of 20 margin samples,
schematic), against 116 to 268 mV at the other corners. With PRE high for a
long idle every bitline crept to 0.77 to 0.79 V, where the 0.5/0.13 um mux
and reference switches (gates at VDD like the followers) only conducted once
the bitline had fallen by about 250 mV. The reference bitline fell from 786
to 340 mV before SAE while SA_REF fell from 755 to 696 mV. Each bitline now
has a PRE-gated diode bleeder (0.15/3.0 um diode, 0.15/0.13 um switch on
PRE), which pins the idle level at the level of a normal precharge (0.515 V
at ss_cold against 0.47 to 0.50 V after 3 ns, schematic margin deck run once
outside CI). The worst stored-0 split of 100 margin samples over the five
corners became 159.8 mV at sf_hot on the schematic core
(``signoff sim signoff/tiller_rom.toml margin``, before the latch changes of
entry 13).

12 Offset taken at a common mode the slice never presents
=========================================================

The offset bench held both latch inputs near 0.45 V at every corner, while
the slice presents 0.14 to 0.70 V at SAE depending on the read. The bench now
runs the short slice path first, takes the mean of SA_IN and SA_REF at SAE for
the first read after idle and for the read after it, and searches the offset
at each of those common modes with the slice's own SAE edge and high time.
The larger of the two offsets is the figure. The first run of the script
also showed that ngspice only warns and goes on past a malformed instance
line, so the script now voids a run on any such warning.

13 Slow first decision after idle
=================================

With the bleeders in place the first read after idle still took 2.81 ns
from CLK to Q at ss_cold against 2.57 ns for the same word later (read deck
from the operating point, schematic core, run once outside CI). Over an idle
time the latch tail decayed to about 0.25 V and its internal nodes to about
0.11 V, so at SAE the tail stepped by 0.8 V and kicked both sense inputs up by
about 200 mV through the input pair's gates, which left the pair about 0.1 V
of overdrive. A 0.15/3.0 um PMOS gated by SAE now holds the tail at about 0.95 V (tt)
between decisions. In the margin deck at ss_cold (schematic core, no
mismatch) the first decision then came 325 ps sooner, the kick halved, and
the first and the later reads resolved within 15 ps of each other. A wider
SAE driver (6/3 um behind a 1.2 um NAND) and 1 um keeper input NMOS took
another 130 ps off a steady read. A smaller input pair was tried as well: a
4 um pair resolved the first read 180 ps sooner but gave 13.0 mV offset sigma
at ff_hot and a 6 um pair 10.2 mV (30 samples each), so the 8 um pair stays.

14 Layout coupling from EQ onto SA_IN
=====================================

The first extraction of the drawn core gave a stored-0 split of 50.2 mV at
ss_cold (worst of 20 margin samples) against 168 mV on the schematic. The in
track ran between the cs3 and eq tracks and the ref track between vss and
cs0, so SA_IN had 2.8 fF to EQ against 0.23 fF on SA_REF, and the fall of EQ
pulled SA_IN down by about 120 mV. The edge bitlines of neighbouring groups
also faced each other with 3.0 fF between them. The in and ref tracks now lie
each between two VSS shields, and a VSS line separates the groups, which
gives both sense inputs 0.23 fF to EQ and the edge bitlines 0.32 fF (both
from ``signoff extract signoff/tiller_rom.toml rom_core``, C-only).

15 Wider switches that the mux layout could not take
====================================================

With the shields in place the reference input still lagged its bitline by
about 100 mV at SAE at ss_cold on the extracted core. Wider switches were
tried to make the sense inputs follow. At 0.6 um the equalizer's well tie,
drawn beside its PMOS, reached the VSS line of the quarter-cell column and
shorted VDD to VSS in LVS. The tie is now drawn below the PMOS, but switches
of 0.8 and 1.0 um still overlap the neighbouring devices in the mux region
and fail DRC and LVS, because the reference switch and its three dummies no
longer fit beside the reference columns. The switches stay at 0.5 um, and the
split figures of the datasheet are taken with them.

16 Time constant read after the kickback
========================================

The margin bench took the bitline time constant from the fall to Vp/e. At
sf_hot the latch's kickback lifted the bitline before it reached Vp/e, so
the bench read 1.1 ns and put SAE at 0.55 time constants. The time constant
is now taken from the fall to Vp exp(-1/2), which every corner passes before
SAE, and doubled.

17 Weak-cell screen lost on the extracted core
=============================================

On the extracted core with the tail keeper, the 60% cell read as a 1 with TM
high at tt, so weak_cell_tm_high was missed (``signoff sim
signoff/tiller_rom.toml weakcell --corner tt``). At SAE its bitline and the
reference bitline stood within 2 mV of each other. The reference bitline
carries 32 cells against 16 on a data bitline, and the quarter leg's
0.3 um2 channel lifted it by about 40 mV as WLT rose, so the leg added much
less than a quarter of a cell's discharge. The quarter cell is now 0.15/1.5
um (0.33 of a cell's current at 0.3 V drain bias in a DC deck of the cell
sizes at tt run once outside CI, against 0.27 at
0.15/2.0 um, and 0.23 um2 of channel), and the three weak-cell rows are met
at tt on the extracted core. The nominal TM-high split at tt fell from 74 to
44 mV (worst of 20 margin samples).

18 Latch fault that the weak word could not show
================================================

The planted fault latch_never_fires ties the group 2 latch's enable low, and
it was aimed at weak_cell_tm_low. In the clean-clone CI run at fef1fe0 it
was not caught: the TM-low reads of the weakcell bench read word 0 (1111),
and on the extracted core the dead latch's keeper powers up at 1, so Q2 is
right without a decision. The nominal TM-high reads of the same bench read
words 4, 1, 4, 12, 13 and 2, which put 0 and 1 on Q2 in turn, so a dead
latch fails them whatever it powers up to. The fault is now aimed at
nominal_cell_tm_high.

19 Model parameters silently ignored
====================================

The first model bench run at tt gave an access error of 7.4%, and the model's
Q moved at the same times whatever the parameter file said. Icarus 13 cannot
run a ``case`` on a ``string`` variable: it prints a ``%load/v`` error,
keeps every default and exits 0, so the model ran on its placeholder values.
The parameter name is now read into a 32-character vector, an unknown name or
an unreadable line stops the run, and the model bench fails on any error
line in the simulator's output. With the parameters read, the same run gave
2.3% (``signoff sim signoff/tiller_rom.toml model`` at tt, ss_cold and
ff_hot, extracted core).

20 Known Q from unknown inputs in the model
===========================================

With CE high, an unknown address kept the last word on Q, and an unknown TM
or BSEL read 0000 for a word that stores 1111, so the reset test could not
see an unknown reaching the slice. A read with an unknown BSEL, address or
TM now drives Q unknown (``tests/test_model_inputs.py``).

21 Two clock edges a cycle in the co-simulation
===============================================

The first self-test of the transistor slice through d_cosim ended with DONE
high but SIG 0x3be6, and Q showed addresses read out of order. The
adc_bridge that hands CLK to Icarus had in_low at 30% and in_high at 70% of
VDD, and between them it passes an unknown, so every rising edge reached
the logic as 0 to x and x to 1, which Icarus counts as two rising edges. A
counter in a four-port test module advanced by two each cycle for the same
reason. The bridge now has one threshold at half the supply.

22 Model split at SAE off by 40%
================================

The fresh review of the model found that at ss_cold its split at SAE was
-56 mV against the path run's -99 mV for a stored 1, and +163 against +118
mV for the stored 0 read after idle (``signoff sim`` of the model bench at
a12eabb). Each time constant had been taken as twice the time to fall to
vp exp(-1/2) from the wordline, but the sense inputs lag the wordline and
do not fall as one exponential from it, and the first read after idle
starts 40 mV higher, where the reference switch conducts less. Each decay
is now fitted with a lag through two crossings before SAE, and the first
read after idle has its own start level and reference fit. In the
clean-clone CI run at d4a6237 the splits agree within 10.3 mV at every
corner (design review finding M.1).

23 Sense margin short of the project's 75 mV aim
================================================

Before the latch is drawn the project aimed at both sense margins of at
least 75 mV and an offset sigma of at most 7 mV at every corner, without
the access time at ss_cold growing past the 2.51 ns of the clean-clone CI
run at a52afe4. Four variants were run with ``signoff sim`` on the extracted
core (margin bench at ss_cold and sf_hot with 20 samples, offset bench at
ff_hot with 30, read bench at ss_cold), from working copies that were not
committed. The table below gives the worst figures. The margin is the worst
split less three sigma of the ff_hot offset.

.. list-table::
   :header-rows: 1

   * - Variant
     - Offset sigma, ff_hot (mV)
     - Stored-0 split (mV)
     - Stored-1 split (mV)
     - Access, ss_cold (ns)
   * - As landed at a52afe4 (CI run)
     - 9.18
     - 85.4
     - 84.5
     - 2.510
   * - 1. Tail keeper on EQB, cross pairs 3.2/0.13 (PMOS) and 1.2/0.13 um
       (NMOS), tail 1.0 um
     - 7.74
     - 86.9
     - 88.2
     - 2.672
   * - 2. As 1, input pair 12/0.25 um
     - 6.74 (latch deck at the a52afe4 common modes)
     - 72.0
     - 76.0
     - not run
   * - 3. Tail keeper on EQB, cross pairs as in 1, tail 2 um, mux and
       reference switches 0.5/0.30 um
     - 9.02
     - 114.8
     - 90.6
     - 2.551
   * - Kept: tail keeper on EQB, pairs as landed, switches 0.5/0.30 um
     - 9.54
     - 113.9
     - 89.7
     - 2.481

The narrower tail of variant 1 lengthens the pair's integration, which
divides the cross-coupled pairs' mismatch by more gain, but it slows every
decision at ss_cold by about 160 ps. A larger input pair (variant 2) lowers
the offset but loads the sense inputs, and both splits fall by about
15 mV. The wider cross pairs of variant 3 load d and db and cost 70 ps. A
run of the latch deck that switched the mismatch off group by group put
about 4.8 mV of the ff_hot sigma on the cross-coupled PMOS, 4.0 mV on the
cross-coupled NMOS and 3.4 mV on the input pair, all at the steady read's
low common mode (about 0.48 V), where the pair is in strong inversion.

The longer switches were the one large gain. Vt falls with channel length
in this process, so a 0.30 um switch conducts at the precharge level that
the 0.13 um followers set, and at ss_cold the first read after idle now
passes most of the reference bitline's fall to SA_REF (stored-0 split from
86 to 114 mV). 0.20 um gave 128.6 and 90.0 mV, 0.40 um 121.0 and 82.2 mV at
ss_cold, so 0.30 um is kept for the stored 1.

What binds now is the stored-1 split (about 90 mV at ss_cold and sf_hot)
and the ff_hot offset. Together they leave about 61 mV, above the
specification's 50 mV but short of the aim. What remains to try is a faster
keeper and Q path, which would pay for the narrower tail of variant 1, and
a reference column whose precharge matches its heavier bitline. The aims
stand in the pending list with the figures of the clean-clone CI run.

24 Read deck tolerances that moved the access time
==================================================

The read deck was tried at a reltol of 3e-4 and at trtol 8 and 10 (KLU at
reltol 2e-4 as the reference, 12 accesses at tt on the extracted core,
ngspice run by hand on the deck of the a52afe4 CI run). reltol 3e-4 took
12% fewer Newton iterations but moved every Q edge by 18.8 ps (1.07% of the
access time), and trtol 10 moved them by 14.6 ps (0.83%), both against a
tolerance of 1% that the sign-off's figures had to hold. trtol 8 moved them
by 7.9 ps and saved nothing. The read deck keeps reltol 2e-4 with the
default trtol. About three quarters of its time is device evaluation (400
of 533 s of that run), so KLU only shortens the rest.

25 KLU in the margin and precharge decks
========================================

The CPU cut was checked by a whole ``signoff run`` of the slice at 0cd649e
(extracted core, schematic periphery),
which holds the cut alone (KLU in every slice and short-path deck, the
offset bench's path run at reltol 3e-4, the margin deck stopped after its
last SAE) on the sense path of a52afe4, against the clean-clone CI run at
a52afe4. Words, read power and the flow figures were equal, access times
within 0.32%, offsets within 0.23 mV, model errors within 0.39 points and
equalization within 0.001 mV at four corners. Two things failed. One margin
sample (fs_cold, sample 5) moved its stored-0 split by 1.6 mV, against a
tolerance of 1 mV, and a rerun of that sample by hand showed that KLU alone
moves it. The precharge deck at ff_hot stopped at 1.5 ns with a time step
too small on the buffered clock node, so equalization had no figure there.
The margin deck and the precharge deck therefore keep the default solver,
and the offset bench adds KLU to its own path run only, whose offsets
stayed within 0.23 mV.

26 Offset path ending before EQB fell
=====================================

The first run of the slowest case (ss, 1.08 V, 85 C, ``python3 -m
scripts.crossings ss_hot`` at a451288, extracted core) gave no offset in
any of its 30 samples: the path run's measure of EQB's fall after the
second SAE was out of its interval, because the run stopped at 11 ns and
EQB falls near 11.2 ns there. The run now ends at 12 ns, and the latch deck
refuses an EQB lead or lag that it cannot replay (``tests/test_offset_bench.py``).

27 Pending row left for an aim that was met
===========================================

The clean-clone CI run at c28e99f ended with SIGNOFF FAIL, because the
pending list held the stored-0 margin aim of 75 mV, which that run met
(85.5 mV), and a pending row under which nothing fails is itself a
failure. The row was removed, so the aim's goal now holds the margin, and
the two aims still unmet keep their rows with the figures of that run.

28 Offset judged on inputs held still
=====================================

The offset bench held the latch's inputs at the sense inputs' common mode
at SAE, behind 3 kohm and 12 fF, while in the slice SA_IN and SA_REF are
still falling when SAE rises. A DC source bisected in series with the
group-0 latch's SA_IN gate in the margin bench's own decks (design review
finding 6.8) agreed with the bench on the first read after idle but gave a
steady-read sigma about 40% below the bench's (5.71 against 9.45 mV at
ff_hot). The latch deck now replays the path run's bitlines, column
selects, EQ, EQB and SAE into the core's own group-0 sense nodes, so the
latch sees its inputs fall as in the slice and kicks them back once. Each
read is searched with the latch as connected and with its gates
exchanged, and half the difference of the two flip points is the offset,
which leaves out how far the split grows after SAE. On the same 30 latch
draws the judged sigma fell from 9.48 to 8.43 mV at ff_hot, from 8.36 to
7.26 mV at sf_hot and from 7.77 to 6.72 mV at tt, and stayed at 4.2 and
5.6 mV at the cold corners (``signoff sim`` of the offset bench at
698ce97). The in-place run of ``make inplace`` at ff_hot agrees with the
bench within sampling error, and most of the 40% gap of finding 6.8 was
the difference between two sets of latch draws: 60 other seeds give 7.19
mV at ff_hot (datasheet, section 6).

29 Replay deck of a test that never decided
===========================================

The first known-answer test of the replay deck held the bitlines at 0.70 V
at tt. With the PMOS pair's gates there the latch reached only 0.65 and
-0.24 of the supply at 120 mV either side of balance by the time SAE
fell, so the search's end-point checks failed and no figure was printed.
The slice's sense inputs at SAE are at 0.34 to 0.55 V at tt, and the test
now holds the bitlines at 0.45 V, where the latch decides fully.

30 A second mismatch draw on the core's switches
================================================

The first replay deck kept the mismatch of the mux switches, reference
switches and equalizer that it copies from the core. Those devices then
drew their own mismatch in the latch deck, unlike the path run's, and the
split at the sense inputs 50 ps before SAE differed from the path run's
by a sigma of 3.4 mV (first read) and 5.5 mV (steady read) over 30
samples at ff_hot (``signoff sim`` of the offset bench on a working copy
before 698ce97). The latch offset does not depend on it, because it is the
same in both orientations, but the flip and drift figures took it in. The
copied devices now take mm_ok=0, so the only mismatch in the latch deck is
the latch's and the keeper's.

31 Search checks that refused good samples at the cold corners
==============================================================

To save runs, the replay deck's search dropped the end-point trials of the
held-input deck, and asked instead that every trial more than 10 mV from
the result had decided fully by the time it was read. At ss_cold and
fs_cold a trial 10.5 mV from the flip point had reached only 0.44 of the
supply by then, so three samples of the five-corner run at 698ce97 printed
nothing. A bound of 30 mV then failed eight ss_cold samples, whose
exchanged search, over 80 mV, had no trial that far out. The search now
asks for one full decision in each orientation and a result more than 2
mV inside its range, which a dead latch or a flip point outside the range
cannot give (``tests/test_offset_bench.py``), and the three samples were
run again at c0bd3f3.

32 Latch sizing short of the 7 mV aim
=====================================

On the replay bench the aim of 7 mV was still missed at ff_hot (8.43 mV)
and sf_hot (7.26 mV), so three sizings of the latch were run, each with the
offset bench at ff_hot and sf_hot (30 samples) and the read bench at the
slowest case, ss at 1.08 V and 85 C with a first read after idle, where
the access time was to stay within 2.80 ns. Each device kept its W/L and
took four times its area, which halves its threshold mismatch. The runs
were ``signoff sim`` on uncommitted working copies of c0bd3f3, the read
bench on the configuration that ``scripts/crossings.py`` writes for
ss_hot. The table below gives the figures.

.. list-table::
   :header-rows: 1

   * - Variant
     - Offset sigma, ff_hot (mV)
     - Offset sigma, sf_hot (mV)
     - Access, ss 1.08 V 85 C (ns)
   * - As is
     - 8.43
     - 7.26
     - 2.724
   * - 1. Cross-coupled PMOS 3.2/0.26 um, cross-coupled NMOS 0.6/0.26 um
     - 9.89 (23 samples; tt 7.13, ss_cold 4.41)
     - not run
     - 2.887
   * - 2. Cross-coupled NMOS 0.6/0.26 um
     - 7.60
     - 6.92
     - 2.737
   * - 3. As 2, reset NMOS 0.3/0.26 um
     - 7.42
     - 6.71
     - 2.739

Every run draws the same mismatch for a given sample, so the variants
compare sample by sample. The larger NMOS pair takes 0.83 mV off at ff_hot
for 13 ps, and the two runs put about 4.2 mV of the 8.43 mV on that pair,
so even a perfectly matched NMOS pair would leave about 7.3 mV there. The
larger PMOS pair made every corner worse and cost 163 ps. Variant 3 is the
best, 0.42 mV short at ff_hot for 15 ps, and was not run at tt, ss_cold or
fs_cold, nor on the margin, weak-cell or model benches, so the latch is
left as it was and the aim stays open. The levers left are those of entry
23 (a narrower tail, a larger input pair, wider cross pairs), each of
which cost access time or split there.

33 First drawings of the sense latch
====================================

The first drawing of the latch put every pair in a single ABBA strip, with
tracks and columns in net order. Its extraction decided a -10 mV input the
wrong way at tt, because the wiring was unbalanced by 0.8 to 0.9 fF (in
2.64 against ref 1.88 fF, d 6.57 against db 7.49 fF). Cross-quads with
tracks split at the centre and mirrored columns balanced it. A keeper that
was not mirrored put 2.30 fF on d and 2.79 fF on db (752 against 595 ps
for the two input signs), and a strap beside the VSS rail added 0.6 fF to
xdb (874 against 584 ps), so the keeper was mirrored and the straps kept
1 um from their neighbours. With the three pairs as cross-quad strips
joined by Metal3 columns at a 0.42 um pitch, d carried about 12 fF and the
decision for 10 mV took 711 ps at tt against 391 ps on the schematic, so
the cross-coupled inverters were drawn as a block of shared-gate fingers
(4.05 fF on d, 498 ps). At ss_cold that latch did not resolve 10 mV within
a 1.1 ns SAE pulse, so the decision deck holds SAE high for 2 ns. These
runs were ``signoff sim signoff/sense_amp.toml sense_decision`` on working
copies of ``scripts/draw_sense.py`` that were not committed.

34 The drawn latch slowed every access by up to 0.48 ns
=======================================================

The drawing merged at 7b65c6f (12.80 by 28.80 um, DRC clean, LVS
matched) was put in the slice with its C-only extraction. The read bench
then gave 2.030 ns at tt against 1.757 ns with the schematic latch, 2.936
against 2.48 ns at ss_cold and 3.204 against 2.724 ns at ss, 1.08 V and
85 C, above the limit of 3.0 ns (``signoff sim`` of the read bench at each
corner on main at 7b65c6f, extracted core, latch and keeper). The read
power at tt rose from 0.461 to 0.551 mW, and the stored-1 split at tt fell
from 125 to 110 mV (margin bench, two samples). Copies of the extracted
netlist with groups of coupling capacitors deleted, run in the decision
deck at ss_cold, put the cause on the wiring. All of it removed gave 614
against 920 ps, only that on d and db 665 ps, only that on xd and xdb
892 ps, and only that on SAE 900 ps. d and db carried about 4 fF each with
1.11 fF between them and 0.6 fF to the opposite internal node. SAE carried
27.5 fF in each latch (13.2 fF of it to saeb), which loads the timing
block's SAE driver with 110 fF for the four latches, and in and ref
carried 6.5 fF each with 2.56 fF between them, which divides the split.
The latch was redrawn with short d, db, SAE and input wires (entry 36).

35 Reference resizing: a hung extraction and the sampling of the splits
=======================================================================

With the half cell at 0.15/1.20 um and the quarter leg at 0.15/1.10 um,
the first drawing put data column 2's switch gate onto the last reference
dummy's gate tab and the quarter's VSS line near the equalizer's input
drop, because the span of the half and quarter columns sets the room for
the reference switch and its three dummies. Magic's ext2spice then ran for
15 minutes without ending and was stopped. ``quarter_reach`` in
``scripts/draw_core.py`` now keeps the quarter column clear of the switches
beneath it, and a short quarter is drawn with a longer drain. Its first
version counted the 160 nm VSS line and not its 220 nm Via1 stubs, which
gave four M1.b errors a core, and the stub is now counted
(``signoff run signoff/rom_core.toml`` passes, drawing unchanged at the old
sizes).

At the same sizes, a later drawing gave a worst stored-0 split of 87.1 mV
at ss_cold against 102.3 mV before (20 samples each). A change of the
drawing renumbers the extracted devices, so a fixed seed draws its
mismatch on other devices, and the two sets of samples are not paired. The
sizes were therefore chosen from the pooled samples' mean less 1.87
standard deviations (the expected worst of 20), which gave the half cell
0.15/1.15 um and the quarter 0.15/1.07 um (``signoff sim`` of the margin and
weak-cell margin benches at every corner, 20 samples, at 86e49c4). The
figures that CI judges are those of the committed drawing's own draw.

36 Redrawing the latch for short wires
======================================

The redrawn latch (enable inverter at the top, the cross-coupled quad at
the keeper's edge) went through these failures, each found with
``signoff run signoff/sense_amp.toml`` and ``scripts/sense_caps.py`` on
working copies. With the input pair at the top and the tail below it, xd
and xdb ran the whole height and reached 10.2 and 10.5 fF, and the decision
for 10 mV at ss_cold grew to 977 ps, so the enable inverter went to the top
and the input pair below the tail. A dictionary keyed by net collapsed the
three VDD twist straps into one, so only xdb's strap was shielded (xd 7.33
against xdb 8.31 fF), and the straps are now a list. The inputs coupled
unequally to SAE and saeb (in to sae 0.094 fF against ref to sae 0.037 fF),
which gave the two input signs 772 and 827 ps at ss_cold, so the saeb
tracks were drawn symmetric in the enable and reset strips and VSS and VDD
shield columns were put between the input and the enable columns. VDD
shields between xd and xdb added 7 fF to each and were removed. Moving the
cross-coupled gates 200 nm away from the drains left d to db at 1.1 fF,
because the coupling was between Metal1 sidewalls (0.15 fF/um at 0.24 um,
against 0.011 fF/um from Metal1 to poly in test cells), so the Metal1 drops
beside the spines became poly. In the keeper, qb and qhold side by side in
two columns each coupled by 3.1 fF, and the fall from db to Q at ss, 1.08 V
and 85 C took 488 ps against 340 ps on the schematic; one column each,
spacer tracks and a reordered pull-down brought it to 390 ps. The redrawn
latch gave d and db 2.98 fF, d to db 0.46 fF and SAE 5.45 fF, but its
inputs still carried 5.86 fF each with 1.56 fF between them (entry 37).

37 Sense inputs shortened
=========================

The in and ref columns of the redrawn latch ran about 18 um past the
enable, tie and tail rows, and in the slice the stored-0 and stored-1
splits at tt were 122 and 122 mV against 172 and 125 mV with the schematic
latch (margin bench, two samples, at 25b598b). In and ref now each take a
gate track across the second input strip to a single Metal3 column, which
brought them to 2.81 fF each and in to ref to 0.56 fF, and the splits to
136 and 133 mV (the same run at f0eccef). A full-width VDD shield between
the two tracks cut the coupling to 0.44 fF but raised each input to over
3.1 fF, and was not kept. About 0.3 fF of the remaining coupling is between
the two input strips' fingers, so the aim of 0.3 fF would need another
finger arrangement. The lighter inputs take more kickback, and the decision
at ff_hot is 1.6 ps slower (292.4 against 290.8 ps) while ss_cold is 11 ps
faster (768.7 against 780.0 ps).

38 Model held Q when the keeper was slower than SAE's pulse
===========================================================

With the drawn latch and keeper the model bench failed at ss_cold (access
error 114%, ``signoff sim signoff/tiller_rom.toml model`` at 25b598b): the latch runs put Q's fall 0.918 ns after
SAE at a 120 mV split, and SAE is high for 0.881 ns there, so the model's
rule that a latch which has not decided when SAE falls leaves Q held kept
Q for two of the six reads. The transistor latch had decided well before
SAE fell, and the keeper, a NOR latch, held the decision and moved Q later.
The latch runs now also measure the decision (d and db half a supply
apart), the model takes the keeper's delay from Q's edge less the decision
for each edge (t_keep_rise, t_keep_fall), and the rule compares the
decision with SAE's high time. A test runs the model both ways on a pulse
shorter than Q's delay but longer than the decision. The model bench then
met its row at every corner (0.89 to 2.41%, the same run at 703b13f).

39 Sign-off over its CPU budget
===============================

A whole ``make signoff`` at 585889b in the work tree, with nothing else
running on the machine's eight cores, took 194 CPU minutes against the
budget of 150 (29 minutes of wall time), and the clean-clone ``.ci/run`` at
a03755c took 208.9 with the same figures. The run folders put 64.1 minutes
on the replay offset bench (150 runs, about 26 CPU seconds a sample: the
path run 9.3 s and the two latch searches 7.6 and 9.5 s at tt sample 1),
47.4 on the six read runs, 29.4 on the margin bench, 11.1 on the weak-cell
margin bench, and 8.7, 8.0, 7.4 and 7.2 on the weak-cell, model, precharge
and standby benches. Against the clean-clone run at 41adb2e (139.1 minutes)
the offset bench more than doubled (27.8 minutes with its inputs held
still) and every slice bench grew with the extracted latch and keeper. A
search of seven halvings instead of nine cut the offset bench by about a
fifth (sigma within 0.03 mV and no sample moved by more than 0.55 mV at tt
and ff_hot, 60 samples), but the known-answer test that shifts both
bitlines by 30 mV then found the offset moved by 0.62 mV against its
0.5 mV bound, so the cut was not kept. The budget stands open in the
pending list. The cuts still to try are an offset path run that stops when
EQB falls after the second SAE rather than at a fixed 12 ns, a latch search
that starts each trial after the keeper's preset instead of from time 0,
and fewer weak-cell margin samples away from tt.

40 Offset bench preset the keeper too shortly before the judged read
====================================================================

While the offset bench was timed for the CPU budget, its latch decks were
rerun on sample 1 at tt (path run of the clean-clone run at a03755c) with
the replay window moved later behind the keeper's preset pulse. The offset
of the first read went 3.2, 3.5, 4.1, 4.9, 5.5 and 6.0 mV for waits of 2,
2.5, 3, 3.5, 4 and 5 ns, and stayed at 6.3 mV from 10 to 20 ns; the steady
read went from 2.7 mV at 3 ns to 5.7 mV at 10 ns. Cause: a decision leaves
the latch's internal nodes out of their idle state for several nanoseconds,
and the bench's fixed 3 ns wait, with EQB held low through the preset
pulse, matched neither read of the slice: the first read after idle finds
the latch at rest, and the steady read follows the first read's decision
by one cycle. Fix: both decks now start from the operating point with the
keeper set by an initial condition, and the steady read's deck replays the
path from before the first read, so its latch decides the first read too.
At ff_hot over 30 samples (``signoff sim signoff/tiller_rom.toml offset
--corner ff_hot``, work tree on 1c0b13c, extracted core, latch and keeper)
the mean offset went from -3.0 to -0.5 mV and the sigma from 4.87 to
4.97 mV.

The replayed waveforms were PWL voltage sources, each of whose corners is
a breakpoint after which ngspice cuts its step tenfold; the steady read's
deck took 760 time points a trial, three quarters of them from the
breakpoints. They are now behavioural sources through the same points,
which set no breakpoints: 167 points a trial, and the latch searches of a
sample went from 18 to 9 CPU seconds. On sample 1 at tt both decks gave
the flip points of the PWL decks, and of PWL decks with steps of at most
5 ps, within one search step (0.31 mV of offset); at ff_hot no sample's
offset moved by more than 0.31 mV and the sigma by 0.02 mV. A behavioural
PWL carries on its last slope past its last point, so each source holds its
last value 1 us later.

41 Sign-off still over its CPU budget after two more cuts
=========================================================

The second cut, after entry 39, made the offset bench's latch decks
behavioural replays (entry 40), ended the offset bench's path run 0.3 ns
after its second SAE falls instead of at 12 ns (7.0 against 8.2 CPU
seconds on sample 1 at tt, waveforms equal row for row), and stopped the
two margin decks once SAE passes 0.7 V after the third clock edge (12.5
against 13.7 s, every split within 0.09 mV over 20 samples at tt). A whole
``make signoff`` in the work tree then took 198.4 CPU minutes (29 minutes
of wall time), against 194 at 585889b. The run folders put 54.0 minutes on
the offset bench (64.1 before), but every unchanged deck took longer than
in the run at 585889b: precharge 134.6 against 85.7 s at tt, weak-cell 165.7
against 108.4 s. The same margin deck took 12.5 s alone in the morning and
15.3 s alone an hour later, and 19 s with seven copies beside it, so this
machine's CPU time moves by a fifth with its host's load and by a quarter
more with eight runs at once.

The third cut runs the weak-cell and standby decks at a reltol of 2e-4, as
the read deck: the weak-cell reads were the same at all five corners and
the standby currents within 0.3% at tt and ff_hot, for 19% less time on
the weak-cell deck. The precharge deck kept 1e-4, because 2e-4 moved its
printed slack of EQ after the column select by 4% (0.154 to 0.160 ns at
tt), against the 1% that a cut may move a time. Looser tolerances were not
taken elsewhere: at 3e-4 the margin deck's stored-0 split moved by 3.2 mV,
and at 5e-4 the read deck's access time by 1.3%. A read deck at tt with its
pin and clock sources made behavioural was still running after 7 minutes,
against 391 s with PWL sources, and was stopped. The pending list holds the
budget: the clean-clone ``.ci/run`` at 7cece46, which holds the second
and the third cut, printed 170.7 CPU minutes for the sign-off (25 minutes of
wall time). Against the run at a03755c its access times, splits,
equalization, read power and model error are the same to the digits that
the README gives, and the standby currents within 0.2%; the offset sigmas
moved with entry 40 (4.87 to 4.99 mV at ff_hot, 3.78 to 3.41 mV at
fs_cold), and with them the margins and TM sides that take three sigma.
The clean-clone ``.ci/run`` at cb7b4e5, after DIS was removed, printed
140.2 CPU minutes (20 minutes of wall time), within the budget, and the
budget's row left the pending list.

42 Row-invert's swap between latch and keeper was too slow
==========================================================

The plan for row-invert encoding swapped d and db into the keeper by four
transmission gates a bit, set by the row's flag while the latch is in
reset. The design review's case R.1 ran it on the extracted latch and
keeper at ss, 1.08 V and 85 C with 0.5/0.13 um NMOS and 1.0/0.13 um PMOS
gates: SAE to Q went from 863 to 1094 ps, against the 30 ps that the invert
may cost. Cause: the gates' diffusions load d and db, which regenerate
(d reached half the supply 94 ps later), and their resistance into the
keeper's inputs added 123 ps more; wider gates load d more and narrower
ones add resistance. Fix: none built. The swap has to act before the latch
decides, for example on the latch's inputs while precharge equalizes them,
and row-invert stands open in the pending list.

43 Model bench's reference fit failed at sf_hot without DIS
===========================================================

The first whole sign-off without DIS (``signoff run
signoff/tiller_rom.toml`` in the work tree at 99a8f48) met every row but
the model's at sf_hot, where the model bench stopped: its path run fitted
the steady read's reference through the crossings of 0.90 and 0.74 of its
start level and got a time constant of 7.56 ns, which the bench refuses as
longer than the cycle. With DIS it had been 3.91 ns there, already long.
Cause: at the hot corners the reference input falls slowly at first, and
without DIS it did not reach 0.74 of its start before SAE, so the second
crossing fell after the latch's kickback. Fix: the steady read's reference
is fitted through 0.95 and 0.86 of its start, the levels of the first read
after idle, and the TM-high reference keeps 0.90 and 0.74. tau_ref is then
1.61 ns at sf_hot, and the model bench met its row at every corner
(access error 1.40 to 2.19%, ``signoff sim signoff/tiller_rom.toml model``
at every corner on the change, extracted core, latch and keeper).

44 Precharge figures first taken on a stale layout
=================================================

The precharge bench with the design review's history was first run with
``signoff sim`` in the work tree after DIS had been merged there, whose
``build/layout`` still held the core drawn with DIS. Its figures (13.6 mV
at ss_cold) went into the README and the datasheet, and the clean-clone CI
run at eb5b11a, which draws the layout afresh, gave 13.5 mV. Cause: ``signoff
sim`` extracts whatever GDS ``build/layout`` holds, and a merge that changes
the drawing does not redraw it. Fix: the documents now quote the CI run,
and ``make layout`` is run after any merge that touches a drawing script.

45 Margin path lighter than the slice
=====================================

The margin bench ran a short path: the clock buffer, the timing block, the
wordline drivers of rows 1 and 2 with the other fourteen wordlines tied to
VSS, the core and the four latches, with no input register. WLEN carried 2
of its 16 NAND3 inputs and the clock buffer drove the timing block alone,
and the weak-cell margin, offset and model benches ran the same path. Its
wordline rose early against SAE, and without mismatch it split the first
read after idle 25.3, 28.7, 20.7, 18.8 and 32.3 mV more than the whole
slice at tt, ss_cold, ff_hot, sf_hot and fs_cold (117.2 against 88.5 mV at
ss_cold; ``signoff sim`` of the model bench at every corner on a copy of
the change with the earlier margin deck and fit levels, extracted core,
latch and keeper).
No bench compared the path with the slice, so the README's and the
datasheet's margins of 84.5 and 86.4 mV and splits of 99.3 and 101.2 mV
were the path's, and the 75 mV aims read as met. Cause: the path was cut
down to save simulation time, and the loads it left out are the ones that
set when the wordline rises. Fix: ``benches/slice_decks.py`` writes both
margin decks from the slice's own blocks, and the model bench prints the
path's first-read split less the whole slice's, which the row
margin_path_first_read holds within 3 mV at every corner (-0.62 to
+0.37 mV in the clean-clone CI run at 52eeee5).

Three things came up on the way. The read bench reads the same word first,
but hand runs of the margin path at ss_cold (extracted core, latch and
keeper) with the read bench's history
(four CE-low cycles) gave 88.77 mV at reltol 1e-4 with 50 ps steps and
91.44 mV, the read bench's own figure, at its reltol of 2e-4 with 100 ps
steps, so the read bench is not the reference. With the default solver the
slice's operating point failed at ss_cold on two mismatch samples, one with
CE high and one with CE low in it, and KLU found both, so the margin decks
take KLU (its splits were within 0.2 mV of the default solver's on sample
1 at tt and ss_cold). The whole slice costs more to simulate: in the
clean-clone CI run at 52eeee5, against the one at eb5b11a and scaled by the
unchanged benches (2.3 to 2.7 times slower on this machine that day), the
margin bench took about 1.8 times as long, the weak-cell margin bench 1.8
and the offset bench 1.4. A 100 ps step limit on the margin deck saved
nothing (50.6 against 51.6 s on sample 1 at tt), and the CPU budget stands
open in the pending list.

46 Model bench's cell fit failed at sf_hot on the whole-slice path
==================================================================

The first sign-off with the whole-slice path (``make signoff`` in the work
tree on the change) stopped the model bench at sf_hot with a cell time
constant of 17.3 ns. Cause: the sense input of the stored 1 falls by only
exp(-0.41) by SAE at sf_hot (median of the margin bench's 20 samples), so
its fit level of exp(-0.5) was crossed in the next access; the idle
reference's level of exp(-0.15) came 20 ps after SAE there as well. Fix:
the cell is fitted through exp(-0.1) and exp(-0.3) and the idle and steady
reference through exp(-0.05) and exp(-0.1), all reached before SAE at every
corner, and the TM-high reference keeps exp(-0.1) and exp(-0.3). The model's
access error is 3.5 to 5.4% (clean-clone CI run at 52eeee5, extracted
core, latch and keeper), against 1.4
to 2.2% on the short path.

47 Sense margin of a 0 read below the specification on the whole slice
======================================================================

On the whole-slice path the worst stored-0 split is 61.3 mV (the first
read after idle, ss_cold sample 13), so sense_margin_0_mv, the worst split
less three sigma of the worst corner's offset (4.93 mV at ff_hot), is
46.5 mV against the specification's 50 mV. At ss_cold the 20 samples
spread from 61.3 to 112.6 mV. Cause: after a long idle the two sense inputs
do not start equal. In the operating point of sample 13 SA_IN sits at
493 mV on a bitline at 491 mV and SA_REF at 521 mV on a reference bitline
at 524 mV, because at ss_cold and about 0.5 V the equalizer conducts weakly
against the mux and reference switches, which tie each input to a bitline
whose follower and bleeder hold a level of their own under mismatch. The
difference is still -30 mV when the wordline rises and comes off the split
(sample 5 starts at +16 mV and splits 112.6 mV). The equalization row of
the precharge bench is nominal and reads 13.5 mV at ss_cold. Fix: none yet.
The bench's mend changed no circuit, and the goal stands open in the
pending list with its figure (figures of the clean-clone CI run at
52eeee5, extracted core, latch and keeper; waveforms of the margin bench's samples 5 and 13 at ss_cold from
``make signoff`` in the work tree on the same decks, whose figures equal
that run's).

48 TM window off centre on the whole-slice path
===============================================

The quarter leg (0.15/1.07 um) was sized to centre the margin-read window
at tt on the short path, where the goal tm_window_centre_tt_mv read
-0.5 mV. On the whole-slice path (clean-clone CI run at 52eeee5, extracted
core, latch and keeper) the worst nominal TM-high split at tt is
33.0 mV and the worst TM-high split of the 60% cell -13.7 mV, so the centre
is 19.3 mV against the goal's 5 mV, and the weak side less three sigma of
offset is 1.8 mV. On the short path the two worst splits had been 28.8 and
-29.2 mV. Cause: the window was centred on a path whose wordline rose early
against SAE; why the 60% cell's worst split moved by 15.5 mV and the
nominal one by 4.2 mV has not been analysed. The locked weak-cell rows, on
the nominal slice, hold at every corner. Fix: none in this change, which
changed no circuit; the goal stands open in the pending list.
