* ------------------------------------------------------------------
* ap_dac.spice  gain and offset-trim current DACs, MOS divider
* ------------------------------------------------------------------
.subckt ap_dac gain0 gain1 gain2 gain3 code0 code1 code2 code3 code4 code5 code6 code7
+ sa sb idac vddd vdda vssa

* ---------------------------------------------------------------- logic complements
xinvg0     gain0_b gain0 vddd vssa            sg13g2_inv_1
xinvg1     gain1_b gain1 vddd vssa            sg13g2_inv_1
xinvg2     gain2_b gain2 vddd vssa            sg13g2_inv_1
xinvg3     gain3_b gain3 vddd vssa            sg13g2_inv_1
xinvc0     code0_b code0 vddd vssa            sg13g2_inv_1
xinvc1     code1_b code1 vddd vssa            sg13g2_inv_1
xinvc2     code2_b code2 vddd vssa            sg13g2_inv_1
xinvc3     code3_b code3 vddd vssa            sg13g2_inv_1

* thermometer code of code[7:4], segment j asserted when code[7:4] >= j
xdec2_1    therm2_1 code5 code4 vddd vssa     sg13g2_or2_1
xdec2_3    therm2_3 code5 code4 vddd vssa     sg13g2_and2_1
xdec3_1    therm3_1 code6 therm2_1 vddd vssa  sg13g2_or2_1
xdec3_2    therm3_2 code6 code5 vddd vssa     sg13g2_or2_1
xdec3_3    therm3_3 code6 therm2_3 vddd vssa  sg13g2_or2_1
xdec3_5    therm3_5 code6 therm2_1 vddd vssa  sg13g2_and2_1
xdec3_6    therm3_6 code6 code5 vddd vssa     sg13g2_and2_1
xdec3_7    therm3_7 code6 therm2_3 vddd vssa  sg13g2_and2_1
xdec4_1    seg1 code7 therm3_1 vddd vssa      sg13g2_or2_1
xdec4_2    seg2 code7 therm3_2 vddd vssa      sg13g2_or2_1
xdec4_3    seg3 code7 therm3_3 vddd vssa      sg13g2_or2_1
xdec4_4    seg4 code7 code6 vddd vssa         sg13g2_or2_1
xdec4_5    seg5 code7 therm3_5 vddd vssa      sg13g2_or2_1
xdec4_6    seg6 code7 therm3_6 vddd vssa      sg13g2_or2_1
xdec4_7    seg7 code7 therm3_7 vddd vssa      sg13g2_or2_1
xdec4_9    seg9 code7 therm3_1 vddd vssa      sg13g2_and2_1
xdec4_10   seg10 code7 therm3_2 vddd vssa     sg13g2_and2_1
xdec4_11   seg11 code7 therm3_3 vddd vssa     sg13g2_and2_1
xdec4_12   seg12 code7 code6 vddd vssa        sg13g2_and2_1
xdec4_13   seg13 code7 therm3_5 vddd vssa     sg13g2_and2_1
xdec4_14   seg14 code7 therm3_6 vddd vssa     sg13g2_and2_1
xdec4_15   seg15 code7 therm3_7 vddd vssa     sg13g2_and2_1
xinvs1     seg1_b seg1 vddd vssa              sg13g2_inv_1
xinvs2     seg2_b seg2 vddd vssa              sg13g2_inv_1
xinvs3     seg3_b seg3 vddd vssa              sg13g2_inv_1
xinvs4     seg4_b seg4 vddd vssa              sg13g2_inv_1
xinvs5     seg5_b seg5 vddd vssa              sg13g2_inv_1
xinvs6     seg6_b seg6 vddd vssa              sg13g2_inv_1
xinvs7     seg7_b seg7 vddd vssa              sg13g2_inv_1
xinvs8     seg8_b code7 vddd vssa             sg13g2_inv_1
xinvs9     seg9_b seg9 vddd vssa              sg13g2_inv_1
xinvs10    seg10_b seg10 vddd vssa            sg13g2_inv_1
xinvs11    seg11_b seg11 vddd vssa            sg13g2_inv_1
xinvs12    seg12_b seg12 vddd vssa            sg13g2_inv_1
xinvs13    seg13_b seg13 vddd vssa            sg13g2_inv_1
xinvs14    seg14_b seg14 vddd vssa            sg13g2_inv_1
xinvs15    seg15_b seg15 vddd vssa            sg13g2_inv_1

