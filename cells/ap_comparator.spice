* ------------------------------------------------------------------
* ap_comparator.spice  self-timed StrongARM comparator with SR latch
* ------------------------------------------------------------------
.subckt ap_comparator outp outn vcmo strobe cmp vdda vddd vssa

* ------------------------------------------------------------------
* strobe timing (vddd)
* ------------------------------------------------------------------
* The input gates reach outp/outn only from the strobe's rising edge until
* the latch has decided and reset. Between strobes they sit at vcmo with the
* pair's sources and drains at vssa, where the gates draw only a few pA from vcmo.

* strobe complement
xstb_p  strobe_b strobe vddd vddd sg13_lv_pmos w=0.6u l=0.3u   $ logic inverter, l=0.3u for low off-current
xstb_n  strobe_b strobe vssa vssa sg13_lv_nmos w=0.3u l=0.3u

* connect delay, about 20 ns
xd0a_p  d0a strobe vddd vddd sg13_lv_pmos w=0.15u l=4u      $ slow stage, charges 37 fF
xd0a_n  d0a strobe vssa vssa sg13_lv_nmos w=0.15u l=4u
xd0b_p  strobe_conn d0a vddd vddd sg13_lv_pmos w=0.6u l=0.3u
xd0b_n  strobe_conn d0a vssa vssa sg13_lv_nmos w=0.3u l=0.3u

* evaluate delay, about 200 ns after connect, so the gates settle on outp/outn
xd1a_p  d1a strobe_conn vddd vddd sg13_lv_pmos w=0.15u l=30u  $ slow stage, charges 150 fF
xd1a_n  d1a strobe_conn vssa vssa sg13_lv_nmos w=0.15u l=30u
xd1b_p  strobe_eval d1a vddd vddd sg13_lv_pmos w=0.6u l=0.3u
xd1b_n  strobe_eval d1a vssa vssa sg13_lv_nmos w=0.3u l=0.3u

* decision detect, symmetric load on lp and ln
xlpi_p  lp_b lp vddd vddd sg13_lv_pmos w=0.6u l=0.3u          $ twin of xlni
xlpi_n  lp_b lp vssa vssa sg13_lv_nmos w=0.3u l=0.3u
xlni_p  ln_b ln vddd vddd sg13_lv_pmos w=0.6u l=0.3u          $ twin of xlpi
xlni_n  ln_b ln vssa vssa sg13_lv_nmos w=0.3u l=0.3u
xdone_p1 done lp_b vddd vddd sg13_lv_pmos w=0.6u l=0.3u       $ NAND: done = lp or ln
xdone_p2 done ln_b vddd vddd sg13_lv_pmos w=0.6u l=0.3u
xdone_n1 done lp_b done_x vssa sg13_lv_nmos w=0.6u l=0.3u
xdone_n2 done_x ln_b vssa vssa sg13_lv_nmos w=0.6u l=0.3u

* fired latch, set by done, cleared while strobe is low
xfq_p1  fired_x1 strobe_b vddd vddd sg13_lv_pmos w=0.6u l=0.3u  $ fired = nor(strobe_b, fired_b)
xfq_p2  fired fired_b fired_x1 vddd sg13_lv_pmos w=0.6u l=0.3u
xfq_n1  fired strobe_b vssa vssa sg13_lv_nmos w=0.3u l=0.3u
xfq_n2  fired fired_b vssa vssa sg13_lv_nmos w=0.3u l=0.3u
xfb_p1  fired_x2 done vddd vddd sg13_lv_pmos w=0.6u l=0.3u      $ fired_b = nor(done, fired)
xfb_p2  fired_b fired fired_x2 vddd sg13_lv_pmos w=0.6u l=0.3u
xfb_n1  fired_b done vssa vssa sg13_lv_nmos w=0.3u l=0.3u
xfb_n2  fired_b fired vssa vssa sg13_lv_nmos w=0.3u l=0.3u

* release delay, about 1.5 us, lets the pair's inversion charge flow back into outp/outn
xd2a_p  d2a fired vddd vddd sg13_lv_pmos w=0.15u l=40u        $ slow stage, charges 150 fF
xd2a_n  d2a fired vssa vssa sg13_lv_nmos w=0.15u l=40u
xd2b_p  d2b d2a vddd vddd sg13_lv_pmos w=0.15u l=40u          $ slow stage, charges 150 fF
xd2b_n  d2b d2a vssa vssa sg13_lv_nmos w=0.15u l=40u
xd2c_p  released_b d2b vddd vddd sg13_lv_pmos w=0.6u l=0.3u
xd2c_n  released_b d2b vssa vssa sg13_lv_nmos w=0.3u l=0.3u

