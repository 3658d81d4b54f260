=====================
tiller-rom crossings
=====================

1 Runs
======

The shortest bench of each block was run once, outside CI, at the crossings
of the specification's ranges that the locked corners do not cover. The
margin bench holds clk_buffer, timing, wl_driver, the core, sense_amp and
keeper; the offset bench sense_amp and keeper; the precharge bench the whole
slice, so it is the shortest bench of input_register and predecoder. Every
run simulates the C-only extraction of the drawn core and the schematics of
the other blocks, with two fixed-seed mismatch samples for the margin and
offset benches (the margin and offset decks take the mismatch models, which
need a row with samples) and the nominal slice for the precharge bench.

The runs were made by ``make crossings`` (``python3 -m scripts.crossings``),
which writes one configuration for each crossing into ``build/crossings`` and
runs ``signoff sim`` on the three benches there. The corners below were run.

.. list-table::
   :header-rows: 1

   * - Crossing
     - Process
     - VDD (V)
     - Temperature (C)
     - Estimated wire loads
   * - ss_cold_high
     - ss, wcs
     - 1.32
     - -40
     - as drawn
   * - ff_hot_low
     - ff, bcs
     - 1.08
     - 85
     - as drawn
   * - ss_light
     - ss, wcs
     - 1.08
     - -40
     - half
   * - ff_heavy
     - ff, bcs
     - 1.32
     - 85
     - double

Slow and cold at 1.08 V is the locked corner ss_cold and is not repeated.
The slice uses no resistor or capacitor of the kit. Its passives are the
estimated wire loads of the periphery schematics (the CW capacitors) and the
extracted wiring of the core, so passives against transistors is run as the
periphery's wire loads at half their value with slow transistors and at
twice their value with fast ones. The core's extraction is not scaled.

2 Results
=========

The margin and offset figures of this section and of section 3 were taken
on the margin bench's earlier short path, whose wordline rose early against
SAE, and read high (design failures, entry 45); section 4 gives the
whole-slice path at ss_hot. The crossings were run again once the sense path changed (tail keeper on
EQB, 0.5/0.30 um mux and reference switches, EQB driver doubled), at commit
c28e99f with ``python3 -m scripts.crossings``. Every block worked at every
crossing, and no row of the specification was missed. The table below
holds the worst of the two samples for the margin and offset figures.

.. list-table::
   :header-rows: 1

   * - Figure
     - ss_cold_high
     - ff_hot_low
     - ss_light
     - ff_heavy
     - Limit
   * - Stored-0 split at SAE (mV)
     - 162.9
     - 161.9
     - 116.5
     - 193.7
     - 50 min
   * - Stored-1 split at SAE (mV)
     - 148.9
     - 99.5
     - 101.1
     - 127.9
     - 50 min
   * - Stored-1 split with TM high (mV)
     - 74.6
     - 39.7
     - 49.0
     - 56.8
     -
   * - SAE after the wordline, time constants
     - 0.91 to 1.00
     - 0.79 to 0.87
     - 1.04 to 1.15
     - 0.73 to 0.80
     - 0.8 to 2.0 (plan)
   * - Latch offset, larger of the two samples (mV)
     - -3.8
     - 4.0
     - -2.9
     - 4.2
     -
   * - Sense input to reference at the wordline's 10% (mV)
     - 7.3
     - 4.3
     - 12.2
     - 3.2
     - 20 max
   * - Column select settled to EQ falling (ns)
     - 0.13
     - 0.19
     - 0.22
     - 0.12
     - above 0

Two figures are close to a bound without missing a row. With twice the
periphery wire load at ff_hot, SAE comes 0.73 to 0.80 bitline time constants
after the wordline, below the lower edge of the plan's window, while both
splits keep more than 120 mV. The lower-Vt switches couple the sense inputs
to the bitline during the wordline's rise, which lengthens the bitline's
time constant and so moves SAE earlier in time constants at every crossing
than before the change. The equalization figure at ss_light is 12.2 mV
against 20. No block was changed for the crossings, so no case was added as
a row of the project's own configuration.

3 The slowest access
====================

Slow process at 1.08 V and 85 C reads slower than any locked corner,
because at the low supply the mobility lost when hot outweighs the lower
thresholds. It is run as the crossing ss_hot (ss, wcs, 1.08 V, 85 C) with
the read bench and with the sample counts of the locked rows (20 for the
margin bench, 30 for the offset bench), by ``python3 -m scripts.crossings
ss_hot``. The margin and offset benches ran at commit c28e99f and the read
bench at a373cc0, which adds only the read deck's supply source per block
to it, so the sense path is the one of section 2.

.. list-table::
   :header-rows: 1

   * - Figure
     - ss_hot
     - Limit
   * - Words read at 200 MHz
     - 64
     - 64
   * - Clock-to-Q access time (ns)
     - 2.724
     - 3.0 max
   * - Stored-0 split at SAE, worst of 20 (mV)
     - 123.5
     - 50 min
   * - Stored-1 split at SAE, worst of 20 (mV)
     - 88.7
     - 50 min
   * - Stored-1 split with TM high, worst of 20 (mV)
     - 41.3
     -
   * - SAE after the wordline, time constants
     - 0.84 to 0.98
     - 0.8 to 2.0 (plan)
   * - Latch offset sigma of 30 (mV)
     - 6.00
     - 10 max
   * - Sense margin, stored 0 and stored 1 (mV)
     - 105.5 and 70.7
     - 50 min

The access time there was 2.748 ns before the sense path changed, in a run
of the review of a52afe4. It is the datasheet's worst-case access time.

4 The margin path on the whole slice
====================================

Once the margin bench ran the whole slice, its deck was run at the
crossing ss_hot with 20 samples (``signoff sim`` of the margin bench on the
configuration that ``scripts/crossings.py`` writes for ss_hot, with the
margin deck of 52eeee5, extracted core, latch and keeper). The other
crossings and the offset bench were not run again.

.. list-table::
   :header-rows: 1

   * - Figure
     - ss_hot
     - Limit
   * - Stored-0 split at SAE, worst of 20 (mV)
     - 74.3
     - 50 min
   * - Stored-1 split at SAE, worst of 20 (mV)
     - 83.5
     - 50 min
   * - Stored-1 split with TM high, worst of 20 (mV)
     - 24.6
     -
   * - SAE after the wordline, time constants
     - 0.78 to 1.03
     - 0.8 to 2.0 (plan)

Both splits are above the worst of the locked corners (61.3 mV at ss_cold
and 83.2 mV at sf_hot), so the crossing does not set the sense margin.
