* ============================================================================
* input_register.spice  address, CE and TM flops with self-test mux
* ============================================================================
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
XMN_a5_in        a5_mux             ckb              a5_master          vss  sg13_lv_nmos w=0.4u l=0.13u
XMP_a5_in        a5_mux             ck               a5_master          vdd  sg13_lv_pmos w=0.4u l=0.13u
XMP_a5_m         a5_master_out      a5_master        vdd                vdd  sg13_lv_pmos w=1.2u l=0.13u
XMN_a5_m         a5_master_out      a5_master        vss                vss  sg13_lv_nmos w=0.6u l=0.13u
XMP_a5_mkeep1    a5_master_keep_p   a5_master_out    vdd                vdd  sg13_lv_pmos w=0.3u l=0.13u
XMP_a5_mkeep2    a5_master          ckb              a5_master_keep_p   vdd  sg13_lv_pmos w=0.3u l=0.13u
XMN_a5_mkeep2    a5_master          ck               a5_master_keep_n   vss  sg13_lv_nmos w=0.2u l=0.13u
XMN_a5_mkeep1    a5_master_keep_n   a5_master_out    vss                vss  sg13_lv_nmos w=0.2u l=0.13u
XMN_a5_pass      a5_master_out      ck               a5_slave           vss  sg13_lv_nmos w=0.8u l=0.13u
XMP_a5_pass      a5_master_out      ckb              a5_slave           vdd  sg13_lv_pmos w=0.8u l=0.13u
* NMOS-heavy slave_b so that ra rises one gate behind rab
XMP_a5_s         a5_slave_b         a5_slave         vdd                vdd  sg13_lv_pmos w=1.0u l=0.13u
XMN_a5_s         a5_slave_b         a5_slave         vss                vss  sg13_lv_nmos w=1.0u l=0.13u
XMP_a5_skeep1    a5_slave_keep_p    a5_slave_b       vdd                vdd  sg13_lv_pmos w=0.3u l=0.13u
XMP_a5_skeep2    a5_slave           ck               a5_slave_keep_p    vdd  sg13_lv_pmos w=0.3u l=0.13u
XMN_a5_skeep2    a5_slave           ckb              a5_slave_keep_n    vss  sg13_lv_nmos w=0.2u l=0.13u
XMN_a5_skeep1    a5_slave_keep_n    a5_slave_b       vss                vss  sg13_lv_nmos w=0.2u l=0.13u
* ra and rab each drive two NAND2 inputs and 30 um of wire
XMP_a5_q         ra5                a5_slave_b       vdd                vdd  sg13_lv_pmos w=2.0u l=0.13u
XMN_a5_q         ra5                a5_slave_b       vss                vss  sg13_lv_nmos w=1.0u l=0.13u
XMP_a5_qb        rab5               a5_slave         vdd                vdd  sg13_lv_pmos w=1.6u l=0.13u
XMN_a5_qb        rab5               a5_slave         vss                vss  sg13_lv_nmos w=0.8u l=0.13u

