* ============================================================================
* keeper.spice  NOR latch holding Q, and the Q driver
* ============================================================================
.subckt keeper d db q vdd vss

* set side
* The input NMOS are 1 um: 70 ps sooner Q at ss_cold than 0.5 um, while
* 2.5 um loaded the latch outputs enough to lose more than it gained.
XMP1 set   d     vdd   vdd sg13_lv_pmos w=1u   l=0.13u
XMP2 qb    qhold set   vdd sg13_lv_pmos w=1u   l=0.13u
XMN1 qb    d     vss   vss sg13_lv_nmos w=1u   l=0.13u
XMN2 qb    qhold vss   vss sg13_lv_nmos w=0.5u l=0.13u

* reset side
XMP3 reset db    vdd   vdd sg13_lv_pmos w=1u   l=0.13u
XMP4 qhold qb    reset vdd sg13_lv_pmos w=1u   l=0.13u
XMN3 qhold db    vss   vss sg13_lv_nmos w=1u   l=0.13u
XMN4 qhold qb    vss   vss sg13_lv_nmos w=0.5u l=0.13u

* Q driver
XMP5 q     qb    vdd   vdd sg13_lv_pmos w=3u   l=0.13u
XMN5 q     qb    vss   vss sg13_lv_nmos w=1.5u l=0.13u
.ends keeper
