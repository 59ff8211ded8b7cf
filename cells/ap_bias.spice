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
xpcn       vcn      vbp      vdda     vdda     sg13_lv_pmos  w=1u     l=10u     $ 0.5 nA, half of xpbp, for a line under 100 Mohm
xncn       vcn      vcn      vcnm     vssa     sg13_lv_nmos  w=4u     l=2u      $ two 2/2 cascode replicas side by side, 0.25 nA each
xncs1      vcnm     vcn      vcn1     vssa     sg13_lv_nmos  w=0.3u   l=2u      $ stack of six, strength 1/80 of xncn
xncs2      vcn1     vcn      vcn2     vssa     sg13_lv_nmos  w=0.3u   l=2u      $ twin of xncs1
xncs3      vcn2     vcn      vcn3     vssa     sg13_lv_nmos  w=0.3u   l=2u      $ twin of xncs1
xncs4      vcn3     vcn      vcn4     vssa     sg13_lv_nmos  w=0.3u   l=2u      $ twin of xncs1
xncs5      vcn4     vcn      vcn5     vssa     sg13_lv_nmos  w=0.3u   l=2u      $ twin of xncs1
xncs6      vcn5     vcn      vssa     vssa     sg13_lv_nmos  w=0.3u   l=2u      $ twin of xncs1

* ---------------------------------------------------------------- pmos cascode bias
xncp1      vcp      iref     ncp_1    vssa     sg13_lv_nmos  w=0.15u  l=60u     $ twin of xnref1a, two units in series give 0.5 nA
xncp2      ncp_1    iref     ncp_2    vssa     sg13_lv_nmos  w=0.15u  l=60u     $ twin of xnref1a
xncp3      ncp_2    iref     ncp_3    vssa     sg13_lv_nmos  w=0.15u  l=60u     $ twin of xnref1a
xncp4      ncp_3    iref     ncp_4    vssa     sg13_lv_nmos  w=0.15u  l=60u     $ twin of xnref1a
xncp5      ncp_4    iref     ncp_5    vssa     sg13_lv_nmos  w=0.15u  l=60u     $ twin of xnref1a
xncp6      ncp_5    iref     ncp_6    vssa     sg13_lv_nmos  w=0.15u  l=60u     $ twin of xnref1a
xncp7      ncp_6    iref     ncp_7    vssa     sg13_lv_nmos  w=0.15u  l=60u     $ twin of xnref1a
xncp8      ncp_7    iref     vssa     vssa     sg13_lv_nmos  w=0.15u  l=60u     $ twin of xnref1a
xpcp       vcp      vcp      vdda     vdda     sg13_lv_pmos  w=0.25u  l=60u     $ weak diode, 120 times weaker than a cascode

* ---------------------------------------------------------------- vcmo sinks
* The sinks of the vcmo reference and buffer copy a vbp share onto stacks of
* short segments, as the cmfb mirrors do. They keep their ratio to the pmos
* sources at ff_hot, and their small gates take no reference current: gate
* tunnelling on 0.15/60 um units drew about 0.13 nA from iref at tt.
xpvk       vk       vbp      vdda     vdda     sg13_lv_pmos  w=1u     l=10u     $ 0.5 nA, half of xpbp
xnvk1      vk       vk       nvk_1    vssa     sg13_lv_nmos  w=0.5u   l=0.13u   $ sink diode, four short segments
xnvk2      nvk_1    vk       nvk_2    vssa     sg13_lv_nmos  w=0.5u   l=0.13u   $ twin of xnvk1
xnvk3      nvk_2    vk       nvk_3    vssa     sg13_lv_nmos  w=0.5u   l=0.13u   $ twin of xnvk1
xnvk4      nvk_3    vk       vssa     vssa     sg13_lv_nmos  w=0.5u   l=0.13u   $ twin of xnvk1

