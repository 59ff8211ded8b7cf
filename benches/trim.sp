* trim: offset search on the whole channel, residual and untrimmed output offset
* ----------------------------------------------------------------------------
* Sequence (ap_ctrl_cosim, sequence 0): power-up, trim from tick 20, one window
* at the chosen code with zero input from tick 5700, then a window whose input
* ramps the outputs slowly through zero while sample strobes read the sign.
.include $ROOT/cells/ap_core.spice
.include $ROOT/cells/ap_channel.spice
.include $ROOT/benches/ap_ctrl_boundary.spice

* ---- supplies and reference
* Every supply and the input common mode ramp from 0 in 1 ms, so the run
* starts from a powered-down channel. With the supplies up at the start, the
* operating point failed in some mismatch samples at ss_cold.
vdda vdda 0 pwl(0 0 1m {vdd})
vddd vddd 0 pwl(0 0 1m {vdd_d})
vssa vssa 0 0
vref_supply ref_supply 0 pwl(0 0 1m {vdd})
vcm_ramp cm_ramp 0 pwl(0 0 1m {vicm})
.include $ROOT/benches/reference.spice

* ---- input: 10 kohm sources, a differential only in the ramp window
* The outputs ramp down for 8 ticks, then up through the comparator's offset
* with a strobe every 2 ticks, 8 strobes. The rates are set for the lowest
* Gm/C at gain code 8 (46 /s, ff_hot): 9 mV down reaches -3.3 mV, and 10 mV
* up spans -3.3 to +3.1 mV in 0.92 mV strobes. Faster corners span more.
.param ramp_down_mv = 9
.param ramp_up_mv   = 10
bcm  cm_src  0 v = v(cm_ramp)
binp inp_src 0 v = v(cm_ramp) + 0.5m * ({ramp_up_mv} * v(ramp_up) - {ramp_down_mv} * v(ramp_down)) / {vdd_d}
binn inn_src 0 v = v(cm_ramp) - 0.5m * ({ramp_up_mv} * v(ramp_up) - {ramp_down_mv} * v(ramp_down)) / {vdd_d}
rcm  cm_src  vcmi 10k
rinp inp_src inp  10k
rinn inn_src inn  10k

* ---- gain code 8 from the MCU's pins
xtie_hi gain_hi vddd vssa sg13g2_tiehi
xtie_lo gain_lo vddd vssa sg13g2_tielo

* ---- MCU load on each output
.include $ROOT/benches/mcu_load.spice

* ---- channel and logic
xchannel inp inn vcmi outp outn iref basis cal zero strobe
+ gain_lo gain_lo gain_lo gain_hi
+ code0 code1 code2 code3 code4 code5 code6 code7 cmp vdda vddd vssa ap_channel
xlogic cmp zero cal strobe basis code7 code6 code5 code4 code3 code2 code1 code0
+ done trim_error busy mark ramp_up ramp_down sign vddd vssa ap_ctrl_boundary
.model ap_ctrl_image d_cosim simulation="$ROOT/build/rtl/trim/ap_ctrl_cosim.so"

.csparam logic_high = {vdd_d}

* Output and node currents are picoamps, so the current tolerance sits far
* below ngspice's default of 1 pA.
.options abstol=1e-15

.control
set num_threads=1
save v(outp) v(outn) v(strobe) v(mark) v(cmp) v(ramp_up) v(trim_error)
+ v(code0) v(code1) v(code2) v(code3) v(code4) v(code5) v(code6) v(code7)
tran 10m 6.19 0 10m
let vdiff = v(outp) - v(outn)
let half = logic_high / 2

* untrimmed: end of the first search window, at code 128
meas tran t_first when v(strobe)=half rise=1
let t_before = t_first - 2u
meas tran v_untrimmed find vdiff at=$&t_before

* residual: the window at the chosen code, read in hold
meas tran t_read when v(mark)=half rise=1
meas tran v_residual find vdiff at=$&t_read

* chosen code and error flag at the read
let code_value = 0
let weight = 1
foreach bit 0 1 2 3 4 5 6 7
  meas tran level find v(code$bit) at=$&t_read
  if level > half
    let code_value = code_value + weight
  end
  let weight = weight * 2
end
meas tran error_level find v(trim_error) at=$&t_read

* comparator offset: first rising decision on the upward ramp, midway between
* the strobe that flipped and the one before it
meas tran t_up when v(ramp_up)=half rise=1
meas tran t_flip when v(cmp)=half rise=1 from=$&t_up
let t_prev = t_flip - 2m
meas tran v_flip find vdiff at=$&t_flip
meas tran v_prev find vdiff at=$&t_prev
let v_comparator = (v_flip + v_prev) / 2

let untrimmed_mv = 1000 * abs(v_untrimmed)
let comparator_mv = 1000 * v_comparator
let residual_mv = 1000 * (abs(v_residual) + abs(v_comparator))
let window_mv = 1000 * v_residual
let error_flag = error_level > half
echo "untrimmed_mv = $&untrimmed_mv"
echo "window_mv = $&window_mv"
echo "comparator_mv = $&comparator_mv"
echo "residual_mv = $&residual_mv"
echo "code = $&code_value"
echo "error = $&error_flag"
.endc
.end
