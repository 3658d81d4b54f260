sense latch offset on replayed sense inputs
* ============================================================================
* offset.sp  Sense latch offset on the slice's replayed sense inputs
* ============================================================================
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt_mismatch

* ----------------------------------------------------------------------------
* Parameters
* ----------------------------------------------------------------------------
* vos is planted in series with the gate that SA_IN drives. swap = 1 sends
* SA_IN to the latch's ref gate and SA_REF to its in gate, which turns the
* sign of the latch's own offset and keeps everything else.
.param vos    = 0
.param swap   = 0

* ----------------------------------------------------------------------------
* Supply and replayed sense inputs
* ----------------------------------------------------------------------------
Vdd  vdd  0    {vdd}

* benches/offset.py writes the group-0 sense nodes here as the core holds
* them (switches, equalizer, wire capacitance), with every other node of
* theirs replayed from the path run, and the replayed SAE and EQB. The
* bitlines are replayed rather than SA_IN and SA_REF, which already carry
* the path latch's kickback, so that this latch's own kickback acts on the
* sense nodes once. The bitlines keep a trace of it through the switches.
* On sample 1 at ff_hot with mismatch off, the split at the sense inputs
* followed the path run's within 2 mV and the common mode within 6 mV,
* except on SAE's rising edge itself.
* REPLAY

* ----------------------------------------------------------------------------
* Gate routing
* ----------------------------------------------------------------------------
* The exchange is made by resistors of 1 ohm and 1 Tohm, so that both
* orientations are one circuit and keep one mismatch draw across reset.
Vos  sa_inv sa_in  {vos}
Raa  gate_a sa_inv {1 + swap*1e12}
Rab  gate_a sa_ref {1 + (1-swap)*1e12}
Rbb  gate_b sa_ref {1 + swap*1e12}
Rba  gate_b sa_inv {1 + (1-swap)*1e12}

* ----------------------------------------------------------------------------
* Latch and keeper
* ----------------------------------------------------------------------------
Xsa  gate_a gate_b sae eqb d db vdd 0 sense_amp
Xkp  d      db     q   vdd 0  keeper
Cq   q      0      20f

* Each deck starts from the operating point of a long idle, as the path run
* does, and replays the path from before its first read, so the latch has
* the slice's own history: the steady read's deck decides the first read
* too, one cycle before. The keeper starts holding the opposite of that
* first decision (SA_IN above SA_REF, the stored 0 read after idle: a high
* in gate, d low, Q low, unless the gates are exchanged), so both reads
* must flip Q. A keeper preset by an SAE pulse 2 ns before a replay of one
* read, as this deck had it before, left the latch short of the state of a
* long idle: the offset of one sample still moved by 2 mV between 3 and
* 10 ns of wait (design failures).
.ic v(xkp.qb)={vdd*swap} v(xkp.qhold)={vdd*(1-swap)}

.option reltol=1e-4

* ----------------------------------------------------------------------------
* Bisection
* ----------------------------------------------------------------------------
* benches/offset.py writes tread (20 ps before the judged SAE starts to
* fall), tcheck (50 ps before its 50% rise, where the sense inputs are
* compared with the path run's) and centre (the slice's SA_IN - SA_REF at
* SAE, negated). The normal orientation is searched around the centre, the
* exchanged one around the normal result, nine halvings each. Nothing is
* printed when a result lies within 2 mV of the edge of its range, where
* every trial would have read one way, or when no trial of a search decided
* fully by tread. End-point trials would cost two more runs each, and at
* the cold corners a trial 10 mV from the flip point can still be short of
* a full decision when it is read. Inside the range the sign of d - db is
* taken. ratio is positive for a decision that reads SA_IN below SA_REF. The
* largest time step is 50 ps, which gave the flip points of 10 ps on
* sample 1 at ff_hot.
.control
save v(vdd) v(d) v(db) v(sa_in) v(sa_ref)
let tread  = 4.6e-9
let tcheck = 3.6e-9
let centre = 0
let spans  = vector(2)
let spans[0] = 0.12
let spans[1] = 0.08
let steps  = 9
let fails  = 0
let found  = vector(2)
let splits = vector(2)
let mids   = vector(9)
let ratios = vector(9)
let orient = 0

while orient < 2
  alterparam swap = $&orient
  let base = centre
  if orient = 1
    let base = found[0]
  end
  let lo = base - spans[orient]
  let hi = base + spans[orient]

  * trials
  let step = 0
  while step < steps
    let mid = (lo + hi)/2
    alterparam vos = $&mid
    reset
    set ratio = 0
    set split = 1
    tran 10p $&tread 0 50p
    let last  = length(time) - 1
    let sign  = 1 - 2*orient
    let ratio = sign*(v(d)[last] - v(db)[last])/v(vdd)[last]
    let sense = v(sa_in) - v(sa_ref)
    meas tran split_at find sense at=$&tcheck
    set ratio = "$&ratio"
    set split = "$&split_at"
    setplot const
    let ratio = $ratio
    let split = $split
    let mids[step]   = mid
    let ratios[step] = ratio
    if ratio > 0
      let lo = mid
    else
      let hi = mid
    end
    let step = step + 1
  end
  let result = (lo + hi)/2

  * checks
  if result - base + spans[orient] < 2e-3 or base + spans[orient] - result < 2e-3
    let fails = fails + 1
  end
  let decided = 0
  let step = 0
  while step < steps
    if abs(ratios[step]) > 0.5
      let decided = decided + 1
    end
    let step = step + 1
  end
  if decided = 0 or abs(split) > 0.9
    let fails = fails + 1
  end

  let found[orient]  = result
  let splits[orient] = split
  let orient = orient + 1
end

if fails = 0
  let vos_normal_mv  = 1000*found[0]
  let vos_swapped_mv = 1000*found[1]
  let split_mv       = 1000*splits[0]
  echo "vos_normal_mv = $&vos_normal_mv"
  echo "vos_swapped_mv = $&vos_swapped_mv"
  echo "split_mv = $&split_mv"
else
  echo "offset search failed"
end
.endc

.end
