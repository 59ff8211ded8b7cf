* ------------------------------------------------------------------
* ap_cmfb.spice  differential-difference common-mode feedback
* ------------------------------------------------------------------
.subckt ap_cmfb outp outn vcmo vcmfbp vcmfbn vbn vbp vdda vssa

* Every nmos mirror here is a stack of 0.5/0.13 um segments, four deep, or
* twelve for the tails to cut their drain dependence. A long lv nmos at
* ff 70 C carries nanoamps with its gate at its source, so its diode sits a
* few millivolts above vssa and its copies lose their ratio. The short
* segments keep about 90 mV there and still fit at ss 0 C.
*
* Only nmos pairs sense the outputs. One gate of each pair is on vcmo, so the
* pair conducts at any output level; a pmos pair would have no headroom for
* its degeneration diodes at 1.08 V, and a pair of another shape would skew
* the common mode at full swing.

* ---------------------------------------------------------------- tail bias
xpnb       nb       vbp      vdda     vdda   sg13_lv_pmos  w=0.5u   l=10u           $ 0.25 nA, a quarter of the vbp diode
xnnb1      nb       nb       nb_s1    vssa   sg13_lv_nmos  w=0.5u   l=0.13u         $ tail diode
xnnb2      nb_s1    nb       nb_s2    vssa   sg13_lv_nmos  w=0.5u   l=0.13u         $ twin of xnnb1
xnnb3      nb_s2    nb       nb_s3    vssa   sg13_lv_nmos  w=0.5u   l=0.13u         $ twin of xnnb1
xnnb4      nb_s3    nb       nb_s4    vssa   sg13_lv_nmos  w=0.5u   l=0.13u         $ twin of xnnb1
xnnb5      nb_s4    nb       nb_s5    vssa   sg13_lv_nmos  w=0.5u   l=0.13u         $ twin of xnnb1
xnnb6      nb_s5    nb       nb_s6    vssa   sg13_lv_nmos  w=0.5u   l=0.13u         $ twin of xnnb1
xnnb7      nb_s6    nb       nb_s7    vssa   sg13_lv_nmos  w=0.5u   l=0.13u         $ twin of xnnb1
xnnb8      nb_s7    nb       nb_s8    vssa   sg13_lv_nmos  w=0.5u   l=0.13u         $ twin of xnnb1
xnnb9      nb_s8    nb       nb_s9    vssa   sg13_lv_nmos  w=0.5u   l=0.13u         $ twin of xnnb1
xnnb10     nb_s9    nb       nb_s10   vssa   sg13_lv_nmos  w=0.5u   l=0.13u         $ twin of xnnb1
xnnb11     nb_s10   nb       nb_s11   vssa   sg13_lv_nmos  w=0.5u   l=0.13u         $ twin of xnnb1
xnnb12     nb_s11   nb       vssa     vssa   sg13_lv_nmos  w=0.5u   l=0.13u         $ twin of xnnb1

