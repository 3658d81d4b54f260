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
its source contacted to VSS.

The bitlines are precharged by minimum-length NMOS followers, so they settle
near VDD minus Vt. Each bitline also carries a PRE-gated diode bleeder that
draws about what the follower still delivers at the end of a normal
precharge, so a long idle leaves the bitlines at the level of a normal
precharge instead of letting them creep up. In the margin bench of the
clean-clone CI run the precharge level is 0.47 to 0.51 V at ss_cold and 0.63
to 0.66 V at tt (extracted core, 20 samples each). Every access ends with a
discharge pulse (DIS), so every precharge starts from 0 V whatever the
history of its column.

A transmission gate equalizes each sense input with its reference during
precharge, and a PMOS-input StrongARM latch compares the selected bitline
with a reference column of half-strength cells. TM adds a quarter leg to
every reference column for the margin read. A weak PMOS holds each latch's
tail at about 0.95 V between decisions at tt, for about 1 uA a latch, so the
first decision after an idle time is as fast as any other.

2 Ports
=======

The transistor slice ``rom_slice`` has the ports below. ST, RST_N, SIG and
DONE belong to the self-test logic, which is not built yet.

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Description
   * - CLK
     - in
     - Clock, 200 MHz
   * - A[5:0]
     - in
     - Address; A[5:2] row, A[1:0] column
   * - CE
     - in
     - Chip enable; low at the clock edge means no access
   * - TM
     - in
     - Margin read; adds the quarter leg to the reference
   * - BA[5:0]
     - in
     - Self-test address
   * - BSEL
     - in
     - Selects BA and forces CE and TM high
   * - Q[3:0]
     - out
     - Data, bits 15 to 12; 20 fF load each
   * - VDD, VSS
     - power
     - 1.2 V supply (1.08 to 1.32 V)

Q is undefined from power-up until the first access.

3 Read sequence
===============

Every access follows the order below, started by the rising clock edge when
CE is registered high.

.. list-table::
   :header-rows: 1

   * - Step
     - Event
   * - 1
     - CLK rises. A, CE and TM are registered, and the new column select
       turns on while PRE and EQ are still on.
   * - 2
     - G rises when the clock, delayed by the replica of the register and
       decoder path, meets the registered CE. PRE and EQ fall.
   * - 3
     - WLEN rises two inverter delays after G, and one wordline rises.
   * - 4
     - SAE rises about 1.0 to 1.6 bitline time constants after the wordline.
   * - 5
     - The latches resolve and the keepers drive Q.
   * - 6
     - WLEN falls. DIS grounds every bitline once the wordline is low.
   * - 7
     - DIS and SAE fall, and PRE and EQ rise.

The sequence runs from the delayed clock while CLK is high, and its pulses
end early once CLK falls. CLK must therefore stay high for at least 2.0 ns
and low for at least 2.0 ns. Every read testbench holds CLK high for exactly
2.0 ns, at 200 MHz and at 250 MHz, at every corner, so the minimum high time
is the one simulated. A shorter low time is not simulated. Between accesses
and while CE is low the array stays precharged with EQ on, and Q holds.

4 Electrical characteristics
============================

