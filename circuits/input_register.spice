* ============================================================================
* input_register.spice  address, CE and TM flops with self-test mux
* ============================================================================

* ----------------------------------------------------------------------------
* Master-slave flop, Q = D from the rising edge of ck
* ----------------------------------------------------------------------------
.subckt input_flop d ck ckb q qb vdd vss

* master, open while ck is low
XMN_in           d                  ckb              master             vss  sg13_lv_nmos w=0.4u l=0.13u
XMP_in           d                  ck               master             vdd  sg13_lv_pmos w=0.4u l=0.13u
XMP_m            master_out         master           vdd                vdd  sg13_lv_pmos w=1.2u l=0.13u
XMN_m            master_out         master           vss                vss  sg13_lv_nmos w=0.6u l=0.13u
XMP_mkeep1       master_keep_p      master_out       vdd                vdd  sg13_lv_pmos w=0.3u l=0.13u
XMP_mkeep2       master             ckb              master_keep_p      vdd  sg13_lv_pmos w=0.3u l=0.13u
XMN_mkeep2       master             ck               master_keep_n      vss  sg13_lv_nmos w=0.2u l=0.13u
XMN_mkeep1       master_keep_n      master_out       vss                vss  sg13_lv_nmos w=0.2u l=0.13u

* slave, open while ck is high
XMN_pass         master_out         ck               qb                 vss  sg13_lv_nmos w=0.8u l=0.13u
XMP_pass         master_out         ckb              qb                 vdd  sg13_lv_pmos w=0.8u l=0.13u
* NMOS-heavy q inverter so that ra rises one gate behind rab
XMP_s            q                  qb               vdd                vdd  sg13_lv_pmos w=1.0u l=0.13u
XMN_s            q                  qb               vss                vss  sg13_lv_nmos w=1.0u l=0.13u
XMP_skeep1       slave_keep_p       q                vdd                vdd  sg13_lv_pmos w=0.3u l=0.13u
XMP_skeep2       qb                 ck               slave_keep_p       vdd  sg13_lv_pmos w=0.3u l=0.13u
XMN_skeep2       qb                 ckb              slave_keep_n       vss  sg13_lv_nmos w=0.2u l=0.13u
XMN_skeep1       slave_keep_n       q                vss                vss  sg13_lv_nmos w=0.2u l=0.13u
.ends input_flop

* ----------------------------------------------------------------------------
* Register
* ----------------------------------------------------------------------------
.subckt input_register ck a5 a4 a3 a2 a1 a0 ce tm ba5 ba4 ba3 ba2 ba1 ba0 bsel
+ ra5 ra4 ra3 ra2 ra1 ra0 rab5 rab4 rab3 rab2 rab1 rab0 ce_r tm_r tm_rb vdd vss

* local inverted clock
* Strong NMOS so that ckb falls right behind ck: the fall closes the input gates
* and opens the slave PMOS, which sets both hold time and clock-to-Q.
XMP_ckb          ckb                ck               vdd                vdd  sg13_lv_pmos w=3.2u l=0.13u
XMN_ckb          ckb                ck               vss                vss  sg13_lv_nmos w=3.2u l=0.13u

* select complement
XMP_bselb        bselb              bsel             vdd                vdd  sg13_lv_pmos w=1.0u l=0.13u
XMN_bselb        bselb              bsel             vss                vss  sg13_lv_nmos w=0.5u l=0.13u

