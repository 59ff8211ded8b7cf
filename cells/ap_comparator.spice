* ------------------------------------------------------------------
* ap_comparator.spice  self-timed StrongARM comparator with SR latch
* ------------------------------------------------------------------
.subckt ap_comparator outp outn vcmo strobe cmp vdda vddd vssa

* ------------------------------------------------------------------
* strobe timing (vddd)
* ------------------------------------------------------------------
* Every timing edge is one sharp gate edge, and the sample length comes from
* one ramp. The slow stages of the first cut cost hundreds of timepoints per
* decision in the channel runs.
xstb     strobe_b strobe vddd vssa sg13g2_inv_1

* sample length, about 2.5 us at tt
* The ramp charges from a long PMOS, so it slows at ss_cold with the switches.
* Once armed rises, ramp is pulled to vddd so the edge is not crossed twice.
* The pull-up is not driven from conn: that loop snapped conn within one
* long solver step of the linear ramp, where the channel transient stopped.
xrmp_p   ramp strobe_b vddd vddd sg13_lv_pmos w=0.15u l=60u      $ about 60 nA into 390 fF
xrmp_n   ramp strobe_b vssa vssa sg13_lv_nmos w=0.3u l=0.13u     $ clears the ramp within the strobe's fall
xrmp_f1  ramp armed_b ramp_x vddd sg13_lv_pmos w=0.15u l=0.13u   $ snap to vddd once armed
xrmp_f2  ramp_x strobe_b vddd vddd sg13_lv_pmos w=0.15u l=0.13u
xc_rmp   ramp vssa cap_cmim w=16u l=16u                          $ 390 fF

* sample drive: strobe and not ramp
* The ramp input sits on the supply side of the series PMOS, so the inner node
* is held at vddd between decisions.
xcn      conn ramp strobe_b vddd vssa sg13g2_nor2_1
xcn_b    conn_b conn vddd vssa sg13g2_inv_1

* latch arming, about 0.1 us after the sample opens
* The latch must not fire until the sample switches are fully off. Fired on
* conn_b itself, the gates bootstrapped while the slower switch of the two
* still conducted, and the sample's end, the level shift and the latch fell
* into one solver step.
xarm_p   armed conn vddd vddd sg13_lv_pmos w=0.15u l=20u         $ slow rise into 37.5 fF
xarm_n   armed conn vssa vssa sg13_lv_nmos w=0.3u l=0.13u        $ disarms as the sample starts
xc_arm   armed vssa cap_cmim w=5u l=5u                           $ 37.5 fF
xarm_b   armed_b armed vddd vssa sg13g2_inv_1

* ------------------------------------------------------------------
* sample T-switches
* ------------------------------------------------------------------
* Open, the middle node is held at vcmo and every output-side terminal stays
* within 0.25..0.83 V, so the output-side NMOS (gate 0) and PMOS (gate vddd)
* are reverse biased by 0.25 V or more. Short devices leak least on this kit.
xsp_n    outp conn midp vssa sg13_lv_nmos w=0.15u l=0.13u        $ output side, minimum width for leakage
xsp_p    outp conn_b midp vdda sg13_lv_pmos w=0.15u l=0.13u      $ output side, passes the top of range
xsn_n    outn conn midn vssa sg13_lv_nmos w=0.15u l=0.13u        $ twin of xsp_n
xsn_p    outn conn_b midn vdda sg13_lv_pmos w=0.15u l=0.13u      $ twin of xsp_p
xtp_n    midp conn gp vssa sg13_lv_nmos w=0.3u l=0.13u           $ gate side, isolates the floating gate
xtp_p    midp conn_b gp vdda sg13_lv_pmos w=0.3u l=0.13u
xtn_n    midn conn gn vssa sg13_lv_nmos w=0.3u l=0.13u           $ twin of xtp_n
xtn_p    midn conn_b gn vdda sg13_lv_pmos w=0.3u l=0.13u         $ twin of xtp_p
* The guard closes one gate delay after conn rises. Both sides are at vcmo
* then, so the overlap moves an output by nanovolts.
xmp      vcmo conn_b midp vssa sg13_lv_nmos w=0.15u l=0.13u     $ middle-node guard, 0.65 V drive at vcmo
xmn      vcmo conn_b midn vssa sg13_lv_nmos w=0.15u l=0.13u     $ twin of xmp

* gate reset to vcmo
* The reset waits until strobe is low and the tail has discharged. The gates
* follow the pair's sources while it conducts, and reset any earlier they
* would dump that bootstrapped charge into vcmo. Released this late, their
* charges leave with opposite signs at full scale.
xgr      gate_rst strobe tail vddd vssa sg13g2_nor2_1
xgr_b    gate_rst_b gate_rst vddd vssa sg13g2_inv_1
xrp_n    vcmo gate_rst gp vssa sg13_lv_nmos w=0.15u l=0.5u       $ gate reset, minimum size
xrp_p    vcmo gate_rst_b gp vdda sg13_lv_pmos w=0.15u l=0.5u
xrn_n    vcmo gate_rst gn vssa sg13_lv_nmos w=0.15u l=0.5u       $ twin of xrp_n
xrn_p    vcmo gate_rst_b gn vdda sg13_lv_pmos w=0.15u l=0.5u     $ twin of xrp_p

