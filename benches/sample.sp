sample: step of a held 0.5 V differential caused by one sample strobe
* ------------------------------------------------------------------
* sample.sp  sample step testbench: the hold bench's state, then one strobe
* ------------------------------------------------------------------
.include $ROOT/cells/ap_core.spice
.include $ROOT/cells/ap_channel.spice

* ------------------------------------------------------------------
* supplies and reference
* ------------------------------------------------------------------
vdda         vdda 0 {vdd}
vddd         vddd 0 {vdd_d}
vssa         vssa 0 0
vref_supply  ref_supply 0 {vdd}
iref         ref_supply iref {iref}

* ------------------------------------------------------------------
* inputs at vicm, 10 kohm sources
* ------------------------------------------------------------------
vcm_src      cm_src 0 {vicm}
rcm          cm_src vcmi 10k
rinp         cm_src inp  10k
rinn         cm_src inn  10k

* ------------------------------------------------------------------
* MCU lines: hold state, gain code 8, offset code 128
* ------------------------------------------------------------------
* cal asserted and zero released, as the logic holds a coefficient.
xtie_hi      logic_hi vddd vssa sg13g2_tiehi
xtie_lo      logic_lo vddd vssa sg13g2_tielo

* one sample strobe after the judged millisecond, 10 ns edges
vstrobe_in   strobe_in 0 pwl(0 0 1.1m 0 1.10001m {vdd_d})
xbuf_strobe  strobe strobe_in vddd vssa sg13g2_buf_1

* ------------------------------------------------------------------
* MCU load on each output, 0.3 pF and 1 pA
* ------------------------------------------------------------------
cload_p      outp vssa 0.3p
cload_n      outn vssa 0.3p
iload_p      outp vssa 1p
iload_n      outn vssa 1p

* ------------------------------------------------------------------
* channel holding 0.80/0.30 V
* ------------------------------------------------------------------
xchannel inp inn vcmi outp outn iref logic_hi logic_hi logic_lo strobe
+ logic_lo logic_lo logic_lo logic_hi
+ logic_lo logic_lo logic_lo logic_lo logic_lo logic_lo logic_lo logic_hi cmp vdda vddd vssa ap_channel

.ic v(outp)=0.80 v(outn)=0.30

* Without a guess for the reference and vcmo the clamped operating point
* fails at ss_cold, 70 C.
.nodeset v(iref)=0.25 v(xchannel.vcmo)=0.55

* The default charge tolerance stops the run with a too-small timestep when
* the comparator's latch fires, so it is tightened.
.options chgtol=1e-16

.control
set num_threads=1
save v(outp) v(outn)

* hold, then one sample
tran 10u 1.15m
let diff = v(outp) - v(outn)
meas tran d_before find diff at=1.099m
meas tran d_after find diff at=1.149m
let sample_step_pct = 100*abs((d_after - d_before)/d_before)
echo "sample_step_pct = $&sample_step_pct"
.endc
.end
