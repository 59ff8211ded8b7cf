* ------------------------------------------------------------------
* ap_ota.spice  fully differential OTA, degenerated PMOS pair
* ------------------------------------------------------------------
.subckt ap_ota ip in sa sb outp outn vcmfbp vcmfbn vcn vcp vdda vssa

* ---------------------------------------------------------------- input pair
xpa1       da     ip     sa     vdda   sg13_lv_pmos  w=5u     l=4u      $ 1.2 nA, weak inversion, 20 um2 a unit for offset
xpa2       da     ip     sa     vdda   sg13_lv_pmos  w=5u     l=4u      $ twin of xpa1
xpb1       db     in     sb     vdda   sg13_lv_pmos  w=5u     l=4u      $ twin of xpa1
xpb2       db     in     sb     vdda   sg13_lv_pmos  w=5u     l=4u      $ twin of xpa1

* ---------------------------------------------------------------- degeneration, D near 2.5
* The gates ride on ip and in, so the channels see the pair's own gate-source
* voltage and D holds over process and temperature. The signal raises the
* conductance of the parallel devices and lowers that of the series string,
* and the mix keeps Gm flat.
xpdegp     sa     ip     sb     vdda   sg13_lv_pmos  w=0.42u  l=4u      $ triode, width sets Gm at gain code 8
xpdegn     sa     in     sb     vdda   sg13_lv_pmos  w=0.42u  l=4u      $ twin of xpdegp
xpdegs1    sa     ip     degs   vdda   sg13_lv_pmos  w=1.68u  l=4u      $ series string, four times xpdegp for flat Gm
xpdegs2    degs   in     sb     vdda   sg13_lv_pmos  w=1.68u  l=4u      $ twin of xpdegs1

* ---------------------------------------------------------------- mirror diodes
xnda1      da     da     vssa   vssa   sg13_lv_nmos  w=0.5u   l=20u     $ 0.15 nA a unit, 16 units a side, long for matching
xnda2      da     da     vssa   vssa   sg13_lv_nmos  w=0.5u   l=20u     $ twin of xnda1
xnda3      da     da     vssa   vssa   sg13_lv_nmos  w=0.5u   l=20u     $ twin of xnda1
xnda4      da     da     vssa   vssa   sg13_lv_nmos  w=0.5u   l=20u     $ twin of xnda1
xnda5      da     da     vssa   vssa   sg13_lv_nmos  w=0.5u   l=20u     $ twin of xnda1
xnda6      da     da     vssa   vssa   sg13_lv_nmos  w=0.5u   l=20u     $ twin of xnda1
xnda7      da     da     vssa   vssa   sg13_lv_nmos  w=0.5u   l=20u     $ twin of xnda1
xnda8      da     da     vssa   vssa   sg13_lv_nmos  w=0.5u   l=20u     $ twin of xnda1
xnda9      da     da     vssa   vssa   sg13_lv_nmos  w=0.5u   l=20u     $ twin of xnda1
xnda10     da     da     vssa   vssa   sg13_lv_nmos  w=0.5u   l=20u     $ twin of xnda1
xnda11     da     da     vssa   vssa   sg13_lv_nmos  w=0.5u   l=20u     $ twin of xnda1
xnda12     da     da     vssa   vssa   sg13_lv_nmos  w=0.5u   l=20u     $ twin of xnda1
xnda13     da     da     vssa   vssa   sg13_lv_nmos  w=0.5u   l=20u     $ twin of xnda1
xnda14     da     da     vssa   vssa   sg13_lv_nmos  w=0.5u   l=20u     $ twin of xnda1
xnda15     da     da     vssa   vssa   sg13_lv_nmos  w=0.5u   l=20u     $ twin of xnda1
xnda16     da     da     vssa   vssa   sg13_lv_nmos  w=0.5u   l=20u     $ twin of xnda1
xndb1      db     db     vssa   vssa   sg13_lv_nmos  w=0.5u   l=20u     $ twin of xnda1
xndb2      db     db     vssa   vssa   sg13_lv_nmos  w=0.5u   l=20u     $ twin of xnda1
xndb3      db     db     vssa   vssa   sg13_lv_nmos  w=0.5u   l=20u     $ twin of xnda1
xndb4      db     db     vssa   vssa   sg13_lv_nmos  w=0.5u   l=20u     $ twin of xnda1
xndb5      db     db     vssa   vssa   sg13_lv_nmos  w=0.5u   l=20u     $ twin of xnda1
xndb6      db     db     vssa   vssa   sg13_lv_nmos  w=0.5u   l=20u     $ twin of xnda1
xndb7      db     db     vssa   vssa   sg13_lv_nmos  w=0.5u   l=20u     $ twin of xnda1
xndb8      db     db     vssa   vssa   sg13_lv_nmos  w=0.5u   l=20u     $ twin of xnda1
xndb9      db     db     vssa   vssa   sg13_lv_nmos  w=0.5u   l=20u     $ twin of xnda1
xndb10     db     db     vssa   vssa   sg13_lv_nmos  w=0.5u   l=20u     $ twin of xnda1
xndb11     db     db     vssa   vssa   sg13_lv_nmos  w=0.5u   l=20u     $ twin of xnda1
xndb12     db     db     vssa   vssa   sg13_lv_nmos  w=0.5u   l=20u     $ twin of xnda1
xndb13     db     db     vssa   vssa   sg13_lv_nmos  w=0.5u   l=20u     $ twin of xnda1
xndb14     db     db     vssa   vssa   sg13_lv_nmos  w=0.5u   l=20u     $ twin of xnda1
xndb15     db     db     vssa   vssa   sg13_lv_nmos  w=0.5u   l=20u     $ twin of xnda1
xndb16     db     db     vssa   vssa   sg13_lv_nmos  w=0.5u   l=20u     $ twin of xnda1

