* ============================================================================
* sense_amp.spice  PMOS-input StrongARM sense latch
* ============================================================================
.subckt sense_amp in ref sae d db vdd vss

* enable inverter
XMP1 saeb sae  vdd  vdd sg13_lv_pmos w=1.5u l=0.13u
XMN1 saeb sae  vss  vss sg13_lv_nmos w=0.7u l=0.13u

* tail
XMP2 tail saeb vdd  vdd sg13_lv_pmos w=4u   l=0.13u

* input pair
XMP3 xd   in   tail vdd sg13_lv_pmos w=4u   l=0.5u
XMP4 xdb  ref  tail vdd sg13_lv_pmos w=4u   l=0.5u

* cross-coupled pair
XMP5 d    db   xd   vdd sg13_lv_pmos w=2u   l=0.13u
XMP6 db   d    xdb  vdd sg13_lv_pmos w=2u   l=0.13u
XMN2 d    db   vss  vss sg13_lv_nmos w=1u   l=0.13u
XMN3 db   d    vss  vss sg13_lv_nmos w=1u   l=0.13u

* reset
XMN4 xd   saeb vss  vss sg13_lv_nmos w=0.3u l=0.13u
XMN5 xdb  saeb vss  vss sg13_lv_nmos w=0.3u l=0.13u
XMN6 d    saeb vss  vss sg13_lv_nmos w=0.3u l=0.13u
XMN7 db   saeb vss  vss sg13_lv_nmos w=0.3u l=0.13u
.ends sense_amp
