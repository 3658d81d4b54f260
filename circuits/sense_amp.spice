* ============================================================================
* sense_amp.spice  PMOS-input StrongARM sense latch
* ============================================================================
.subckt sense_amp in ref sae eqb d db vdd vss

* enable inverter
* saeb falling switches the tail on, so the NMOS is the wide one
XMP1 saeb sae  vdd  vdd sg13_lv_pmos w=2u   l=0.13u
XMN1 saeb sae  vss  vss sg13_lv_nmos w=6u   l=0.13u

* tail
* narrow on purpose: it limits the pair's current at ff_hot, which lengthens
* the integration and keeps the offset there under 10 mV
XMP2 tail saeb vdd  vdd sg13_lv_pmos w=2u   l=0.13u

* tail keeper
* Holds the tail at about 0.95 V (tt) while the sense inputs are equalized,
* at about 1 uA through the pair and the reset devices. Left floating over an
* idle time, the tail decays to 0.25 V at ss_cold, and its step at SAE then
* kicks both inputs up by some 200 mV. EQB turns it off when precharge ends,
* so the tail droops and the pair draws less current and loads the sense
* inputs less while they split.
XMP9 tail eqb  vdd  vdd sg13_lv_pmos w=0.15u l=3u

* input pair
* 2 um2 of gate as in 4/0.5 for the same Vt mismatch; the half length gives
* 1.5 times the current at fs_cold, and four fingers halve the drain area
XMP3 xd   in   tail vdd sg13_lv_pmos w=8u   l=0.25u ng=4
XMP4 xdb  ref  tail vdd sg13_lv_pmos w=8u   l=0.25u ng=4

* cross-coupled pair
* the PMOS pair sets the largest share of the offset, and wider is slower
XMP5 d    db   xd   vdd sg13_lv_pmos w=1.6u l=0.13u
XMP6 db   d    xdb  vdd sg13_lv_pmos w=1.6u l=0.13u
XMN2 d    db   vss  vss sg13_lv_nmos w=0.3u l=0.13u
XMN3 db   d    vss  vss sg13_lv_nmos w=0.3u l=0.13u

* reset
* xd and xdb are not grounded: they settle near |Vtp| through the cross pair,
* so the pair conducts as soon as the tail is on. The equalizer clears the
* last decision from them instead.
XMN4 xd   saeb xdb  vss sg13_lv_nmos w=0.3u  l=0.13u
XMN6 d    saeb vss  vss sg13_lv_nmos w=0.15u l=0.13u
XMN7 db   saeb vss  vss sg13_lv_nmos w=0.15u l=0.13u
.ends sense_amp