* ---------------------------------------------------------------- output sinks
* One mirror unit (Is/16) and the steered sink share a wide cascode. The
* steered sink is a stack of four short segments, 8 units of the cmfb diode:
* short lv NMOS keep a usable threshold at ff 70 C, where a long one passes
* nanoamps with its gate at its source.
xnmirp     sinkp  da     vssa   vssa   sg13_lv_nmos  w=0.5u   l=20u            $ twin of xnda1, 16 to 1
xnstrp1    sinkp  vcmfbn strp1  vssa   sg13_lv_nmos  w=4u     l=0.13u  ng=8    $ 0.5 nA steered at balance, 8 units of the cmfb diode
xnstrp2    strp1  vcmfbn strp2  vssa   sg13_lv_nmos  w=4u     l=0.13u  ng=8    $ twin of xnstrp1
xnstrp3    strp2  vcmfbn strp3  vssa   sg13_lv_nmos  w=4u     l=0.13u  ng=8    $ twin of xnstrp1
xnstrp4    strp3  vcmfbn vssa   vssa   sg13_lv_nmos  w=4u     l=0.13u  ng=8    $ twin of xnstrp1
xncasp     outp   vcn    sinkp  vssa   sg13_lv_nmos  w=8u     l=4u             $ wide for a low gate-source voltage, so the sinks keep their drain voltage
xnmirn     sinkn  db     vssa   vssa   sg13_lv_nmos  w=0.5u   l=20u            $ twin of xnmirp
xnstrn1    sinkn  vcmfbn strn1  vssa   sg13_lv_nmos  w=4u     l=0.13u  ng=8    $ twin of xnstrp1
xnstrn2    strn1  vcmfbn strn2  vssa   sg13_lv_nmos  w=4u     l=0.13u  ng=8    $ twin of xnstrp1
xnstrn3    strn2  vcmfbn strn3  vssa   sg13_lv_nmos  w=4u     l=0.13u  ng=8    $ twin of xnstrp1
xnstrn4    strn3  vcmfbn vssa   vssa   sg13_lv_nmos  w=4u     l=0.13u  ng=8    $ twin of xnstrp1
xncasn     outn   vcn    sinkn  vssa   sg13_lv_nmos  w=8u     l=4u             $ twin of xncasp

* ---------------------------------------------------------------- mirror current return
* Each output source also carries half of (ia + ib)/16, which cancels the
* common-mode part of the mirror unit and carries no signal. The cmfb then
* needs no standing imbalance at balance. The copies sit under their own
* cascode, so their drain voltage matches the mirror units at every corner.
xncma      cmx    da     vssa   vssa   sg13_lv_nmos  w=0.5u   l=20u            $ twin of xnmirp
xncmb      cmx    db     vssa   vssa   sg13_lv_nmos  w=0.5u   l=20u            $ twin of xnmirp
xncmc      cm     vcn    cmx    vssa   sg13_lv_nmos  w=8u     l=4u             $ twin of xncasp
xpcm1      cm     cm     vdda   vdda   sg13_lv_pmos  w=0.5u   l=10u            $ 0.15 nA a unit, long for a low off current at ff 70 C
xpcm2      cm     cm     vdda   vdda   sg13_lv_pmos  w=0.5u   l=10u            $ twin of xpcm1
xpcmp      srcp   cm     vdda   vdda   sg13_lv_pmos  w=0.5u   l=10u            $ twin of xpcm1
xpcmn      srcn   cm     vdda   vdda   sg13_lv_pmos  w=0.5u   l=10u            $ twin of xpcm1

* ---------------------------------------------------------------- output sources
xpsrcp     srcp   vcmfbp vdda   vdda   sg13_lv_pmos  w=4u     l=4u     ng=8    $ 0.5 nA at balance, 8 units of the cmfb diode on vcmfbp
xpcasp     outp   vcp    srcp   vdda   sg13_lv_pmos  w=1u     l=2u             $ narrow, its drain edge leaks onto the output at 70 C
xpsrcn     srcn   vcmfbp vdda   vdda   sg13_lv_pmos  w=4u     l=4u     ng=8    $ twin of xpsrcp
xpcasn     outn   vcp    srcn   vdda   sg13_lv_pmos  w=1u     l=2u             $ twin of xpcasp
.ends ap_ota