* evaluate clock: strobe, strobe_eval and not fired
* The clock stops on fired itself, not on fired_b, so the fired latch has
* closed before the reset takes lp and ln (and so done) low again. strobe
* itself gates the clock because strobe_eval falls 200 ns late.
xfl_p   fired_late_b fired vddd vddd sg13_lv_pmos w=0.6u l=0.3u
xfl_n   fired_late_b fired vssa vssa sg13_lv_nmos w=0.3u l=0.3u
xck_p0  clk_b strobe vddd vddd sg13_lv_pmos w=0.6u l=0.3u
xck_p1  clk_b strobe_eval vddd vddd sg13_lv_pmos w=0.6u l=0.3u
xck_p2  clk_b fired_late_b vddd vddd sg13_lv_pmos w=0.6u l=0.3u
xck_n0  clk_b strobe clk_y vssa sg13_lv_nmos w=0.9u l=0.3u
xck_n1  clk_y strobe_eval clk_x vssa sg13_lv_nmos w=0.9u l=0.3u
xck_n2  clk_x fired_late_b vssa vssa sg13_lv_nmos w=0.9u l=0.3u
xcki_p  clk clk_b vddd vddd sg13_lv_pmos w=0.6u l=0.3u
xcki_n  clk clk_b vssa vssa sg13_lv_nmos w=0.3u l=0.3u

* connect: strobe_conn and not released
xcn_p1  conn_b strobe_conn vddd vddd sg13_lv_pmos w=0.6u l=0.3u
xcn_p2  conn_b released_b vddd vddd sg13_lv_pmos w=0.6u l=0.3u
xcn_n1  conn_b strobe_conn conn_x vssa sg13_lv_nmos w=0.6u l=0.3u
xcn_n2  conn_x released_b vssa vssa sg13_lv_nmos w=0.6u l=0.3u
xcni_p  conn conn_b vddd vddd sg13_lv_pmos w=0.6u l=0.3u
xcni_n  conn conn_b vssa vssa sg13_lv_nmos w=0.3u l=0.3u

* gate reset to vcmo: from release (or strobe low) until the next strobe
* It waits for conn to have fallen through one more stage, so the reset and
* input switches never conduct together. Resetting at release rather than at
* the strobe's fall keeps the floating gates from drifting under outp/outn.
xar_p1  arm_b strobe vddd vddd sg13_lv_pmos w=0.6u l=0.3u        $ arm_b = nand(strobe, released_b)
xar_p2  arm_b released_b vddd vddd sg13_lv_pmos w=0.6u l=0.3u
xar_n1  arm_b strobe arm_x vssa sg13_lv_nmos w=0.6u l=0.3u
xar_n2  arm_x released_b vssa vssa sg13_lv_nmos w=0.6u l=0.3u
xcl_p   conn_late_b conn vddd vddd sg13_lv_pmos w=0.6u l=0.3u
xcl_n   conn_late_b conn vssa vssa sg13_lv_nmos w=0.3u l=0.3u
xrgb_p1 rg_b conn_late_b vddd vddd sg13_lv_pmos w=0.6u l=0.3u    $ rg_b = nand(conn_late_b, arm_b)
xrgb_p2 rg_b arm_b vddd vddd sg13_lv_pmos w=0.6u l=0.3u
xrgb_n1 rg_b conn_late_b rg_x vssa sg13_lv_nmos w=0.6u l=0.3u
xrgb_n2 rg_x arm_b vssa vssa sg13_lv_nmos w=0.6u l=0.3u
xrgi_p  rg rg_b vddd vddd sg13_lv_pmos w=0.6u l=0.3u
xrgi_n  rg rg_b vssa vssa sg13_lv_nmos w=0.3u l=0.3u

* ------------------------------------------------------------------
* input switches
* ------------------------------------------------------------------
* Off, the NMOS gate sits at 0 and the PMOS gate at vddd while every terminal
* stays within 0.25..0.83 V, so both channels are reverse biased by 0.25 V or more.
xsp_n   outp conn gp vssa sg13_lv_nmos w=0.15u l=0.5u         $ minimum width, 0.08 um2 on outp
xsp_p   outp conn_b gp vdda sg13_lv_pmos w=0.15u l=0.5u       $ minimum width, passes the top of range
xsn_n   outn conn gn vssa sg13_lv_nmos w=0.15u l=0.5u         $ twin of xsp_n
xsn_p   outn conn_b gn vdda sg13_lv_pmos w=0.15u l=0.5u       $ twin of xsp_p
xrp_n   vcmo rg gp vssa sg13_lv_nmos w=0.15u l=0.5u           $ gate reset, minimum size
xrp_p   vcmo rg_b gp vdda sg13_lv_pmos w=0.15u l=0.5u
xrn_n   vcmo rg gn vssa sg13_lv_nmos w=0.15u l=0.5u           $ twin of xrp_n
xrn_p   vcmo rg_b gn vdda sg13_lv_pmos w=0.15u l=0.5u

