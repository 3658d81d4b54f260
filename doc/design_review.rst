==============================
tiller-rom design review table
==============================

1 Findings
==========

The plan of the slice was reviewed by working concrete cases through it
before any circuit existed. The table below holds each fault that was shown,
its severity, the fix now in the design, and the bench or run that covers it.
Runs are named by the bench of ``signoff/tiller_rom.toml`` and the corners at
which CI runs it. Every figure quoted is from the schematic.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Case
     - Failing case
     - Severity
     - Fix or reason for none
     - Covering run
   * - 1.1
     - A bitline left unselected for many accesses creeps above its
       reference, and the NMOS mux keeps the excess from the equalizer, so a
       stored 1 loses most of its split.
     - serious
     - A DIS pulse grounds every data and reference bitline after the
       wordline falls, so every precharge starts from 0 V.
     - ``precharge`` at every corner (eq_mv and bitline_to_ref_mv, column
       change at every access, first access from the crept operating
       point); ``margin`` reads a never-selected column as a stored 1.
   * - 1.2
     - The split of a stored 1 was budgeted for a constant cell current, but
       the cell is resistive below its saturation voltage and the split peaks
       at 0.25 Vp.
     - serious
     - SAE is placed near 1.3 bitline time constants by the delay line, and
       the latch pair is 4/0.5 um.
     - ``margin`` at every corner under 20 mismatch samples (split0_mv,
       split1_mv, sae_tau); ``offset`` with 30 samples.
   * - 1.3
     - After a long idle the crept bitline starves the PMOS input pair, so a
       stored 0 does not resolve.
     - serious
     - The precharge followers are minimum length, which gives the lowest Vp
       of the lengths tried (0.69 V after 3.4 ns, 0.88 V after 1 us at tt, from a
       two-bitline schematic deck run once outside CI),
       and SAE sits late enough that the lower input is near 0.3 to 0.5 Vp.
     - ``read`` starts with 1 us of CE low and reads address 4 (0000)
       first; ``margin`` starts its stored-0 read from the fully crept
       operating point.
   * - 1.4
     - PRE and EQ fall before the column select settles, and the select edge
       couples onto SA_IN after EQ has opened.
     - serious
     - PRE and EQ fall from G, which is the buffered clock delayed by a
       replica of the register and decoder path.
     - ``precharge`` at every corner prints eq_after_cs_ns, the time from
       the last column-select sample out of its band (decode glitches
       included) to EQ falling.
   * - 1.5
     - A sequential walk repeats most words, so a latch that never fires
       still passes.
     - serious
     - The read bench visits {n[5:3], n[0], n[2:1]}, and a word counts only
       if every latch resolved in that access.
     - ``read`` and the planted fault ``latch_never_fires``, which must fail
       read_typical.
   * - 1.6
     - The CI run time was underestimated by about a factor of three.
     - serious
     - The margin bench is a short path deck, the read bench idles with the
       clock stopped, and the planted fault targets the one-corner row.
     - The wall time of ``.ci/run`` is recorded in the README.
   * - 2.1
     - SA_IN carries four switch drains and SA_REF one.
     - minor
     - Three dummy switches, held off, load SA_REF.
     - ``weakcell`` at tt.
   * - 2.2
     - With TM high a nominal stored 1 keeps only about 37 mV of split at
       ss_cold, so self-test at a slow corner can fail a good slice.
     - minor
     - The margin-read screen is specified at the typical corner, and the
       datasheet states that self-test is run at typical.
     - ``margin`` prints split_tm_mv at every corner.
   * - 2.3
     - A quarter leg behind a TM switch leaves a floating node that takes
       charge from the reference.
     - minor
     - Each quarter leg is one device on WLT, the wordline gated by TM.
     - ``weakcell`` at tt, with TM changed between accesses.

2 Cases of the second review
============================

The second review of the plan gave five more cases. They are entered here
with what was done about each.