The figures below come from one clean-clone CI run (``bash .ci/run``, which
runs ``signoff run signoff/tiller_rom.toml``) at commit fef1fe0. A second
clean-clone run at 5ae815c, with the same circuits, gave the same figures. Every bench
simulates the C-only extraction of the drawn core with the schematics of the
other blocks, which carry estimated wire loads. The corners are tt (1.2 V,
27 C), ss_cold (1.08 V, -40 C), ff_hot (1.32 V, 85 C), sf_hot (1.08 V,
85 C) and fs_cold (1.08 V, -40 C). Split figures are the worst of 20
fixed-seed mismatch samples, and offsets are the sigma of 30.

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
     - 1.76
     - 2.51
     - 1.39
     - 2.24
     - 2.06
     - 3.0 max
   * - Words read at 250 MHz
     - 64
     - 64
     - 64
     - 64
     - 64
     - 64 (stretch)
   * - Supply power reading at 200 MHz (mW)
     - 0.456
     - 0.326
     - 0.633
     - 0.356
     - 0.352
     - 0.6 max at tt
   * - Stored-0 split at SAE (mV)
     - 147.5
     - 85.3
     - 186.0
     - 93.7
     - 148.6
     - 50 min (stretch)
   * - Stored-1 split at SAE (mV)
     - 113.0
     - 85.0
     - 122.2
     - 84.6
     - 95.0
     - 50 min (stretch)
   * - Stored-1 split with TM high (mV)
     - 43.8
     - 35.1
     - 45.3
     - 34.2
     - 32.7
     -
   * - SAE after the wordline, bitline time constants
     - 1.08 to 1.32
     - 1.44 to 1.63
     - 0.79 to 0.92
     - 0.99 to 1.24
     - 1.45 to 1.66
     - 0.8 to 2.0 (plan)
   * - Latch offset sigma (mV)
     - 7.2
     - 3.8
     - 9.2
     - 7.8
     - 5.1
     - 10 max (stretch)
   * - Sense input to reference at the wordline's 10% (mV)
     - 3.2
     - 5.1
     - 1.7
     - 3.4
     - 4.9
     - 20 max
   * - Selected bitline to reference bitline at the same time (mV)
     - 10.0
     - 27.8
     - 6.8
     - 19.7
     - 11.5
     -
   * - Column select settled to EQ falling (ns)
     - 0.15
     - 0.19
     - 0.14
     - 0.20
     - 0.13
     - above 0

The power at ff_hot is above 0.6 mW, which the specification bounds at tt
only. At ff_hot some samples place SAE at 0.79 time constants, just below
the plan's window of 0.8 to 2.0, with stored-1 splits of 122 mV and more.

5 Sense margin and offset
=========================

The sense margin is the worst split less three sigma of latch offset, each
taken at its worst corner. Both goals are met on the extracted core.

.. list-table::
   :header-rows: 1

   * - Goal
     - Worst split
     - Worst offset sigma
     - Margin
     - Limit
   * - sense_margin_0_mv
     - 85.3 mV (ss_cold)
     - 9.2 mV (ff_hot)
     - 57.7 mV
     - 50 mV min
   * - sense_margin_1_mv
     - 84.6 mV (sf_hot)
     - 9.2 mV (ff_hot)
     - 57.0 mV
     - 50 mV min

The offset bench measures the latch at the common modes that the slice
presents at SAE. It first runs the margin bench's short slice path at the
same corner and sample, and takes the mean of SA_IN and SA_REF at SAE for
the first read after idle (a stored 0) and for the read after it (a stored
1), with the slice's own SAE edge and high time. It then searches the
latch's offset at each common mode and reports the larger of the two. The
table below gives both, with the common modes (range over 30 samples).

.. list-table::
   :header-rows: 1

   * - Corner
     - Common mode, first read (mV)
     - Offset sigma there (mV)
     - Common mode, read after it (mV)
     - Offset sigma there (mV)
   * - tt
     - 535 to 567
     - 4.5
     - 335 to 369
     - 7.0
   * - ss_cold
     - 416 to 455
     - 2.7
     - 225 to 262
     - 3.7
   * - ff_hot
     - 671 to 701
     - 6.0
     - 459 to 491
     - 9.0
   * - sf_hot
     - 492 to 525
     - 4.9
     - 315 to 348
     - 7.6
   * - fs_cold
     - 422 to 454
     - 3.4
     - 229 to 264
     - 5.0

6 Margin read and self-test
===========================

