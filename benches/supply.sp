supply: analog supply current while integrating, averaged over a transient
* ----------------------------------------------------------------------------
* supply.sp  analog supply current while integrating
* ----------------------------------------------------------------------------
.include $ROOT/cells/ap_core.spice
.include $ROOT/cells/ap_channel.spice

* ---- supplies and reference
* Every supply and the input common mode ramp from 0 in 1 ms, so the run
* starts from a powered-down channel and the bias start-up is part of it.
* With vddd up and vdda at 0, the operating point failed at ss_cold.
vdda vdda 0 pwl(0 0 1m {vdd})
vddd vddd 0 pwl(0 0 1m {vdd_d})
vssa vssa 0 0
vref_supply ref_supply 0 pwl(0 0 1m {vdd})
.include $ROOT/benches/reference.spice

* ---- input: 20 mV DC differential, 10 kohm sources
vcm  cm_src  0 pwl(0 0 1m {vicm})
binp inp_src 0 v = v(cm_src) + 10m
binn inn_src 0 v = v(cm_src) - 10m
rinp inp_src inp  10k
rinn inn_src inn  10k
rcm  cm_src  vcmi 10k

* ---- MCU lines through kit buffers, 10 ns edges as from a port pin
vzero_in zero_in 0 pwl(0 0 1m {vdd_d} 2m {vdd_d} 2.00001m 0)
xbuf_zero zero zero_in vddd vssa sg13g2_buf_1
xtie_hi logic_hi vddd vssa sg13g2_tiehi
xtie_lo logic_lo vddd vssa sg13g2_tielo

* ---- MCU load on each output
.include $ROOT/benches/mcu_load.spice

* ---- channel: basis straight, cal and strobe low, gain 8, offset code 128
xchannel inp inn vcmi outp outn iref logic_hi logic_lo zero logic_lo
+ logic_lo logic_lo logic_lo logic_hi
+ logic_lo logic_lo logic_lo logic_lo logic_lo logic_lo logic_lo logic_hi cmp vdda vddd vssa ap_channel

* Output and node currents are picoamps, so the current tolerance sits far
* below ngspice's default of 1 pA.
.options abstol=1e-15 chgtol=1e-16

.control
set num_threads=1
save i(vdda) v(outp) v(outn)
tran 1m 30m 0 1m
let idda = -i(vdda)
meas tran idd_avg avg idda from=10m to=30m
meas tran vout_end find v(outp) at=30m
let idd_na = 1e9 * idd_avg
echo "idd_na = $&idd_na"
.endc
.end
