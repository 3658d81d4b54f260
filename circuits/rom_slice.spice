* ============================================================================
* rom_slice.spice  the slice joined from its blocks
* ============================================================================

* ----------------------------------------------------------------------------
* Everything but the core
* ----------------------------------------------------------------------------
.subckt rom_periphery clk a5 a4 a3 a2 a1 a0 ce tm ba5 ba4 ba3 ba2 ba1 ba0 bsel q0 q1 q2 q3
+ wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15
+ wlt0 wlt1 wlt2 wlt3 wlt4 wlt5 wlt6 wlt7 wlt8 wlt9 wlt10 wlt11 wlt12 wlt13 wlt14 wlt15
+ cs0 cs1 cs2 cs3 pre eq eqb in0 in1 in2 in3 ref0 ref1 ref2 ref3 vdd vss

* clock and registers
XCLK   clk ck vdd vss clk_buffer
XREG   ck a5 a4 a3 a2 a1 a0 ce tm ba5 ba4 ba3 ba2 ba1 ba0 bsel
+      ra5 ra4 ra3 ra2 ra1 ra0 rab5 rab4 rab3 rab2 rab1 rab0 ce_r tm_r tm_rb vdd vss input_register

* decode
XDEC   ra5 ra4 ra3 ra2 ra1 ra0 rab5 rab4 rab3 rab2 rab1 rab0
+      ph0 ph1 ph2 ph3 pl0 pl1 pl2 pl3 cs0 cs1 cs2 cs3 vdd vss predecoder

* wordline drivers, row = 4 A[5:4] + A[3:2]
XWL0   ph0 pl0 wlen tm_rb wl0 wlt0 vdd vss wl_driver
XWL1   ph0 pl1 wlen tm_rb wl1 wlt1 vdd vss wl_driver
XWL2   ph0 pl2 wlen tm_rb wl2 wlt2 vdd vss wl_driver
XWL3   ph0 pl3 wlen tm_rb wl3 wlt3 vdd vss wl_driver
XWL4   ph1 pl0 wlen tm_rb wl4 wlt4 vdd vss wl_driver
XWL5   ph1 pl1 wlen tm_rb wl5 wlt5 vdd vss wl_driver
XWL6   ph1 pl2 wlen tm_rb wl6 wlt6 vdd vss wl_driver
XWL7   ph1 pl3 wlen tm_rb wl7 wlt7 vdd vss wl_driver
XWL8   ph2 pl0 wlen tm_rb wl8 wlt8 vdd vss wl_driver
XWL9   ph2 pl1 wlen tm_rb wl9 wlt9 vdd vss wl_driver
XWL10  ph2 pl2 wlen tm_rb wl10 wlt10 vdd vss wl_driver
XWL11  ph2 pl3 wlen tm_rb wl11 wlt11 vdd vss wl_driver
XWL12  ph3 pl0 wlen tm_rb wl12 wlt12 vdd vss wl_driver
XWL13  ph3 pl1 wlen tm_rb wl13 wlt13 vdd vss wl_driver
XWL14  ph3 pl2 wlen tm_rb wl14 wlt14 vdd vss wl_driver
XWL15  ph3 pl3 wlen tm_rb wl15 wlt15 vdd vss wl_driver

* sequencer
XTIM   ck ce_r pre eq eqb wlen sae vdd vss timing

* sense latches and keepers
XSA0   in0 ref0 sae eqb d0 db0 vdd vss sense_amp
XSA1   in1 ref1 sae eqb d1 db1 vdd vss sense_amp
XSA2   in2 ref2 sae eqb d2 db2 vdd vss sense_amp
XSA3   in3 ref3 sae eqb d3 db3 vdd vss sense_amp
XKP0   d0 db0 q0 vdd vss keeper
XKP1   d1 db1 q1 vdd vss keeper
XKP2   d2 db2 q2 vdd vss keeper
XKP3   d3 db3 q3 vdd vss keeper

* wiring between the blocks
XRT    sae eqb q0 q1 q2 q3 vss slice_routing
.ends rom_periphery

* ----------------------------------------------------------------------------
* Slice
* ----------------------------------------------------------------------------
.subckt rom_slice clk a5 a4 a3 a2 a1 a0 ce tm ba5 ba4 ba3 ba2 ba1 ba0 bsel q0 q1 q2 q3 vdd vss
XPER   clk a5 a4 a3 a2 a1 a0 ce tm ba5 ba4 ba3 ba2 ba1 ba0 bsel q0 q1 q2 q3
+ wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15
+ wlt0 wlt1 wlt2 wlt3 wlt4 wlt5 wlt6 wlt7 wlt8 wlt9 wlt10 wlt11 wlt12 wlt13 wlt14 wlt15
+ cs0 cs1 cs2 cs3 pre eq eqb in0 in1 in2 in3 ref0 ref1 ref2 ref3 vdd vss rom_periphery
XCORE  wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15
+ wlt0 wlt1 wlt2 wlt3 wlt4 wlt5 wlt6 wlt7 wlt8 wlt9 wlt10 wlt11 wlt12 wlt13 wlt14 wlt15
+ cs0 cs1 cs2 cs3 pre eq eqb in0 in1 in2 in3 ref0 ref1 ref2 ref3 vdd vss rom_core
.ends rom_slice

* ----------------------------------------------------------------------------
* Slice with one stored 1 at 60% width, for the margin-read screen
* ----------------------------------------------------------------------------
.subckt rom_slice_weak clk a5 a4 a3 a2 a1 a0 ce tm ba5 ba4 ba3 ba2 ba1 ba0 bsel q0 q1 q2 q3 vdd vss
XPER   clk a5 a4 a3 a2 a1 a0 ce tm ba5 ba4 ba3 ba2 ba1 ba0 bsel q0 q1 q2 q3
+ wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15
+ wlt0 wlt1 wlt2 wlt3 wlt4 wlt5 wlt6 wlt7 wlt8 wlt9 wlt10 wlt11 wlt12 wlt13 wlt14 wlt15
+ cs0 cs1 cs2 cs3 pre eq eqb in0 in1 in2 in3 ref0 ref1 ref2 ref3 vdd vss rom_periphery
XCORE  wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15
+ wlt0 wlt1 wlt2 wlt3 wlt4 wlt5 wlt6 wlt7 wlt8 wlt9 wlt10 wlt11 wlt12 wlt13 wlt14 wlt15
+ cs0 cs1 cs2 cs3 pre eq eqb in0 in1 in2 in3 ref0 ref1 ref2 ref3 vdd vss rom_core_weak
.ends rom_slice_weak
