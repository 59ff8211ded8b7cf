* gain: differential output for +20 mV and -20 mV DC over 400 ms at candidate gain codes
* ----------------------------------------------------------------------------
* Each run resets, integrates +20 mV for a window, resets, integrates -20 mV.
* Half the difference cancels the offset. Code 8 is run first, then the code
* that the ladder's steps predict, and its neighbours. A last
* run repeats the best code with the code stepped into it 10 us before each
* window opens, from the code with every bit the other way, so no run starts
* from an operating point at that code.
.include $ROOT/cells/ap_core.spice
.include $ROOT/cells/ap_channel.spice
.param amplitude = 10m

* ---- supplies and reference
* Every supply and the input common mode ramp from 0 in 1 ms, and the first
* window opens 12 ms later, after the bias has settled. Each run then starts
* from a powered-down channel, whose operating point is plain; the channel
* held at a code's operating point failed to converge at tt on the extracted
* core.
* Every bench source is a Norton equivalent, a current source across its own
* resistance. A voltage source puts its branch current in the matrix, and
* with nanoamps through it that current met its tolerance too rarely after a
* fast edge, so runs stopped with "timestep too small" (design failures,
* note 29).
idda         0 vdda pwl(0 0 1m {vdd})    $ 1 ohm supplies
rdda         vdda 0 1
iddd         0 vddd pwl(0 0 1m {vdd_d})
rddd         vddd 0 1
rssa         vssa 0 1
iref_supply  0 ref_supply pwl(0 0 1m {vdd})
rref_supply  ref_supply 0 1
.include $ROOT/benches/reference.spice

* ---- input: +20 mV in the first window, -20 mV in the second, 10 kohm sources
vcm_ramp     cm_ramp 0 pwl(0 0 1m {vicm})
vdm_src      dm 0 pwl(0 {amplitude} 412.9m {amplitude} 413m {-amplitude})
bcm          0 vcmi i = v(cm_ramp) / 1e4
rcm          vcmi 0 10k
binp         0 inp i = (v(cm_ramp) + v(dm)) / 1e4
rinp         inp 0 10k
binn         0 inn i = (v(cm_ramp) - v(dm)) / 1e4
rinn         inn 0 10k

* ---- MCU lines through kit buffers (1 kohm port pins, 10 ns edges)
izero_in     0 zero_in pwl(0 {vdd_d / 1e3} 12m {vdd_d / 1e3} 12.00001m 0 412m 0
+                          412.00001m {vdd_d / 1e3} 414m {vdd_d / 1e3} 414.00001m 0)
rzero_in     zero_in 0 1k
xbuf_zero    zero zero_in vddd vssa sg13g2_buf_1
xtie_hi      logic_hi vddd vssa sg13g2_tiehi
xtie_lo      logic_lo vddd vssa sg13g2_tielo
igain0       0 gain0_in 0
igain1       0 gain1_in 0
igain2       0 gain2_in 0
igain3       0 gain3_in {vdd_d / 1e3}
rgain0       gain0_in 0 1k
rgain1       gain1_in 0 1k
rgain2       gain2_in 0 1k
rgain3       gain3_in 0 1k

* code step: while step_window is high each line carries its level plus its
* delta, which is zero except in the stepped run
vstep_window step_window 0 pwl(0 1 11.99m 1 11.99001m 0 412.5m 0 412.50001m 1 413.99m 1 413.99001m 0)
vdelta0      delta0 0 0
vdelta1      delta1 0 0
vdelta2      delta2 0 0
vdelta3      delta3 0 0
bstep0       0 gain0_in i = v(step_window) * v(delta0) / 1e3
bstep1       0 gain1_in i = v(step_window) * v(delta1) / 1e3
bstep2       0 gain2_in i = v(step_window) * v(delta2) / 1e3
bstep3       0 gain3_in i = v(step_window) * v(delta3) / 1e3
xbuf_gain0   gain0 gain0_in vddd vssa sg13g2_buf_1
xbuf_gain1   gain1 gain1_in vddd vssa sg13g2_buf_1
xbuf_gain2   gain2 gain2_in vddd vssa sg13g2_buf_1
xbuf_gain3   gain3 gain3_in vddd vssa sg13g2_buf_1