* bit 4: BA4 when BSEL is high, else A4
XMP_a4_mux1      a4_up              ba4              vdd                vdd  sg13_lv_pmos w=0.8u l=0.13u
XMP_a4_mux2      a4_up              bsel             vdd                vdd  sg13_lv_pmos w=0.8u l=0.13u
XMP_a4_mux3      a4_mux             a4               a4_up              vdd  sg13_lv_pmos w=0.8u l=0.13u
XMP_a4_mux4      a4_mux             bselb            a4_up              vdd  sg13_lv_pmos w=0.8u l=0.13u
XMN_a4_mux1      a4_mux             ba4              a4_dn1             vss  sg13_lv_nmos w=0.4u l=0.13u
XMN_a4_mux2      a4_dn1             bsel             vss                vss  sg13_lv_nmos w=0.4u l=0.13u
XMN_a4_mux3      a4_mux             a4               a4_dn2             vss  sg13_lv_nmos w=0.4u l=0.13u
XMN_a4_mux4      a4_dn2             bselb            vss                vss  sg13_lv_nmos w=0.4u l=0.13u
XMN_a4_in        a4_mux             ckb              a4_master          vss  sg13_lv_nmos w=0.4u l=0.13u
XMP_a4_in        a4_mux             ck               a4_master          vdd  sg13_lv_pmos w=0.4u l=0.13u
XMP_a4_m         a4_master_out      a4_master        vdd                vdd  sg13_lv_pmos w=1.2u l=0.13u
XMN_a4_m         a4_master_out      a4_master        vss                vss  sg13_lv_nmos w=0.6u l=0.13u
XMP_a4_mkeep1    a4_master_keep_p   a4_master_out    vdd                vdd  sg13_lv_pmos w=0.3u l=0.13u
XMP_a4_mkeep2    a4_master          ckb              a4_master_keep_p   vdd  sg13_lv_pmos w=0.3u l=0.13u
XMN_a4_mkeep2    a4_master          ck               a4_master_keep_n   vss  sg13_lv_nmos w=0.2u l=0.13u
XMN_a4_mkeep1    a4_master_keep_n   a4_master_out    vss                vss  sg13_lv_nmos w=0.2u l=0.13u
XMN_a4_pass      a4_master_out      ck               a4_slave           vss  sg13_lv_nmos w=0.8u l=0.13u
XMP_a4_pass      a4_master_out      ckb              a4_slave           vdd  sg13_lv_pmos w=0.8u l=0.13u
XMP_a4_s         a4_slave_b         a4_slave         vdd                vdd  sg13_lv_pmos w=1.0u l=0.13u
XMN_a4_s         a4_slave_b         a4_slave         vss                vss  sg13_lv_nmos w=1.0u l=0.13u
XMP_a4_skeep1    a4_slave_keep_p    a4_slave_b       vdd                vdd  sg13_lv_pmos w=0.3u l=0.13u
XMP_a4_skeep2    a4_slave           ck               a4_slave_keep_p    vdd  sg13_lv_pmos w=0.3u l=0.13u
XMN_a4_skeep2    a4_slave           ckb              a4_slave_keep_n    vss  sg13_lv_nmos w=0.2u l=0.13u
XMN_a4_skeep1    a4_slave_keep_n    a4_slave_b       vss                vss  sg13_lv_nmos w=0.2u l=0.13u
XMP_a4_q         ra4                a4_slave_b       vdd                vdd  sg13_lv_pmos w=2.0u l=0.13u
XMN_a4_q         ra4                a4_slave_b       vss                vss  sg13_lv_nmos w=1.0u l=0.13u
XMP_a4_qb        rab4               a4_slave         vdd                vdd  sg13_lv_pmos w=1.6u l=0.13u
XMN_a4_qb        rab4               a4_slave         vss                vss  sg13_lv_nmos w=0.8u l=0.13u

