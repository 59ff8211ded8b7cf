* ------------------------------------------------------------------
* ap_comparator.spice  self-timed StrongARM comparator with SR latch
* ------------------------------------------------------------------
.subckt ap_comparator outp outn vcmo strobe cmp vdda vddd vssa

* ------------------------------------------------------------------
* strobe timing (vddd)
* ------------------------------------------------------------------
* The input gates see outp/outn only during the sample. The T-switches open
* before the latch is clocked, so the outputs never carry the gate current of
* a conducting pair and lose only the charge shared with the input gates.

* strobe complement
xstb_p   strobe_b strobe vddd vddd sg13_lv_pmos w=0.6u l=0.3u    $ logic inverter, l=0.3u for low off-current
xstb_n   strobe_b strobe vssa vssa sg13_lv_nmos w=0.3u l=0.3u

* connect delay, about 20 ns
xd0a_p   d0a strobe vddd vddd sg13_lv_pmos w=0.15u l=4u          $ slow stage, charges 37 fF
xd0a_n   d0a strobe vssa vssa sg13_lv_nmos w=0.15u l=4u
xd0b_p   strobe_conn d0a vddd vddd sg13_lv_pmos w=0.6u l=0.3u
xd0b_n   strobe_conn d0a vssa vssa sg13_lv_nmos w=0.3u l=0.3u

* sample length, about 3 us at tt
* Both stages slow down at ss_cold, where the switches are weakest, so the
* sample stays long enough to settle there.
xd1a_p   d1a strobe_conn vddd vddd sg13_lv_pmos w=0.15u l=40u    $ slow stage, charges 300 fF
xd1a_n   d1a strobe_conn vssa vssa sg13_lv_nmos w=0.15u l=40u
xd1b_p   d1b d1a vddd vddd sg13_lv_pmos w=0.15u l=40u            $ slow stage, charges 300 fF
xd1b_n   d1b d1a vssa vssa sg13_lv_nmos w=0.15u l=40u
xd1c_p   sample_end_b d1b vddd vddd sg13_lv_pmos w=0.6u l=0.3u
xd1c_n   sample_end_b d1b vssa vssa sg13_lv_nmos w=0.3u l=0.3u
xd1d_p   sample_end sample_end_b vddd vddd sg13_lv_pmos w=0.6u l=0.3u
xd1d_n   sample_end sample_end_b vssa vssa sg13_lv_nmos w=0.3u l=0.3u

* connect: strobe_conn and not sample_end
xcn_p1   conn_b strobe_conn vddd vddd sg13_lv_pmos w=0.6u l=0.3u
xcn_p2   conn_b sample_end_b vddd vddd sg13_lv_pmos w=0.6u l=0.3u
xcn_n1   conn_b strobe_conn conn_x vssa sg13_lv_nmos w=0.6u l=0.3u
xcn_n2   conn_x sample_end_b vssa vssa sg13_lv_nmos w=0.6u l=0.3u
xcni_p   conn conn_b vddd vddd sg13_lv_pmos w=0.6u l=0.3u
xcni_n   conn conn_b vssa vssa sg13_lv_nmos w=0.3u l=0.3u
xcl_p    conn_late_b conn vddd vddd sg13_lv_pmos w=0.6u l=0.3u
xcl_n    conn_late_b conn vssa vssa sg13_lv_nmos w=0.3u l=0.3u

* middle-node guard: on unless strobe is high before the sample ends
* It waits for conn to have fallen through one more stage, so the guard and
* the output-side switches never conduct together.
xar_p1   arm_b strobe vddd vddd sg13_lv_pmos w=0.6u l=0.3u         $ arm_b = nand(strobe, sample_end_b)
xar_p2   arm_b sample_end_b vddd vddd sg13_lv_pmos w=0.6u l=0.3u
xar_n1   arm_b strobe arm_x vssa sg13_lv_nmos w=0.6u l=0.3u
xar_n2   arm_x sample_end_b vssa vssa sg13_lv_nmos w=0.6u l=0.3u
xgdb_p1  guard_b conn_late_b vddd vddd sg13_lv_pmos w=0.6u l=0.3u  $ guard_b = nand(conn_late_b, arm_b)
xgdb_p2  guard_b arm_b vddd vddd sg13_lv_pmos w=0.6u l=0.3u
xgdb_n1  guard_b conn_late_b guard_x vssa sg13_lv_nmos w=0.6u l=0.3u
xgdb_n2  guard_x arm_b vssa vssa sg13_lv_nmos w=0.6u l=0.3u
xgdi_p   guard guard_b vddd vddd sg13_lv_pmos w=0.6u l=0.3u
xgdi_n   guard guard_b vssa vssa sg13_lv_nmos w=0.3u l=0.3u