* ---------------------------------------------------------------- reference
* The reference is a composite diode. Its upper half is 11 stacks of two gain
* units, so 2 nA sets the unit current Iu that 11 single units would at 4 nA.
* Its lower half is 24 divider units, 109 times stronger as the divider is at
* gain code 8, and holds ref_mid 0.1 V below vdda. The gain sources and the
* divider form the same composite, so the gain sources need no cascode bias
* of their own and the whole DAC takes 0.25 V of headroom.
xref0a     ref0 idac vdda vdda             sg13_lv_pmos  w=0.3u l=30u         $ 0.18 nA, weak inversion, long for gain matching
xref0b     ref_mid idac ref0 vdda          sg13_lv_pmos  w=0.3u l=30u         $ stacked twin of xref0a
xref1a     ref1 idac vdda vdda             sg13_lv_pmos  w=0.3u l=30u
xref1b     ref_mid idac ref1 vdda          sg13_lv_pmos  w=0.3u l=30u
xref2a     ref2 idac vdda vdda             sg13_lv_pmos  w=0.3u l=30u
xref2b     ref_mid idac ref2 vdda          sg13_lv_pmos  w=0.3u l=30u
xref3a     ref3 idac vdda vdda             sg13_lv_pmos  w=0.3u l=30u
xref3b     ref_mid idac ref3 vdda          sg13_lv_pmos  w=0.3u l=30u
xref4a     ref4 idac vdda vdda             sg13_lv_pmos  w=0.3u l=30u
xref4b     ref_mid idac ref4 vdda          sg13_lv_pmos  w=0.3u l=30u
xref5a     ref5 idac vdda vdda             sg13_lv_pmos  w=0.3u l=30u
xref5b     ref_mid idac ref5 vdda          sg13_lv_pmos  w=0.3u l=30u
xref6a     ref6 idac vdda vdda             sg13_lv_pmos  w=0.3u l=30u
xref6b     ref_mid idac ref6 vdda          sg13_lv_pmos  w=0.3u l=30u
xref7a     ref7 idac vdda vdda             sg13_lv_pmos  w=0.3u l=30u
xref7b     ref_mid idac ref7 vdda          sg13_lv_pmos  w=0.3u l=30u
xref8a     ref8 idac vdda vdda             sg13_lv_pmos  w=0.3u l=30u
xref8b     ref_mid idac ref8 vdda          sg13_lv_pmos  w=0.3u l=30u
xref9a     ref9 idac vdda vdda             sg13_lv_pmos  w=0.3u l=30u
xref9b     ref_mid idac ref9 vdda          sg13_lv_pmos  w=0.3u l=30u
xref10a    ref10 idac vdda vdda            sg13_lv_pmos  w=0.3u l=30u
xref10b    ref_mid idac ref10 vdda         sg13_lv_pmos  w=0.3u l=30u

* range devices, on below gain code 8
* Five devices, each as strong as a stack of two units, join the upper half
* while gain3 is low, so Iu falls by 5.5/8 and gain3 scales every unit rather
* than adding eight. The codes then step by at most 1/18 over a range of 2.0.
xpass3     range_gate gain3 idac vdda         sg13_lv_pmos  w=0.15u l=2u         $ joins the range gates to idac
xpull3     range_gate gain3_b vdda vdda       sg13_lv_pmos  w=0.15u l=2u         $ parks them at vdda
xrange0    ref_mid range_gate vdda vdda    sg13_lv_pmos  w=0.3u l=60u         $ a single device, so no inner node floats while off
xrange1    ref_mid range_gate vdda vdda    sg13_lv_pmos  w=0.3u l=60u
xrange2    ref_mid range_gate vdda vdda    sg13_lv_pmos  w=0.3u l=60u
xrange3    ref_mid range_gate vdda vdda    sg13_lv_pmos  w=0.3u l=60u
xrange4    ref_mid range_gate vdda vdda    sg13_lv_pmos  w=0.3u l=60u
xreflow    idac idac ref_mid vdda          sg13_lv_pmos  w=72u l=12u ng=24    $ 2 nA, divider units so ref_mid tracks sum