.. list-table::
   :header-rows: 1
   :widths: 6 40 54

   * - Case
     - Failing case
     - Resolution
   * - 1
     - CE taken low at the edge after a read. The registered CE is still high
       when CLK rises, so CLK AND CE gives a runt pulse into the chains and a
       short SAE can rewrite Q.
     - The timing block gates the access with the clock delayed by the
       replica path (about 0.35 ns at tt), which is longer than the CE flop's
       clock-to-Q. The read bench has a CE-low cycle after the read of word 0
       (1111) and after the second read of word 4 (0000), each presenting the
       opposite word on A, and a word counts only if Q holds through them.
   * - 2
     - The first read after idle was of a stored 1. A stored 0 is the hard
       case for the PMOS pair when Vp has crept.
     - The read bench reads address 4 (0000) first after the idle time and
       again in its place in the order. Word 4 counts only if both reads are
       good.
   * - 3
     - The self-test path through the input register was never simulated on
       transistors, so a wrong TM forcing gate would pass every row.
     - The TM-high reads of the weakcell bench go through BA with BSEL high,
       the CE and TM pins low and A at another address. The TM-low reads use
       the pins.
   * - 4
     - A second self-test without reset has no defined seed, DONE or ST
       behaviour.
     - The self-test logic is not built yet. Its rule is written in the
       datasheet: a rising edge of the sampled ST while idle clears DONE and
       the counter and loads the MISR with 0xFFFF, and a held ST starts one
       run. Its bench case stands in ``signoff/pending``.
   * - 5
     - Hold from the self-test logic into the input register is outside
       every timing check.
     - The flow is not built yet. BA and BSEL are to be constrained as
       outputs with the input register's setup and hold referred to the CLK
       pin. The case stands in ``signoff/pending``.

3 Review of the landed slice
============================

The first-cut slice was read as a designer would and its benches were
rerun with ``signoff sim`` on the schematic. The table below holds each
finding with its fix and the run that covers it. Entries 11 to 16 of the
design failures give the figures before and after each fix.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Case
     - Failing case
     - Severity
     - Fix or reason for none
     - Covering run
   * - 4.1
     - After a long idle the bitlines crept to 0.77 to 0.79 V at ss_cold,
       where the mux and reference switches hardly conduct, so the latch saw
       53 mV of a 420 mV bitline split on the first read, a stored 0.
     - serious
     - A PRE-gated diode bleeder on every data and reference bitline pins
       the idle level at the level of a normal precharge. A tail keeper in
       the latch removes the slower first decision that remained.
     - ``margin`` at every corner under 20 samples, first read from the
       operating point; ``read`` from the operating point at every corner.
   * - 4.2
     - The offset was taken at 0.45 V, a common mode that the slice never
       presents at SAE, and at 0.62 V and above the latch did not resolve
       at ss_cold.
     - serious
     - The offset bench takes the common modes of the first read after idle
       and of the read after it from the short slice path of the same corner
       and sample, with the slice's SAE edge, and reports the larger offset.
     - ``offset`` at every corner under 30 samples (cm_first_mv,
       cm_steady_mv, offset_first_mv, offset_steady_mv).
   * - 4.3
     - The access time had 14 ps of reserve at ss_cold before the core's
       wiring was added.
     - serious
     - The first read after idle is no longer the slow one (4.1), SAE has a
       sharper edge and the keeper faster inputs. The core is drawn and
       every bench simulates its extraction.
     - ``read`` at every corner on the extracted core.
   * - 4.4
     - The sequence ends early when CLK falls, and only the stretch row ran
       at the stated minimum high time.
     - minor
     - The read, precharge and weak-cell benches hold CLK high for exactly
       the minimum high time, 2.0 ns, at 200 and 250 MHz, and the datasheet
       states it.
     - ``read`` at every corner at both periods.
   * - 4.5
     - CI took 49 minutes, of which the planted latch fault reran the read
       bench.
     - minor
     - The fault is aimed at ``weak_cell_tm_low``, and the read bench starts
       from the operating point instead of simulating 1 us of idle.
     - The wall time of ``.ci/run``, in the README.
   * - 4.6
     - One flop written eight times, core sizes without reasons, three
       ``sys.path`` inserts, and a words file that nothing read.
     - minor
     - One flop subcircuit instantiated eight times, reasons beside the
       sizes in the generator and in the netlist it writes, ``scripts`` and
       ``benches`` imported as packages, and the words target dropped (the
       words file is still written and read back by a test).
     - ``tests/test_rom_image.py``, ``tests/test_deck_measures.py``.

4 Review of the bleeder change
==============================

The bleeder, and the rule of a minimum CLK high time, were given to one
reviewer with the specification and the plan only. The reviewer built
one-group decks of its own on the kit's models and worked the first read
after idle at ss_cold, a column change at every access, TM toggled between
accesses and CE low after a read. It found no serious fault. The first read
after idle gave a split of 353 mV for a stored 0 and 124 mV for the stored 1
after it at ss_cold, and the idle level stayed within 1 to 11 mV of a normal
precharge at 200 MHz. Its three minor findings and what was done with them
are listed below.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Case
     - Failing case
     - Severity
     - Fix or reason for none
     - Covering run
   * - R.1
     - A minimum high time of 2.0 ns is half of the 4.0 ns stretch period,
       so a clock of 49% duty breaks the rule at 250 MHz.
     - minor
     - None. The rule is stated as a time, and the stretch row is run at
       exactly that time. The start of the sequence from the rising edge
       alone, which would remove the rule, is not built.
     - ``read`` at tclk 4 ns, every corner.
   * - R.2
     - With CLK low for less than about 0.65 ns, the delayed clock of the
       previous cycle is still high when the registered CE rises, which
       gives a runt access.
     - minor
     - The datasheet states a minimum CLK low time of 2.0 ns, which the
       250 MHz run holds. No shorter low time is simulated.
     - ``read`` at tclk 4 ns, every corner.
   * - R.3
     - The bleeder lowers the precharge at tt from 0.726 to 0.648 V in the
       reviewer's deck, and the fail-side split of the 60% cell with TM high
       shrinks from 16.7 to 13.3 mV, below three sigma of a 5 mV latch
       offset, so about 0.4% of latches would pass a 60% cell with TM high.
     - minor
     - None yet. The margin-read screen is specified on the nominal slice
       at tt, where the weakcell bench passes. Its escape rate under
       mismatch is not measured, and the datasheet says so.
     - ``weakcell`` at tt.

