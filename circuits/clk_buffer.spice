* ============================================================================
* clk_buffer.spice  two-stage clock buffer for the registers
* ============================================================================
.subckt clk_buffer clk ck vdd vss

* input stage
* A quarter of the output stage, not a minimum inverter, to keep the taper at 4.
* The pin is driven through 50 ohm, so its 4 fF costs nothing.
XMP1  ckb  clk  vdd  vdd  sg13_lv_pmos w=1.6u l=0.13u
XMN1  ckb  clk  vss  vss  sg13_lv_nmos w=0.8u l=0.13u

* output stage
* about 60 fF on ck: 8 flops, the ckb inverter, the timing block and the wire
XMP2  ck   ckb  vdd  vdd  sg13_lv_pmos w=6.4u l=0.13u
XMN2  ck   ckb  vss  vss  sg13_lv_nmos w=3.2u l=0.13u

* estimated wire load, 100 um of ck along the flops to the timing block
CW_ck  ck  vss  20f
.ends clk_buffer