* evaluate: sample over and conn fallen
xev_p1   eval_b sample_end vddd vddd sg13_lv_pmos w=0.6u l=0.3u
xev_p2   eval_b conn_late_b vddd vddd sg13_lv_pmos w=0.6u l=0.3u
xev_n1   eval_b sample_end eval_x vssa sg13_lv_nmos w=0.6u l=0.3u
xev_n2   eval_x conn_late_b vssa vssa sg13_lv_nmos w=0.6u l=0.3u
xevi_p   eval eval_b vddd vddd sg13_lv_pmos w=0.6u l=0.3u
xevi_n   eval eval_b vssa vssa sg13_lv_nmos w=0.3u l=0.3u

* evaluate window, about 0.6 us at ss_cold
* The clock runs for a fixed time rather than stopping on the first rise of
* lp or ln. At ss_cold both rise together past a gate threshold before the
* latch has separated them, and stopping there left cmp undecided.
xd2a_p   d2a eval vddd vddd sg13_lv_pmos w=0.15u l=40u           $ slow stage, charges 294 fF
xd2a_n   d2a eval vssa vssa sg13_lv_nmos w=0.15u l=40u
xd2b_p   eval_late d2a vddd vddd sg13_lv_pmos w=0.6u l=0.3u
xd2b_n   eval_late d2a vssa vssa sg13_lv_nmos w=0.3u l=0.3u
xd2c_p   eval_late_b eval_late vddd vddd sg13_lv_pmos w=0.6u l=0.3u
xd2c_n   eval_late_b eval_late vssa vssa sg13_lv_nmos w=0.3u l=0.3u

* latch clock: strobe, eval and not eval_late
* strobe itself gates the clock because sample_end falls microseconds late.
xck_p0   clk_b strobe vddd vddd sg13_lv_pmos w=0.6u l=0.3u
xck_p1   clk_b eval vddd vddd sg13_lv_pmos w=0.6u l=0.3u
xck_p2   clk_b eval_late_b vddd vddd sg13_lv_pmos w=0.6u l=0.3u
xck_n0   clk_b strobe clk_y vssa sg13_lv_nmos w=0.9u l=0.3u
xck_n1   clk_y eval clk_x vssa sg13_lv_nmos w=0.9u l=0.3u
xck_n2   clk_x eval_late_b vssa vssa sg13_lv_nmos w=0.9u l=0.3u
xcki_p   clk clk_b vddd vddd sg13_lv_pmos w=0.6u l=0.3u
xcki_n   clk clk_b vssa vssa sg13_lv_nmos w=0.3u l=0.3u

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
xmp      vcmo guard midp vssa sg13_lv_nmos w=0.15u l=0.13u       $ middle-node guard, 0.65 V drive at vcmo
xmn      vcmo guard midn vssa sg13_lv_nmos w=0.15u l=0.13u       $ twin of xmp

* gate reset to vcmo
* The gates are reset while strobe is low, with the pair back in depletion.
* Their charges then leave into vcmo with opposite signs at full scale, where
* a reset just after the decision would dump both bootstrapped gates into it.
xrp_n    vcmo strobe_b gp vssa sg13_lv_nmos w=0.15u l=0.5u       $ gate reset, minimum size
xrp_p    vcmo strobe gp vdda sg13_lv_pmos w=0.15u l=0.5u
xrn_n    vcmo strobe_b gn vssa sg13_lv_nmos w=0.15u l=0.5u       $ twin of xrp_n
xrn_p    vcmo strobe gn vdda sg13_lv_pmos w=0.15u l=0.5u         $ twin of xrp_p

