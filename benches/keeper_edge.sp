keeper Q edges into 20 fF
* ============================================================================
* keeper_edge.sp  Keeper Q rise and fall into its 20 fF load
* ============================================================================
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.include ../circuits/keeper.spice
.option method=gear reltol=1e-4

* ----------------------------------------------------------------------------
* Stimulus
* ----------------------------------------------------------------------------
* Latch outputs as the sense latch drives them: d and db low between reads,
* one of them high for 1.1 ns per read, 100 ps edges through 50 ohm. The
* reads store 1, 0, 1, so the judged edges start from a state that the bench
* has set.
Vdd  vdd  0    {vdd}
Vss  vss  0    0

Vd   sd   0    pwl(0 0 0.5n 0 0.6n {vdd} 1.7n {vdd} 1.8n 0
+                  4.5n 0 4.6n {vdd} 5.7n {vdd} 5.8n 0)
Vdb  sdb  0    pwl(0 0 2.5n 0 2.6n {vdd} 3.7n {vdd} 3.8n 0)
Rd   sd   d    50
Rdb  sdb  db   50

* ----------------------------------------------------------------------------
* Keeper and Q load
* ----------------------------------------------------------------------------
Xkp  d  db  q  vdd vss keeper
Cq   q  0   20f

* ----------------------------------------------------------------------------
* Measures
* ----------------------------------------------------------------------------
* Q fall on the db read from 2.4 ns, Q rise on the second d read from
* 4.4 ns, both 10 to 90% of VDD. Q must hold low after the fall and high
* after the rise, or no figure is printed.
.control
save v(vdd) v(q)
tran 2p 6n
let low  = 0.1*v(vdd)[0]
let high = 0.9*v(vdd)[0]
let t_fall_start = 0
let t_fall_end   = 0
let t_rise_start = 0
let t_rise_end   = 0
meas tran t_fall_start when v(q)=$&high fall=1 td=2.4n
meas tran t_fall_end   when v(q)=$&low  fall=1 td=2.4n
meas tran t_rise_start when v(q)=$&low  rise=1 td=4.4n
meas tran t_rise_end   when v(q)=$&high rise=1 td=4.4n
meas tran q_low  find v(q) at=4.4n
meas tran q_high find v(q) at=6n
if t_fall_start > 2.4n and t_fall_end > t_fall_start and t_rise_start > 4.4n and t_rise_end > t_rise_start and q_low < low and q_high > high
  let fall_ps = 1e12*(t_fall_end - t_fall_start)
  let rise_ps = 1e12*(t_rise_end - t_rise_start)
  let edge_ps = max(fall_ps, rise_ps)
  echo "q_fall_ps = $&fall_ps"
  echo "q_rise_ps = $&rise_ps"
  echo "q_edge_ps = $&edge_ps"
else
  echo "keeper edge measure failed"
end
.endc
.end