* bit 5: BA5 when BSEL is high, else A5
XMP_a5_mux1      a5_up              ba5              vdd                vdd  sg13_lv_pmos w=0.8u l=0.13u
XMP_a5_mux2      a5_up              bsel             vdd                vdd  sg13_lv_pmos w=0.8u l=0.13u
XMP_a5_mux3      a5_mux             a5               a5_up              vdd  sg13_lv_pmos w=0.8u l=0.13u
XMP_a5_mux4      a5_mux             bselb            a5_up              vdd  sg13_lv_pmos w=0.8u l=0.13u
XMN_a5_mux1      a5_mux             ba5              a5_dn1             vss  sg13_lv_nmos w=0.4u l=0.13u
XMN_a5_mux2      a5_dn1             bsel             vss                vss  sg13_lv_nmos w=0.4u l=0.13u
XMN_a5_mux3      a5_mux             a5               a5_dn2             vss  sg13_lv_nmos w=0.4u l=0.13u
XMN_a5_mux4      a5_dn2             bselb            vss                vss  sg13_lv_nmos w=0.4u l=0.13u
XFF_a5           a5_mux             ck               ckb                a5_q     a5_qb    vdd vss input_flop
* ra and rab each drive two NAND2 inputs and 30 um of wire
XMP_a5_q         ra5                a5_q             vdd                vdd  sg13_lv_pmos w=2.0u l=0.13u
XMN_a5_q         ra5                a5_q             vss                vss  sg13_lv_nmos w=1.0u l=0.13u
XMP_a5_qb        rab5               a5_qb            vdd                vdd  sg13_lv_pmos w=1.6u l=0.13u
XMN_a5_qb        rab5               a5_qb            vss                vss  sg13_lv_nmos w=0.8u l=0.13u

* bit 4: BA4 when BSEL is high, else A4
XMP_a4_mux1      a4_up              ba4              vdd                vdd  sg13_lv_pmos w=0.8u l=0.13u
XMP_a4_mux2      a4_up              bsel             vdd                vdd  sg13_lv_pmos w=0.8u l=0.13u
XMP_a4_mux3      a4_mux             a4               a4_up              vdd  sg13_lv_pmos w=0.8u l=0.13u
XMP_a4_mux4      a4_mux             bselb            a4_up              vdd  sg13_lv_pmos w=0.8u l=0.13u
XMN_a4_mux1      a4_mux             ba4              a4_dn1             vss  sg13_lv_nmos w=0.4u l=0.13u
XMN_a4_mux2      a4_dn1             bsel             vss                vss  sg13_lv_nmos w=0.4u l=0.13u
XMN_a4_mux3      a4_mux             a4               a4_dn2             vss  sg13_lv_nmos w=0.4u l=0.13u
XMN_a4_mux4      a4_dn2             bselb            vss                vss  sg13_lv_nmos w=0.4u l=0.13u
XFF_a4           a4_mux             ck               ckb                a4_q     a4_qb    vdd vss input_flop
XMP_a4_q         ra4                a4_q             vdd                vdd  sg13_lv_pmos w=2.0u l=0.13u
XMN_a4_q         ra4                a4_q             vss                vss  sg13_lv_nmos w=1.0u l=0.13u
XMP_a4_qb        rab4               a4_qb            vdd                vdd  sg13_lv_pmos w=1.6u l=0.13u
XMN_a4_qb        rab4               a4_qb            vss                vss  sg13_lv_nmos w=0.8u l=0.13u

* bit 3: BA3 when BSEL is high, else A3
XMP_a3_mux1      a3_up              ba3              vdd                vdd  sg13_lv_pmos w=0.8u l=0.13u
XMP_a3_mux2      a3_up              bsel             vdd                vdd  sg13_lv_pmos w=0.8u l=0.13u
XMP_a3_mux3      a3_mux             a3               a3_up              vdd  sg13_lv_pmos w=0.8u l=0.13u
XMP_a3_mux4      a3_mux             bselb            a3_up              vdd  sg13_lv_pmos w=0.8u l=0.13u
XMN_a3_mux1      a3_mux             ba3              a3_dn1             vss  sg13_lv_nmos w=0.4u l=0.13u
XMN_a3_mux2      a3_dn1             bsel             vss                vss  sg13_lv_nmos w=0.4u l=0.13u
XMN_a3_mux3      a3_mux             a3               a3_dn2             vss  sg13_lv_nmos w=0.4u l=0.13u
XMN_a3_mux4      a3_dn2             bselb            vss                vss  sg13_lv_nmos w=0.4u l=0.13u
XFF_a3           a3_mux             ck               ckb                a3_q     a3_qb    vdd vss input_flop
XMP_a3_q         ra3                a3_q             vdd                vdd  sg13_lv_pmos w=2.0u l=0.13u
XMN_a3_q         ra3                a3_q             vss                vss  sg13_lv_nmos w=1.0u l=0.13u
XMP_a3_qb        rab3               a3_qb            vdd                vdd  sg13_lv_pmos w=1.6u l=0.13u
XMN_a3_qb        rab3               a3_qb            vss                vss  sg13_lv_nmos w=0.8u l=0.13u

