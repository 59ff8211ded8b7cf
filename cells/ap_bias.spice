* ------------------------------------------------------------------
* ap_bias.spice  reference mirrors, cascode biases and vcmo
* ------------------------------------------------------------------
.subckt ap_bias iref vcmo idac vbn vbp vcn vcp vdda vssa

* ---------------------------------------------------------------- reference
* Long lv NMOS pass nanoamps with almost no gate voltage, and at ff_hot a
* diode of ordinary density sits at 1 UT, out of saturation, so its copies
* run 60% high. Every unit here is four 0.15/60 devices in series, dense
* enough to hold the diode at 4 UT or more at every corner.
xnref1a    iref     iref     vssa     vssa     sg13_lv_nmos  w=0.15u l=240u  $ 1 nA a unit, stack of four for 0.12 V at ff_hot
xnref2a    iref     iref     vssa     vssa     sg13_lv_nmos  w=0.15u l=240u  $ twin of xnref1a
xnref3a    iref     iref     vssa     vssa     sg13_lv_nmos  w=0.15u l=240u  $ twin of xnref1a
xnref4a    iref     iref     vssa     vssa     sg13_lv_nmos  w=0.15u l=240u  $ twin of xnref1a

* ---------------------------------------------------------------- ladder reference
xndac1a    idac     iref     vssa     vssa     sg13_lv_nmos  w=0.15u l=240u  $ twin of xnref1a, two units give 2 nA
xndac2a    idac     iref     vssa     vssa     sg13_lv_nmos  w=0.15u l=240u  $ twin of xnref1a

* ---------------------------------------------------------------- pmos tail bias
xnbpa      vbp      iref     vssa     vssa     sg13_lv_nmos  w=0.15u l=240u  $ twin of xnref1a, 1 nA
xpbp       vbp      vbp      vdda     vdda     sg13_lv_pmos  w=2u     l=10u     $ diode for the cmfb pmos tails

* ---------------------------------------------------------------- nmos tail bias
xpbn       vbn      vbp      vdda     vdda     sg13_lv_pmos  w=1u     l=10u     $ 0.5 nA, half of xpbp
xnbn       vbn      vbn      vssa     vssa     sg13_lv_nmos  w=0.5u   l=20u     $ diode at the density of the cmfb tails

* ---------------------------------------------------------------- nmos cascode bias
* A plain diode lifts vcn too little above the cascodes. Under the replica
* sits a stack 80 times weaker on the same gate, which adds about 4 UT, so
* a 2/2 cascode at 0.3 nA holds its source at 0.10 to 0.13 V at all three
* corners.
xpcn       vcn      vbp      vdda     vdda     sg13_lv_pmos  w=0.5u   l=10u     $ 0.25 nA, quarter of xpbp
xncn       vcn      vcn      vcnm     vssa     sg13_lv_nmos  w=2u     l=2u      $ replica of the 2/2 cascodes
xncs1      vcnm     vcn      vssa     vssa     sg13_lv_nmos  w=0.15u l=12u  $ stack of six, strength 1/80 of xncn

* ---------------------------------------------------------------- pmos cascode bias
xncp1      vcp      iref     vssa     vssa     sg13_lv_nmos  w=0.15u l=480u  $ twin of xnref1a, two units in series give 0.5 nA
xpcp       vcp      vcp      vdda     vdda     sg13_lv_pmos  w=0.5u   l=15u     $ weak diode, long for a low vcp

* ---------------------------------------------------------------- vcmo
* Each diode sits in its own well with its bulk on its source, so the four
* drops are equal and vcmo stays at vdda/2 over process and temperature.
xpcm1      cm1      cm1      vdda     vdda     sg13_lv_pmos  w=0.3u   l=40u     $ 0.3 nA at tt, 8 pA at ss_cold, 3.8 nA at ff_hot
xpcm2      vcmo     vcmo     cm1      cm1      sg13_lv_pmos  w=0.3u   l=40u     $ twin of xpcm1
xpcm3      cm3      cm3      vcmo     vcmo     sg13_lv_pmos  w=0.3u   l=40u     $ twin of xpcm1
xpcm4      vssa     vssa     cm3      cm3      sg13_lv_pmos  w=0.3u   l=40u     $ twin of xpcm1

* ---------------------------------------------------------------- estimated wire loads
cwire_vcmo vcmo   vssa   20f    $ to the cmfb, reset and comparator, 400 um
cwire_iref iref   vssa   10f    $ mirror gate line, 200 um
cwire_vbn  vbn    vssa   10f    $ to the cmfb tails, 200 um
cwire_vbp  vbp    vssa   10f    $ to the cmfb tails, 200 um
cwire_vcn  vcn    vssa   10f    $ to the ota cascodes, 200 um
cwire_vcp  vcp    vssa   10f    $ to the ota cascodes, 200 um
.ends ap_bias
