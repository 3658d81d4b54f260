* ============================================================================
* wl_driver.spice  wordline driver with TM-gated quarter-leg line
* ============================================================================
.subckt wl_driver ph pl wlen tm_rb wl wlt vdd vss

* select NAND3
* wlen sits next to the output because it arrives last
XMP_ph    wl_b  ph     vdd    vdd  sg13_lv_pmos w=0.6u l=0.13u
XMP_pl    wl_b  pl     vdd    vdd  sg13_lv_pmos w=0.6u l=0.13u
XMP_wlen  wl_b  wlen   vdd    vdd  sg13_lv_pmos w=2.4u l=0.13u
XMN_wlen  wl_b  wlen   stack1 vss  sg13_lv_nmos w=2.4u l=0.13u
XMN_pl    stack1 pl    stack2 vss  sg13_lv_nmos w=2.4u l=0.13u
XMN_ph    stack2 ph    vss    vss  sg13_lv_nmos w=2.4u l=0.13u

* wordline inverter, taper 4 into about 70 fF
XMP_wl    wl    wl_b   vdd    vdd  sg13_lv_pmos w=7.0u l=0.13u
XMN_wl    wl    wl_b   vss    vss  sg13_lv_nmos w=3.0u l=0.13u

* quarter-leg line, NOR2 of wl_b and tm_rb
XMP_tm    wlt_p tm_rb  vdd    vdd  sg13_lv_pmos w=4.0u l=0.13u
XMP_wlt   wlt   wl_b   wlt_p  vdd  sg13_lv_pmos w=3.0u l=0.13u
XMN_wlt   wlt   wl_b   vss    vss  sg13_lv_nmos w=1.0u l=0.13u
XMN_tm    wlt   tm_rb  vss    vss  sg13_lv_nmos w=0.6u l=0.13u

* estimated wire loads, 25 um of wl and of wlt across the row
CW_wl     wl    vss    5f
CW_wlt    wlt   vss    5f
.ends wl_driver
