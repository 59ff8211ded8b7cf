* ------------------------------------------------------------------
* held_channel.spice  channel holding a full-scale differential
* ------------------------------------------------------------------
* The deck includes the cells, drives node strobe and may set vcmo_held
* (alterparam, then reset) once it has read vcmo.
.param vcmo_held = 0.55

* ------------------------------------------------------------------
* supplies and reference
* ------------------------------------------------------------------
vdda         vdda 0 {vdd}
vddd         vddd 0 {vdd_d}
vssa         vssa 0 0
vref_supply  ref_supply 0 {vdd}
.include $ROOT/benches/reference.spice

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

* ------------------------------------------------------------------
* MCU load on each output
* ------------------------------------------------------------------
.include $ROOT/benches/mcu_load.spice

* ------------------------------------------------------------------
* channel holding 0.5 V differential about vcmo
* ------------------------------------------------------------------
xchannel inp inn vcmi outp outn iref logic_hi logic_hi logic_lo strobe
+ logic_lo logic_lo logic_lo logic_hi
+ logic_lo logic_lo logic_lo logic_lo logic_lo logic_lo logic_lo logic_hi cmp vdda vddd vssa ap_channel

.ic v(outp)={vcmo_held + 0.25} v(outn)={vcmo_held - 0.25}

* Without a guess for the reference and vcmo the clamped operating point
* fails at ss_cold, 70 C.
.nodeset v(iref)=0.25 v(xchannel.vcmo)={vcmo_held}
