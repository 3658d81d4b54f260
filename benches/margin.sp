tiller-rom margin testbench
* ============================================================================
* margin.sp  Bitline split at sense enable, group 0
* ============================================================================

.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt_mismatch
.option reltol=1e-4

* ----------------------------------------------------------------------------
* Stimulus
* ----------------------------------------------------------------------------
* The operating point is the fully crept precharge of a long idle, so the
* first access (word 4, row 1, column 0, stored 0) is the hard one for the
* latch. The second (word 9, row 2, column 1, stored 1) reads a column that
* was never selected. The third repeats word 9 with TM high.
Vdd   vdd    0 {vdd}
Vss   vss    0 0

* clock, rising at 2.5, 7.5 and 12.5 ns
Vclk  clk_src 0 pwl(0 0 2.45n 0 2.55n {vdd} 4.95n {vdd} 5.05n 0 7.45n 0 7.55n {vdd}
+                   9.95n {vdd} 10.05n 0 12.45n 0 12.55n {vdd} 14.95n {vdd} 15.05n 0)
Rclk  clk_src clk 50

* registered CE high from the first edge
Vce   ce_src 0 pwl(0 0 2.75n 0 2.85n {vdd})
Rce   ce_src ce_r 50

* column select, settled 0.3 ns after each edge like the register path
Vcs0  cs0_src 0 pwl(0 {vdd} 7.75n {vdd} 7.85n 0)
Vcs1  cs1_src 0 pwl(0 0 7.75n 0 7.85n {vdd})
Rcs0  cs0_src cs0 50
Rcs1  cs1_src cs1 50
Rcs2  cs2 vss 50
Rcs3  cs3 vss 50

* row predecode, row 1 for the first access, row 2 after
Vph   ph_src  0 {vdd}
Rph   ph_src  ph0 50
Vpl1  pl1_src 0 pwl(0 {vdd} 7.75n {vdd} 7.85n 0)
Vpl2  pl2_src 0 pwl(0 0 7.75n 0 7.85n {vdd})
Rpl1  pl1_src pl1 50
Rpl2  pl2_src pl2 50

* TM for the third access
Vtm   tm_src 0 pwl(0 {vdd} 12.75n {vdd} 12.85n 0)
Rtm   tm_src tm_rb 50

* ----------------------------------------------------------------------------
* Short path: clock buffer, timing, two wordline drivers, core, group 0 latch
* ----------------------------------------------------------------------------
XCLK  clk ck vdd vss clk_buffer
XTIM  ck ce_r pre eq eqb wlen sae vdd vss timing
XWL1  ph0 pl1 wlen tm_rb wl1 wlt1 vdd vss wl_driver
XWL2  ph0 pl2 wlen tm_rb wl2 wlt2 vdd vss wl_driver
XCORE vss wl1 wl2 vss vss vss vss vss vss vss vss vss vss vss vss vss
+     vss wlt1 wlt2 vss vss vss vss vss vss vss vss vss vss vss vss vss
+     cs0 cs1 cs2 cs3 pre eq eqb in0 in1 in2 in3 ref0 ref1 ref2 ref3 vdd vss rom_core
XSA0  in0 ref0 sae eqb d0 db0 vdd vss sense_amp
XKP0  d0 db0 q0 vdd vss keeper
Cq0   q0 0 20f

* the latches of groups 1 to 3 load their sense inputs as in the slice
XSA1  in1 ref1 sae eqb d1 db1 vdd vss sense_amp
XSA2  in2 ref2 sae eqb d2 db2 vdd vss sense_amp
XSA3  in3 ref3 sae eqb d3 db3 vdd vss sense_amp

* wiring to the latches and Q as in the slice; only group 0 has a keeper here
XRT   sae eqb q0 vss vss vss vss slice_routing

* the last figure is taken when SAE rises for the third access, before 15 ns at
* every corner and crossing
.tran 10p 15.5n 0 50p

* ----------------------------------------------------------------------------
* Figures
* ----------------------------------------------------------------------------
.control
save v(vdd) v(clk) v(sae) v(wl1) v(wl2) v(in0) v(ref0) v(xcore.bl0_0) v(xcore.bl0_1) v(xcore.rbl0) v(pre)
* the run stops once SAE has passed 0.7 V after the third clock edge, at
* 12.5 ns: above half of every corner's supply, below the lowest 1.08 V
stop when time > 12.6n when v(sae) > 0.7
run
let half = 0.5*v(vdd)[0]
meas tran t_sae0 when v(sae)=$&half rise=1
meas tran t_sae1 when v(sae)=$&half rise=2
meas tran t_sae2 when v(sae)=$&half rise=3
meas tran t_wl2 when v(wl2)=$&half rise=1
meas tran t_pre when v(pre)=$&half fall=2
let diff = v(in0)-v(ref0)
meas tran split0 find diff at=$&t_sae0
meas tran split1 find diff at=$&t_sae1
meas tran split_tm find diff at=$&t_sae2
meas tran vp find v(xcore.bl0_1) at=$&t_pre
* The time constant is taken from the fall to Vp exp(-1/2), which every
* corner passes before SAE. Vp/e can come after the latch's kickback has
* lifted the bitline, which would read as a longer time constant.
let ve = vp*exp(-0.5)
meas tran t_e when v(xcore.bl0_1)=$&ve fall=1 td=$&t_wl2
let split0_mv = 1000*split0
let split1_mv = -1000*split1
let split_tm_mv = -1000*split_tm
let precharge_mv = 1000*vp
let tau_ns = 2e9*(t_e - t_wl2)
let sae_tau = (t_sae1 - t_wl2)/(2*(t_e - t_wl2))
echo "split0_mv = $&split0_mv"
echo "split1_mv = $&split1_mv"
echo "split_tm_mv = $&split_tm_mv"
echo "precharge_mv = $&precharge_mv"
echo "tau_ns = $&tau_ns"
echo "sae_tau = $&sae_tau"

* first read after idle, for the datasheet plot
set wr_singlescale
set wr_vecnames
wrdata margin.dat v(sae) v(wl1) v(in0) v(ref0) v(xcore.bl0_0) v(xcore.rbl0)
.endc
.end