* ---------------------------------------------------------------- sense pair on outp
* Each side stacks two diodes under its sense device, so with body effect the
* pair stays linear over about 0.25 V. The tail node sits below vcmo, which
* always holds one side of the pair on, so the pair has headroom over the
* whole output range.
xnsp       fs       outp     sp1      vssa   sg13_lv_nmos  w=0.15u  l=2u            $ minimum-width sense device, 0.3 um2 of gate on the output
xnsp1      sp1      sp1      sp2      vssa   sg13_lv_nmos  w=2u     l=10u           $ degeneration diode, low gate-source voltage for headroom at ss
xnsp2      sp2      sp2      tailp    vssa   sg13_lv_nmos  w=2u     l=10u           $ twin of xnsp1
xnrp       fr       vcmo     rp1      vssa   sg13_lv_nmos  w=0.15u  l=2u            $ twin of xnsp
xnrp1      rp1      rp1      rp2      vssa   sg13_lv_nmos  w=2u     l=10u           $ twin of xnsp1
xnrp2      rp2      rp2      tailp    vssa   sg13_lv_nmos  w=2u     l=10u           $ twin of xnsp1
xntp1      tailp    nb       tailp_s1 vssa   sg13_lv_nmos  w=0.5u   l=0.13u         $ 0.25 nA tail, a copy of the tail diode
xntp2      tailp_s1 nb       tailp_s2 vssa   sg13_lv_nmos  w=0.5u   l=0.13u         $ twin of xntp1
xntp3      tailp_s2 nb       tailp_s3 vssa   sg13_lv_nmos  w=0.5u   l=0.13u         $ twin of xntp1
xntp4      tailp_s3 nb       tailp_s4 vssa   sg13_lv_nmos  w=0.5u   l=0.13u         $ twin of xntp1
xntp5      tailp_s4 nb       tailp_s5 vssa   sg13_lv_nmos  w=0.5u   l=0.13u         $ twin of xntp1
xntp6      tailp_s5 nb       tailp_s6 vssa   sg13_lv_nmos  w=0.5u   l=0.13u         $ twin of xntp1
xntp7      tailp_s6 nb       tailp_s7 vssa   sg13_lv_nmos  w=0.5u   l=0.13u         $ twin of xntp1
xntp8      tailp_s7 nb       tailp_s8 vssa   sg13_lv_nmos  w=0.5u   l=0.13u         $ twin of xntp1
xntp9      tailp_s8 nb       tailp_s9 vssa   sg13_lv_nmos  w=0.5u   l=0.13u         $ twin of xntp1
xntp10     tailp_s9 nb       tailp_s10 vssa   sg13_lv_nmos  w=0.5u   l=0.13u         $ twin of xntp1
xntp11     tailp_s10 nb       tailp_s11 vssa   sg13_lv_nmos  w=0.5u   l=0.13u         $ twin of xntp1
xntp12     tailp_s11 nb       vssa     vssa   sg13_lv_nmos  w=0.5u   l=0.13u         $ twin of xntp1

* ---------------------------------------------------------------- sense pair on outn
xnsn       fs       outn     sn1      vssa   sg13_lv_nmos  w=0.15u  l=2u            $ twin of xnsp
xnsn1      sn1      sn1      sn2      vssa   sg13_lv_nmos  w=2u     l=10u           $ twin of xnsp1
xnsn2      sn2      sn2      tailn    vssa   sg13_lv_nmos  w=2u     l=10u           $ twin of xnsp1
xnrn       fr       vcmo     rn1      vssa   sg13_lv_nmos  w=0.15u  l=2u            $ twin of xnsp
xnrn1      rn1      rn1      rn2      vssa   sg13_lv_nmos  w=2u     l=10u           $ twin of xnsp1
xnrn2      rn2      rn2      tailn    vssa   sg13_lv_nmos  w=2u     l=10u           $ twin of xnsp1
xntn1      tailn    nb       tailn_s1 vssa   sg13_lv_nmos  w=0.5u   l=0.13u         $ twin of xntp1
xntn2      tailn_s1 nb       tailn_s2 vssa   sg13_lv_nmos  w=0.5u   l=0.13u         $ twin of xntp1
xntn3      tailn_s2 nb       tailn_s3 vssa   sg13_lv_nmos  w=0.5u   l=0.13u         $ twin of xntp1
xntn4      tailn_s3 nb       tailn_s4 vssa   sg13_lv_nmos  w=0.5u   l=0.13u         $ twin of xntp1
xntn5      tailn_s4 nb       tailn_s5 vssa   sg13_lv_nmos  w=0.5u   l=0.13u         $ twin of xntp1
xntn6      tailn_s5 nb       tailn_s6 vssa   sg13_lv_nmos  w=0.5u   l=0.13u         $ twin of xntp1
xntn7      tailn_s6 nb       tailn_s7 vssa   sg13_lv_nmos  w=0.5u   l=0.13u         $ twin of xntp1
xntn8      tailn_s7 nb       tailn_s8 vssa   sg13_lv_nmos  w=0.5u   l=0.13u         $ twin of xntp1
xntn9      tailn_s8 nb       tailn_s9 vssa   sg13_lv_nmos  w=0.5u   l=0.13u         $ twin of xntp1
xntn10     tailn_s9 nb       tailn_s10 vssa   sg13_lv_nmos  w=0.5u   l=0.13u         $ twin of xntp1
xntn11     tailn_s10 nb       tailn_s11 vssa   sg13_lv_nmos  w=0.5u   l=0.13u         $ twin of xntp1
xntn12     tailn_s11 nb       vssa     vssa   sg13_lv_nmos  w=0.5u   l=0.13u         $ twin of xntp1

