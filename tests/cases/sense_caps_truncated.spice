* sense_amp, extracted by Magic, cut off in the middle
.subckt sense_amp in ref sae eqb d db vdd vss
Cw0 in vss 2f
Cw1 ref vss 1.5f
Cw2 d vss 3f