* bit 2: BA2 when BSEL is high, else A2
XMP_a2_mux1      a2_up              ba2              vdd                vdd  sg13_lv_pmos w=0.8u l=0.13u
XMP_a2_mux2      a2_up              bsel             vdd                vdd  sg13_lv_pmos w=0.8u l=0.13u
XMP_a2_mux3      a2_mux             a2               a2_up              vdd  sg13_lv_pmos w=0.8u l=0.13u
XMP_a2_mux4      a2_mux             bselb            a2_up              vdd  sg13_lv_pmos w=0.8u l=0.13u
XMN_a2_mux1      a2_mux             ba2              a2_dn1             vss  sg13_lv_nmos w=0.4u l=0.13u
XMN_a2_mux2      a2_dn1             bsel             vss                vss  sg13_lv_nmos w=0.4u l=0.13u
XMN_a2_mux3      a2_mux             a2               a2_dn2             vss  sg13_lv_nmos w=0.4u l=0.13u
XMN_a2_mux4      a2_dn2             bselb            vss                vss  sg13_lv_nmos w=0.4u l=0.13u
XFF_a2           a2_mux             ck               ckb                a2_q     a2_qb    vdd vss input_flop
XMP_a2_q         ra2                a2_q             vdd                vdd  sg13_lv_pmos w=2.0u l=0.13u
XMN_a2_q         ra2                a2_q             vss                vss  sg13_lv_nmos w=1.0u l=0.13u
XMP_a2_qb        rab2               a2_qb            vdd                vdd  sg13_lv_pmos w=1.6u l=0.13u
XMN_a2_qb        rab2               a2_qb            vss                vss  sg13_lv_nmos w=0.8u l=0.13u

* bit 1: BA1 when BSEL is high, else A1
XMP_a1_mux1      a1_up              ba1              vdd                vdd  sg13_lv_pmos w=0.8u l=0.13u
XMP_a1_mux2      a1_up              bsel             vdd                vdd  sg13_lv_pmos w=0.8u l=0.13u
XMP_a1_mux3      a1_mux             a1               a1_up              vdd  sg13_lv_pmos w=0.8u l=0.13u
XMP_a1_mux4      a1_mux             bselb            a1_up              vdd  sg13_lv_pmos w=0.8u l=0.13u
XMN_a1_mux1      a1_mux             ba1              a1_dn1             vss  sg13_lv_nmos w=0.4u l=0.13u
XMN_a1_mux2      a1_dn1             bsel             vss                vss  sg13_lv_nmos w=0.4u l=0.13u
XMN_a1_mux3      a1_mux             a1               a1_dn2             vss  sg13_lv_nmos w=0.4u l=0.13u
XMN_a1_mux4      a1_dn2             bselb            vss                vss  sg13_lv_nmos w=0.4u l=0.13u
XFF_a1           a1_mux             ck               ckb                a1_q     a1_qb    vdd vss input_flop
XMP_a1_q         ra1                a1_q             vdd                vdd  sg13_lv_pmos w=2.0u l=0.13u
XMN_a1_q         ra1                a1_q             vss                vss  sg13_lv_nmos w=1.0u l=0.13u
XMP_a1_qb        rab1               a1_qb            vdd                vdd  sg13_lv_pmos w=1.6u l=0.13u
XMN_a1_qb        rab1               a1_qb            vss                vss  sg13_lv_nmos w=0.8u l=0.13u

