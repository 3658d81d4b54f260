* sense_amp, extracted by Magic
.subckt sense_amp in ref sae eqb d db vdd vss
X0 d db xd vdd sg13_lv_pmos w=0.8u l=0.13u
Cw0 in vss 2f
Cw1 in ref 0.5e-15
Cw2 in d
+ 1.0f
Cw3 ref vss 1.5f
Cw4 d vss 3e-15
Cw5 d db 0.7f
Cw6 db vss 2.0f
Cw7 xd vss 9f
.ends sense_amp