* ------------------------------------------------------------------
* latch clock and level shifter (vddd to vdda)
* ------------------------------------------------------------------
* The latch fires once armed has risen with the ramp high, and it stays on
* until strobe falls. A decided StrongARM draws no static current, so no
* evaluate window is timed. The NMOS inputs are the clock gate itself, so no
* vddd level reaches a vdda PMOS gate and no current flows when idle.
xls_n1   tail_gate ramp ls_x vssa sg13_lv_nmos w=1u l=0.13u      $ fire: ramp and armed
xls_n2   ls_x armed vssa vssa sg13_lv_nmos w=1u l=0.13u
xls_n3   tail_gate_b conn vssa vssa sg13_lv_nmos w=1u l=0.13u    $ hold off: conn or strobe_b
xls_n4   tail_gate_b strobe_b vssa vssa sg13_lv_nmos w=1u l=0.13u
xls_p1   tail_gate tail_gate_b vdda vdda sg13_lv_pmos w=0.3u l=0.5u $ overpowered by the 1u inputs
xls_p2   tail_gate_b tail_gate vdda vdda sg13_lv_pmos w=0.3u l=0.5u

* ------------------------------------------------------------------
* StrongARM latch (vdda)
* ------------------------------------------------------------------
* The gates float on their sampled charge while the latch fires. The
* charge difference sets the channel difference, so the sign is kept.
xtail    tail tail_gate vdda vdda sg13_lv_pmos w=1u l=0.5u       $ a quarter of the first cut, for more pair gain ahead of the latch
xinp     xp gp tail vdda sg13_lv_pmos w=48u l=3u ng=8            $ input, 144 um2 for 0.26 mV pair sigma (Avt 2.2 mV um)
xinn     xn gn tail vdda sg13_lv_pmos w=48u l=3u ng=8            $ twin of xinp
xlatp_p  lp ln xp vdda sg13_lv_pmos w=8u l=4u ng=2               $ latch PMOS, 32 um2
xlatn_p  ln lp xn vdda sg13_lv_pmos w=8u l=4u ng=2               $ twin of xlatp_p
xlatp_n  lp ln vssa vssa sg13_lv_nmos w=12u l=12u                $ latch NMOS, 144 um2, the largest share of the offset at 16 um2
xlatn_n  ln lp vssa vssa sg13_lv_nmos w=12u l=12u                $ twin of xlatp_n

* reset to vssa, so the pair is in depletion between decisions
* Minimum devices couple little of the tail_gate edge into xp and xn.
xrst_t   tail tail_gate vssa vssa sg13_lv_nmos w=0.15u l=0.13u
xrst_xp  xp tail_gate vssa vssa sg13_lv_nmos w=0.15u l=0.13u
xrst_xn  xn tail_gate vssa vssa sg13_lv_nmos w=0.15u l=0.13u
xrst_lp  lp tail_gate vssa vssa sg13_lv_nmos w=0.15u l=0.13u
xrst_ln  ln tail_gate vssa vssa sg13_lv_nmos w=0.15u l=0.13u

* ------------------------------------------------------------------
* output latch (vddd)
* ------------------------------------------------------------------
* lp and ln are vdda lines. One of them is high from the decision until
* strobe falls, and it only drives NMOS gates and a series PMOS here, so a
* supply difference costs no static current.
xq_p1    q_x1 lp vddd vddd sg13_lv_pmos w=0.6u l=0.3u            $ q = nor(lp, q_b)
xq_p2    q q_b q_x1 vddd sg13_lv_pmos w=0.6u l=0.3u
xq_n1    q lp vssa vssa sg13_lv_nmos w=0.3u l=0.3u
xq_n2    q q_b vssa vssa sg13_lv_nmos w=0.3u l=0.3u
xqb_p1   q_x2 ln vddd vddd sg13_lv_pmos w=0.6u l=0.3u            $ q_b = nor(ln, q)
xqb_p2   q_b q q_x2 vddd sg13_lv_pmos w=0.6u l=0.3u
xqb_n1   q_b ln vssa vssa sg13_lv_nmos w=0.3u l=0.3u
xqb_n2   q_b q vssa vssa sg13_lv_nmos w=0.3u l=0.3u
* Between strobes the latch rests at q low, so it has a defined state from
* power-up and never waits at its metastable point (design failures, note 17).
* The decision is read before strobe falls. With lp low, q's pull-up is off
* while this device holds it, so it draws nothing.
xq_rst   q strobe_b vssa vssa sg13_lv_nmos w=0.6u l=0.13u        $ holds q low while strobe is low
xob_p    cmp q_b vddd vddd sg13_lv_pmos w=1.2u l=0.13u           $ output driver
xob_n    cmp q_b vssa vssa sg13_lv_nmos w=0.6u l=0.13u
xoq_p    q_dummy q vddd vddd sg13_lv_pmos w=1.2u l=0.13u         $ balances the load on q
xoq_n    q_dummy q vssa vssa sg13_lv_nmos w=0.6u l=0.13u

* ------------------------------------------------------------------
* estimated wire loads
* ------------------------------------------------------------------
cw_gp    gp vssa 10f                                             $ 100 um across the pair
cw_gn    gn vssa 10f                                             $ 100 um across the pair
cw_midp  midp vssa 5f
cw_midn  midn vssa 5f
cw_xp    xp vssa 5f
cw_xn    xn vssa 5f
cw_lp    lp vssa 5f
cw_ln    ln vssa 5f
cw_tail  tail vssa 5f
cw_conn  conn vssa 5f
cw_connb conn_b vssa 5f
cw_tg    tail_gate vssa 5f
cw_ramp  ramp vssa 5f
cw_armed armed vssa 5f
cw_armb  armed_b vssa 5f
cw_grst  gate_rst vssa 5f
cw_grstb gate_rst_b vssa 5f
.ends ap_comparator
