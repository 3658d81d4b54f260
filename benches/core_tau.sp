tiller-rom core bitline time constant
* ============================================================================
* core_tau.sp  Stored-1 bitline time constant of the core alone
* ============================================================================

.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.include ../circuits/rom_core.spice
.option method=gear reltol=1e-4

* ----------------------------------------------------------------------------
* Stimulus
* ----------------------------------------------------------------------------
* From the operating point with PRE low, which leaves the bitlines near
* ground, a 3 ns precharge with EQ, then word 0 (row 0, column 0 of group 0,
* a stored 1) with CS0 held high, every edge 100 ps through 50 ohm.
Vdd    vdd     0 {vdd}
Vss    vss     0 0

Vpre   pre_src 0 pwl(0 0 0.5n 0 0.6n {vdd} 3.5n {vdd} 3.6n 0)
Veq    eq_src  0 pwl(0 0 0.5n 0 0.6n {vdd} 3.5n {vdd} 3.6n 0)
Veqb   eqb_src 0 pwl(0 {vdd} 0.5n {vdd} 0.6n 0 3.5n 0 3.6n {vdd})
Vwl    wl_src  0 pwl(0 0 3.7n 0 3.8n {vdd})
Vcs    cs_src  0 {vdd}
Rpre   pre_src pre 50
Req    eq_src  eq  50
Reqb   eqb_src eqb 50
Rwl    wl_src  wl0 50
Rcs    cs_src  cs0 50

* idle wordlines and selects
Rwl1   wl1  vss 50
Rwl2   wl2  vss 50
Rwl3   wl3  vss 50
Rwl4   wl4  vss 50
Rwl5   wl5  vss 50
Rwl6   wl6  vss 50
Rwl7   wl7  vss 50
Rwl8   wl8  vss 50
Rwl9   wl9  vss 50
Rwl10  wl10 vss 50
Rwl11  wl11 vss 50
Rwl12  wl12 vss 50
Rwl13  wl13 vss 50
Rwl14  wl14 vss 50
Rwl15  wl15 vss 50
Rwlt0  wlt0  vss 50
Rwlt1  wlt1  vss 50
Rwlt2  wlt2  vss 50
Rwlt3  wlt3  vss 50
Rwlt4  wlt4  vss 50
Rwlt5  wlt5  vss 50
Rwlt6  wlt6  vss 50
Rwlt7  wlt7  vss 50
Rwlt8  wlt8  vss 50
Rwlt9  wlt9  vss 50
Rwlt10 wlt10 vss 50
Rwlt11 wlt11 vss 50
Rwlt12 wlt12 vss 50
Rwlt13 wlt13 vss 50
Rwlt14 wlt14 vss 50
Rwlt15 wlt15 vss 50
Rcs1   cs1  vss 50
Rcs2   cs2  vss 50
Rcs3   cs3  vss 50

* ----------------------------------------------------------------------------
* Core
* ----------------------------------------------------------------------------
XCORE  wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15
+ wlt0 wlt1 wlt2 wlt3 wlt4 wlt5 wlt6 wlt7 wlt8 wlt9 wlt10 wlt11 wlt12 wlt13 wlt14 wlt15
+ cs0 cs1 cs2 cs3 pre eq eqb in0 in1 in2 in3 ref0 ref1 ref2 ref3 vdd vss rom_core

* ----------------------------------------------------------------------------
* Measures
* ----------------------------------------------------------------------------
* tau runs from the wordline's 50% point to Vp/e, where Vp is the bitline at
* that instant.
.control
save v(vdd) v(wl0) v(xcore.bl0_0)
tran 2p 7n
let half = 0.5*v(vdd)[0]
meas tran t_wl when v(wl0)=$&half rise=1
meas tran vp find v(xcore.bl0_0) at=$&t_wl
let ve = vp/exp(1)
meas tran t_e when v(xcore.bl0_0)=$&ve fall=1 td=$&t_wl
let tau_ns = 1e9*(t_e - t_wl)
let precharge_mv = 1000*vp
echo "tau_ns = $&tau_ns"
echo "precharge_mv = $&precharge_mv"
.endc
.end
