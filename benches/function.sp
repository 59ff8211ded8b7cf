* function: trim, then 8 windows of a 5 Hz, 20 mV sinusoid against a 5 Hz basis
* ----------------------------------------------------------------------------
* Sequence (ap_ctrl_cosim, sequence 1): trim from tick 20, then a window every
* 425 ticks from tick 5700, so the input's phase at the start of each window
* steps by 45 degrees. Each coefficient is read in hold, 12 ms after its window.
.include $ROOT/cells/ap_core.spice
.include $ROOT/cells/ap_channel.spice
.include $ROOT/benches/ap_ctrl_boundary.spice
.param t_phase0 = 5.7035
.param amplitude = 10m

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

* ---- input: 20 mV differential sinusoid, 10 kohm sources
bcm  cm_src  0 v = v(cm_ramp)
binp inp_src 0 v = v(cm_ramp) + {amplitude} * sin(2 * pi * 5 * (time - {t_phase0}))
binn inn_src 0 v = v(cm_ramp) - {amplitude} * sin(2 * pi * 5 * (time - {t_phase0}))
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
.model ap_ctrl_image d_cosim simulation="$ROOT/build/rtl/function/ap_ctrl_cosim.so"

.csparam logic_high = {vdd_d}

* Output and node currents are picoamps, so the current tolerance sits far
* below ngspice's default of 1 pA.
.options abstol=1e-15

.control
set num_threads=1
save v(outp) v(outn) v(mark) v(zero) v(trim_error)
tran 5m 9.14 0 5m
let vdiff = v(outp) - v(outn)
let half = logic_high / 2

* coefficients, read in hold with zero still released
foreach window 1 2 3 4 5 6 7 8
  meas tran t_read when v(mark)=half rise=$window
  meas tran coefficient find vdiff at=$&t_read
  meas tran zero_level find v(zero) at=$&t_read
  if zero_level > half
    echo "read_in_reset = $window"
  end
  let coefficient_mv = 1000 * coefficient
  let index = $window - 1
  echo "coef_mv$&index = $&coefficient_mv"
end
meas tran error_level find v(trim_error) at=$&t_read
let error_flag = error_level > half
echo "trim_error = $&error_flag"
.endc
.end
