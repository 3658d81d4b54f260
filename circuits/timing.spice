* ============================================================================
* timing.spice  self-timed precharge, wordline and sense enables
* ============================================================================

* ----------------------------------------------------------------------------
* Delay stage, about 110 ps at tt
* ----------------------------------------------------------------------------
.subckt timing_delay a y vdd vss
XMP1 y a vdd vdd sg13_lv_pmos w=0.60u l=0.40u
XMN1 y a vss vss sg13_lv_nmos w=0.30u l=0.40u
.ends timing_delay

* ----------------------------------------------------------------------------
* Sequencer
* ----------------------------------------------------------------------------
.subckt timing ck ce_r pre eq eqb wlen sae vdd vss

* replica of the column-select path
* Two slow stages match the register clock-to-Q and the predecoder, so PRE
* and EQ fall only after CS has settled and after ce_r of a CE-low cycle has
* fallen. That keeps a deselected edge from starting a runt access.
XMP_r0     ckb     ck      vdd     vdd  sg13_lv_pmos w=0.60u l=0.13u
XMN_r0     ckb     ck      vss     vss  sg13_lv_nmos w=0.30u l=0.13u
XR1        ckb     ckr1    vdd vss timing_delay
XR2        ckr1    ckr2    vdd vss timing_delay
XMP_r3     ckd     ckr2    vdd     vdd  sg13_lv_pmos w=0.60u l=0.13u
XMN_r3     ckd     ckr2    vss     vss  sg13_lv_nmos w=0.30u l=0.13u

* access gate, G = ckd and ce_r
XMP_g1     gb      ckd     vdd     vdd  sg13_lv_pmos w=0.60u l=0.13u
XMP_g2     gb      ce_r    vdd     vdd  sg13_lv_pmos w=0.60u l=0.13u
XMN_g1     gb      ckd     g_n     vss  sg13_lv_nmos w=0.60u l=0.13u
XMN_g2     g_n     ce_r    vss     vss  sg13_lv_nmos w=0.60u l=0.13u
XMP_g      g       gb      vdd     vdd  sg13_lv_pmos w=1.20u l=0.13u
XMN_g      g       gb      vss     vss  sg13_lv_nmos w=0.60u l=0.13u

* delay line from G, even taps in phase with G
* t3 to t8 place SAE about 1.3 bitline time constants after the wordline
XMP_t1     t1      g       vdd     vdd  sg13_lv_pmos w=0.60u l=0.13u
XMN_t1     t1      g       vss     vss  sg13_lv_nmos w=0.30u l=0.13u
XMP_t2     t2      t1      vdd     vdd  sg13_lv_pmos w=0.60u l=0.13u
XMN_t2     t2      t1      vss     vss  sg13_lv_nmos w=0.30u l=0.13u
XMP_t3     t3      t2      vdd     vdd  sg13_lv_pmos w=0.60u l=0.13u
XMN_t3     t3      t2      vss     vss  sg13_lv_nmos w=0.30u l=0.13u
XMP_t4     t4      t3      vdd     vdd  sg13_lv_pmos w=0.60u l=0.13u
XMN_t4     t4      t3      vss     vss  sg13_lv_nmos w=0.30u l=0.13u
XT5        t4      t5      vdd vss timing_delay
XT6        t5      t6      vdd vss timing_delay
XT7        t6      t7      vdd vss timing_delay
XT8        t7      t8      vdd vss timing_delay
XT9        t8      t9      vdd vss timing_delay
XT10       t9      t10     vdd vss timing_delay
XMP_t11    t11     t10     vdd     vdd  sg13_lv_pmos w=0.60u l=0.13u
XMN_t11    t11     t10     vss     vss  sg13_lv_nmos w=0.30u l=0.13u
XMP_t12    t12     t11     vdd     vdd  sg13_lv_pmos w=0.60u l=0.13u
XMN_t12    t12     t11     vss     vss  sg13_lv_nmos w=0.30u l=0.13u
XT13       t12     t13     vdd vss timing_delay
XT14       t13     t14     vdd vss timing_delay
XT15       t14     t15     vdd vss timing_delay

* PRE and EQ low from G until t15
XMP_p1     preb_n  g       vdd     vdd  sg13_lv_pmos w=0.60u l=0.13u
XMP_p2     preb_n  t15     vdd     vdd  sg13_lv_pmos w=0.60u l=0.13u
XMN_p1     preb_n  g       p_n     vss  sg13_lv_nmos w=0.60u l=0.13u
XMN_p2     p_n     t15     vss     vss  sg13_lv_nmos w=0.60u l=0.13u
XMP_p3     preb    preb_n  vdd     vdd  sg13_lv_pmos w=1.00u l=0.13u
XMN_p3     preb    preb_n  vss     vss  sg13_lv_nmos w=0.50u l=0.13u
* 20 follower gates and 40 um of line
XMP_pre    pre     preb    vdd     vdd  sg13_lv_pmos w=3.00u l=0.13u
XMN_pre    pre     preb    vss     vss  sg13_lv_nmos w=1.50u l=0.13u
XMP_eq     eq      preb    vdd     vdd  sg13_lv_pmos w=1.20u l=0.13u
XMN_eq     eq      preb    vss     vss  sg13_lv_nmos w=0.60u l=0.13u
* twice the EQ driver, because EQB also gates the four latches' tail keepers,
* and its rise must not come later than the wordline's
XMP_eqb    eqb     eq      vdd     vdd  sg13_lv_pmos w=2.40u l=0.13u
XMN_eqb    eqb     eq      vss     vss  sg13_lv_nmos w=1.20u l=0.13u

* WLEN from t2 to t9
XMP_w1     wlen_b  t2      vdd     vdd  sg13_lv_pmos w=1.00u l=0.13u
XMP_w2     wlen_b  t9      vdd     vdd  sg13_lv_pmos w=1.00u l=0.13u
XMN_w1     wlen_b  t2      w_n     vss  sg13_lv_nmos w=1.00u l=0.13u
XMN_w2     w_n     t9      vss     vss  sg13_lv_nmos w=1.00u l=0.13u
* 16 NAND3 inputs, about 80 fF
XMP_wlen   wlen    wlen_b  vdd     vdd  sg13_lv_pmos w=8.00u l=0.13u
XMN_wlen   wlen    wlen_b  vss     vss  sg13_lv_nmos w=4.00u l=0.13u

* SAE from t8 to t15
XMP_s1     sae_b   t8      vdd     vdd  sg13_lv_pmos w=1.20u l=0.13u
XMP_s2     sae_b   t15     vdd     vdd  sg13_lv_pmos w=1.20u l=0.13u
XMN_s1     sae_b   t8      s_n     vss  sg13_lv_nmos w=1.20u l=0.13u
XMN_s2     s_n     t15     vss     vss  sg13_lv_nmos w=1.20u l=0.13u
* four latch enables, about 60 fF: a 190 ps edge at ss_cold against 400 ps
* from a 2 um driver, which the tail switch turns into a later decision
XMP_sae    sae     sae_b   vdd     vdd  sg13_lv_pmos w=6.00u l=0.13u
XMN_sae    sae     sae_b   vss     vss  sg13_lv_nmos w=3.00u l=0.13u

* estimated wire loads at 0.2 fF/um; SAE and EQB to the latches are in
* routing.spice
CW_pre     pre     vss  8f
CW_wlen    wlen    vss  6f
CW_eq      eq      vss  6f
.ends timing
