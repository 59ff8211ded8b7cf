* ------------------------------------------------------------------
* ap_bias.spice  reference mirrors, cascode biases and vcmo
* ------------------------------------------------------------------
.subckt ap_bias iref vcmo idac vbn vbp vcn vcp vdda vssa

* reference diode, 4 nA
xnref      iref  iref  vssa  vssa  sg13_lv_nmos  w=4u     l=20u

* offset and gain ladder reference, 4 nA sunk from idac
xndac      dacm  iref  vssa  vssa  sg13_lv_nmos  w=4u     l=20u
xndacc     idac  vcn   dacm  vssa  sg13_lv_nmos  w=2u     l=2u

* pmos tail bias, 1 nA
xnbp       vbp   iref  vssa  vssa  sg13_lv_nmos  w=1u     l=20u
xpbp       vbp   vbp   vdda  vdda  sg13_lv_pmos  w=2u     l=10u

* nmos cascode bias, 0.25 nA into a diode 200 times weaker than the cascodes
xpcn       vcn   vbp   vdda  vdda  sg13_lv_pmos  w=0.5u   l=10u
xncn       vcn   vcn   vssa  vssa  sg13_lv_nmos  w=0.25u  l=50u

* pmos cascode bias, 0.25 nA
xncp       vcp   iref  vssa  vssa  sg13_lv_nmos  w=0.25u  l=20u
xpcp       vcp   vcp   vdda  vdda  sg13_lv_pmos  w=0.5u   l=15u

* vcmo at half the supply
* Each diode sits in its own well with its bulk on its source, so the four
* drops are equal and the tap stays at vdda/2 over process and temperature.
xpcm1      cm1   cm1   vdda  vdda  sg13_lv_pmos  w=0.6u   l=20u
xpcm2      vcmo  vcmo  cm1   cm1   sg13_lv_pmos  w=0.6u   l=20u
xpcm3      cm3   cm3   vcmo  vcmo  sg13_lv_pmos  w=0.6u   l=20u
xpcm4      vssa  vssa  cm3   cm3   sg13_lv_pmos  w=0.6u   l=20u

* ---------------------------------------------------------------- wire loads
cwire_vcmo vcmo  vssa  20f    $ vcmo reaches the reset switches and the cmfb
cwire_vbn  iref  vssa  10f
cwire_vbp  vbp   vssa  10f
cwire_vcn  vcn   vssa  10f
cwire_vcp  vcp   vssa  10f
.ends ap_bias
