* ------------------------------------------------------------------
* ap_channel.spice  projection channel, analog top level
* ------------------------------------------------------------------
.subckt ap_channel inp inn vcmi outp outn iref basis cal zero strobe
+ gain0 gain1 gain2 gain3 code0 code1 code2 code3 code4 code5 code6 code7
+ cmp vdda vddd vssa

xswitch    inp inn vcmi ip in basis cal vddd vssa  ap_switch
xbias      iref vcmo idac vbn vbp vcn vcp vdda vssa  ap_bias
xcore      ip in outp outn vcmo gain0 gain1 gain2 gain3
+          code0 code1 code2 code3 code4 code5 code6 code7
+          idac vbn vbp vcn vcp vddd vdda vssa  ap_core
xreset     outp outn vcmo zero vddd vssa  ap_reset
xcomp      outp outn vcmo strobe cmp vdda vddd vssa  ap_comparator

* ---------------------------------------------------------------- integration capacitors
* 30 pF a side as four 7.5 pF cap_cmim, top plate on the output
xcoutp1    outp vssa  cap_cmim  w=70.7u l=70.7u
xcoutp2    outp vssa  cap_cmim  w=70.7u l=70.7u
xcoutp3    outp vssa  cap_cmim  w=70.7u l=70.7u
xcoutp4    outp vssa  cap_cmim  w=70.7u l=70.7u
xcoutn1    outn vssa  cap_cmim  w=70.7u l=70.7u
xcoutn2    outn vssa  cap_cmim  w=70.7u l=70.7u
xcoutn3    outn vssa  cap_cmim  w=70.7u l=70.7u
xcoutn4    outn vssa  cap_cmim  w=70.7u l=70.7u

* ---------------------------------------------------------------- estimated wire loads
cwire_outp outp vssa  50f    $ core to capacitor array, reset and comparator, 400 um
cwire_outn outn vssa  50f
cwire_vcmo vcmo vssa  20f    $ bias to core, reset and comparator
cwire_ip   ip   vssa  10f    $ commutator to pair
cwire_in   in   vssa  10f
.ends ap_channel