* bit 3: BA3 when BSEL is high, else A3
XMP_a3_mux1      a3_up              ba3              vdd                vdd  sg13_lv_pmos w=0.8u l=0.13u
XMP_a3_mux2      a3_up              bsel             vdd                vdd  sg13_lv_pmos w=0.8u l=0.13u
XMP_a3_mux3      a3_mux             a3               a3_up              vdd  sg13_lv_pmos w=0.8u l=0.13u
XMP_a3_mux4      a3_mux             bselb            a3_up              vdd  sg13_lv_pmos w=0.8u l=0.13u
XMN_a3_mux1      a3_mux             ba3              a3_dn1             vss  sg13_lv_nmos w=0.4u l=0.13u
XMN_a3_mux2      a3_dn1             bsel             vss                vss  sg13_lv_nmos w=0.4u l=0.13u
XMN_a3_mux3      a3_mux             a3               a3_dn2             vss  sg13_lv_nmos w=0.4u l=0.13u
XMN_a3_mux4      a3_dn2             bselb            vss                vss  sg13_lv_nmos w=0.4u l=0.13u
XMN_a3_in        a3_mux             ckb              a3_master          vss  sg13_lv_nmos w=0.4u l=0.13u
XMP_a3_in        a3_mux             ck               a3_master          vdd  sg13_lv_pmos w=0.4u l=0.13u
XMP_a3_m         a3_master_out      a3_master        vdd                vdd  sg13_lv_pmos w=1.2u l=0.13u
XMN_a3_m         a3_master_out      a3_master        vss                vss  sg13_lv_nmos w=0.6u l=0.13u
XMP_a3_mkeep1    a3_master_keep_p   a3_master_out    vdd                vdd  sg13_lv_pmos w=0.3u l=0.13u
XMP_a3_mkeep2    a3_master          ckb              a3_master_keep_p   vdd  sg13_lv_pmos w=0.3u l=0.13u
XMN_a3_mkeep2    a3_master          ck               a3_master_keep_n   vss  sg13_lv_nmos w=0.2u l=0.13u
XMN_a3_mkeep1    a3_master_keep_n   a3_master_out    vss                vss  sg13_lv_nmos w=0.2u l=0.13u
XMN_a3_pass      a3_master_out      ck               a3_slave           vss  sg13_lv_nmos w=0.8u l=0.13u
XMP_a3_pass      a3_master_out      ckb              a3_slave           vdd  sg13_lv_pmos w=0.8u l=0.13u
XMP_a3_s         a3_slave_b         a3_slave         vdd                vdd  sg13_lv_pmos w=1.0u l=0.13u
XMN_a3_s         a3_slave_b         a3_slave         vss                vss  sg13_lv_nmos w=1.0u l=0.13u
XMP_a3_skeep1    a3_slave_keep_p    a3_slave_b       vdd                vdd  sg13_lv_pmos w=0.3u l=0.13u
XMP_a3_skeep2    a3_slave           ck               a3_slave_keep_p    vdd  sg13_lv_pmos w=0.3u l=0.13u
XMN_a3_skeep2    a3_slave           ckb              a3_slave_keep_n    vss  sg13_lv_nmos w=0.2u l=0.13u
XMN_a3_skeep1    a3_slave_keep_n    a3_slave_b       vss                vss  sg13_lv_nmos w=0.2u l=0.13u
XMP_a3_q         ra3                a3_slave_b       vdd                vdd  sg13_lv_pmos w=2.0u l=0.13u
XMN_a3_q         ra3                a3_slave_b       vss                vss  sg13_lv_nmos w=1.0u l=0.13u
XMP_a3_qb        rab3               a3_slave         vdd                vdd  sg13_lv_pmos w=1.6u l=0.13u
XMN_a3_qb        rab3               a3_slave         vss                vss  sg13_lv_nmos w=0.8u l=0.13u