* ---------------------------------------------------------------- gain sources
* Each unit gives 2 Iu to the divider. gain[2:0] adds 0 to 7 units to 18.
xfix0      sum idac vdda vdda                 sg13_lv_pmos  w=0.3u l=30u         $ 0.36 nA each from gain code 8, twin of xref0a
xfix1      sum idac vdda vdda                 sg13_lv_pmos  w=0.3u l=30u
xfix2      sum idac vdda vdda                 sg13_lv_pmos  w=0.3u l=30u
xfix3      sum idac vdda vdda                 sg13_lv_pmos  w=0.3u l=30u
xfix4      sum idac vdda vdda                 sg13_lv_pmos  w=0.3u l=30u
xfix5      sum idac vdda vdda                 sg13_lv_pmos  w=0.3u l=30u
xfix6      sum idac vdda vdda                 sg13_lv_pmos  w=0.3u l=30u
xfix7      sum idac vdda vdda                 sg13_lv_pmos  w=0.3u l=30u
xfix8      sum idac vdda vdda                 sg13_lv_pmos  w=0.3u l=30u
xfix9      sum idac vdda vdda                 sg13_lv_pmos  w=0.3u l=30u
xfix10     sum idac vdda vdda                 sg13_lv_pmos  w=0.3u l=30u
xfix11     sum idac vdda vdda                 sg13_lv_pmos  w=0.3u l=30u
xfix12     sum idac vdda vdda                 sg13_lv_pmos  w=0.3u l=30u
xfix13     sum idac vdda vdda                 sg13_lv_pmos  w=0.3u l=30u
xfix14     sum idac vdda vdda                 sg13_lv_pmos  w=0.3u l=30u
xfix15     sum idac vdda vdda                 sg13_lv_pmos  w=0.3u l=30u
xfix16     sum idac vdda vdda                 sg13_lv_pmos  w=0.3u l=30u
xfix17     sum idac vdda vdda                 sg13_lv_pmos  w=0.3u l=30u

* gain bit 0, 1 unit
xpass0     gain0_gate gain0_b idac vdda       sg13_lv_pmos  w=0.15u l=2u         $ joins the unit gates to idac
xpull0     gain0_gate gain0 vdda vdda         sg13_lv_pmos  w=0.15u l=2u         $ parks them at vdda, long for low leakage
xgain0_0   sum gain0_gate vdda vdda           sg13_lv_pmos  w=0.3u l=30u         $ twin of xref0a

* gain bit 1, 2 units
xpass1     gain1_gate gain1_b idac vdda       sg13_lv_pmos  w=0.15u l=2u
xpull1     gain1_gate gain1 vdda vdda         sg13_lv_pmos  w=0.15u l=2u
xgain1_0   sum gain1_gate vdda vdda           sg13_lv_pmos  w=0.3u l=30u
xgain1_1   sum gain1_gate vdda vdda           sg13_lv_pmos  w=0.3u l=30u

* gain bit 2, 4 units
xpass2     gain2_gate gain2_b idac vdda       sg13_lv_pmos  w=0.15u l=2u
xpull2     gain2_gate gain2 vdda vdda         sg13_lv_pmos  w=0.15u l=2u
xgain2_0   sum gain2_gate vdda vdda           sg13_lv_pmos  w=0.3u l=30u
xgain2_1   sum gain2_gate vdda vdda           sg13_lv_pmos  w=0.3u l=30u
xgain2_2   sum gain2_gate vdda vdda           sg13_lv_pmos  w=0.3u l=30u
xgain2_3   sum gain2_gate vdda vdda           sg13_lv_pmos  w=0.3u l=30u

