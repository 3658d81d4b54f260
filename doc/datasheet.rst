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
near VDD minus Vt. At tt the margin bench of the whole sign-off run finds
0.73 to 0.77 V at the end of a 4 ns precharge (schematic, 20 samples), and a
two-bitline schematic deck run once outside CI found 0.9 V after 1 us of
idle. Every access ends with a discharge pulse (DIS), so
every precharge starts from 0 V whatever the history of its column.

2 Read sequence
===============

Every access follows the order below, started by the rising clock edge when
CE is registered high. The times are the targets of the timing block at tt.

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
     - SAE rises about 1.3 bitline time constants after the wordline.
   * - 5
     - The latches resolve and the keepers drive Q.
   * - 6
     - WLEN falls. DIS grounds every bitline once the wordline is low.
   * - 7
     - DIS and SAE fall, and PRE and EQ rise.

The sequence runs while CLK is high, so CLK must stay high for at least
2.0 ns. Between accesses and while CE is low the array stays precharged with
EQ on, and Q holds.

3 Electrical characteristics
============================

The figures below come from the whole sign-off run
(``signoff run signoff/tiller_rom.toml``) on the schematic with estimated
wire loads, at the corners tt (1.2 V, 27 C), ss_cold (1.08 V, -40 C), ff_hot
(1.32 V, 85 C), sf_hot (1.08 V, 85 C) and fs_cold (1.08 V, -40 C).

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
     - 2.02
     - 2.99
     - 1.51
     - 2.57
     - 2.40
     - 3.0 max
   * - Words read at 250 MHz
     - 64
     - 64
     - 64
     - 64
     - 64
     - 64 (stretch)
   * - Supply power reading at 200 MHz (mW)
     - 0.389
     - 0.286
     - 0.527
     - 0.312
     - 0.300
     - 0.6 max at tt
   * - Stored-0 split at SAE, worst of 20 samples (mV)
     - 171
     - 53
     - 248
     - 91
     - 183
     - 50 min (stretch)
   * - Stored-1 split at SAE, worst of 20 samples (mV)
     - 143
     - 108
     - 124
     - 106
     - 118
     - 50 min (stretch)
   * - Stored-1 split with TM high, worst of 20 samples (mV)
     - 95
     - 72
     - 83
     - 77
     - 73
     -
   * - SAE after the wordline, bitline time constants
     - 1.21 to 1.36
     - 1.38 to 1.75
     - 1.07 to 1.16
     - 1.04 to 1.19
     - 1.50 to 1.81
     - 0.8 to 2.0
   * - Latch offset sigma, 30 samples (mV)
     - 5.1
     - 2.9
     - 8.6
     - 5.1
     - 3.1
     - 10 max (stretch)
   * - Sense input to reference at the wordline's 10% (mV)
     - 6.0
     - 10.9
     - 5.0
     - 9.7
     - 7.9
     - 20 max
   * - Column select settled to EQ falling (ns)
     - 0.21
     - 0.26
     - 0.18
     - 0.28
     - 0.22
     - above 0

The sense margin of a stored 0 (split less three sigma of offset, taking the
worst corner of each) is 27.5 mV against a limit of 50 mV and stands open.
The margin-read screen (60% cell reads with TM low, fails with TM high,
nominal cells read with TM high) passes at tt.

4 Margin read and self-test
===========================

With TM high every reference column adds a quarter-strength leg, so a stored
1 must pull its bitline down faster to read correctly. A cell of 60% width
reads correctly with TM low and fails with TM high at tt. The margin-read
screen is specified at the typical corner, and self-test must be run there
(at ss_cold the TM-high split of a nominal cell is the smallest figure of the
margin bench).

The self-test logic is not built yet. It will take the address port through
BA with BSEL high, which forces CE and TM high inside the input register. A
rising edge of the sampled ST while the logic is idle clears DONE and the
address counter and loads the MISR with 0xFFFF, and ST held high starts one
run only. The MISR is next = {m[14:0], m[15] ^ m[14] ^ m[12] ^ m[3]} xor Q,
captured on the clock edge after each address, and the golden signature of
the image in the order {n[5:3], n[0], n[2:1]} is 0x6474.

5 Plots
=======

Figure 1 shows the first accesses of the read testbench after the 1 us of
CE low, from the tt run of the read bench in the whole sign-off run, on the
schematic: address 4 (0000), address 0 (1111), a CE-low cycle in which Q
holds, address 4 again, another CE-low cycle, and address 1. It is drawn by
``scripts/plot_read.py`` from that run's ``read.dat``.

.. figure:: plots/read_tt.png

   Figure 1. Clock, latch 0 outputs and Q at tt (schematic).