* ---------------------------------------------------------------- folded drains
* The fold cascodes are strong devices on vbp, so the sense drains sit about
* 0.15 V below vdda. A drain near vcmo would leave the sense device on a
* 0.9 V output at ff 70 C without drain voltage. With 0.15 um sense devices
* each drain edge still leaks under 0.2 pA there.
xpfs       fs       vbp      fsm      vdda   sg13_lv_pmos  w=2u     l=10u           $ two vbp diode units in series, 0.5 nA, both tails together
xpfsm      fsm      vbp      vdda     vdda   sg13_lv_pmos  w=2u     l=10u           $ twin of xpfs
xpfr       fr       vbp      frm      vdda   sg13_lv_pmos  w=2u     l=10u           $ twin of xpfs
xpfrm      frm      vbp      vdda     vdda   sg13_lv_pmos  w=2u     l=10u           $ twin of xpfs
xpcs       ys       vbp      fs       vdda   sg13_lv_pmos  w=14u    l=2u            $ fold cascode, 70 times the vbp diode strength for 0.15 V on the fold source
xpcr       yr       vbp      fr       vdda   sg13_lv_pmos  w=14u    l=2u            $ twin of xpcs

* ---------------------------------------------------------------- folded currents
* ys carries the fold current less the sense-side current and falls as the
* common mode rises; yr rises with it. Both are near 0.25 nA at balance.
xnys1      ys       ys       ys_s1    vssa   sg13_lv_nmos  w=0.5u   l=0.13u         $ diode for the falling current
xnys2      ys_s1    ys       ys_s2    vssa   sg13_lv_nmos  w=0.5u   l=0.13u         $ twin of xnnb1
xnys3      ys_s2    ys       ys_s3    vssa   sg13_lv_nmos  w=0.5u   l=0.13u         $ twin of xnnb1
xnys4      ys_s3    ys       vssa     vssa   sg13_lv_nmos  w=0.5u   l=0.13u         $ twin of xnnb1
xnyr1      yr       yr       yr_s1    vssa   sg13_lv_nmos  w=0.5u   l=0.13u         $ diode for the rising current
xnyr2      yr_s1    yr       yr_s2    vssa   sg13_lv_nmos  w=0.5u   l=0.13u         $ twin of xnnb1
xnyr3      yr_s2    yr       yr_s3    vssa   sg13_lv_nmos  w=0.5u   l=0.13u         $ twin of xnnb1
xnyr4      yr_s3    yr       vssa     vssa   sg13_lv_nmos  w=0.5u   l=0.13u         $ twin of xnnb1
xnysm1     ysp      ys       ysm_s1   vssa   sg13_lv_nmos  w=0.5u   l=0.13u         $ copies ys to a pmos diode
xnysm2     ysm_s1   ys       ysm_s2   vssa   sg13_lv_nmos  w=0.5u   l=0.13u         $ twin of xnnb1
xnysm3     ysm_s2   ys       ysm_s3   vssa   sg13_lv_nmos  w=0.5u   l=0.13u         $ twin of xnnb1
xnysm4     ysm_s3   ys       vssa     vssa   sg13_lv_nmos  w=0.5u   l=0.13u         $ twin of xnnb1
xnyrm1     yrp      yr       yrm_s1   vssa   sg13_lv_nmos  w=0.5u   l=0.13u         $ copies yr to a pmos diode
xnyrm2     yrm_s1   yr       yrm_s2   vssa   sg13_lv_nmos  w=0.5u   l=0.13u         $ twin of xnnb1
xnyrm3     yrm_s2   yr       yrm_s3   vssa   sg13_lv_nmos  w=0.5u   l=0.13u         $ twin of xnnb1
xnyrm4     yrm_s3   yr       vssa     vssa   sg13_lv_nmos  w=0.5u   l=0.13u         $ twin of xnnb1
xpysp      ysp      ysp      vdda     vdda   sg13_lv_pmos  w=2u     l=10u    ng=4   $ pmos diode for the falling current, four 0.5 um fingers
xpyrp      yrp      yrp      vdda     vdda   sg13_lv_pmos  w=2u     l=10u    ng=4   $ twin of xpysp

