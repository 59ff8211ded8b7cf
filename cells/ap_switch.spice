* ------------------------------------------------------------------
* ap_switch.spice  transmission-gate commutator with calibration tie
* ------------------------------------------------------------------
.subckt ap_switch inp inn vcmi ip in basis cal vddd vssa

* ---------------------------------------------------------------- drive (vddd)
xinvcal    cal_b       cal          vddd vssa  sg13g2_inv_1

* break-before-make
* A phase closes only when basis and its delayed copy agree, and opens as soon
* as basis leaves it, so inp and inn are never joined while basis changes and
* the gap is one delay cell. The phases are kept free of feedback because a
* handshake latch between them left Newton without an operating point at ss,
* 1.08 V.
xdlybasis  basis_late  basis                    vddd vssa  sg13g2_dlygate4sd3_1
xandgap    straight_x  basis       basis_late   vddd vssa  sg13g2_and2_1
xnorgap    cross_x     basis       basis_late   vddd vssa  sg13g2_nor2_1
xandst     straight    straight_x  cal_b        vddd vssa  sg13g2_and2_1
xandcr     cross       cross_x     cal_b        vddd vssa  sg13g2_and2_1
xinvst     straight_b  straight                 vddd vssa  sg13g2_inv_1
xinvcr     cross_b     cross                    vddd vssa  sg13g2_inv_1

* ---------------------------------------------------------------- straight: inp to ip, inn to in
* Vicm 0.2 V leaves the NMOS 0.9 V of drive, so it sets the on resistance
* near 20 kohm.
xnsp       inp  straight    ip   vssa  sg13_lv_nmos  w=0.5u   l=0.13u
xpsp       inp  straight_b  ip   vddd  sg13_lv_pmos  w=0.5u   l=0.13u   $ same size as the NMOS for balanced charge injection
xnsn       inn  straight    in   vssa  sg13_lv_nmos  w=0.5u   l=0.13u   $ twin of xnsp
xpsn       inn  straight_b  in   vddd  sg13_lv_pmos  w=0.5u   l=0.13u   $ twin of xpsp

* ---------------------------------------------------------------- crossed: inp to in, inn to ip
xncp       inp  cross       in   vssa  sg13_lv_nmos  w=0.5u   l=0.13u   $ twin of xnsp
xpcp       inp  cross_b     in   vddd  sg13_lv_pmos  w=0.5u   l=0.13u   $ twin of xpsp
xncn       inn  cross       ip   vssa  sg13_lv_nmos  w=0.5u   l=0.13u   $ twin of xnsp
xpcn       inn  cross_b     ip   vddd  sg13_lv_pmos  w=0.5u   l=0.13u   $ twin of xpsp

* ---------------------------------------------------------------- calibration tie to vcmi
xncalp     vcmi cal         ip   vssa  sg13_lv_nmos  w=0.5u   l=0.13u   $ as the input gates, settles ip in microseconds
xpcalp     vcmi cal_b       ip   vddd  sg13_lv_pmos  w=0.5u   l=0.13u   $ twin of xpsp
xncaln     vcmi cal         in   vssa  sg13_lv_nmos  w=0.5u   l=0.13u   $ twin of xncalp
xpcaln     vcmi cal_b       in   vddd  sg13_lv_pmos  w=0.5u   l=0.13u   $ twin of xpsp

* ---------------------------------------------------------------- estimated wire loads
cwire_ip   ip   vssa  10f    $ 100 um to the input pair
cwire_in   in   vssa  10f
cwire_inp  inp  vssa  5f
cwire_inn  inn  vssa  5f
.ends ap_switch
