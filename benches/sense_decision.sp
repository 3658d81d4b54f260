sense latch decision time into its keeper
* ============================================================================
* sense_decision.sp  Sense latch decision time for a 10 mV input
* ============================================================================
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.include ../circuits/sense_amp.spice
.include ../circuits/keeper.spice
.option method=gear reltol=1e-4

* ----------------------------------------------------------------------------
* Parameters
* ----------------------------------------------------------------------------
* The SAE edge and EQB's lead and lag are those that the offset bench starts
* from. SAE stays high for 2 ns, longer than in the slice, so the decision
* is measured at every corner. side = 1 puts in 10 mV above ref, -1 below,
* and the first read stores the opposite value, so the judged read flips the
* keeper.
.param side   = 1
.param vcm    = 0.45
.param vdiff  = {side*10m}
.param preset = {-side*0.2}
.param trise  = 60p
.param thigh  = 2n
.param lead   = 0.9n
.param lag    = 50p
.param rbl    = 3k
.param cbl    = 12f
.param first  = 0.5n
.param judged = 5n

* ----------------------------------------------------------------------------
* Supply and inputs
* ----------------------------------------------------------------------------
Vdd  vdd  0    {vdd}
Vss  vss  0    0

* bitline and mux model: 3 kohm of mux and 12 fF on each input
Vpre spre 0    pwl(0 {preset} {first+trise+thigh} {preset} {first+trise+thigh+0.1n} 0)
Vin  sin  spre {vcm+vdiff/2}
Vref sref 0    {vcm-vdiff/2}
Rin  sin  in   {rbl}
Rref sref ref  {rbl}
Cin  in   0    {cbl}
Cref ref  0    {cbl}

* the first read sets the keeper, the judged read follows
Vsae ssae 0    pwl(0 0 {first} 0 {first+trise} {vdd} {first+trise+thigh} {vdd} {first+2*trise+thigh} 0
+                  {judged} 0 {judged+trise} {vdd} {judged+trise+thigh} {vdd} {judged+2*trise+thigh} 0)
Rsae ssae sae  50
Veqb seqb 0    pwl(0 {vdd} {first+trise+thigh+lag} {vdd} {first+2*trise+thigh+lag} 0
+                  {judged-lead} 0 {judged-lead+trise} {vdd}
+                  {judged+trise+thigh+lag} {vdd} {judged+2*trise+thigh+lag} 0)
Reqb seqb eqb  50

* ----------------------------------------------------------------------------
* Latch, keeper and Q load
* ----------------------------------------------------------------------------
Xsa  in ref sae eqb d db vdd vss sense_amp
Xkp  d  db  q   vdd vss keeper
Cq   q  0   20f

* ----------------------------------------------------------------------------
* Measures
* ----------------------------------------------------------------------------
* Decision time runs from the judged SAE's 50% point to |d - db| at half of
* VDD, for either sign of the input; the worst is printed. A side whose
* measure fails, or whose keeper does not flip, prints no figure.
.control
save v(vdd) v(sae) v(d) v(db) v(q)
let worst = 0
let fails = 0
let side  = 1
while side > -2
  alterparam side = $&side
  reset
  tran 2p 7n
  let half  = 0.5*v(vdd)[0]
  let split = abs(v(d) - v(db))
  let t_sae = 0
  let t_dec = 0
  meas tran t_sae when v(sae)=$&half rise=2
  meas tran t_dec when split=$&half rise=1 td=$&t_sae
  let last    = length(time) - 1
  let q_after = v(q)[last] gt half
  meas tran q_first find v(q) at=4.9n
  let flipped = (q_first gt half) ne q_after
  if t_sae > 4.9n and t_dec > t_sae and flipped
    let decision = 1e12*(t_dec - t_sae)
    if side > 0
      echo "decision_in_high_ps = $&decision"
    else
      echo "decision_in_low_ps = $&decision"
    end
    if decision > worst
      let worst = decision
    end
  else
    let fails = fails + 1
    echo "decision failed for side $&side"
  end
  setplot const
  let side = side - 2
end
if fails = 0
  echo "decision_ps = $&worst"
end
.endc
.end
