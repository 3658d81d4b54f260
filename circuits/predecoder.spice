* ============================================================================
* predecoder.spice  row and column 2-to-4 predecoders
* ============================================================================
.subckt predecoder ra5 ra4 ra3 ra2 ra1 ra0 rab5 rab4 rab3 rab2 rab1 rab0
+ ph0 ph1 ph2 ph3 pl0 pl1 pl2 pl3 cs0 cs1 cs2 cs3 vdd vss

* row high, A5 A4
XMP_ph0a   ph0_b    rab5   vdd      vdd  sg13_lv_pmos w=0.8u l=0.13u
XMP_ph0b   ph0_b    rab4   vdd      vdd  sg13_lv_pmos w=0.8u l=0.13u
XMN_ph0a   ph0_b    rab5   ph0_n    vss  sg13_lv_nmos w=0.8u l=0.13u
XMN_ph0b   ph0_n    rab4   vss      vss  sg13_lv_nmos w=0.8u l=0.13u
* four driver NAND3 inputs (20 fF) and 50 um of wire
XMP_ph0    ph0      ph0_b  vdd      vdd  sg13_lv_pmos w=3.0u l=0.13u
XMN_ph0    ph0      ph0_b  vss      vss  sg13_lv_nmos w=1.5u l=0.13u
XMP_ph1a   ph1_b    rab5   vdd      vdd  sg13_lv_pmos w=0.8u l=0.13u
XMP_ph1b   ph1_b    ra4    vdd      vdd  sg13_lv_pmos w=0.8u l=0.13u
XMN_ph1a   ph1_b    rab5   ph1_n    vss  sg13_lv_nmos w=0.8u l=0.13u
XMN_ph1b   ph1_n    ra4    vss      vss  sg13_lv_nmos w=0.8u l=0.13u
XMP_ph1    ph1      ph1_b  vdd      vdd  sg13_lv_pmos w=3.0u l=0.13u
XMN_ph1    ph1      ph1_b  vss      vss  sg13_lv_nmos w=1.5u l=0.13u
XMP_ph2a   ph2_b    ra5    vdd      vdd  sg13_lv_pmos w=0.8u l=0.13u
XMP_ph2b   ph2_b    rab4   vdd      vdd  sg13_lv_pmos w=0.8u l=0.13u
XMN_ph2a   ph2_b    ra5    ph2_n    vss  sg13_lv_nmos w=0.8u l=0.13u
XMN_ph2b   ph2_n    rab4   vss      vss  sg13_lv_nmos w=0.8u l=0.13u
XMP_ph2    ph2      ph2_b  vdd      vdd  sg13_lv_pmos w=3.0u l=0.13u
XMN_ph2    ph2      ph2_b  vss      vss  sg13_lv_nmos w=1.5u l=0.13u
XMP_ph3a   ph3_b    ra5    vdd      vdd  sg13_lv_pmos w=0.8u l=0.13u
XMP_ph3b   ph3_b    ra4    vdd      vdd  sg13_lv_pmos w=0.8u l=0.13u
XMN_ph3a   ph3_b    ra5    ph3_n    vss  sg13_lv_nmos w=0.8u l=0.13u
XMN_ph3b   ph3_n    ra4    vss      vss  sg13_lv_nmos w=0.8u l=0.13u
XMP_ph3    ph3      ph3_b  vdd      vdd  sg13_lv_pmos w=3.0u l=0.13u
XMN_ph3    ph3      ph3_b  vss      vss  sg13_lv_nmos w=1.5u l=0.13u

* row low, A3 A2
XMP_pl0a   pl0_b    rab3   vdd      vdd  sg13_lv_pmos w=0.8u l=0.13u
XMP_pl0b   pl0_b    rab2   vdd      vdd  sg13_lv_pmos w=0.8u l=0.13u
XMN_pl0a   pl0_b    rab3   pl0_n    vss  sg13_lv_nmos w=0.8u l=0.13u
XMN_pl0b   pl0_n    rab2   vss      vss  sg13_lv_nmos w=0.8u l=0.13u
XMP_pl0    pl0      pl0_b  vdd      vdd  sg13_lv_pmos w=3.0u l=0.13u
XMN_pl0    pl0      pl0_b  vss      vss  sg13_lv_nmos w=1.5u l=0.13u
XMP_pl1a   pl1_b    rab3   vdd      vdd  sg13_lv_pmos w=0.8u l=0.13u
XMP_pl1b   pl1_b    ra2    vdd      vdd  sg13_lv_pmos w=0.8u l=0.13u
XMN_pl1a   pl1_b    rab3   pl1_n    vss  sg13_lv_nmos w=0.8u l=0.13u
XMN_pl1b   pl1_n    ra2    vss      vss  sg13_lv_nmos w=0.8u l=0.13u
XMP_pl1    pl1      pl1_b  vdd      vdd  sg13_lv_pmos w=3.0u l=0.13u
XMN_pl1    pl1      pl1_b  vss      vss  sg13_lv_nmos w=1.5u l=0.13u
XMP_pl2a   pl2_b    ra3    vdd      vdd  sg13_lv_pmos w=0.8u l=0.13u
XMP_pl2b   pl2_b    rab2   vdd      vdd  sg13_lv_pmos w=0.8u l=0.13u
XMN_pl2a   pl2_b    ra3    pl2_n    vss  sg13_lv_nmos w=0.8u l=0.13u
XMN_pl2b   pl2_n    rab2   vss      vss  sg13_lv_nmos w=0.8u l=0.13u
XMP_pl2    pl2      pl2_b  vdd      vdd  sg13_lv_pmos w=3.0u l=0.13u
XMN_pl2    pl2      pl2_b  vss      vss  sg13_lv_nmos w=1.5u l=0.13u
XMP_pl3a   pl3_b    ra3    vdd      vdd  sg13_lv_pmos w=0.8u l=0.13u
XMP_pl3b   pl3_b    ra2    vdd      vdd  sg13_lv_pmos w=0.8u l=0.13u
XMN_pl3a   pl3_b    ra3    pl3_n    vss  sg13_lv_nmos w=0.8u l=0.13u
XMN_pl3b   pl3_n    ra2    vss      vss  sg13_lv_nmos w=0.8u l=0.13u
XMP_pl3    pl3      pl3_b  vdd      vdd  sg13_lv_pmos w=3.0u l=0.13u
XMN_pl3    pl3      pl3_b  vss      vss  sg13_lv_nmos w=1.5u l=0.13u