* ---------------------------------------------------------------- steering outputs
* Each line's diode takes its own current less three quarters of the other,
* so at balance it carries an eighth of the fold current and the output
* branches stay near 0.5 nA, while a large common-mode error hands one line
* the whole difference. The vcmfbn share is formed on the pmos diode dnp,
* because a sink into the vcmfbn diode itself would sit near vssa.
xnyrd1     dnp      yr       yrd_s1   vssa   sg13_lv_nmos  w=0.5u   l=0.13u         $ rising current out of dnp
xnyrd2     yrd_s1   yr       yrd_s2   vssa   sg13_lv_nmos  w=0.5u   l=0.13u         $ twin of xnnb1
xnyrd3     yrd_s2   yr       yrd_s3   vssa   sg13_lv_nmos  w=0.5u   l=0.13u         $ twin of xnnb1
xnyrd4     yrd_s3   yr       vssa     vssa   sg13_lv_nmos  w=0.5u   l=0.13u         $ twin of xnnb1
xpysd      dnp      ysp      vdda     vdda   sg13_lv_pmos  w=1.5u   l=10u    ng=3   $ three quarters of the falling current into dnp
xpdnp      dnp      dnp      vdda     vdda   sg13_lv_pmos  w=0.5u   l=10u           $ diode for the vcmfbn share, one long finger so it stays above 3 UT at ff 70 C
xpdnm      vcmfbn   dnp      vdda     vdda   sg13_lv_pmos  w=0.5u   l=10u           $ twin of xpdnp, feeds the vcmfbn diode
xnfbn1     vcmfbn   vcmfbn   fbn_s1   vssa   sg13_lv_nmos  w=0.5u   l=0.13u         $ diode, one unit of each 8-unit steered sink
xnfbn2     fbn_s1   vcmfbn   fbn_s2   vssa   sg13_lv_nmos  w=0.5u   l=0.13u         $ twin of xnnb1
xnfbn3     fbn_s2   vcmfbn   fbn_s3   vssa   sg13_lv_nmos  w=0.5u   l=0.13u         $ twin of xnnb1
xnfbn4     fbn_s3   vcmfbn   vssa     vssa   sg13_lv_nmos  w=0.5u   l=0.13u         $ twin of xnnb1
xnysp1     vcmfbp   ys       ysp_s1   vssa   sg13_lv_nmos  w=0.5u   l=0.13u         $ falling current out of the vcmfbp diode
xnysp2     ysp_s1   ys       ysp_s2   vssa   sg13_lv_nmos  w=0.5u   l=0.13u         $ twin of xnnb1
xnysp3     ysp_s2   ys       ysp_s3   vssa   sg13_lv_nmos  w=0.5u   l=0.13u         $ twin of xnnb1
xnysp4     ysp_s3   ys       vssa     vssa   sg13_lv_nmos  w=0.5u   l=0.13u         $ twin of xnnb1
xpyra      vcmfbp   yrp      vdda     vdda   sg13_lv_pmos  w=1.5u   l=10u    ng=3   $ three quarters of the rising current into vcmfbp
xpfbp      vcmfbp   vcmfbp   vdda     vdda   sg13_lv_pmos  w=0.5u   l=4u            $ diode, one unit of each 8-unit output source, long enough to stay above 3 UT at ff 70 C
.ends ap_cmfb
