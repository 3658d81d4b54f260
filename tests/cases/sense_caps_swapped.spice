* sense_amp, extracted by Magic
.subckt sense_amp in ref sae eqb d db vdd vss
X0 db d xd vdd sg13_lv_pmos w=0.8u l=0.13u
Cw0 ref vss 2f
Cw1 ref in 0.5e-15
Cw2 ref db
+ 1.0f
Cw3 in vss 1.5f
Cw4 db vss 3e-15
Cw5 db d 0.7f
Cw6 d vss 2.0f
Cw7 xd vss 9f
.ends sense_amp
