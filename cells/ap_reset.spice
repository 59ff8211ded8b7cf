* ------------------------------------------------------------------
* ap_reset.spice  guarded reset T-switches to vcmo
* ------------------------------------------------------------------
.subckt ap_reset outp outn vcmo zero vddd vssa

* ---------------------------------------------------------------- drive (vddd)
xinvzero   zero_b  zero  vddd vssa  sg13g2_inv_1

* ---------------------------------------------------------------- outp
* Open, the middle node is held at vcmo, so the output-side device sees its
* gate at least 0.25 V below its lower terminal over 0.25 to 0.83 V. A short
* device is used because the long lv NMOS has the lower threshold and leaks
* ten times more.
xnrp1      outp    zero    midp  vssa  sg13_lv_nmos  w=0.15u  l=0.13u   $ output side, minimum width
xnrp2      midp    zero    vcmo  vssa  sg13_lv_nmos  w=0.15u  l=0.13u   $ vcmo side, 0.5 V of drive at ss_cold
xnrp3      midp    zero_b  vcmo  vssa  sg13_lv_nmos  w=0.15u  l=0.13u   $ guard while open

* ---------------------------------------------------------------- outn
xnrn1      outn    zero    midn  vssa  sg13_lv_nmos  w=0.15u  l=0.13u   $ twin of xnrp1
xnrn2      midn    zero    vcmo  vssa  sg13_lv_nmos  w=0.15u  l=0.13u   $ twin of xnrp2
xnrn3      midn    zero_b  vcmo  vssa  sg13_lv_nmos  w=0.15u  l=0.13u   $ twin of xnrp3

* ---------------------------------------------------------------- estimated wire loads
cwire_midp midp vssa  2f
cwire_midn midn vssa  2f
.ends ap_reset
