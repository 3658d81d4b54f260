* sense_amp as an LVS netlist, with no extracted capacitance
.subckt sense_amp in ref sae eqb d db vdd vss
X0 d db xd vdd sg13_lv_pmos w=0.8u l=0.13u
X1 db d xdb vdd sg13_lv_pmos w=0.8u l=0.13u
.ends sense_amp
