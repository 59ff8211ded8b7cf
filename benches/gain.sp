* gain: differential output for +20 mV and -20 mV DC over 400 ms at candidate gain codes
* ----------------------------------------------------------------------------
* Each run resets, integrates +20 mV for a window, resets, integrates -20 mV.
* Half the difference cancels the offset. Code 8 is run first, then the code
* that a gain proportional to 20 + code predicts, and its neighbours.
.include $ROOT/cells/ap_core.spice
.include $ROOT/cells/ap_channel.spice
.param amplitude = 10m

* ---- supplies and reference
vdda vdda 0 {vdd}
vddd vddd 0 {vdd_d}
vssa vssa 0 0
vref_supply ref_supply 0 {vdd}
iref ref_supply iref {iref}
rref ref_supply iref 100g       $ output resistance of the reference
cref iref vssa 1p               $ reference pin and its line

* ---- input: +20 mV in the first window, -20 mV in the second, 10 kohm sources
vcm_src cm_src 0 {vicm}
vdm_src dm 0 pwl(0 {amplitude} 402.9m {amplitude} 403m {-amplitude})
binp inp_src 0 v = v(cm_src) + v(dm)
binn inn_src 0 v = v(cm_src) - v(dm)
rcm  cm_src  vcmi 10k
rinp inp_src inp  10k
rinn inn_src inn  10k

* ---- MCU lines through kit buffers (10 ns edges at the buffer inputs, as from a port pin)
* Each edge has a corner 1 us before it, so the steps that reach the edge are
* short. After a long step the same edge stopped the run at ss_cold and ff_hot.
vzero_in zero_in 0 pwl(0 {vdd_d} 1.999m {vdd_d} 2m {vdd_d} 2.00001m 0
+                      401.999m 0 402m 0 402.00001m {vdd_d}
+                      403.999m {vdd_d} 404m {vdd_d} 404.00001m 0)
xbuf_zero zero zero_in vddd vssa sg13g2_buf_1
xtie_hi logic_hi vddd vssa sg13g2_tiehi
xtie_lo logic_lo vddd vssa sg13g2_tielo
vgain0 gain0_in 0 0
vgain1 gain1_in 0 0
vgain2 gain2_in 0 0
vgain3 gain3_in 0 {vdd_d}
xbuf_gain0 gain0 gain0_in vddd vssa sg13g2_buf_1
xbuf_gain1 gain1 gain1_in vddd vssa sg13g2_buf_1
xbuf_gain2 gain2 gain2_in vddd vssa sg13g2_buf_1
xbuf_gain3 gain3 gain3_in vddd vssa sg13g2_buf_1

* ---- MCU load on each output, 0.3 pF and 1 pA
cload_p outp vssa 0.3p
cload_n outn vssa 0.3p
iload_p outp vssa 1p
iload_n outn vssa 1p

* ---- channel: basis straight, cal and strobe low, offset code 128
xchannel inp inn vcmi outp outn iref logic_hi logic_lo zero logic_lo
+ gain0 gain1 gain2 gain3
+ logic_lo logic_lo logic_lo logic_lo logic_lo logic_lo logic_lo logic_hi cmp vdda vddd vssa ap_channel

.csparam logic_high = {vdd_d}

* Output and node currents are picoamps, so the current tolerance sits far
* below ngspice's default of 1 pA.
.options abstol=1e-15 chgtol=1e-16

* Without a guess for the reference and vcmo the operating point fails at
* ss_cold, and the run starts from a channel at 0 V.
.nodeset v(iref)=0.3 v(xchannel.vcmo)=0.55

.control
set num_threads=1
save v(outp) v(outn)
let half = logic_high / 2
let codes = vector(4)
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
      let level = logic_high
      let remainder = remainder - weight
    end
    alter vgain$bit dc = $&level
    let weight = weight / 2
  end
  tran 10m 804.5m 0 10m
  let vdiff = v(outp) - v(outn)
  meas tran v_plus find vdiff at=402m
  meas tran v_minus find vdiff at=804m
  let vout = (v_plus - v_minus) / 2
  echo "run_code$&run_index = $&code"
  echo "run_vout$&run_index = $&vout"
  if run_index = 0
    let predicted = floor(28 * 0.5 / vout - 20 + 0.5)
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
.endc
.end
