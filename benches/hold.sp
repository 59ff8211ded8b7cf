hold: droop of a held 0.5 V differential over 1 ms and output node current
* ------------------------------------------------------------------
* hold.sp  hold droop and output leakage testbench
* ------------------------------------------------------------------
.include $ROOT/cells/ap_core.spice
.include $ROOT/cells/ap_channel.spice
.include $ROOT/benches/held_channel.spice

* strobe held low; the sample after the judged millisecond is the sample
* bench's, so a stop at the strobe cannot void these figures
xbuf_strobe  strobe logic_lo vddd vssa sg13g2_buf_1

.control
set num_threads=1

* held state about this corner's vcmo
* The clamped operating point gives vcmo, and the run starts again from
* vcmo +- 0.25 V, so the common mode does not slew through the judged
* millisecond.
save v(xchannel.vcmo)
tran 1n 2n
let vcmo_start = v(xchannel.vcmo)[0]
alterparam vcmo_held = $&vcmo_start
reset

* hold
save v(outp) v(outn)
tran 10u 1.06m
let diff = v(outp) - v(outn)
let cm = (v(outp) + v(outn))/2
meas tran d_start find diff at=0.05m
meas tran d_end find diff at=1.05m
let droop_mv = 1e3*abs(d_end - d_start)
meas tran cm_start find cm at=0.05m
meas tran cm_end find cm at=1.05m
let cm_change_mv = 1e3*(cm_end - cm_start)
echo "droop_mv = $&droop_mv"
echo "cm_change_mv = $&cm_change_mv"

* output current over the judged millisecond
* Each output's own current is half the difference of the two outputs'
* currents, because the common-mode loop absorbs the part they share. Its
* slope is taken as the chord from the balance point, 0.25 V away. The node
* capacitance is the 30 pF array, the MCU's 0.3 pF and the wiring.
let node_cap = 30.35e-12
meas tran p_start find v(outp) at=0.05m
meas tran p_end find v(outp) at=1.05m
meas tran n_start find v(outn) at=0.05m
meas tran n_end find v(outn) at=1.05m
let node_current = -node_cap*((p_end - p_start) - (n_end - n_start))/2/1m
let node_current_pa = 1e12*abs(node_current)
let node_slope_ps = node_current_pa/0.25

echo "node_current_pa = $&node_current_pa"
echo "node_slope_ps = $&node_slope_ps"
.endc
.end
