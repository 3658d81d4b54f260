tiller-rom weak cell margin testbench
* ============================================================================
* margin_weak.sp  Split of the 60% cell at sense enable, group 0
* ============================================================================

.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt_mismatch
.option reltol=1e-4

* ----------------------------------------------------------------------------
* Stimulus
* ----------------------------------------------------------------------------
* The first access (word 4, row 1, column 0, stored 0) is the read after a
* long idle, as in the margin bench. The second reads word 0 (row 0, column
* 0), whose group 0 cell is the 60% one, with TM low, and the third repeats
* it with TM high, which is the read the margin-read screen must fail.
Vdd   vdd    0 {vdd}
Vss   vss    0 0

* clock, rising at 2.5, 7.5 and 12.5 ns
Vclk  clk_src 0 pwl(0 0 2.45n 0 2.55n {vdd} 4.95n {vdd} 5.05n 0 7.45n 0 7.55n {vdd}
+                   9.95n {vdd} 10.05n 0 12.45n 0 12.55n {vdd} 14.95n {vdd} 15.05n 0)
Rclk  clk_src clk 50

* registered CE high from the first edge
Vce   ce_src 0 pwl(0 0 2.75n 0 2.85n {vdd})
Rce   ce_src ce_r 50

* column 0 throughout
Vcs0  cs0_src 0 {vdd}
Rcs0  cs0_src cs0 50
Rcs1  cs1 vss 50
Rcs2  cs2 vss 50
Rcs3  cs3 vss 50

* row predecode, row 1 for the first access, row 0 after, settled 0.3 ns
* after each edge like the register path
Vph   ph_src  0 {vdd}
Rph   ph_src  ph0 50
Vpl1  pl1_src 0 pwl(0 {vdd} 7.75n {vdd} 7.85n 0)
Vpl0  pl0_src 0 pwl(0 0 7.75n 0 7.85n {vdd})
Rpl1  pl1_src pl1 50
Rpl0  pl0_src pl0 50

* TM for the third access (tm_rb is active low)
Vtm   tm_src 0 pwl(0 {vdd} 12.75n {vdd} 12.85n 0)
Rtm   tm_src tm_rb 50

* ----------------------------------------------------------------------------
* Short path: clock buffer, timing, two wordline drivers, weak core, latch
* ----------------------------------------------------------------------------
XCLK  clk ck vdd vss clk_buffer
XTIM  ck ce_r pre eq eqb wlen sae vdd vss timing
XWL0  ph0 pl0 wlen tm_rb wl0 wlt0 vdd vss wl_driver
XWL1  ph0 pl1 wlen tm_rb wl1 wlt1 vdd vss wl_driver
XCORE wl0 wl1 vss vss vss vss vss vss vss vss vss vss vss vss vss vss
+     wlt0 wlt1 vss vss vss vss vss vss vss vss vss vss vss vss vss vss
+     cs0 cs1 cs2 cs3 pre eq eqb in0 in1 in2 in3 ref0 ref1 ref2 ref3 vdd vss rom_core_weak
XSA0  in0 ref0 sae eqb d0 db0 vdd vss sense_amp
XKP0  d0 db0 q0 vdd vss keeper
Cq0   q0 0 20f

* the latches of groups 1 to 3 load their sense inputs as in the slice
XSA1  in1 ref1 sae eqb d1 db1 vdd vss sense_amp
XSA2  in2 ref2 sae eqb d2 db2 vdd vss sense_amp
XSA3  in3 ref3 sae eqb d3 db3 vdd vss sense_amp

* wiring to the latches and Q as in the slice; only group 0 has a keeper here
XRT   sae eqb q0 vss vss vss vss slice_routing

.tran 10p 15.5n 0 50p

* ----------------------------------------------------------------------------
* Figures
* ----------------------------------------------------------------------------
* Both splits are the reference less the sense input, so a 60% cell that
* reads correctly gives a positive figure and one that fails a negative one.
.control
save v(vdd) v(sae) v(in0) v(ref0)
* the run stops once SAE has passed 0.7 V after the third clock edge, at
* 12.5 ns: above half of every corner's supply, below the lowest 1.08 V
stop when time > 12.6n when v(sae) > 0.7
run
let half = 0.5*v(vdd)[0]
meas tran t_sae1 when v(sae)=$&half rise=2
meas tran t_sae2 when v(sae)=$&half rise=3
let diff = v(in0)-v(ref0)
meas tran split_weak find diff at=$&t_sae1
meas tran split_weak_tm find diff at=$&t_sae2
let split_weak_mv = -1000*split_weak
let split_weak_tm_mv = -1000*split_weak_tm
echo "split_weak_mv = $&split_weak_mv"
echo "split_weak_tm_mv = $&split_weak_tm_mv"
.endc
.end
