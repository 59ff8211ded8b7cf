* ------------------------------------------------------------------
* ap_cmfb.spice  complementary differential-difference common-mode feedback
* ------------------------------------------------------------------
.subckt ap_cmfb outp outn vcmo vcmfbp vcmfbn vbn vbp vdda vssa

* ---------------------------------------------------------------- nmos sense pairs
* Two diodes under each input triple the linear range, so a pair still
* senses an output 0.3 V from vcmo.
xnsap      xn    outp  nap1  vssa  sg13_lv_nmos  w=1u     l=1u
xndap1     nap1  nap1  nap2  vssa  sg13_lv_nmos  w=2u     l=1u
xndap2     nap2  nap2  tna   vssa  sg13_lv_nmos  w=2u     l=1u
xnsar      vcmfbp vcmo  nar1  vssa  sg13_lv_nmos  w=1u     l=1u
xndar1     nar1  nar1  nar2  vssa  sg13_lv_nmos  w=2u     l=1u
xndar2     nar2  nar2  tna   vssa  sg13_lv_nmos  w=2u     l=1u
xntaila    tna   vbn   vssa  vssa  sg13_lv_nmos  w=0.25u  l=20u

xnsbn      xn    outn  nbn1  vssa  sg13_lv_nmos  w=1u     l=1u
xndbn1     nbn1  nbn1  nbn2  vssa  sg13_lv_nmos  w=2u     l=1u
xndbn2     nbn2  nbn2  tnb   vssa  sg13_lv_nmos  w=2u     l=1u
xnsbr      vcmfbp vcmo  nbr1  vssa  sg13_lv_nmos  w=1u     l=1u
xndbr1     nbr1  nbr1  nbr2  vssa  sg13_lv_nmos  w=2u     l=1u
xndbr2     nbr2  nbr2  tnb   vssa  sg13_lv_nmos  w=2u     l=1u
xntailb    tnb   vbn   vssa  vssa  sg13_lv_nmos  w=0.25u  l=20u

* vcmfbp diode carries the vcmo-side current less 0.9 of xn
xpxn       xn    xn    vdda  vdda  sg13_lv_pmos  w=1u     l=10u
xpxnc      vcmfbp xn   vdda  vdda  sg13_lv_pmos  w=0.9u   l=10u
xpfbp      vcmfbp vcmfbp vdda vdda sg13_lv_pmos  w=0.25u  l=20u

* ---------------------------------------------------------------- pmos sense pairs
xpsap      xp    outp  pap1  vdda  sg13_lv_pmos  w=1u     l=1u
xpdap      pap1  pap1  tpa   vdda  sg13_lv_pmos  w=4u     l=1u
xpsar      vcmfbn vcmo  par1  vdda  sg13_lv_pmos  w=1u     l=1u
xpdar      par1  par1  tpa   vdda  sg13_lv_pmos  w=4u     l=1u
xptaila    tpa   vbp   vdda  vdda  sg13_lv_pmos  w=0.5u   l=10u

xpsbn      xp    outn  pbn1  vdda  sg13_lv_pmos  w=1u     l=1u
xpdbn      pbn1  pbn1  tpb   vdda  sg13_lv_pmos  w=4u     l=1u
xpsbr      vcmfbn vcmo  pbr1  vdda  sg13_lv_pmos  w=1u     l=1u
xpdbr      pbr1  pbr1  tpb   vdda  sg13_lv_pmos  w=4u     l=1u
xptailb    tpb   vbp   vdda  vdda  sg13_lv_pmos  w=0.5u   l=10u

xnxp       xp    xp    vssa  vssa  sg13_lv_nmos  w=1u     l=10u
xnxpc      vcmfbn xp   vssa  vssa  sg13_lv_nmos  w=0.9u   l=10u
xnfbn      vcmfbn vcmfbn vssa vssa sg13_lv_nmos  w=0.25u  l=80u

* ---------------------------------------------------------------- wire loads
cwire_fbp  vcmfbp vssa 20f    $ runs to both output sources
cwire_fbn  vcmfbn vssa 20f    $ runs to both steered sinks
.ends ap_cmfb