* ---------------------------------------------------------------- divider
* Every divider device has its gate on idac and its bulk on vdda, so the currents
* divide by strength alone. 80 unit strengths share the summed current: 32 to
* each half and 16 to the trim, which covers +-20% of the half current Is.
xhalfa     sa idac sum vdda                   sg13_lv_pmos  w=96u l=12u ng=32    $ 32 units for the sa half, saturated
xhalfb     sb idac sum vdda                   sg13_lv_pmos  w=96u l=12u ng=32    $ 32 units for the sb half

* segments for code[7:4], one unit (16 LSB) each
* Every leg adds the same leakage at its output edge, whatever its weight:
* about 6 pA at ff_hot from each 3 um leg drain (drain junction and gate
* overlap) against a 5 pA LSB, so the major steps are wrong there.
xseg1      tap1 idac sum vdda                 sg13_lv_pmos  w=3u l=12u           $ 36 um2 for 1.1% matching, 16 LSB
xsega1     sa seg1 tap1 vssa                  sg13_lv_nmos  w=0.15u l=0.13u      $ minimum switch, gate current 0.01 pA at tt
xsegb1     sb seg1_b tap1 vssa                sg13_lv_nmos  w=0.15u l=0.13u
xseg2      tap2 idac sum vdda                 sg13_lv_pmos  w=3u l=12u           $ copy of xseg1
xsega2     sa seg2 tap2 vssa                  sg13_lv_nmos  w=0.15u l=0.13u
xsegb2     sb seg2_b tap2 vssa                sg13_lv_nmos  w=0.15u l=0.13u
xseg3      tap3 idac sum vdda                 sg13_lv_pmos  w=3u l=12u
xsega3     sa seg3 tap3 vssa                  sg13_lv_nmos  w=0.15u l=0.13u
xsegb3     sb seg3_b tap3 vssa                sg13_lv_nmos  w=0.15u l=0.13u
xseg4      tap4 idac sum vdda                 sg13_lv_pmos  w=3u l=12u
xsega4     sa seg4 tap4 vssa                  sg13_lv_nmos  w=0.15u l=0.13u
xsegb4     sb seg4_b tap4 vssa                sg13_lv_nmos  w=0.15u l=0.13u
xseg5      tap5 idac sum vdda                 sg13_lv_pmos  w=3u l=12u
xsega5     sa seg5 tap5 vssa                  sg13_lv_nmos  w=0.15u l=0.13u
xsegb5     sb seg5_b tap5 vssa                sg13_lv_nmos  w=0.15u l=0.13u
xseg6      tap6 idac sum vdda                 sg13_lv_pmos  w=3u l=12u
xsega6     sa seg6 tap6 vssa                  sg13_lv_nmos  w=0.15u l=0.13u
xsegb6     sb seg6_b tap6 vssa                sg13_lv_nmos  w=0.15u l=0.13u
xseg7      tap7 idac sum vdda                 sg13_lv_pmos  w=3u l=12u
xsega7     sa seg7 tap7 vssa                  sg13_lv_nmos  w=0.15u l=0.13u
xsegb7     sb seg7_b tap7 vssa                sg13_lv_nmos  w=0.15u l=0.13u
xseg8      tap8 idac sum vdda                 sg13_lv_pmos  w=3u l=12u
xsega8     sa code7 tap8 vssa                  sg13_lv_nmos  w=0.15u l=0.13u
xsegb8     sb seg8_b tap8 vssa                sg13_lv_nmos  w=0.15u l=0.13u
xseg9      tap9 idac sum vdda                 sg13_lv_pmos  w=3u l=12u
xsega9     sa seg9 tap9 vssa                  sg13_lv_nmos  w=0.15u l=0.13u
xsegb9     sb seg9_b tap9 vssa                sg13_lv_nmos  w=0.15u l=0.13u
xseg10     tap10 idac sum vdda                sg13_lv_pmos  w=3u l=12u
xsega10    sa seg10 tap10 vssa                sg13_lv_nmos  w=0.15u l=0.13u
xsegb10    sb seg10_b tap10 vssa              sg13_lv_nmos  w=0.15u l=0.13u
xseg11     tap11 idac sum vdda                sg13_lv_pmos  w=3u l=12u
xsega11    sa seg11 tap11 vssa                sg13_lv_nmos  w=0.15u l=0.13u
xsegb11    sb seg11_b tap11 vssa              sg13_lv_nmos  w=0.15u l=0.13u
xseg12     tap12 idac sum vdda                sg13_lv_pmos  w=3u l=12u
xsega12    sa seg12 tap12 vssa                sg13_lv_nmos  w=0.15u l=0.13u
xsegb12    sb seg12_b tap12 vssa              sg13_lv_nmos  w=0.15u l=0.13u
xseg13     tap13 idac sum vdda                sg13_lv_pmos  w=3u l=12u
xsega13    sa seg13 tap13 vssa                sg13_lv_nmos  w=0.15u l=0.13u
xsegb13    sb seg13_b tap13 vssa              sg13_lv_nmos  w=0.15u l=0.13u
xseg14     tap14 idac sum vdda                sg13_lv_pmos  w=3u l=12u
xsega14    sa seg14 tap14 vssa                sg13_lv_nmos  w=0.15u l=0.13u
xsegb14    sb seg14_b tap14 vssa              sg13_lv_nmos  w=0.15u l=0.13u
xseg15     tap15 idac sum vdda                sg13_lv_pmos  w=3u l=12u
xsega15    sa seg15 tap15 vssa                sg13_lv_nmos  w=0.15u l=0.13u
xsegb15    sb seg15_b tap15 vssa              sg13_lv_nmos  w=0.15u l=0.13u

