* ============================================================================
* routing.spice  estimated wiring between the slice's blocks
* ============================================================================
* The drawn blocks hold only their own wires. These stand for the wires that
* join them until the assembled slice is extracted, at 0.2 fF/um.
.subckt slice_routing sae eqb q0 q1 q2 q3 vss

* timing block to the four latches
CW_sae  sae  vss  6f
* EQB also runs to the four latch tail keepers
CW_eqb  eqb  vss  10f

* keeper Q drivers to the slice's edge, about 15 um each
CW_q0   q0   vss  3f
CW_q1   q1   vss  3f
CW_q2   q2   vss  3f
CW_q3   q3   vss  3f
.ends slice_routing
