sense latch offset on held inputs
* ============================================================================
* latch_held.sp  Sense latch offset on held inputs, for the model
* ============================================================================
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt_mismatch

* ----------------------------------------------------------------------------
* Parameters
* ----------------------------------------------------------------------------
* benches/latch_held.py sets vcm, trise and thigh from the model's path run
* at the same corner: the sense inputs' common mode at SAE and the
* SAE edge and high time, and EQB's lead before SAE rises and lag after SAE
* falls. vos is planted in series with in, so the result moves by +vos.
* preset is the first read's split, storing a 1.
.param vcm    = 0.45
.param trise  = 60p
.param thigh  = 1.1n
.param lead   = 0.9n
.param lag    = 50p
.param vdiff  = 0
.param vos    = 0
.param preset = -0.2
.param rbl    = 3k
.param cbl    = 12f

* ----------------------------------------------------------------------------
* Supply and inputs
* ----------------------------------------------------------------------------
Vdd  vdd  0    {vdd}

* bitline and mux model: 3 kohm of mux and 12 fF on each input
Vpre spre 0    pwl(0 {preset} 1.8n {preset} 1.9n 0)
Vin  sin  spre {vcm+vdiff/2}
Vref sref 0    {vcm-vdiff/2}
Rin  sin  in   {rbl}
Rref sref ref  {rbl}
Cin  in   0    {cbl}
Cref ref  0    {cbl}
Vos  in   ins  {vos}

* first read at 0.5 ns sets the keeper, the judged read starts at 3.5 ns
Vsae ssae 0    pulse(0 {vdd} 0.5n {trise} {trise} {thigh} 3n)
Rsae ssae sae  50

* EQB high from before the judged SAE until after it falls, as in the slice;
* it is high from the start through the first read, which only sets the keeper
Veqb seqb 0    pwl(0 {vdd} {0.5n+trise+thigh+lag} {vdd} {0.5n+2*trise+thigh+lag} 0
+                  {3.5n-lead} 0 {3.5n-lead+trise} {vdd}
+                  {3.5n+trise+thigh+lag} {vdd} {3.5n+2*trise+thigh+lag} 0)
Reqb seqb eqb  50

* ----------------------------------------------------------------------------
* Latch and keeper
* ----------------------------------------------------------------------------
Xsa  ins ref sae eqb d db vdd 0 sense_amp
Xkp  d   db  q   vdd 0  keeper
* the 20 fF pin load and the Q wire of the routing estimate
Cq   q   0   23f

.option reltol=1e-4

* ----------------------------------------------------------------------------
* Bisection
* ----------------------------------------------------------------------------
* Both end points must decide fully, or nothing is printed. Inside the range
* the sign of d - db is taken, because a trial that lands on the offset can
* still be resolving when it is read. Each trial is read at tread, 20 ps
* before the judged SAE pulse starts to fall (3.5 ns + trise + thigh - 20 ps),
* which benches/latch_held.py writes beside the parameters.
.control
let lo    = -0.1
let hi    = 0.1
let mid   = lo
let step  = -2
let fails = 0
let tread = 4.64e-9

while step < 12
  alterparam vdiff = $&mid
  reset
  set ratio = 0
  tran 10p $&tread
  let last  = length(time) - 1
  let split = (v(d)[last] - v(db)[last])/v(vdd)[last]
  set ratio = "$&split"
  setplot const
  let ratio = $ratio
  if ratio = 0
    let fails = fails + 1
  end

  if step = -2
    if ratio < 0.5
      let fails = fails + 1
    end
    let mid = hi
  else
    if step = -1
      if ratio > -0.5
        let fails = fails + 1
      end
    else
      if ratio > 0
        let lo = mid
      else
        let hi = mid
      end
    end
    let mid = (lo + hi)/2
  end
  let step = step + 1
end

if fails = 0 and hi - lo < 1e-4
  let offset_mv = 1000*(lo + hi)/2
  echo "offset_mv = $&offset_mv"
else
  echo "offset search failed"
end
.endc

.end
