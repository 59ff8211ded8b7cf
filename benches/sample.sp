sample: step of a held 0.5 V differential caused by one sample strobe
* ------------------------------------------------------------------
* sample.sp  sample step testbench: the held channel and one strobe
* ------------------------------------------------------------------
.include $ROOT/cells/ap_core.spice
.include $ROOT/cells/ap_channel.spice
.include $ROOT/benches/held_channel.spice

* one strobe of one tick, as ap_ctrl gives it, after 1.1 ms of hold
vstrobe_in   strobe_in 0 pwl(0 0 1.1m 0 1.10001m {vdd_d} 2.1m {vdd_d} 2.10001m 0)
xbuf_strobe  strobe strobe_in vddd vssa sg13g2_buf_1


* The default charge tolerance stops the run with a too-small timestep when
* the comparator's latch fires, so it is tightened.
.options chgtol=1e-16

.control
set num_threads=1

* held state about this corner's vcmo, as in the hold bench
save v(xchannel.vcmo)
tran 1n 2n
let vcmo_start = v(xchannel.vcmo)[0]
alterparam vcmo_held = $&vcmo_start
reset

* hold, one sample, then 2 ms after the strobe falls
* The read includes the gate reset at the strobe's fall and the common-mode
* loop's recovery from it.
save v(outp) v(outn)
tran 10u 4.11m
let diff = v(outp) - v(outn)
let cm = (v(outp) + v(outn))/2
meas tran d_before find diff at=1.099m
meas tran d_after find diff at=4.1m
let sample_step_pct = 100*abs((d_after - d_before)/d_before)
meas tran cm_before find cm at=1.099m
meas tran cm_after find cm at=4.1m
let cm_change_mv = 1e3*(cm_after - cm_before)
* the strobe's own share, with the droop of the millisecond before it
* carried on over the same interval
meas tran d_hold find diff at=0.099m
let droop_rate = (d_before - d_hold)/1m
let strobe_share_pct = 100*abs((d_after - d_before - droop_rate*(4.1m - 1.099m))/d_before)
echo "sample_step_pct = $&sample_step_pct"
echo "strobe_share_pct = $&strobe_share_pct"
echo "cm_change_mv = $&cm_change_mv"
.endc
.end