* column select, A1 A0
XMP_cs0a   cs0_b    rab1   vdd      vdd  sg13_lv_pmos w=0.8u l=0.13u
XMP_cs0b   cs0_b    rab0   vdd      vdd  sg13_lv_pmos w=0.8u l=0.13u
XMN_cs0a   cs0_b    rab1   cs0_n    vss  sg13_lv_nmos w=0.8u l=0.13u
XMN_cs0b   cs0_n    rab0   vss      vss  sg13_lv_nmos w=0.8u l=0.13u
XMP_cs0    cs0      cs0_b  vdd      vdd  sg13_lv_pmos w=2.0u l=0.13u
XMN_cs0    cs0      cs0_b  vss      vss  sg13_lv_nmos w=1.0u l=0.13u
XMP_cs1a   cs1_b    rab1   vdd      vdd  sg13_lv_pmos w=0.8u l=0.13u
XMP_cs1b   cs1_b    ra0    vdd      vdd  sg13_lv_pmos w=0.8u l=0.13u
XMN_cs1a   cs1_b    rab1   cs1_n    vss  sg13_lv_nmos w=0.8u l=0.13u
XMN_cs1b   cs1_n    ra0    vss      vss  sg13_lv_nmos w=0.8u l=0.13u
XMP_cs1    cs1      cs1_b  vdd      vdd  sg13_lv_pmos w=2.0u l=0.13u
XMN_cs1    cs1      cs1_b  vss      vss  sg13_lv_nmos w=1.0u l=0.13u
XMP_cs2a   cs2_b    ra1    vdd      vdd  sg13_lv_pmos w=0.8u l=0.13u
XMP_cs2b   cs2_b    rab0   vdd      vdd  sg13_lv_pmos w=0.8u l=0.13u
XMN_cs2a   cs2_b    ra1    cs2_n    vss  sg13_lv_nmos w=0.8u l=0.13u
XMN_cs2b   cs2_n    rab0   vss      vss  sg13_lv_nmos w=0.8u l=0.13u
XMP_cs2    cs2      cs2_b  vdd      vdd  sg13_lv_pmos w=2.0u l=0.13u
XMN_cs2    cs2      cs2_b  vss      vss  sg13_lv_nmos w=1.0u l=0.13u
XMP_cs3a   cs3_b    ra1    vdd      vdd  sg13_lv_pmos w=0.8u l=0.13u
XMP_cs3b   cs3_b    ra0    vdd      vdd  sg13_lv_pmos w=0.8u l=0.13u
XMN_cs3a   cs3_b    ra1    cs3_n    vss  sg13_lv_nmos w=0.8u l=0.13u
XMN_cs3b   cs3_n    ra0    vss      vss  sg13_lv_nmos w=0.8u l=0.13u
XMP_cs3    cs3      cs3_b  vdd      vdd  sg13_lv_pmos w=2.0u l=0.13u
XMN_cs3    cs3      cs3_b  vss      vss  sg13_lv_nmos w=1.0u l=0.13u

* estimated wire loads, 50 um from each row line to and along the driver column
CW_ph0     ph0      vss  10f
CW_ph1     ph1      vss  10f
CW_ph2     ph2      vss  10f
CW_ph3     ph3      vss  10f
CW_pl0     pl0      vss  10f
CW_pl1     pl1      vss  10f
CW_pl2     pl2      vss  10f
CW_pl3     pl3      vss  10f

* estimated wire loads, 30 um from each column select across the column mux
CW_cs0     cs0      vss  6f
CW_cs1     cs1      vss  6f
CW_cs2     cs2      vss  6f
CW_cs3     cs3      vss  6f
.ends predecoder
