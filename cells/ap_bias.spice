* ------------------------------------------------------------------
* ap_bias.spice  reference mirrors, cascode biases and vcmo
* ------------------------------------------------------------------
.subckt ap_bias iref vcmo idac vbn vbp vcn vcp vdda vssa

* ---------------------------------------------------------------- reference
* Long lv NMOS pass nanoamps with almost no gate voltage, and at ff_hot a
* diode of ordinary density sits at 1 UT, out of saturation, so its copies
* run 60% high. Every unit here is four 0.15/60 devices in series, dense
* enough to hold the diode at 4 UT or more at every corner.
xnref1a    iref     iref     nref1_1  vssa     sg13_lv_nmos  w=0.15u  l=60u     $ 1 nA a unit, stack of four for 0.12 V at ff_hot
xnref1b    nref1_1  iref     nref1_2  vssa     sg13_lv_nmos  w=0.15u  l=60u     $ twin of xnref1a
xnref1c    nref1_2  iref     nref1_3  vssa     sg13_lv_nmos  w=0.15u  l=60u     $ twin of xnref1a
xnref1d    nref1_3  iref     vssa     vssa     sg13_lv_nmos  w=0.15u  l=60u     $ twin of xnref1a
xnref2a    iref     iref     nref2_1  vssa     sg13_lv_nmos  w=0.15u  l=60u     $ twin of xnref1a
xnref2b    nref2_1  iref     nref2_2  vssa     sg13_lv_nmos  w=0.15u  l=60u     $ twin of xnref1a
xnref2c    nref2_2  iref     nref2_3  vssa     sg13_lv_nmos  w=0.15u  l=60u     $ twin of xnref1a
xnref2d    nref2_3  iref     vssa     vssa     sg13_lv_nmos  w=0.15u  l=60u     $ twin of xnref1a
xnref3a    iref     iref     nref3_1  vssa     sg13_lv_nmos  w=0.15u  l=60u     $ twin of xnref1a
xnref3b    nref3_1  iref     nref3_2  vssa     sg13_lv_nmos  w=0.15u  l=60u     $ twin of xnref1a
xnref3c    nref3_2  iref     nref3_3  vssa     sg13_lv_nmos  w=0.15u  l=60u     $ twin of xnref1a
xnref3d    nref3_3  iref     vssa     vssa     sg13_lv_nmos  w=0.15u  l=60u     $ twin of xnref1a
xnref4a    iref     iref     nref4_1  vssa     sg13_lv_nmos  w=0.15u  l=60u     $ twin of xnref1a
xnref4b    nref4_1  iref     nref4_2  vssa     sg13_lv_nmos  w=0.15u  l=60u     $ twin of xnref1a
xnref4c    nref4_2  iref     nref4_3  vssa     sg13_lv_nmos  w=0.15u  l=60u     $ twin of xnref1a
xnref4d    nref4_3  iref     vssa     vssa     sg13_lv_nmos  w=0.15u  l=60u     $ twin of xnref1a

* ---------------------------------------------------------------- ladder reference
xndac1a    idac     iref     ndac1_1  vssa     sg13_lv_nmos  w=0.15u  l=60u     $ twin of xnref1a, two units give 2 nA
xndac1b    ndac1_1  iref     ndac1_2  vssa     sg13_lv_nmos  w=0.15u  l=60u     $ twin of xnref1a
xndac1c    ndac1_2  iref     ndac1_3  vssa     sg13_lv_nmos  w=0.15u  l=60u     $ twin of xnref1a
xndac1d    ndac1_3  iref     vssa     vssa     sg13_lv_nmos  w=0.15u  l=60u     $ twin of xnref1a
xndac2a    idac     iref     ndac2_1  vssa     sg13_lv_nmos  w=0.15u  l=60u     $ twin of xnref1a
xndac2b    ndac2_1  iref     ndac2_2  vssa     sg13_lv_nmos  w=0.15u  l=60u     $ twin of xnref1a
xndac2c    ndac2_2  iref     ndac2_3  vssa     sg13_lv_nmos  w=0.15u  l=60u     $ twin of xnref1a
xndac2d    ndac2_3  iref     vssa     vssa     sg13_lv_nmos  w=0.15u  l=60u     $ twin of xnref1a

* ---------------------------------------------------------------- pmos tail bias
xnbpa      vbp      iref     nbp_1    vssa     sg13_lv_nmos  w=0.15u  l=60u     $ twin of xnref1a, 1 nA
xnbpb      nbp_1    iref     nbp_2    vssa     sg13_lv_nmos  w=0.15u  l=60u     $ twin of xnref1a
xnbpc      nbp_2    iref     nbp_3    vssa     sg13_lv_nmos  w=0.15u  l=60u     $ twin of xnref1a
xnbpd      nbp_3    iref     vssa     vssa     sg13_lv_nmos  w=0.15u  l=60u     $ twin of xnref1a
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
xncs1      vcnm     vcn      vcn1     vssa     sg13_lv_nmos  w=0.15u  l=2u      $ stack of six, strength 1/80 of xncn
xncs2      vcn1     vcn      vcn2     vssa     sg13_lv_nmos  w=0.15u  l=2u      $ twin of xncs1
xncs3      vcn2     vcn      vcn3     vssa     sg13_lv_nmos  w=0.15u  l=2u      $ twin of xncs1
xncs4      vcn3     vcn      vcn4     vssa     sg13_lv_nmos  w=0.15u  l=2u      $ twin of xncs1
xncs5      vcn4     vcn      vcn5     vssa     sg13_lv_nmos  w=0.15u  l=2u      $ twin of xncs1
xncs6      vcn5     vcn      vssa     vssa     sg13_lv_nmos  w=0.15u  l=2u      $ twin of xncs1

* ---------------------------------------------------------------- pmos cascode bias
xncp1      vcp      iref     ncp_1    vssa     sg13_lv_nmos  w=0.15u  l=60u     $ twin of xnref1a, two units in series give 0.5 nA
xncp2      ncp_1    iref     ncp_2    vssa     sg13_lv_nmos  w=0.15u  l=60u     $ twin of xnref1a
xncp3      ncp_2    iref     ncp_3    vssa     sg13_lv_nmos  w=0.15u  l=60u     $ twin of xnref1a
xncp4      ncp_3    iref     ncp_4    vssa     sg13_lv_nmos  w=0.15u  l=60u     $ twin of xnref1a
xncp5      ncp_4    iref     ncp_5    vssa     sg13_lv_nmos  w=0.15u  l=60u     $ twin of xnref1a
xncp6      ncp_5    iref     ncp_6    vssa     sg13_lv_nmos  w=0.15u  l=60u     $ twin of xnref1a
xncp7      ncp_6    iref     ncp_7    vssa     sg13_lv_nmos  w=0.15u  l=60u     $ twin of xnref1a
xncp8      ncp_7    iref     vssa     vssa     sg13_lv_nmos  w=0.15u  l=60u     $ twin of xnref1a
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