* bit 2: BA2 when BSEL is high, else A2
XMP_a2_mux1      a2_up              ba2              vdd                vdd  sg13_lv_pmos w=0.8u l=0.13u
XMP_a2_mux2      a2_up              bsel             vdd                vdd  sg13_lv_pmos w=0.8u l=0.13u
XMP_a2_mux3      a2_mux             a2               a2_up              vdd  sg13_lv_pmos w=0.8u l=0.13u
XMP_a2_mux4      a2_mux             bselb            a2_up              vdd  sg13_lv_pmos w=0.8u l=0.13u
XMN_a2_mux1      a2_mux             ba2              a2_dn1             vss  sg13_lv_nmos w=0.4u l=0.13u
XMN_a2_mux2      a2_dn1             bsel             vss                vss  sg13_lv_nmos w=0.4u l=0.13u
XMN_a2_mux3      a2_mux             a2               a2_dn2             vss  sg13_lv_nmos w=0.4u l=0.13u
XMN_a2_mux4      a2_dn2             bselb            vss                vss  sg13_lv_nmos w=0.4u l=0.13u
XMN_a2_in        a2_mux             ckb              a2_master          vss  sg13_lv_nmos w=0.4u l=0.13u
XMP_a2_in        a2_mux             ck               a2_master          vdd  sg13_lv_pmos w=0.4u l=0.13u
XMP_a2_m         a2_master_out      a2_master        vdd                vdd  sg13_lv_pmos w=1.2u l=0.13u
XMN_a2_m         a2_master_out      a2_master        vss                vss  sg13_lv_nmos w=0.6u l=0.13u
XMP_a2_mkeep1    a2_master_keep_p   a2_master_out    vdd                vdd  sg13_lv_pmos w=0.3u l=0.13u
XMP_a2_mkeep2    a2_master          ckb              a2_master_keep_p   vdd  sg13_lv_pmos w=0.3u l=0.13u
XMN_a2_mkeep2    a2_master          ck               a2_master_keep_n   vss  sg13_lv_nmos w=0.2u l=0.13u
XMN_a2_mkeep1    a2_master_keep_n   a2_master_out    vss                vss  sg13_lv_nmos w=0.2u l=0.13u
XMN_a2_pass      a2_master_out      ck               a2_slave           vss  sg13_lv_nmos w=0.8u l=0.13u
XMP_a2_pass      a2_master_out      ckb              a2_slave           vdd  sg13_lv_pmos w=0.8u l=0.13u
XMP_a2_s         a2_slave_b         a2_slave         vdd                vdd  sg13_lv_pmos w=1.0u l=0.13u
XMN_a2_s         a2_slave_b         a2_slave         vss                vss  sg13_lv_nmos w=1.0u l=0.13u
XMP_a2_skeep1    a2_slave_keep_p    a2_slave_b       vdd                vdd  sg13_lv_pmos w=0.3u l=0.13u
XMP_a2_skeep2    a2_slave           ck               a2_slave_keep_p    vdd  sg13_lv_pmos w=0.3u l=0.13u
XMN_a2_skeep2    a2_slave           ckb              a2_slave_keep_n    vss  sg13_lv_nmos w=0.2u l=0.13u
XMN_a2_skeep1    a2_slave_keep_n    a2_slave_b       vss                vss  sg13_lv_nmos w=0.2u l=0.13u
XMP_a2_q         ra2                a2_slave_b       vdd                vdd  sg13_lv_pmos w=2.0u l=0.13u
XMN_a2_q         ra2                a2_slave_b       vss                vss  sg13_lv_nmos w=1.0u l=0.13u
XMP_a2_qb        rab2               a2_slave         vdd                vdd  sg13_lv_pmos w=1.6u l=0.13u
XMN_a2_qb        rab2               a2_slave         vss                vss  sg13_lv_nmos w=0.8u l=0.13u