* ---- MCU load on each output
.include $ROOT/benches/mcu_load.spice

* ---- channel: basis straight, cal and strobe low, offset code 128
xchannel inp inn vcmi outp outn iref logic_hi logic_lo zero logic_lo
+ gain0 gain1 gain2 gain3
+ logic_lo logic_lo logic_lo logic_lo logic_lo logic_lo logic_lo logic_hi cmp vdda vddd vssa ap_channel

.csparam logic_high = {vdd_d}

* Output and node currents are picoamps, so the current tolerance sits far
* below ngspice's default of 1 pA.
.options abstol=1e-15 chgtol=1e-16

.control
set num_threads=1
save v(outp) v(outn) v(gain0) v(gain1) v(gain2) v(gain3)
* results live in the const plot, so they are made before the first analysis
let best = 0
let best_code = 0
let half = logic_high / 2
let codes = vector(4)
let outputs = vector(4)
let codes[0] = 8
let runs = 1
let run_index = 0
while run_index < runs
  let code = codes[run_index]
  reset
  let remainder = code
  let weight = 8
  foreach bit 3 2 1 0
    let level = 0
    if remainder >= weight
      let level = logic_high / 1000
      let remainder = remainder - weight
    end
    alter igain$bit dc = $&level
    let weight = weight / 2
  end
  tran 10m 814.5m 0 10m
  let vdiff = v(outp) - v(outn)
  meas tran v_plus find vdiff at=412m
  meas tran v_minus find vdiff at=814m
  let vout = (v_plus - v_minus) / 2
  let outputs[run_index] = vout
  echo "run_code$&run_index = $&code"
  echo "run_vout$&run_index = $&vout"
  if run_index = 0
    * code 8 runs 18 units; below it gain3 scales each unit by 5.5/8
    let units = 18 * 0.5 / vout
    let predicted = 8 + floor(units - 18 + 0.5)
    if units < 17.5
      let predicted = floor(units * 8 / 5.5 - 18 + 0.5)
    end
    * the ternary form does not clamp in ngspice's let, so plain ifs are used
    if predicted < 1
      let predicted = 1
    end
    if predicted > 14
      let predicted = 14
    end
    let runs = 1
    foreach step -1 0 1
      let candidate = predicted + $step
      if candidate ne 8
        let codes[runs] = candidate
        let runs = runs + 1
      end
    end
  end
  let run_index = run_index + 1
end

* ---- best code for the stepped run
* The deck must choose it before the run ends. post.gain_pick makes the same
* choice from the printed runs and fails if the stepped code differs.
let best = 0
let run_index = 1
while run_index < runs
  let this_error = abs(outputs[run_index] - 0.5)
  let best_error = abs(outputs[best] - 0.5)
  if this_error < best_error
    let best = run_index
  end
  if this_error = best_error
    if codes[run_index] < codes[best]
      let best = run_index
    end
  end
  let run_index = run_index + 1
end
let best_code = codes[best]

* ---- best code entered by a step of every bit just before each window
reset
let remainder = best_code
let weight = 8
foreach bit 3 2 1 0
  let level = 0
  let delta = logic_high
  if remainder >= weight
    let level = logic_high / 1000
    let delta = -logic_high
    let remainder = remainder - weight
  end
  alter igain$bit dc = $&level
  alter vdelta$bit dc = $&delta
  let weight = weight / 2
end
tran 10m 814.5m 0 10m
let vdiff = v(outp) - v(outn)
meas tran v_plus find vdiff at=412m
meas tran v_minus find vdiff at=814m
let vout_step_v = (v_plus - v_minus) / 2

* the code on the lines before and inside the first window
let code_lines = 8 * (v(gain3) gt half) + 4 * (v(gain2) gt half) + 2 * (v(gain1) gt half) + (v(gain0) gt half)
meas tran code_before find code_lines at=11.9m
meas tran code_after find code_lines at=12.1m
echo "stepped_from_code = $&code_before"
echo "stepped_to_code = $&code_after"
if code_before = 15 - best_code
  if code_after = best_code
    echo "stepped_vout = $&vout_step_v"
  else
    echo "stepped run not at the best code in its window"
  end
else
  echo "stepped run did not start from the complementary code"
end
.endc
.end