With TM high every reference column adds its quarter leg, so a stored 1 must
pull its bitline down faster to read correctly. The quarter cell is 0.15/1.5
um. Its DC current is 0.33 of a cell's at 0.3 V of drain bias (a DC deck of
the cell sizes at tt, run once outside CI), which on the
reference bitline, with twice the cells of a data bitline and the leg's own
channel charge as WLT rises, gives the screen below. At tt on the extracted
core a cell of 60% width reads correctly with TM low and fails with TM high,
and nominal cells read correctly with TM high (the weakcell bench, nominal
slice, no mismatch). The escape rate of the screen under latch mismatch is
not measured. The screen is specified at the typical corner, and self-test
must be run there. At the other corners the nominal TM-high split falls to
33 to 45 mV.

The self-test logic is not built yet. It will take the address port through
BA with BSEL high, which forces CE and TM high inside the input register. A
rising edge of the sampled ST while the logic is idle clears DONE and the
address counter and loads the MISR with 0xFFFF, and ST held high starts one
run only. The MISR is next = {m[14:0], m[15] ^ m[14] ^ m[12] ^ m[3]} xor Q,
captured on the clock edge after each address, and the golden signature of
the image in the order {n[5:3], n[0], n[2:1]} is 0x6474.

7 Layout
========

The core (array, reference columns, precharge followers, bleeders,
discharge, 4:1 mux, reference and dummy switches, equalizers) is drawn by
``scripts/draw_core.py`` from the golden image and the generator's device
table. It measures 52.7 by 35.1 um (1,851 um2 against the plan's 1,500 um2).
Each group is ordered data 0, data 1, half cells, quarter cells, data 2,
data 3, so the reference column sits in its middle. The SA_IN and SA_REF
tracks of each group lie each between two VSS shields and carry the same
length of wire, and a VSS line separates neighbouring groups. In the
extraction (``signoff extract signoff/tiller_rom.toml rom_core`` of the
same layout) SA_IN and SA_REF each have 0.23 fF to EQ, and SA_IN has 1.5 fF
more than SA_REF to the column selects through its switches' gates.

``signoff run signoff/rom_core.toml`` finds it DRC-clean in the kit's deck,
LVS-matched for rom_core and rom_core_weak, and its stored-1 bitline time
constant (core alone, row bitline_tau, limit 0.2 to 0.6 ns) 0.36 ns at tt,
0.35 ns at ss_cold and 0.39 ns at ff_hot, in the same CI run. The project's own measurement of two kit rules on the GDS finds the
worst LU.b distance 14.5 um (limit 20 um) and no wide-line spacing
violation. The wordlines, PRE and DIS are poly lines of about 53 um with no
metal strap, and their resistance is not extracted (C-only extraction).

.. figure:: plots/rom_core.png

   Figure 1. The drawn core (``scripts/plot_core.py`` from the GDS that
   ``make layout`` builds).

8 Plots
=======

Figure 2 shows the first read after idle at ss_cold, a stored 0 on column 0
of group 0 read from the operating point, from the margin bench of the CI
run above (extracted core, mismatch sample 1, the worst stored-0 split). The
sense inputs follow their bitlines, and SA_REF is 85 mV below SA_IN at SAE
(dotted line). Figure 3 shows the first accesses of the read bench at tt
from the same run: address 4 (0000), address 0 (1111), a CE-low cycle in
which Q holds, and address 4 again.

.. figure:: plots/first_read_ss_cold.png

   Figure 2. Wordline, SAE, sense inputs and bitlines, first read after idle
   at ss_cold (extracted core).

.. figure:: plots/read_tt.png

   Figure 3. Clock, latch 0 outputs and Q at tt (extracted core).

9 Not yet met
=============

The real-number model, the self-test logic, its bench, its reset test and
its run through the OpenROAD flow are not built, so the rows model_access,
bist_bench, bist_signature, bist_reset, flow_violations, flow_setup_slack and
flow_hold_slack and the goal supply_power_mw stand open in
``signoff/pending``. The core is about 23% over its area budget. A clean-clone
``.ci/run`` takes 38 minutes on 8 cores, over the 30-minute aim.