* R-2R ladder for code[3:0] from one unit-strength input, 2R as two units in series
xlad3a     bit3_mid idac sum vdda             sg13_lv_pmos  w=3u l=12u           $ leg 8 LSB
xlad3b     bit3 idac bit3_mid vdda            sg13_lv_pmos  w=3u l=12u
xser1      ladder1 idac sum vdda              sg13_lv_pmos  w=3u l=12u           $ series R
xlad2a     bit2_mid idac ladder1 vdda         sg13_lv_pmos  w=3u l=12u           $ leg 4 LSB
xlad2b     bit2 idac bit2_mid vdda            sg13_lv_pmos  w=3u l=12u
xser2      ladder2 idac ladder1 vdda          sg13_lv_pmos  w=3u l=12u           $ series R
xlad1a     bit1_mid idac ladder2 vdda         sg13_lv_pmos  w=3u l=12u           $ leg 2 LSB
xlad1b     bit1 idac bit1_mid vdda            sg13_lv_pmos  w=3u l=12u
xser3      ladder3 idac ladder2 vdda          sg13_lv_pmos  w=3u l=12u           $ series R
xlad0a     bit0_mid idac ladder3 vdda         sg13_lv_pmos  w=3u l=12u           $ leg 1 LSB
xlad0b     bit0 idac bit0_mid vdda            sg13_lv_pmos  w=3u l=12u
xterma     term_mid idac ladder3 vdda         sg13_lv_pmos  w=3u l=12u           $ terminator 1 LSB
xtermb     term idac term_mid vdda            sg13_lv_pmos  w=3u l=12u

* ladder switches; the terminator always goes to sb, so code 128 is balanced
xbita3     sa code3 bit3 vssa                 sg13_lv_nmos  w=0.15u l=0.13u
xbitb3     sb code3_b bit3 vssa               sg13_lv_nmos  w=0.15u l=0.13u
xbita2     sa code2 bit2 vssa                 sg13_lv_nmos  w=0.15u l=0.13u
xbitb2     sb code2_b bit2 vssa               sg13_lv_nmos  w=0.15u l=0.13u
xbita1     sa code1 bit1 vssa                 sg13_lv_nmos  w=0.15u l=0.13u
xbitb1     sb code1_b bit1 vssa               sg13_lv_nmos  w=0.15u l=0.13u
xbita0     sa code0 bit0 vssa                 sg13_lv_nmos  w=0.15u l=0.13u
xbitb0     sb code0_b bit0 vssa               sg13_lv_nmos  w=0.15u l=0.13u
xterms     sa vssa term vssa                  sg13_lv_nmos  w=0.15u l=0.13u      $ dummy, keeps the leg loads equal
xtermt     sb vddd term vssa                  sg13_lv_nmos  w=0.15u l=0.13u
.ends ap_dac
