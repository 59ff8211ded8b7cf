hold: droop of a held 0.5 V differential over 1 ms and output node current
* ------------------------------------------------------------------
* hold.sp  hold droop and output leakage testbench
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

* strobe held low; the sample after the judged millisecond is the sample
* bench's, so a stop at the strobe cannot void these figures
xbuf_strobe  strobe logic_lo vddd vssa sg13g2_buf_1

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

.control
set num_threads=1
save v(outp) v(outn)

* hold
tran 10u 1.06m
let diff = v(outp) - v(outn)
meas tran d_start find diff at=0.05m
meas tran d_end find diff at=1.05m
let droop_mv = 1e3*abs(d_end - d_start)
echo "droop_mv = $&droop_mv"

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
