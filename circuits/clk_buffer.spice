* ============================================================================
* clk_buffer.spice  two-stage clock buffer for the registers
* ============================================================================
.subckt clk_buffer clk ck vdd vss

* input stage
XMP1  ckb  clk  vdd  vdd  sg13_lv_pmos w=0.6u l=0.13u
XMN1  ckb  clk  vss  vss  sg13_lv_nmos w=0.3u l=0.13u

* output stage, taper 4
XMP2  ck   ckb  vdd  vdd  sg13_lv_pmos w=2.4u l=0.13u
XMN2  ck   ckb  vss  vss  sg13_lv_nmos w=1.2u l=0.13u
.ends clk_buffer