* bit 0: BA0 when BSEL is high, else A0
XMP_a0_mux1      a0_up              ba0              vdd                vdd  sg13_lv_pmos w=0.8u l=0.13u
XMP_a0_mux2      a0_up              bsel             vdd                vdd  sg13_lv_pmos w=0.8u l=0.13u
XMP_a0_mux3      a0_mux             a0               a0_up              vdd  sg13_lv_pmos w=0.8u l=0.13u
XMP_a0_mux4      a0_mux             bselb            a0_up              vdd  sg13_lv_pmos w=0.8u l=0.13u
XMN_a0_mux1      a0_mux             ba0              a0_dn1             vss  sg13_lv_nmos w=0.4u l=0.13u
XMN_a0_mux2      a0_dn1             bsel             vss                vss  sg13_lv_nmos w=0.4u l=0.13u
XMN_a0_mux3      a0_mux             a0               a0_dn2             vss  sg13_lv_nmos w=0.4u l=0.13u
XMN_a0_mux4      a0_dn2             bselb            vss                vss  sg13_lv_nmos w=0.4u l=0.13u
XFF_a0           a0_mux             ck               ckb                a0_q     a0_qb    vdd vss input_flop
XMP_a0_q         ra0                a0_q             vdd                vdd  sg13_lv_pmos w=2.0u l=0.13u
XMN_a0_q         ra0                a0_q             vss                vss  sg13_lv_nmos w=1.0u l=0.13u
XMP_a0_qb        rab0               a0_qb            vdd                vdd  sg13_lv_pmos w=1.6u l=0.13u
XMN_a0_qb        rab0               a0_qb            vss                vss  sg13_lv_nmos w=0.8u l=0.13u

* CE or BSEL
XMP_ce_mux1      ce_up              ce               vdd                vdd  sg13_lv_pmos w=0.8u l=0.13u
XMP_ce_mux2      ce_mux             bsel             ce_up              vdd  sg13_lv_pmos w=0.8u l=0.13u
XMN_ce_mux1      ce_mux             ce               vss                vss  sg13_lv_nmos w=0.3u l=0.13u
XMN_ce_mux2      ce_mux             bsel             vss                vss  sg13_lv_nmos w=0.3u l=0.13u
XFF_ce           ce_mux             ck               ckb                ce_q     ce_qb    vdd vss input_flop
XMP_ce_q         ce_r               ce_q             vdd                vdd  sg13_lv_pmos w=2.0u l=0.13u
XMN_ce_q         ce_r               ce_q             vss                vss  sg13_lv_nmos w=1.0u l=0.13u

* TM or BSEL
XMP_tm_mux1      tm_up              tm               vdd                vdd  sg13_lv_pmos w=0.8u l=0.13u
XMP_tm_mux2      tm_mux             bsel             tm_up              vdd  sg13_lv_pmos w=0.8u l=0.13u
XMN_tm_mux1      tm_mux             tm               vss                vss  sg13_lv_nmos w=0.3u l=0.13u
XMN_tm_mux2      tm_mux             bsel             vss                vss  sg13_lv_nmos w=0.3u l=0.13u
XFF_tm           tm_mux             ck               ckb                tm_q     tm_qb    vdd vss input_flop
* taper about 4 into the tm_rb driver
XMP_tm_q         tm_r               tm_q             vdd                vdd  sg13_lv_pmos w=2.4u l=0.13u
XMN_tm_q         tm_r               tm_q             vss                vss  sg13_lv_nmos w=1.2u l=0.13u
* 16 NOR2 inputs (about 110 fF of gate) and 60 um of wire
XMP_tm_qb        tm_rb              tm_r             vdd                vdd  sg13_lv_pmos w=8.0u l=0.13u
XMN_tm_qb        tm_rb              tm_r             vss                vss  sg13_lv_nmos w=4.0u l=0.13u

* estimated wire load, 80 um of ckb along the eight flops
CW_ckb     ckb      vss  16f

* estimated wire load, 60 um of bselb along the six address muxes
CW_bselb   bselb    vss  12f

* estimated wire loads, 30 um from each output to the predecoder
CW_ra5     ra5      vss  6f
CW_ra4     ra4      vss  6f
CW_ra3     ra3      vss  6f
CW_ra2     ra2      vss  6f
CW_ra1     ra1      vss  6f
CW_ra0     ra0      vss  6f
CW_rab5    rab5     vss  6f
CW_rab4    rab4     vss  6f
CW_rab3    rab3     vss  6f
CW_rab2    rab2     vss  6f
CW_rab1    rab1     vss  6f
CW_rab0    rab0     vss  6f

* estimated wire load, 50 um of ce_r to the timing block
CW_ce_r    ce_r     vss  10f

* estimated wire load, 60 um of tm_rb to and along the driver column
CW_tm_rb   tm_rb    vss  12f
.ends input_register