* bit 1: BA1 when BSEL is high, else A1
XMP_a1_mux1      a1_up              ba1              vdd                vdd  sg13_lv_pmos w=0.8u l=0.13u
XMP_a1_mux2      a1_up              bsel             vdd                vdd  sg13_lv_pmos w=0.8u l=0.13u
XMP_a1_mux3      a1_mux             a1               a1_up              vdd  sg13_lv_pmos w=0.8u l=0.13u
XMP_a1_mux4      a1_mux             bselb            a1_up              vdd  sg13_lv_pmos w=0.8u l=0.13u
XMN_a1_mux1      a1_mux             ba1              a1_dn1             vss  sg13_lv_nmos w=0.4u l=0.13u
XMN_a1_mux2      a1_dn1             bsel             vss                vss  sg13_lv_nmos w=0.4u l=0.13u
XMN_a1_mux3      a1_mux             a1               a1_dn2             vss  sg13_lv_nmos w=0.4u l=0.13u
XMN_a1_mux4      a1_dn2             bselb            vss                vss  sg13_lv_nmos w=0.4u l=0.13u
XMN_a1_in        a1_mux             ckb              a1_master          vss  sg13_lv_nmos w=0.4u l=0.13u
XMP_a1_in        a1_mux             ck               a1_master          vdd  sg13_lv_pmos w=0.4u l=0.13u
XMP_a1_m         a1_master_out      a1_master        vdd                vdd  sg13_lv_pmos w=1.2u l=0.13u
XMN_a1_m         a1_master_out      a1_master        vss                vss  sg13_lv_nmos w=0.6u l=0.13u
XMP_a1_mkeep1    a1_master_keep_p   a1_master_out    vdd                vdd  sg13_lv_pmos w=0.3u l=0.13u
XMP_a1_mkeep2    a1_master          ckb              a1_master_keep_p   vdd  sg13_lv_pmos w=0.3u l=0.13u
XMN_a1_mkeep2    a1_master          ck               a1_master_keep_n   vss  sg13_lv_nmos w=0.2u l=0.13u
XMN_a1_mkeep1    a1_master_keep_n   a1_master_out    vss                vss  sg13_lv_nmos w=0.2u l=0.13u
XMN_a1_pass      a1_master_out      ck               a1_slave           vss  sg13_lv_nmos w=0.8u l=0.13u
XMP_a1_pass      a1_master_out      ckb              a1_slave           vdd  sg13_lv_pmos w=0.8u l=0.13u
XMP_a1_s         a1_slave_b         a1_slave         vdd                vdd  sg13_lv_pmos w=1.0u l=0.13u
XMN_a1_s         a1_slave_b         a1_slave         vss                vss  sg13_lv_nmos w=1.0u l=0.13u
XMP_a1_skeep1    a1_slave_keep_p    a1_slave_b       vdd                vdd  sg13_lv_pmos w=0.3u l=0.13u
XMP_a1_skeep2    a1_slave           ck               a1_slave_keep_p    vdd  sg13_lv_pmos w=0.3u l=0.13u
XMN_a1_skeep2    a1_slave           ckb              a1_slave_keep_n    vss  sg13_lv_nmos w=0.2u l=0.13u
XMN_a1_skeep1    a1_slave_keep_n    a1_slave_b       vss                vss  sg13_lv_nmos w=0.2u l=0.13u
XMP_a1_q         ra1                a1_slave_b       vdd                vdd  sg13_lv_pmos w=2.0u l=0.13u
XMN_a1_q         ra1                a1_slave_b       vss                vss  sg13_lv_nmos w=1.0u l=0.13u
XMP_a1_qb        rab1               a1_slave         vdd                vdd  sg13_lv_pmos w=1.6u l=0.13u
XMN_a1_qb        rab1               a1_slave         vss                vss  sg13_lv_nmos w=0.8u l=0.13u

