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
xnnb1      nb       nb       vssa     vssa     sg13_lv_nmos  w=0.5u l=1.56u  $ tail diode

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
xntp1      tailp    nb       vssa     vssa     sg13_lv_nmos  w=0.5u l=1.56u  $ 0.25 nA tail, a copy of the tail diode

* ---------------------------------------------------------------- sense pair on outn
xnsn       fs       outn     sn1      vssa   sg13_lv_nmos  w=0.15u  l=2u            $ twin of xnsp
xnsn1      sn1      sn1      sn2      vssa   sg13_lv_nmos  w=2u     l=10u           $ twin of xnsp1
xnsn2      sn2      sn2      tailn    vssa   sg13_lv_nmos  w=2u     l=10u           $ twin of xnsp1
xnrn       fr       vcmo     rn1      vssa   sg13_lv_nmos  w=0.15u  l=2u            $ twin of xnsp
xnrn1      rn1      rn1      rn2      vssa   sg13_lv_nmos  w=2u     l=10u           $ twin of xnsp1
xnrn2      rn2      rn2      tailn    vssa   sg13_lv_nmos  w=2u     l=10u           $ twin of xnsp1
xntn1      tailn    nb       vssa     vssa     sg13_lv_nmos  w=0.5u l=1.56u  $ twin of xntp1

* ---------------------------------------------------------------- folded drains
* The fold cascodes are strong devices on vbp, so the sense drains sit about
* 0.15 V below vdda. A drain near vcmo would leave the sense device on a
* 0.9 V output at ff 70 C without drain voltage. With 0.15 um sense devices
* each drain edge still leaks under 0.2 pA there.
xpfs       fs       vbp      vdda     vdda     sg13_lv_pmos  w=2u l=20u  $ two vbp diode units in series, 0.5 nA, both tails together
xpfr       fr       vbp      vdda     vdda     sg13_lv_pmos  w=2u l=20u  $ twin of xpfs
xpcs       ys       vbp      fs       vdda   sg13_lv_pmos  w=14u    l=2u            $ fold cascode, 70 times the vbp diode strength for 0.15 V on the fold source
xpcr       yr       vbp      fr       vdda   sg13_lv_pmos  w=14u    l=2u            $ twin of xpcs

* ---------------------------------------------------------------- folded currents
* ys carries the fold current less the sense-side current and falls as the
* common mode rises; yr rises with it. Both are near 0.25 nA at balance.
xnys1      ys       ys       vssa     vssa     sg13_lv_nmos  w=0.5u l=0.52u  $ diode for the falling current
xnyr1      yr       yr       vssa     vssa     sg13_lv_nmos  w=0.5u l=0.52u  $ diode for the rising current
xnysm1     ysp      ys       vssa     vssa     sg13_lv_nmos  w=0.5u l=0.52u  $ copies ys to a pmos diode
xnyrm1     yrp      yr       vssa     vssa     sg13_lv_nmos  w=0.5u l=0.52u  $ copies yr to a pmos diode
xpysp      ysp      ysp      vdda     vdda   sg13_lv_pmos  w=2u     l=10u    ng=4   $ pmos diode for the falling current, four 0.5 um fingers
xpyrp      yrp      yrp      vdda     vdda   sg13_lv_pmos  w=2u     l=10u    ng=4   $ twin of xpysp

* ---------------------------------------------------------------- steering outputs
* Each line's diode takes its own current less three quarters of the other,
* so at balance it carries an eighth of the fold current and the output
* branches stay near 0.5 nA, while a large common-mode error hands one line
* the whole difference. The vcmfbn share is formed on the pmos diode dnp,
* because a sink into the vcmfbn diode itself would sit near vssa.
xnyrd1     dnp      yr       vssa     vssa     sg13_lv_nmos  w=0.5u l=0.52u  $ rising current out of dnp
xpysd      dnp      ysp      vdda     vdda   sg13_lv_pmos  w=1.5u   l=10u    ng=3   $ three quarters of the falling current into dnp
xpdnp      dnp      dnp      vdda     vdda   sg13_lv_pmos  w=0.5u   l=10u           $ diode for the vcmfbn share, one long finger so it stays above 3 UT at ff 70 C
xpdnm      vcmfbn   dnp      vdda     vdda   sg13_lv_pmos  w=0.5u   l=10u           $ twin of xpdnp, feeds the vcmfbn diode
xnfbn1     vcmfbn   vcmfbn   vssa     vssa     sg13_lv_nmos  w=0.5u l=0.52u  $ diode, one unit of each 8-unit steered sink
xnysp1     vcmfbp   ys       vssa     vssa     sg13_lv_nmos  w=0.5u l=0.52u  $ falling current out of the vcmfbp diode
xpyra      vcmfbp   yrp      vdda     vdda   sg13_lv_pmos  w=1.5u   l=10u    ng=3   $ three quarters of the rising current into vcmfbp
xpfbp      vcmfbp   vcmfbp   vdda     vdda   sg13_lv_pmos  w=0.5u   l=4u            $ diode, one unit of each 8-unit output source, long enough to stay above 3 UT at ff 70 C

* ---------------------------------------------------------------- estimated wire loads
cwire_fs   fs     vssa   5f     $ sense drains of both pairs, 50 um
cwire_fr   fr     vssa   5f
cwire_ys   ys     vssa   5f     $ to the mirrors on both lines, 50 um
cwire_yr   yr     vssa   5f
cwire_dnp  dnp    vssa   5f
cwire_fbp  vcmfbp vssa   10f    $ runs to both output sources
cwire_fbn  vcmfbn vssa   10f    $ runs to both steered sinks
cwire_nb   nb     vssa   5f     $ tail gates of both pairs, 50 um
cwire_tp   tailp  vssa   2f     $ inside one pair
cwire_tn   tailn  vssa   2f
.ends ap_cmfb
