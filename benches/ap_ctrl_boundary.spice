* ----------------------------------------------------------------------------
* ap_ctrl_boundary.spice  ap_ctrl in co-simulation, kit buffers at its outputs
* ----------------------------------------------------------------------------
* The deck defines the d_cosim model ap_ctrl_image with the compiled sequence
* (a Verilator image of ap_ctrl_cosim, built by make).
* Bridges only feed kit standard cells, so every analog input sees a real
* driver on vddd.

.subckt ap_ctrl_boundary cmp zero cal strobe basis
+ code7 code6 code5 code4 code3 code2 code1 code0
+ done trim_error busy mark ramp_up ramp_down sign vddd vssa

* comparator into the logic
abridge_in [cmp] [cmp_d] ap_bridge_in

* logic
alogic [cmp_d] [zero_d cal_d strobe_d basis_d c7_d c6_d c5_d c4_d c3_d c2_d c1_d c0_d
+ done_d error_d busy_d mark_d up_d down_d sign_d pre_d] ap_ctrl_image

* look-ahead line: it toggles 1 us before any other line changes, and its
* bridge edge keeps the analog steps short up to that change. It reaches no
* circuit, only its own load.
abridge_pre [pre_d] [pre_a] ap_bridge_out
rpre pre_a vssa 1meg

* logic levels to the buffer inputs
abridge_out [zero_d cal_d strobe_d basis_d c7_d c6_d c5_d c4_d c3_d c2_d c1_d c0_d
+ done_d error_d busy_d mark_d up_d down_d sign_d]
+ [zero_a cal_a strobe_a basis_a c7_a c6_a c5_a c4_a c3_a c2_a c1_a c0_a
+ done_a error_a busy_a mark_a up_a down_a sign_a] ap_bridge_out

* output drivers
* zero, cal, basis and code7 arrive inverted and pass an inverter
xinv_zero   zero       zero_a   vddd vssa sg13g2_inv_1
xinv_cal    cal        cal_a    vddd vssa sg13g2_inv_1
xbuf_strobe strobe     strobe_a vddd vssa sg13g2_buf_1
xinv_basis  basis      basis_a  vddd vssa sg13g2_inv_1
xinv_code7  code7      c7_a     vddd vssa sg13g2_inv_1
xbuf_code6  code6      c6_a     vddd vssa sg13g2_buf_1
xbuf_code5  code5      c5_a     vddd vssa sg13g2_buf_1
xbuf_code4  code4      c4_a     vddd vssa sg13g2_buf_1
xbuf_code3  code3      c3_a     vddd vssa sg13g2_buf_1
xbuf_code2  code2      c2_a     vddd vssa sg13g2_buf_1
xbuf_code1  code1      c1_a     vddd vssa sg13g2_buf_1
xbuf_code0  code0      c0_a     vddd vssa sg13g2_buf_1
xbuf_done   done       done_a   vddd vssa sg13g2_buf_1
xbuf_error  trim_error error_a  vddd vssa sg13g2_buf_1
xbuf_busy   busy       busy_a   vddd vssa sg13g2_buf_1
xbuf_mark   mark       mark_a   vddd vssa sg13g2_buf_1
xbuf_up     ramp_up    up_a     vddd vssa sg13g2_buf_1
xbuf_down   ramp_down  down_a   vddd vssa sg13g2_buf_1
xbuf_sign   sign       sign_a   vddd vssa sg13g2_buf_1

* estimated wire loads
* A buffer with nothing on its output switches in femtoseconds, and the
* transient stalled on such an edge, so every line carries its wire.
cwire_zero       zero       vssa 10f
cwire_cal        cal        vssa 10f
cwire_strobe     strobe     vssa 10f
cwire_basis      basis      vssa 10f
cwire_code7      code7      vssa 10f
cwire_code6      code6      vssa 10f
cwire_code5      code5      vssa 10f
cwire_code4      code4      vssa 10f
cwire_code3      code3      vssa 10f
cwire_code2      code2      vssa 10f
cwire_code1      code1      vssa 10f
cwire_code0      code0      vssa 10f
cwire_done       done       vssa 10f
cwire_trim_error trim_error vssa 10f
cwire_busy       busy       vssa 10f
cwire_mark       mark       vssa 10f
cwire_ramp_up    ramp_up    vssa 10f
cwire_ramp_down  ramp_down  vssa 10f
cwire_sign       sign       vssa 10f

.model ap_bridge_in adc_bridge in_low={vdd_d/2} in_high={vdd_d/2} rise_delay=1n fall_delay=1n
.model ap_bridge_out dac_bridge out_low=0 out_high={vdd_d} out_undef={vdd_d/2}
+ input_load=1f t_rise=5n t_fall=5n

.ends ap_ctrl_boundary