* bit 0: BA0 when BSEL is high, else A0
XMP_a0_mux1      a0_up              ba0              vdd                vdd  sg13_lv_pmos w=0.8u l=0.13u
XMP_a0_mux2      a0_up              bsel             vdd                vdd  sg13_lv_pmos w=0.8u l=0.13u
XMP_a0_mux3      a0_mux             a0               a0_up              vdd  sg13_lv_pmos w=0.8u l=0.13u
XMP_a0_mux4      a0_mux             bselb            a0_up              vdd  sg13_lv_pmos w=0.8u l=0.13u
XMN_a0_mux1      a0_mux             ba0              a0_dn1             vss  sg13_lv_nmos w=0.4u l=0.13u
XMN_a0_mux2      a0_dn1             bsel             vss                vss  sg13_lv_nmos w=0.4u l=0.13u
XMN_a0_mux3      a0_mux             a0               a0_dn2             vss  sg13_lv_nmos w=0.4u l=0.13u
XMN_a0_mux4      a0_dn2             bselb            vss                vss  sg13_lv_nmos w=0.4u l=0.13u
XMN_a0_in        a0_mux             ckb              a0_master          vss  sg13_lv_nmos w=0.4u l=0.13u
XMP_a0_in        a0_mux             ck               a0_master          vdd  sg13_lv_pmos w=0.4u l=0.13u
XMP_a0_m         a0_master_out      a0_master        vdd                vdd  sg13_lv_pmos w=1.2u l=0.13u
XMN_a0_m         a0_master_out      a0_master        vss                vss  sg13_lv_nmos w=0.6u l=0.13u
XMP_a0_mkeep1    a0_master_keep_p   a0_master_out    vdd                vdd  sg13_lv_pmos w=0.3u l=0.13u
XMP_a0_mkeep2    a0_master          ckb              a0_master_keep_p   vdd  sg13_lv_pmos w=0.3u l=0.13u
XMN_a0_mkeep2    a0_master          ck               a0_master_keep_n   vss  sg13_lv_nmos w=0.2u l=0.13u
XMN_a0_mkeep1    a0_master_keep_n   a0_master_out    vss                vss  sg13_lv_nmos w=0.2u l=0.13u
XMN_a0_pass      a0_master_out      ck               a0_slave           vss  sg13_lv_nmos w=0.8u l=0.13u
XMP_a0_pass      a0_master_out      ckb              a0_slave           vdd  sg13_lv_pmos w=0.8u l=0.13u
XMP_a0_s         a0_slave_b         a0_slave         vdd                vdd  sg13_lv_pmos w=1.0u l=0.13u
XMN_a0_s         a0_slave_b         a0_slave         vss                vss  sg13_lv_nmos w=1.0u l=0.13u
XMP_a0_skeep1    a0_slave_keep_p    a0_slave_b       vdd                vdd  sg13_lv_pmos w=0.3u l=0.13u
XMP_a0_skeep2    a0_slave           ck               a0_slave_keep_p    vdd  sg13_lv_pmos w=0.3u l=0.13u
XMN_a0_skeep2    a0_slave           ckb              a0_slave_keep_n    vss  sg13_lv_nmos w=0.2u l=0.13u
XMN_a0_skeep1    a0_slave_keep_n    a0_slave_b       vss                vss  sg13_lv_nmos w=0.2u l=0.13u
XMP_a0_q         ra0                a0_slave_b       vdd                vdd  sg13_lv_pmos w=2.0u l=0.13u
XMN_a0_q         ra0                a0_slave_b       vss                vss  sg13_lv_nmos w=1.0u l=0.13u
XMP_a0_qb        rab0               a0_slave         vdd                vdd  sg13_lv_pmos w=1.6u l=0.13u
XMN_a0_qb        rab0               a0_slave         vss                vss  sg13_lv_nmos w=0.8u l=0.13u

* CE or BSEL
XMP_ce_mux1      ce_up              ce               vdd                vdd  sg13_lv_pmos w=0.8u l=0.13u
XMP_ce_mux2      ce_mux             bsel             ce_up              vdd  sg13_lv_pmos w=0.8u l=0.13u
XMN_ce_mux1      ce_mux             ce               vss                vss  sg13_lv_nmos w=0.3u l=0.13u
XMN_ce_mux2      ce_mux             bsel             vss                vss  sg13_lv_nmos w=0.3u l=0.13u
XMN_ce_in        ce_mux             ckb              ce_master          vss  sg13_lv_nmos w=0.4u l=0.13u
XMP_ce_in        ce_mux             ck               ce_master          vdd  sg13_lv_pmos w=0.4u l=0.13u
XMP_ce_m         ce_master_out      ce_master        vdd                vdd  sg13_lv_pmos w=1.2u l=0.13u
XMN_ce_m         ce_master_out      ce_master        vss                vss  sg13_lv_nmos w=0.6u l=0.13u
XMP_ce_mkeep1    ce_master_keep_p   ce_master_out    vdd                vdd  sg13_lv_pmos w=0.3u l=0.13u
XMP_ce_mkeep2    ce_master          ckb              ce_master_keep_p   vdd  sg13_lv_pmos w=0.3u l=0.13u
XMN_ce_mkeep2    ce_master          ck               ce_master_keep_n   vss  sg13_lv_nmos w=0.2u l=0.13u
XMN_ce_mkeep1    ce_master_keep_n   ce_master_out    vss                vss  sg13_lv_nmos w=0.2u l=0.13u
XMN_ce_pass      ce_master_out      ck               ce_slave           vss  sg13_lv_nmos w=0.8u l=0.13u
XMP_ce_pass      ce_master_out      ckb              ce_slave           vdd  sg13_lv_pmos w=0.8u l=0.13u
XMP_ce_s         ce_slave_b         ce_slave         vdd                vdd  sg13_lv_pmos w=1.0u l=0.13u
XMN_ce_s         ce_slave_b         ce_slave         vss                vss  sg13_lv_nmos w=1.0u l=0.13u
XMP_ce_skeep1    ce_slave_keep_p    ce_slave_b       vdd                vdd  sg13_lv_pmos w=0.3u l=0.13u
XMP_ce_skeep2    ce_slave           ck               ce_slave_keep_p    vdd  sg13_lv_pmos w=0.3u l=0.13u
XMN_ce_skeep2    ce_slave           ckb              ce_slave_keep_n    vss  sg13_lv_nmos w=0.2u l=0.13u
XMN_ce_skeep1    ce_slave_keep_n    ce_slave_b       vss                vss  sg13_lv_nmos w=0.2u l=0.13u
XMP_ce_q         ce_r               ce_slave_b       vdd                vdd  sg13_lv_pmos w=2.0u l=0.13u
XMN_ce_q         ce_r               ce_slave_b       vss                vss  sg13_lv_nmos w=1.0u l=0.13u

