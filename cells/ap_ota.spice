* ------------------------------------------------------------------
* ap_ota.spice  fully differential OTA, degenerated PMOS pair
* ------------------------------------------------------------------
.subckt ap_ota ip in sa sb outp outn vcmfbp vcmfbn vcn vcp vdda vssa

* ---------------------------------------------------------------- input pair
* 3 nA a side from the ladder, weak inversion
xpa1       da    ip    sa    vdda  sg13_lv_pmos  w=5u     l=4u
xpa2       da    ip    sa    vdda  sg13_lv_pmos  w=5u     l=4u
xpb1       db    in    sb    vdda  sg13_lv_pmos  w=5u     l=4u
xpb2       db    in    sb    vdda  sg13_lv_pmos  w=5u     l=4u

* degeneration, D near 3
* The gates ride on ip and in, so the channels see the pair's own gate-source
* voltage and D holds over process and temperature. The signal on the gates
* raises the conductance of the parallel devices and lowers that of the
* series string, and the mix keeps Gm flat.
xpdegp     sa    ip    sb    vdda  sg13_lv_pmos  w=0.5u   l=4u
xpdegn     sa    in    sb    vdda  sg13_lv_pmos  w=0.5u   l=4u
xpdegs1    sa    ip    degs  vdda  sg13_lv_pmos  w=2u     l=4u
xpdegs2    degs  in    sb    vdda  sg13_lv_pmos  w=2u     l=4u

* ---------------------------------------------------------------- mirror diodes
* 16 units a side, 0.19 nA a unit
xnda1      da    da    vssa  vssa  sg13_lv_nmos  w=0.5u   l=20u
xnda2      da    da    vssa  vssa  sg13_lv_nmos  w=0.5u   l=20u
xnda3      da    da    vssa  vssa  sg13_lv_nmos  w=0.5u   l=20u
xnda4      da    da    vssa  vssa  sg13_lv_nmos  w=0.5u   l=20u
xnda5      da    da    vssa  vssa  sg13_lv_nmos  w=0.5u   l=20u
xnda6      da    da    vssa  vssa  sg13_lv_nmos  w=0.5u   l=20u
xnda7      da    da    vssa  vssa  sg13_lv_nmos  w=0.5u   l=20u
xnda8      da    da    vssa  vssa  sg13_lv_nmos  w=0.5u   l=20u
xnda9      da    da    vssa  vssa  sg13_lv_nmos  w=0.5u   l=20u
xnda10     da    da    vssa  vssa  sg13_lv_nmos  w=0.5u   l=20u
xnda11     da    da    vssa  vssa  sg13_lv_nmos  w=0.5u   l=20u
xnda12     da    da    vssa  vssa  sg13_lv_nmos  w=0.5u   l=20u
xnda13     da    da    vssa  vssa  sg13_lv_nmos  w=0.5u   l=20u
xnda14     da    da    vssa  vssa  sg13_lv_nmos  w=0.5u   l=20u
xnda15     da    da    vssa  vssa  sg13_lv_nmos  w=0.5u   l=20u
xnda16     da    da    vssa  vssa  sg13_lv_nmos  w=0.5u   l=20u
xndb1      db    db    vssa  vssa  sg13_lv_nmos  w=0.5u   l=20u
xndb2      db    db    vssa  vssa  sg13_lv_nmos  w=0.5u   l=20u
xndb3      db    db    vssa  vssa  sg13_lv_nmos  w=0.5u   l=20u
xndb4      db    db    vssa  vssa  sg13_lv_nmos  w=0.5u   l=20u
xndb5      db    db    vssa  vssa  sg13_lv_nmos  w=0.5u   l=20u
xndb6      db    db    vssa  vssa  sg13_lv_nmos  w=0.5u   l=20u
xndb7      db    db    vssa  vssa  sg13_lv_nmos  w=0.5u   l=20u
xndb8      db    db    vssa  vssa  sg13_lv_nmos  w=0.5u   l=20u
xndb9      db    db    vssa  vssa  sg13_lv_nmos  w=0.5u   l=20u
xndb10     db    db    vssa  vssa  sg13_lv_nmos  w=0.5u   l=20u
xndb11     db    db    vssa  vssa  sg13_lv_nmos  w=0.5u   l=20u
xndb12     db    db    vssa  vssa  sg13_lv_nmos  w=0.5u   l=20u
xndb13     db    db    vssa  vssa  sg13_lv_nmos  w=0.5u   l=20u
xndb14     db    db    vssa  vssa  sg13_lv_nmos  w=0.5u   l=20u
xndb15     db    db    vssa  vssa  sg13_lv_nmos  w=0.5u   l=20u
xndb16     db    db    vssa  vssa  sg13_lv_nmos  w=0.5u   l=20u

* ---------------------------------------------------------------- output sinks
* one mirror unit and one steered unit under a shared cascode
xnmirp     sinkp da    vssa  vssa  sg13_lv_nmos  w=0.5u   l=20u
xnstrp     sinkp vcmfbn vssa vssa  sg13_lv_nmos  w=0.5u   l=20u
xncasp     outp  vcn   sinkp vssa  sg13_lv_nmos  w=2u     l=2u
xnmirn     sinkn db    vssa  vssa  sg13_lv_nmos  w=0.5u   l=20u
xnstrn     sinkn vcmfbn vssa vssa  sg13_lv_nmos  w=0.5u   l=20u
xncasn     outn  vcn   sinkn vssa  sg13_lv_nmos  w=2u     l=2u

* ---------------------------------------------------------------- output sources
* mirrors of the cmfb diode on vcmfbp, 8 to 1
xpsrcp     srcp  vcmfbp vdda vdda  sg13_lv_pmos  w=1u     l=10u
xpcasp     outp  vcp   srcp  vdda  sg13_lv_pmos  w=2u     l=2u
xpsrcn     srcn  vcmfbp vdda vdda  sg13_lv_pmos  w=1u     l=10u
xpcasn     outn  vcp   srcn  vdda  sg13_lv_pmos  w=2u     l=2u

* ---------------------------------------------------------------- wire loads
cwire_sa   sa    vssa  5f
cwire_sb   sb    vssa  5f
cwire_da   da    vssa  10f    $ across the 16-unit mirror array
cwire_db   db    vssa  10f
.ends ap_ota