5 Review of the tail keeper and the quarter leg
===============================================

The latch's tail keeper and the 0.15/1.5 um quarter leg were given to a
second reviewer with the specification and the plan only. The reviewer
worked them on decks of its own with one latch or one bitline on the kit's
models, without extracted wiring, and found that the keeper's current stays
at 0.6 to 1.4 uA a latch (4.3 uW for four latches at tt), that d and db stay
below 4 mV during reset, that the first decision after idle is as fast as a
later one at every corner it ran, and that the keeper adds no offset within
about 1 mV. Its findings are listed below.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Case
     - Failing case
     - Severity
     - Fix or reason for none
     - Covering run
   * - K.1
     - The keeper stays on through the read, so the input pair conducts and
       loads the sense inputs (8 to 10 fF against 7.3 fF), and the splits at
       SAE drop by 9 to 17% (stored 1 at ss_cold from 121 to 100 mV in the
       reviewer's deck). Gating the keeper off from the end of precharge
       gave back most of it and kept the fast first decision.
     - minor
     - Not done in this issue. The keeper would need EQB (or an inverted
       PRE) as a new latch port, which changes the slice, margin and offset
       decks, and both sense margin goals are met with it as built (57.7 and
       57.0 mV on the extracted core).
     - ``margin`` and ``offset`` at every corner.
   * - K.2
     - The 0.15/1.5 um leg carries 0.33 to 0.35 of a cell's current at
       every corner, so it is a quarter leg only in its effect on the
       heavier reference bitline, and the reviewer's deck puts the TM-high
       threshold at 0.72 to 0.82 of a cell over the corners and SAE window.
     - minor
     - The datasheet and README state that the leg is sized for an
       effective quarter on the reference bitline and give its DC ratio. A
       second weak cell above the threshold (about 80%) is not in the
       weakcell bench.
     - ``weakcell`` at tt.
   * - K.3
     - With both changes the TM-high split of a nominal cell falls to about
       29 to 34 mV at the slow corners with SAE at 2.0 time constants in the
       reviewer's deck, so self-test at low supply and cold could fail a
       good slice once latch and cell mismatch are counted.
     - serious for self-test at slow corners
     - The margin-read screen and self-test are specified at tt, and the
       datasheet says that self-test must be run there. The margin bench
       prints the TM-high split at every corner (32.7 to 45.3 mV worst of 20
       samples on the extracted core, SAE at 0.8 to 1.7 time constants). No
       row bounds it.
     - ``margin`` split_tm_mv at every corner.
   * - K.4
     - A 3 sigma shift of one 1.6/0.13 um cross-coupled PMOS refers to 14
       to 16 mV at the input, about 5 mV sigma from that pair alone and
       about 6 mV in all, against the plan's 5 mV budget.
     - minor
     - None. The offset bench measures the whole latch at the slice's
       common modes: 3.8 to 9.2 mV sigma over the corners, against the
       stretch limit of 10 mV, and both margin goals take that figure.
     - ``offset`` at every corner under 30 samples.

6 Review of the model and the self-test logic
=============================================

The real-number model, the model bench, ``rom_bist``, its benches and the
flow bench were given to a fresh reviewer with the specification and the
plan only, at commit a12eabb. The reviewer ran its own Icarus testbenches of
rom_bist with the model, ``signoff sim`` of the flow bench and of the model
bench at ss_cold, ngspice decks of clk_buffer at seven corners and of the
input register at its pins (ff at -40 C and ss at 125 C), and the reset
test on the routed netlist with cell delays written by OpenSTA. It did not
run the whole sign-off, the model bench at the other corners, or any
metastability run of the synchroniser. Its findings and the fixes are
below. The cases it checked and found sound follow the table.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Case
     - Failing case
     - Severity
     - Fix or reason for none
     - Covering run
   * - M.1
     - At ss_cold the model's split at SAE was about 40% off the
       transistors (stored 1 -56 against -99 mV, stored 0 after idle +163
       against +118 mV), because each time constant was taken as twice the
       time to fall to vp exp(-1/2) from the wordline, and the sense inputs
       do not fall as one exponential from that point.
     - minor
     - Each decay is now fitted with a lag and a time constant through two
       crossings that every corner passes before SAE, the reference starts
       from its own measured level, and the first read after idle has its
       own start level and reference fit, because the bleeders' idle level
       is 40 mV higher at ss_cold and the reference switch conducts less
       there. The stored-0 droop is measured. The splits then agree within
       10.3 mV at every corner (model bench in the clean-clone CI run at
       d4a6237; 8.1 mV at ss_cold, 6.5 mV at tt).
     - ``model`` at every corner (split_error_mv, printed).
   * - M.2
     - The access-time row cannot see the model's bitline, reference or TM
       equations: halving vp or removing TM's effect moved access_error_pct
       by less than one point at ss_cold, because the access time is ruled
       by t_clk_sae, copied from the path run.
     - minor
     - The model bench now prints the path run's splits at SAE beside the
       model's for a stored 0 after idle, a stored 1 and a stored 1 with TM
       high, and the largest difference (split_error_mv). The limit of the
       specification is on the access time only, so no row bounds the split.
     - ``model`` at every corner.
   * - M.3
     - On unknown inputs the model drove Q unknown at the clock edge, so on
       the routed netlist with cell delays the MISR captured x on the last
       edge (328 unknown bits at fast), while the RTL run passed only by
       event order.
     - minor
     - An unknown now reaches Q at t_clk_sae after the edge, no earlier than
       the slice's keeper can move (``tests/test_model_inputs.py``).
     - ``bist`` (reset test) and the unit tests.

The reviewer found these cases sound, each from the run named:

- Two self-tests without reset (own testbench with the model, A and CE
  toggling): DONE is cleared and SIG reloaded with 0xFFFF at the start edge,
  each run is the start edge and 65 gated edges with 64 captures, and SIG is
  0x6474 every time, which the reviewer also computed from scipy's firwin on
  its own. A rising edge of ST during a run is ignored, not queued, up to
  the run's end, and the next rise starts a clean run. A low gap of ST too
  short to be sampled starts nothing, and ST rising in the same time step
  as CLK gives one correct run. A reset during a run returns to idle.
- ST held high for 500 cycles starts one run, and SIG and DONE hold. With ST
  already high at reset release, one run starts on the third edge after
  release.
- Hold from the logic into the input register at the fast corner (``signoff
  sim`` of the flow bench: no violation, setup slack 1.130 ns at slow, hold
  slack 0.065 ns at fast). The output delay of BA and BSEL is -(0.15 +
  0.180) ns for hold, with the right sign, the clock gate's 59 ps and the
  tree are in the clock path, and the derate acts the right way (0.091 ns
  of hold slack without it). The clock buffer's delay is 90 to 180 ps over
  seven corners, so the largest covers every slice corner, and the timing
  block's load, which the deck leaves out, adds 1.1 ps. At the register's
  pins the true hold of BA and BSEL is at most -0.03 ns at ff and -40 C, and
  the BSEL setup is 0.21 to 0.245 ns at ss and 125 C, inside the design
  numbers of 0.15 and 0.25 ns. Hold at the slow corner is 0.167 ns and
  setup at the fast corner 1.638 ns, and the clock gate's enable has 0.269
  ns of hold and 4.39 ns of setup.
- The model's equations have the forms of the plan's split law, TM changes
  only the reference time constant, and Q holds when the latch cannot
  decide. The model bench at ss_cold gave an access error of 3.06%.
- The MISR against the slice's Q has 1.63 ns of setup slack with Q at 3.0
  ns, and 0.41 ns (fast) and 0.29 ns (slow) of hold slack with Q at 0.5 ns.
  BSEL falls after the edge that registers address 63, with 0.147 ns of hold
  slack at fast.

The reviewer also noted that bist_tb samples 0.5 ns after each edge, which is
before a routed netlist's BA and BSEL arrive, so the bench is for RTL only.

7 Review of the drawn core, the model and the self-test
=======================================================

Main at a52afe4 was cloned clean and its CI run was repeated with an empty
HOME, then single benches were rerun with ``signoff sim`` on the extracted
core. The findings below are from those runs, and each names the fix and
the run that covers it. Figures after the fix are from the clean-clone CI
run at c28e99f unless another run is named.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Case
     - Failing case
     - Severity
     - Fix or reason for none
     - Covering run
   * - 5.1
     - Both sense margins were met with about 7 mV in hand (57.9 and 57.0
       mV against 50), with the latch and keeper still schematics, so
       their layout had almost nothing to spend.
     - serious for the drawn latch
     - The tail keeper is gated by EQB and the mux and reference switches
       are 0.5/0.30 um, whose lower Vt conducts at the precharge level
       (design failures, entry 23). Margins 85.5 and 61.3 mV, offset
       sigma 9.48 mV at ff_hot. The project's aims of 75 mV and 7 mV are not met
       after three recorded attempts and stand in the pending list.
     - ``margin`` and ``offset`` at every corner; project goals
       sense_margin_0_aim_mv, sense_margin_1_aim_mv, latch_offset_aim.
   * - 5.2
     - The sign-off took 190 CPU minutes in the review's run, about 100
       minutes of wall time on a 2-core machine against CI's 120.
     - serious for what follows
     - KLU in the slice and short-path decks, the offset bench's path run
       at reltol 3e-4, the margin deck stopped after its last SAE, and the
       two configurations run within the machine's eight cores. CI prints
       the sign-off's CPU minutes. The README gives the minutes per bench
       before and after.
     - ``.ci/run``; ``scripts/run_minutes.py`` on the run folders.
   * - 5.3
     - ss at 1.08 V and 85 C reads with a slower access (2.748 ns) than
       any CI corner, and the datasheet understated the worst case.
     - serious for the datasheet
     - The case is a crossing with the read, margin and offset benches
       at the locked sample counts (``make crossings``). With the changed
       sense path its access is 2.724 ns, and the datasheet gives it as
       the worst case.
     - ``python3 -m scripts.crossings ss_hot``, recorded in the crossings
       document.
   * - 5.4
     - The margin-read screen held at every corner in the review's runs,
       but nothing in CI showed it.
     - minor
     - Project rows hold the three weak-cell figures at every corner, and
       project goals print the TM-high margin of a nominal stored 1 (its
       split less three sigma of the offset) at each corner.
     - ``weakcell`` and ``margin`` at every corner.
   * - 5.5
     - The operating point is no idle state at the hot corners, and no
       standby current was given.
     - minor
     - A standby bench takes the supply current from a transient after the
       slice has settled with CE low, with the clock stopped and running.
     - ``standby`` at every corner.
   * - 5.6
     - No power figure by block.
     - minor
     - Every block of the read deck has its own supply source, and every
       read run prints the power of each block beside their sum.
     - ``read`` at every corner.
   * - 5.7
     - Self-test coverage was not stated, and an image can alias an
       all-zero read.
     - minor
     - ``scripts/rom_image.py coverage`` reports seven fault classes for
       any image, and the datasheet gives the table for the four images of
       the store.
     - ``tests/test_rom_image.py``.
   * - 5.8
     - Run helpers imported from the offset bench, two BenchError classes,
       the model bench's clock typed twice, and a second waveform parser.
     - minor
     - ``benches/ngspice_run.py`` holds the run helpers and the one
       BenchError, ``slice_decks.CLOCK_PERIOD`` the period, and the
       co-simulation's word check reads through ``read_post``.
     - the unit tests.

8 Review of the sense-path change
=================================

The gated tail keeper, a wider cross-coupled pair (since reverted) and the
0.5/0.30 um switches were given to a fresh reviewer with the specification,
the plan and the change only. The reviewer built one-group decks of its own
on the kit's models (its own core, wordline drivers and select, with the
project's latch, keeper and timing block), without extracted wiring, at
ss_cold, fs_cold, ff_hot, tt and ss at 1.08 V and 85 C, old and new
variants side by side, and 16 mismatch runs at tt. It did not run sf_hot,
the extracted core or idle times longer than 1 us. Its findings and the
resolutions are below.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Case
     - Failing case
     - Severity
     - Fix or reason for none
     - Covering run
   * - S.1
     - At ss, 1.08 V, 85 C the first read after idle (a stored 0) decided
       in 525 ps against 451 ps, which left 45 ps to 3.0 ns in the
       reviewer's deck. The wider cross pair and the tail's longer droop
       with the keeper off each add to it.
     - serious
     - The cross pairs are back at 1.6/0.13 and 0.3/0.13 um. On the
       extracted core the access at ss_cold is 2.48 ns and at ss, 1.08 V,
       85 C 2.724 ns, both below the figures before the change.
     - ``read`` at every corner; the ss_hot crossing.
   * - S.2
     - The four keeper gates on the 1.2/0.6 um EQB driver delay EQB's rise
       by about 0.13 ns, past the wordline's 10% point at ss_hot, ff_hot
       and fs_cold, so the equalizer's PMOS is still on as the split
       starts.
     - minor
     - The EQB driver is doubled to 2.4/1.2 um, and EQB's wire load
       estimate is 10 fF.
     - ``margin`` and ``precharge`` at every corner.
   * - S.3
     - At 250 MHz the 15-stage chain has not recovered when the next access
       starts at ss_hot, so PRE and EQ fall 0.14 ns late and EQ rises
       0.1 ns before SAE falls. The decision ends 0.38 ns before EQ
       shorts the inputs.
     - minor
     - None. This predates the change, the 250 MHz row is a stretch row
       that reads every word at every corner, and the start of the
       sequence from the rising edge alone is not built (R.1).
     - ``read`` at tclk 4 ns, every corner.
   * - S.4
     - The lower-Vt switches tie the sense inputs to their bitlines before
       the wordline rises, so the bitline to reference bitline difference
       reaches the equalization figure (17 to 20 mV at ss_cold in the
       reviewer's deck).
     - minor
     - None yet. On the extracted core the equalization figure is
       12.8 mV at ss_cold against 20 mV. A reference follower matched to
       the reference bitline's heavier load is the proposed fix, and is
       not built.
     - ``precharge`` at every corner.

The reviewer found these cases sound: the first read after idle at ss_cold
and fs_cold (stored-0 splits of 138 and 191 mV, decisions within 30 ps of a
later read), the tail at EQB's rise after idle (1.006 V against 0.97 to
0.99 V later), a column change at every access and TM changed between
accesses at every corner it ran, a CE-low cycle after a read, the reset
between decisions at 250 MHz, EQB's fall after SAE, and the split law of
the plan recomputed. It measured the 0.30 um switch's Vt 78 mV below the
0.13 um device's at ss_cold. It also noted that the pair keeps conducting
while the keeper is off, only less, and the latch's comment now says so.

9 Review of the balanced reference, the replay offset bench and the drawn latch
===============================================================================

The landing at f253590 was reviewed from a clean-clone CI run and single
benches on its extracted core, together with the plan for the balanced
reference, the latch's offset and the drawn latch and keeper. The first
table gives those findings (6.1 to 6.8 of that landing, P.1 to P.4 of the
plan) with the fix now in the design and the run that covers it. Figures
after the fix are from the sign-off run at 585889b (extracted core, latch
and keeper, schematic periphery with the routing estimate) unless another
run is named.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Case
     - Failing case
     - Severity
     - Fix or reason for none
     - Covering run
   * - 6.1
     - The reference column fell by 0.55 to 0.62 of a cell by SAE, so the
       worst stored-0 split (113.9 mV, ss_cold) stood 24 mV above the worst
       stored-1 split (89.7 mV, sf_hot), and the stored-1 margin was 61.3 mV.
     - serious
     - The half cell is 0.15/1.15 um and the quarter leg 0.15/1.07 um. The
       worst splits are 94.7 (stored 0, sf_hot) and 97.0 (stored 1, sf_hot) mV.
     - ``margin`` and ``weakcell`` at every corner.
   * - 6.2
     - The latch's smallest devices set its offset, and an access cap of
       2.51 ns had kept them small.
     - serious
     - The cap is lifted to 2.80 ns at ss, 1.08 V and 85 C for sizing. Three
       sizings on the replay bench with the schematic latch (design failures,
       entry 32) came no lower than 7.42 mV at ff_hot, and the latch was left
       as it was. With the drawn latch the offset sigma is 4.87 (ff_hot) mV at worst.
     - ``offset`` at every corner.
   * - 6.3
     - The TM-high margin of a good cell was 15.5 mV at sf_hot, and the weak
       side of the screen was not measured under mismatch.
     - serious for test
     - The weak-cell margin bench measures the 60% cell's TM-high split, the
       window is centred at tt (goal tm_window_centre_tt_mv, 3.1 mV) and
       both sides are printed at every corner (datasheet, section 7).
     - ``margin`` and ``margin_weak`` at every corner.
   * - 6.4
     - The CPU budget was nearly spent with one block drawn, and the job
       counts were fixed at 7 and 1.
     - serious
     - The 250 MHz row runs at ss_cold alone, the slice takes the machine's
       cores less one and the other configurations follow one another on the
       last core. The sign-off took 194 CPU minutes (``make signoff`` at 585889b) and 208.9 in the clean-clone CI run at a03755c, over the budget, which stands open.
     - ``.ci/run`` on a clean clone.
   * - 6.5
     - The standby current is that of the bleeders and tail keepers.
     - minor
     - None in this change. A sleep state is planned with the store.
     - ``standby`` at every corner.
   * - 6.6
     - The timing block takes 36% of the read power.
     - minor
     - None in this change. The DIS study comes next.
     - ``read`` at tt.
   * - 6.7
     - A third of the access is spent before precharge ends.
     - minor
     - None in this change.
     - ``read`` at every corner.
   * - 6.8
     - The offset bench held the latch's inputs still and judged the steady
       read about 40% higher than an in-place bisection.
     - serious
     - The bench replays the path's bitlines through a copy of the core's
       sense nodes and searches the latch in both orientations (datasheet,
       section 6.1). On the schematic latch at ff_hot it gave 8.43 mV against
       9.48 mV held, and the in-place search (``make inplace CORNER=ff_hot``,
       20 samples) 6.19 and 6.04 mV for the two reads against 8.41 and
       9.08 mV on the bench's 30 seeds and 7.69 and 7.81 mV on 90 seeds,
       ratios inside the 95% band of two sample sigmas.
     - ``offset`` at every corner; ``make inplace``, recorded.
   * - P.1
     - No reference gives both sides of the TM window three sigma at every
       corner.
     - serious
     - The window is centred at tt and both sides are printed at every
       corner, and the datasheet says where self-test may run.
     - ``margin`` and ``margin_weak``.
   * - P.2
     - No recorded lever met both the offset aim and the access cap.
     - serious
     - The reserve at ss, 1.08 V and 85 C was split (2.80 ns for sizing,
       2.85 ns with the latch drawn). The drawn latch and keeper give
       2.970 ns there, above 2.85 ns, and the aim stands in the pending
       list.
     - ``read`` at the ss_hot crossing.
   * - P.3
     - Dropping a drawn block's wire loads also drops the wiring between
       blocks.
     - serious
     - SAE and EQB to the latches and Q to the edge are in
       ``circuits/routing.spice``, placed by the slice and by every short
       path deck beside the timing block.
     - every slice bench.
   * - P.4
     - The CPU budget did not close.
     - serious
     - As 6.4. One read, margin and offset run at tt were timed before and
       after the drawn latch (README, section 6).
     - ``.ci/run`` on a clean clone.

A fresh reviewer was given the specification, the plan and the change (the
balanced reference, the replay offset bench and the routing estimate) at
ca173b9, with the first redrawn latch merged. It ran the margin bench at
ss_cold and sf_hot (20 samples), the offset bench at ff_hot, sf_hot and tt
(30 samples), the weak-cell and weak-cell margin benches at tt, a planted
offset of plus and minus 10 mV and a 5 fF asymmetry in copies of the latch
deck, DC runs of the reference devices and the keeper's edge with 23 fF. It
did not run the read bench, the offset at ss_cold and fs_cold, or the
clean-clone sign-off. Its findings and the resolutions are below.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Case
     - Failing case
     - Severity
     - Fix or reason for none
     - Covering run
   * - T.1
     - With the drawn latch every split fell by 7.5 to 16.8 mV and SAE came
       about 60 ps later, so both margin aims fell below 75 mV while neither
       stood in the pending list.
     - serious
     - The latch's inputs were shortened (design failures, entry 37). The
       margins are 80.0 and 82.4 mV, and both aims are met and held by their goals.
     - ``margin`` and ``offset`` at every corner.
   * - T.2
     - The offset figures on record were of the schematic latch. On the drawn
       latch the sigma was 5.67 mV at ff_hot, 4.80 at sf_hot and 4.64 at tt.
     - serious
     - The datasheet's offset tables and the pending list are from the
       sign-off run at 585889b.
     - ``offset`` at every corner.
   * - T.3
     - One replay offset sample took 27 to 30 CPU seconds on the loaded
       machine, which projected the sign-off to about 193 CPU minutes.
     - serious
     - None that held its figures. The sign-off takes 208.9 CPU minutes in the clean-clone CI run at a03755c and stands open in the pending list (design failures, entry 39).
     - ``.ci/run`` on a clean clone.
   * - T.4
     - The 0.15/1.07 um quarter leg draws 0.48 of a cell's current at tt,
       more than the 0.15/1.15 um half cell (0.45), so it is no quarter.
     - minor
     - The datasheet gives the leg's strength. Its size is set by the window
       at tt, which the specification's screen asks for.
     - reviewer's DC runs.
   * - T.5
     - The 3 fF Q wire of the routing estimate was missing from the
       block-alone decks. With 23 fF the keeper's edge at ss_cold is 160.5
       against 151.2 ps.
     - minor
     - The model's latch runs load Q with 23 fF. The keeper's own row is
       defined into the 20 fF pin load and is left so.
     - ``model``; ``keeper_edge``.
   * - T.6
     - A failure note referred to an entry that did not exist.
     - minor
     - Entries 36 and 37 were written.
     - read only.

The reviewer found these sound: a planted offset of 10 mV moved the figure
by 9.7 to 10.3 mV with a consistent sign, and a 5 fF asymmetry on SA_IN moved
it by one search step or less, so path and common-mode asymmetry cancel in
the two orientations; the kickback trace in the replayed bitlines is the
same in both orientations; the weak-cell rows at tt with the new sizes; the
first read after idle at ss_cold (97.6 to 137.6 mV over 20 samples); and
the routing move, in which every deck that places the timing block also
places the routing estimate once and nothing is counted twice.

10 Review of the DIS removal and the row-invert plan
====================================================

The removal of DIS and the planned row-invert encoding (the survey's
section 2.3.2) were given to a fresh reviewer with the specification, the
plan and the change, on main at 7cece46, before either was built. The
change as given: the core's 20 DIS pulldowns, its DIS port and the timing
block's DIS pulse removed; an image script writing plain or encoded
images, a row stored inverted when more than 8 of its 16 cells would be
programmed; the row's flag formed by a mask-programmed static decode of the
predecoded row lines; and four transmission gates a bit between each latch
and its keeper swapping d and db when the flag is high. The reviewer ran
the precharge bench at ss_cold with DIS and on copies of its deck with DIS
tied to VSS, at 200 and 250 MHz, a six-access history of its own at
ss_cold, and a deck of the extracted latch and keeper with the swap, all at
one core and without mismatch, on the extracted core, latch and keeper with
the other blocks as schematics. The table gives its findings.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Case
     - Failing case
     - Severity
     - Fix or reason for none
     - Covering run
   * - R.1
     - The swap on d and db loads the nodes that regenerate and adds its
       own RC into the keeper: SAE to Q went from 863 to 1094 ps at ss,
       1.08 V and 85 C (0.5/0.13 um NMOS and 1.0/0.13 um PMOS gates), against
       the 30 ps that the invert may cost there.
     - serious
     - Row-invert is not built in this change, and it stands open in the
       pending list. The invert has to be applied before the latch decides
       (for example by exchanging the latch's two inputs while precharge
       still equalizes them), or its time found in the front end.
     - reviewer's swap deck on the extracted latch and keeper, ideal SAE
       and inputs.
   * - R.2
     - The read bench and self-test walk alternate complementary rows, so
       the flag toggles on 62, 60, 42 and 46 of 63 accesses of the four
       images, and its gate charge (about 36 fJ a toggle) outweighs the
       bitline energy saved on three of them; with DIS kept it costs power
       on all four.
     - moderate
     - The choice of the default mode is to be made from the read bench's
       power on both images of each slice, in the access order the bench
       names, once row-invert is built.
     - reviewer's estimate from the image script's counts and the swap
       deck's charge; not a slice run.
   * - R.3
     - Encoded, bits 15:12 hold no physical stored 1 in group 3 and 20
       programmed data cells in all, and the margin bench's never-selected
       column read as a stored 1 (word 9) becomes a physical 0.
     - moderate
     - The fixed addresses of the margin, precharge and weak-cell benches
       are to be chosen from the physical image when the encoded mode is
       built, with one run kept on the plain image.
     - the image script's counts.

The reviewer found these sound: the equalization without DIS at ss_cold
(12.83 mV against 13.72 mV with DIS on the precharge bench, and 17.31 mV
against 19.01 mV at 250 MHz on copies of its deck); a history of its own
(words 24, 29, 25, 7, 24 and 34 at ss_cold, a stored 1 read from an idle
column just after the reference and the previous column were discharged),
in which the sense input stood 12.0 and 13.9 mV below its reference when
the wordline rose against 12.4 and 14.3 mV with DIS, with no growth from one
read to the next; the first read after a long idle and the standby current,
which DIS did not touch; and, for the planned encoding, a flag that changes
while the latch is in reset (Q stayed at 1.08 V and the keeper's inputs
rose by 16 mV at most),
the time between SAE's fall and the next change of the flag at 250 MHz,
and the signature, which every flipped flag and every stuck swap changes.
It did not run the margin, offset, weak-cell, read or standby benches
without DIS, nor any corner but ss_cold.

DIS was then removed (``circuits/rom_core.spice``, ``circuits/timing.spice``,
``scripts/draw_core.py``), and the whole sign-off was run on the change.
The precharge rows of the drawing keep the place of the discharge devices,
so nothing else in the core moved. Every row held, except the model bench's
reference fit at sf_hot (design failures, entry 43), which was refitted.
The reviewer's history was added to the precharge bench, whose wordlines
are now measured on each access's own rise, because a row is read more
than once in it. It binds at ss_cold, with 13.5 mV against 12.6 mV for the
bench's earlier accesses.

11 Finding in the landed benches
================================

The case below was found in the benches after they had landed, not by a
review of the plan.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Case
     - Failing case
     - Severity
     - Fix or reason for none
     - Covering run
   * - B.1
     - The margin path drove WLEN with 2 of 16 wordline drivers and no
       input register, so its first-read split read 19 to 32 mV high.
     - serious
     - The margin decks run the whole slice (design failures, entry 45).
     - ``model``, row margin_path_first_read.
