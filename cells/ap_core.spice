* ------------------------------------------------------------------
* ap_core.spice  OTA, common-mode feedback and trim DACs
* ------------------------------------------------------------------
.subckt ap_core ip in outp outn vcmo gain0 gain1 gain2 gain3
+ code0 code1 code2 code3 code4 code5 code6 code7 idac vbn vbp vcn vcp vddd vdda vssa

xota       ip in sa sb outp outn vcmfbp vcmfbn vcn vcp vdda vssa  ap_ota
xcmfb      outp outn vcmo vcmfbp vcmfbn vbn vbp vdda vssa  ap_cmfb
* The ladder's larger half goes to sb, so a higher trim code raises
* outp - outn, as ap_ctrl's search assumes (design failures, note 20).
xdac       gain0 gain1 gain2 gain3 code0 code1 code2 code3 code4 code5 code6 code7
+          sb sa idac vddd vdda vssa  ap_dac

* ---------------------------------------------------------------- wire loads
* None: the core is drawn, and its extracted netlist carries the wiring.
.ends ap_core