* ------------------------------------------------------------------
* clock level shifter (vddd to vdda)
* ------------------------------------------------------------------
* Cross-coupled loads take the clock to vdda with NMOS inputs only, so no
* vddd level reaches a vdda PMOS gate and no current flows when idle.
xls_n1  tail_gate clk vssa vssa sg13_lv_nmos w=1u l=0.13u     $ overpowers the 0.5u-long load
xls_n2  tail_gate_b clk_b vssa vssa sg13_lv_nmos w=1u l=0.13u
xls_p1  tail_gate tail_gate_b vdda vdda sg13_lv_pmos w=0.3u l=0.5u
xls_p2  tail_gate_b tail_gate vdda vdda sg13_lv_pmos w=0.3u l=0.5u

* ------------------------------------------------------------------
* StrongARM latch (vdda)
* ------------------------------------------------------------------
xtail   tail tail_gate vdda vdda sg13_lv_pmos w=4u l=0.5u     $ about 40 uA for a few hundred ns per strobe
* PMOS pair for its lower Avt (2.2 mV um): 144 um2 gives 0.26 mV sigma for the pair
xinp    xp gp tail vdda sg13_lv_pmos w=48u l=3u ng=8          $ input, 144 um2, Vsg near 0.65 V at vcmo
xinn    xn gn tail vdda sg13_lv_pmos w=48u l=3u ng=8          $ twin of xinp
xlatp_p lp ln xp vdda sg13_lv_pmos w=8u l=2u ng=2             $ latch PMOS, 16 um2 so its offset divides down under 0.15 mV
xlatn_p ln lp xn vdda sg13_lv_pmos w=8u l=2u ng=2             $ twin of xlatp_p
xlatp_n lp ln vssa vssa sg13_lv_nmos w=4u l=4u                $ latch NMOS, 16 um2
xlatn_n ln lp vssa vssa sg13_lv_nmos w=4u l=4u                $ twin of xlatp_n

* reset to vssa, so the pair is in depletion between decisions
xrst_t  tail clk_b vssa vssa sg13_lv_nmos w=1u l=0.13u
xrst_xp xp clk_b vssa vssa sg13_lv_nmos w=1u l=0.13u
xrst_xn xn clk_b vssa vssa sg13_lv_nmos w=1u l=0.13u
xrst_lp lp clk_b vssa vssa sg13_lv_nmos w=1u l=0.13u
xrst_ln ln clk_b vssa vssa sg13_lv_nmos w=1u l=0.13u

* ------------------------------------------------------------------
* output latch (vddd)
* ------------------------------------------------------------------
* lp and ln are vdda lines. They are high only during a decision, so a
* supply difference costs no static current.
xq_p1   q_x1 lp vddd vddd sg13_lv_pmos w=0.6u l=0.3u          $ q = nor(lp, q_b)
xq_p2   q q_b q_x1 vddd sg13_lv_pmos w=0.6u l=0.3u
xq_n1   q lp vssa vssa sg13_lv_nmos w=0.3u l=0.3u
xq_n2   q q_b vssa vssa sg13_lv_nmos w=0.3u l=0.3u
xqb_p1  q_x2 ln vddd vddd sg13_lv_pmos w=0.6u l=0.3u          $ q_b = nor(ln, q)
xqb_p2  q_b q q_x2 vddd sg13_lv_pmos w=0.6u l=0.3u
xqb_n1  q_b ln vssa vssa sg13_lv_nmos w=0.3u l=0.3u
xqb_n2  q_b q vssa vssa sg13_lv_nmos w=0.3u l=0.3u
xob_p   cmp q_b vddd vddd sg13_lv_pmos w=1.2u l=0.13u         $ output driver
xob_n   cmp q_b vssa vssa sg13_lv_nmos w=0.6u l=0.13u
xoq_p   q_dummy q vddd vddd sg13_lv_pmos w=1.2u l=0.13u       $ balances the load on q
xoq_n   q_dummy q vssa vssa sg13_lv_nmos w=0.6u l=0.13u

* ------------------------------------------------------------------
* delay capacitors
* ------------------------------------------------------------------
xc_d0   d0a vssa cap_cmim w=5u l=5u                           $ 37 fF
xc_d1   d1a vssa cap_cmim w=10u l=10u                         $ 150 fF
xc_d2a  d2a vssa cap_cmim w=10u l=10u                         $ 150 fF
xc_d2b  d2b vssa cap_cmim w=10u l=10u                         $ 150 fF

* ------------------------------------------------------------------
* estimated wire loads
* ------------------------------------------------------------------
cw_gp   gp vssa 10f                                           $ 100 um across the pair
cw_gn   gn vssa 10f                                           $ 100 um across the pair
cw_xp   xp vssa 5f
cw_xn   xn vssa 5f
cw_lp   lp vssa 5f
cw_ln   ln vssa 5f
cw_tail tail vssa 5f
cw_conn conn vssa 5f
cw_connb conn_b vssa 5f
cw_tg   tail_gate vssa 5f
.ends ap_comparator