* ---------------------------------------------------------------- vcmo reference
* Two follower stages, each a PMOS diode with its gate one level down and an
* NMOS follower above it, so the reference is twice the difference of a PMOS
* and an NMOS gate voltage. Both kinds move alike with process, and running
* the PMOS at four times the NMOS current adds enough PTAT to hold the level
* near 0.55 V at tt, ss_cold and ff_hot. Each PMOS sits in its own well with
* its bulk on its source.
xpvs1a     vr1      vbp      vdda     vdda     sg13_lv_pmos  w=2u     l=10u     $ 1 nA, a copy of xpbp
xpvs1b     vr1      vbp      vdda     vdda     sg13_lv_pmos  w=2u     l=10u     $ twin of xpvs1a, 2 nA together
xpvr1      vssa     vssa     vr1      vr1      sg13_lv_pmos  w=0.15u  l=66u     $ level diode, long and narrow as the reference units
xnvf1      vdda     vr1      vf1      vssa     sg13_lv_nmos  w=0.15u  l=60u     $ follower, same unit
xnvf1s1    vf1      vk       nvf1s_1  vssa     sg13_lv_nmos  w=0.5u   l=0.13u   $ 0.5 nA, a copy of the sink diode
xnvf1s2    nvf1s_1  vk       nvf1s_2  vssa     sg13_lv_nmos  w=0.5u   l=0.13u   $ twin of xnvf1s1
xnvf1s3    nvf1s_2  vk       nvf1s_3  vssa     sg13_lv_nmos  w=0.5u   l=0.13u   $ twin of xnvf1s1
xnvf1s4    nvf1s_3  vk       vssa     vssa     sg13_lv_nmos  w=0.5u   l=0.13u   $ twin of xnvf1s1
xpvs2a     vr2      vbp      vdda     vdda     sg13_lv_pmos  w=2u     l=10u     $ twin of xpvs1a
xpvs2b     vr2      vbp      vdda     vdda     sg13_lv_pmos  w=2u     l=10u     $ twin of xpvs1a
xpvr2      vssa     vf1      vr2      vr2      sg13_lv_pmos  w=0.15u  l=66u     $ twin of xpvr1
xnvf2      vdda     vr2      vref     vssa     sg13_lv_nmos  w=0.15u  l=60u     $ twin of xnvf1
xnvf2s1    vref     vk       nvf2s_1  vssa     sg13_lv_nmos  w=0.5u   l=0.13u   $ twin of xnvf1s1
xnvf2s2    nvf2s_1  vk       nvf2s_2  vssa     sg13_lv_nmos  w=0.5u   l=0.13u   $ twin of xnvf2s1
xnvf2s3    nvf2s_2  vk       nvf2s_3  vssa     sg13_lv_nmos  w=0.5u   l=0.13u   $ twin of xnvf2s1
xnvf2s4    nvf2s_3  vk       vssa     vssa     sg13_lv_nmos  w=0.5u   l=0.13u   $ twin of xnvf2s1

* ---------------------------------------------------------------- vcmo buffer
* Unity-gain follower with a 10 nA tail. A reset ties both 30 pF outputs to
* vcmo, and their common-mode error at full scale (up to 10 mV) must leave
* within 1 ms, so the follower needs about 150 nS into 62 pF.
xnbi       bx       vref     btail    vssa     sg13_lv_nmos  w=1u     l=40u     $ 40 um2 for 0.6 mV sigma, weak so xnbo keeps 0.15 V at ff_hot
xnbo       vcmo     vcmo     btail    vssa     sg13_lv_nmos  w=1u     l=40u     $ twin of xnbi, feedback side
xpbx       bx       bx       vdda     vdda     sg13_lv_pmos  w=4u     l=20u     $ mirror diode
xpbo       vcmo     bx       vdda     vdda     sg13_lv_pmos  w=4u     l=20u     $ twin of xpbx
xnbt1      btail    vk       nbt_1    vssa     sg13_lv_nmos  w=10u    l=0.13u ng=20 $ 10 nA, twenty sink-diode units a segment
xnbt2      nbt_1    vk       nbt_2    vssa     sg13_lv_nmos  w=10u    l=0.13u ng=20 $ twin of xnbt1
xnbt3      nbt_2    vk       nbt_3    vssa     sg13_lv_nmos  w=10u    l=0.13u ng=20 $ twin of xnbt1
xnbt4      nbt_3    vk       vssa     vssa     sg13_lv_nmos  w=10u    l=0.13u ng=20 $ twin of xnbt1
xcvcmo     vcmo     vssa     cap_cmim  w=36.5u  l=36.5u                        $ 2 pF decoupling, the follower's dominant pole

* ---------------------------------------------------------------- estimated wire loads
cwire_vcmo vcmo   vssa   20f    $ to the cmfb, reset and comparator, 400 um
cwire_vref vref   vssa   2f     $ local
cwire_iref iref   vssa   10f    $ mirror gate line, 200 um
cwire_vbn  vbn    vssa   10f    $ to the cmfb tails, 200 um
cwire_vbp  vbp    vssa   10f    $ to the cmfb tails, 200 um
cwire_vcn  vcn    vssa   10f    $ to the ota cascodes, 200 um
cwire_vcp  vcp    vssa   10f    $ to the ota cascodes, 200 um
.ends ap_bias