* ------------------------------------------------------------------
* clock level shifter (vddd to vdda)
* ------------------------------------------------------------------
* Cross-coupled loads take the clock to vdda with NMOS inputs only, so no
* vddd level reaches a vdda PMOS gate and no current flows when idle.
xls_n1   tail_gate clk vssa vssa sg13_lv_nmos w=1u l=0.13u       $ overpowers the 0.5u-long load
xls_n2   tail_gate_b clk_b vssa vssa sg13_lv_nmos w=1u l=0.13u
xls_p1   tail_gate tail_gate_b vdda vdda sg13_lv_pmos w=0.3u l=0.5u
xls_p2   tail_gate_b tail_gate vdda vdda sg13_lv_pmos w=0.3u l=0.5u

* ------------------------------------------------------------------
* StrongARM latch (vdda)
* ------------------------------------------------------------------
* The gates float on their sampled charge while the latch fires. The
* charge difference sets the channel difference, so the sign is kept.
xtail    tail tail_gate vdda vdda sg13_lv_pmos w=4u l=0.5u       $ about 40 uA for under a microsecond per strobe
xinp     xp gp tail vdda sg13_lv_pmos w=48u l=3u ng=8            $ input, 144 um2 for 0.26 mV pair sigma (Avt 2.2 mV um)
xinn     xn gn tail vdda sg13_lv_pmos w=48u l=3u ng=8            $ twin of xinp
xlatp_p  lp ln xp vdda sg13_lv_pmos w=8u l=2u ng=2               $ latch PMOS, 16 um2, reaches the input at about an eighth
xlatn_p  ln lp xn vdda sg13_lv_pmos w=8u l=2u ng=2               $ twin of xlatp_p
xlatp_n  lp ln vssa vssa sg13_lv_nmos w=4u l=4u                  $ latch NMOS, 16 um2, reaches the input at about a quarter
xlatn_n  ln lp vssa vssa sg13_lv_nmos w=4u l=4u                  $ twin of xlatp_n

* reset to vssa, so the pair is in depletion between decisions
xrst_t   tail clk_b vssa vssa sg13_lv_nmos w=1u l=0.13u
xrst_xp  xp clk_b vssa vssa sg13_lv_nmos w=1u l=0.13u
xrst_xn  xn clk_b vssa vssa sg13_lv_nmos w=1u l=0.13u
xrst_lp  lp clk_b vssa vssa sg13_lv_nmos w=1u l=0.13u
xrst_ln  ln clk_b vssa vssa sg13_lv_nmos w=1u l=0.13u

* ------------------------------------------------------------------
* output latch (vddd)
* ------------------------------------------------------------------
* lp and ln are vdda lines. They are high only during the evaluate window,
* so a supply difference costs no static current.
xq_p1    q_x1 lp vddd vddd sg13_lv_pmos w=0.6u l=0.3u            $ q = nor(lp, q_b)
xq_p2    q q_b q_x1 vddd sg13_lv_pmos w=0.6u l=0.3u
xq_n1    q lp vssa vssa sg13_lv_nmos w=0.3u l=0.3u
xq_n2    q q_b vssa vssa sg13_lv_nmos w=0.3u l=0.3u
xqb_p1   q_x2 ln vddd vddd sg13_lv_pmos w=0.6u l=0.3u            $ q_b = nor(ln, q)
xqb_p2   q_b q q_x2 vddd sg13_lv_pmos w=0.6u l=0.3u
xqb_n1   q_b ln vssa vssa sg13_lv_nmos w=0.3u l=0.3u
xqb_n2   q_b q vssa vssa sg13_lv_nmos w=0.3u l=0.3u
xob_p    cmp q_b vddd vddd sg13_lv_pmos w=1.2u l=0.13u           $ output driver
xob_n    cmp q_b vssa vssa sg13_lv_nmos w=0.6u l=0.13u
xoq_p    q_dummy q vddd vddd sg13_lv_pmos w=1.2u l=0.13u         $ balances the load on q
xoq_n    q_dummy q vssa vssa sg13_lv_nmos w=0.6u l=0.13u

* ------------------------------------------------------------------
* delay capacitors
* ------------------------------------------------------------------
xc_d0    d0a vssa cap_cmim w=5u l=5u                             $ 37 fF
xc_d1a   d1a vssa cap_cmim w=14u l=14u                           $ 294 fF
xc_d1b   d1b vssa cap_cmim w=14u l=14u                           $ 294 fF
xc_d2a   d2a vssa cap_cmim w=14u l=14u                           $ 294 fF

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
.ends ap_comparator