* TM or BSEL
XMP_tm_mux1      tm_up              tm               vdd                vdd  sg13_lv_pmos w=0.8u l=0.13u
XMP_tm_mux2      tm_mux             bsel             tm_up              vdd  sg13_lv_pmos w=0.8u l=0.13u
XMN_tm_mux1      tm_mux             tm               vss                vss  sg13_lv_nmos w=0.3u l=0.13u
XMN_tm_mux2      tm_mux             bsel             vss                vss  sg13_lv_nmos w=0.3u l=0.13u
XMN_tm_in        tm_mux             ckb              tm_master          vss  sg13_lv_nmos w=0.4u l=0.13u
XMP_tm_in        tm_mux             ck               tm_master          vdd  sg13_lv_pmos w=0.4u l=0.13u
XMP_tm_m         tm_master_out      tm_master        vdd                vdd  sg13_lv_pmos w=1.2u l=0.13u
XMN_tm_m         tm_master_out      tm_master        vss                vss  sg13_lv_nmos w=0.6u l=0.13u
XMP_tm_mkeep1    tm_master_keep_p   tm_master_out    vdd                vdd  sg13_lv_pmos w=0.3u l=0.13u
XMP_tm_mkeep2    tm_master          ckb              tm_master_keep_p   vdd  sg13_lv_pmos w=0.3u l=0.13u
XMN_tm_mkeep2    tm_master          ck               tm_master_keep_n   vss  sg13_lv_nmos w=0.2u l=0.13u
XMN_tm_mkeep1    tm_master_keep_n   tm_master_out    vss                vss  sg13_lv_nmos w=0.2u l=0.13u
XMN_tm_pass      tm_master_out      ck               tm_slave           vss  sg13_lv_nmos w=0.8u l=0.13u
XMP_tm_pass      tm_master_out      ckb              tm_slave           vdd  sg13_lv_pmos w=0.8u l=0.13u
XMP_tm_s         tm_slave_b         tm_slave         vdd                vdd  sg13_lv_pmos w=1.0u l=0.13u
XMN_tm_s         tm_slave_b         tm_slave         vss                vss  sg13_lv_nmos w=1.0u l=0.13u
XMP_tm_skeep1    tm_slave_keep_p    tm_slave_b       vdd                vdd  sg13_lv_pmos w=0.3u l=0.13u
XMP_tm_skeep2    tm_slave           ck               tm_slave_keep_p    vdd  sg13_lv_pmos w=0.3u l=0.13u
XMN_tm_skeep2    tm_slave           ckb              tm_slave_keep_n    vss  sg13_lv_nmos w=0.2u l=0.13u
XMN_tm_skeep1    tm_slave_keep_n    tm_slave_b       vss                vss  sg13_lv_nmos w=0.2u l=0.13u
* taper about 4 into the tm_rb driver
XMP_tm_q         tm_r               tm_slave_b       vdd                vdd  sg13_lv_pmos w=2.4u l=0.13u
XMN_tm_q         tm_r               tm_slave_b       vss                vss  sg13_lv_nmos w=1.2u l=0.13u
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
