startup: output common-mode and bias settling after a supply ramp, vcmo recovery after a reset and a strobe
* ------------------------------------------------------------------
* startup.sp  start-up, bias settling and vcmo recovery testbench
* ------------------------------------------------------------------

* ---------------------------------------------------------------- supplies and reference
* Both supplies and both reference currents ramp from 0 in 1 ms. A 100 us
* ramp stalls the ss 0 C run on the reference node, below 0.3 V of supply.
* The supplies are Norton sources, 1 ohm each: a voltage source's nanoamp
* branch current stopped the ff_hot run at the reset edge with "timestep too
* small" on that branch.
idda       0      vdda   pwl(0 0 1m {vdd})
rdda       vdda   0      1
iddd       0      vddd   pwl(0 0 1m {vdd_d})
rddd       vddd   0      1
irefhi     vdda   iref_hi  pwl(0 0 1m {iref})
ireflo     vdda   iref_lo  pwl(0 0 1m {iref})
rrefhi     vdda   iref_hi  100g   $ output resistance of the reference
rreflo     vdda   iref_lo  100g

* ---------------------------------------------------------------- inputs at vicm, 10 kohm sources
vicm       icm    0      pwl(0 0 1m {vicm})
rip        icm    ip     10k
rin        icm    in     10k

* ---------------------------------------------------------------- gain code 8, offset code 128
rhigh      vddd   high   10k
rlow       low    0      10k

* ---------------------------------------------------------------- MCU lines of the low channel, 10 ns edges
* The low channel gets its reset opened at the ramp's end, a full-scale
* output forced on it at 20 ms, one strobe from 22 to 23 ms and one reset
* from 25 to 27 ms.
vzero_in   zero_in 0     pwl(0 0 25m 0 25.00001m {vdd_d} 27m {vdd_d} 27.00001m 0)
xbuf_zero  zero_lo zero_in vddd 0  sg13g2_buf_1
vstb_in    stb_in  0     pwl(0 0 22m 0 22.00001m {vdd_d} 23m {vdd_d} 23.00001m 0)
xbuf_stb   strobe  stb_in  vddd 0  sg13g2_buf_1

* ---------------------------------------------------------------- two channels, outputs starting at vdda and at 0
.include $ROOT/cells/ap_core.spice
xbiashi    iref_hi vcmo_hi idac_hi vbn_hi vbp_hi vcn_hi vcp_hi vdda 0  ap_bias
xcorehi    ip in outp_hi outn_hi vcmo_hi low low low high low low low low low low low high
+          idac_hi vbn_hi vbp_hi vcn_hi vcp_hi vddd vdda 0  ap_core
xresethi   outp_hi outn_hi vcmo_hi low vddd 0  ap_reset
xbiaslo    iref_lo vcmo_lo idac_lo vbn_lo vbp_lo vcn_lo vcp_lo vdda 0  ap_bias
xcorelo    ip in outp_lo outn_lo vcmo_lo low low low high low low low low low low low high
+          idac_lo vbn_lo vbp_lo vcn_lo vcp_lo vddd vdda 0  ap_core
xresetlo   outp_lo outn_lo vcmo_lo zero_lo vddd 0  ap_reset
xcomplo    outp_lo outn_lo vcmo_lo strobe cmp vdda vddd 0  ap_comparator

* ---------------------------------------------------------------- integration capacitors
xcphi1     outp_hi 0     cap_cmim  w=70.7u l=70.7u
xcphi2     outp_hi 0     cap_cmim  w=70.7u l=70.7u
xcphi3     outp_hi 0     cap_cmim  w=70.7u l=70.7u
xcphi4     outp_hi 0     cap_cmim  w=70.7u l=70.7u
xcnhi1     outn_hi 0     cap_cmim  w=70.7u l=70.7u
xcnhi2     outn_hi 0     cap_cmim  w=70.7u l=70.7u
xcnhi3     outn_hi 0     cap_cmim  w=70.7u l=70.7u
xcnhi4     outn_hi 0     cap_cmim  w=70.7u l=70.7u
xcplo1     outp_lo 0     cap_cmim  w=70.7u l=70.7u
xcplo2     outp_lo 0     cap_cmim  w=70.7u l=70.7u
xcplo3     outp_lo 0     cap_cmim  w=70.7u l=70.7u
xcplo4     outp_lo 0     cap_cmim  w=70.7u l=70.7u
xcnlo1     outn_lo 0     cap_cmim  w=70.7u l=70.7u
xcnlo2     outn_lo 0     cap_cmim  w=70.7u l=70.7u
xcnlo3     outn_lo 0     cap_cmim  w=70.7u l=70.7u
xcnlo4     outn_lo 0     cap_cmim  w=70.7u l=70.7u

* ---------------------------------------------------------------- outputs held at the rails during the ramp
* A bench switch holds one channel's outputs on the rising supply and the
* other's at 0 V through 10 kohm, and opens with a 10 us edge as the ramp
* ends. Without it the top outputs would follow the empty n-wells down.
* Settling is timed from the start of the ramp.
vrailhi    railhi 0      pwl(0 0 1m {vdd})
vraillo    raillo 0      0
rrailphi   railhi holdphi 10k
rrailnhi   railhi holdnhi 10k
rrailplo   raillo holdplo 10k
rrailnlo   raillo holdnlo 10k
vrelease   release 0     pwl(0 1 1m 1 1.01m 0)
sholdphi   holdphi outp_hi release 0  hold
sholdnhi   holdnhi outn_hi release 0  hold
sholdplo   holdplo outp_lo release 0  hold
sholdnlo   holdnlo outn_lo release 0  hold
.model hold sw vt=0.5 vh=0 ron=1 roff=1e16

* ---------------------------------------------------------------- full-scale output on the low channel
* 0.80 and 0.30 V through 10 kohm from 20 to 21 ms, as a window leaves them.
vfsp       fsp    0      0.80
vfsn       fsn    0      0.30
rfsp       fsp    fsp_r  10k
rfsn       fsn    fsn_r  10k
vforce     force  0      pwl(0 0 20m 0 20.01m 1 21m 1 21.01m 0)
sforcep    fsp_r  outp_lo force 0  hold
sforcen    fsn_r  outn_lo force 0  hold

* Output and node currents are picoamps, and the comparator's latch fires
* in nanoseconds, so the tolerances sit far below ngspice's defaults.
.options abstol=1e-15 chgtol=1e-16

.csparam supply = {vdd}

.control
set num_threads=1
save outp_hi outn_hi vcmo_hi outp_lo outn_lo vcmo_lo iref_hi idac_hi vbn_hi vbp_hi vcn_hi vcp_hi
+ xcorehi.xdac.ref_mid xcorehi.xdac.sum cmp
* The ladder reference idac is a slow, high-impedance line: with a 100 us
* step its level wandered by 0.2 mV, enough to fail the drift test below.
tran 20u 30m 0 25u

* ---------------------------------------------------------------- output common mode
* The last fall through 10 mV before the low channel's events at 20 ms.
let cm_hi = (v(outp_hi) + v(outn_hi)) / 2 - v(vcmo_hi)
let cm_lo = (v(outp_lo) + v(outn_lo)) / 2 - v(vcmo_lo)
let err_hi = abs(cm_hi)
let err_lo = abs(cm_lo)
meas tran settle_hi when err_hi = 0.01 fall = last from=0 to=20m
meas tran settle_lo when err_lo = 0.01 fall = last from=0 to=20m
meas tran final_hi find cm_hi at=20m
meas tran final_lo find cm_lo at=20m
let settle_top_ms = 1000 * settle_hi
let settle_bottom_ms = 1000 * settle_lo
let settle_ms = max(settle_top_ms, settle_bottom_ms)
let final_hi_mv = 1000 * final_hi
let final_lo_mv = 1000 * final_lo
echo "settle_top_ms = $&settle_top_ms"
echo "settle_bottom_ms = $&settle_bottom_ms"
echo "final_error_hi_mv = $&final_hi_mv"
echo "final_error_lo_mv = $&final_lo_mv"

* The last fall through 10 mV is only a settling time if the error stays
* below it to 20 ms.
if abs(final_hi_mv) < 10 and abs(final_lo_mv) < 10
  echo "settle_ms = $&settle_ms"
else
  echo "common mode not settled at 20 ms"
end

* ---------------------------------------------------------------- bias settling
* Each line is settled once it stays within 0.1% of its value at 20 ms,
* taken from the rail its gates are referred to, so a PMOS gate line is
* judged on its source-gate voltage, about 0.3% of its current. The drift
* from 10 to 20 ms must stay under a quarter of that band, or the line has
* a slower tail than the run can see. A measure that fails leaves 1000 ms.
* The first four lines are referred to vssa, the rest to vdda.
let rails = vector(9) * 0
let rails[4] = supply
let rails[5] = supply
let rails[6] = supply
let rails[7] = supply
let rails[8] = supply
let index = 0
let bias_settle_ms = 0
let unsettled = 0
foreach line vcmo_hi iref_hi vbn_hi vcn_hi idac_hi vbp_hi vcp_hi xcorehi.xdac.ref_mid xcorehi.xdac.sum
  meas tran final find v($line) at=20m
  meas tran early find v($line) at=10m
  let band = 1e-3 * abs(final - rails[index])
  let distance = abs(v($line) - final)
  let settle = 1
  meas tran settle when distance=$&band fall=last from=0 to=20m
  let settle_ms = 1000 * settle
  let drift = abs(final - early) / band
  if drift > 0.25
    let unsettled = 1
  end
  if settle_ms > bias_settle_ms
    let bias_settle_ms = settle_ms
  end
  echo "settle_ms_$line = $&settle_ms"
  let index = index + 1
end
meas tran vcmo_level find v(vcmo_hi) at=20m
let vcmo_v = vcmo_level
echo "vcmo_v = $&vcmo_v"
if unsettled = 0
  echo "bias_settle_ms = $&bias_settle_ms"
else
  echo "a bias line still drifts at 20 ms"
end

* ---------------------------------------------------------------- vcmo recovery on the low channel
* Time from each strobe or reset edge until vcmo stays within 1 mV of its
* level just before the event. While the reset is closed the outputs' own
* common-mode current loads vcmo, so the closing edge is timed against the
* level vcmo holds at the end of the reset, and that shift is printed. A
* measure that fails leaves 1000 ms.
meas tran before_strobe find v(vcmo_lo) at=21.9m
meas tran before_reset find v(vcmo_lo) at=24.9m
meas tran during_reset find v(vcmo_lo) at=26.9m
let deviation_strobe = abs(v(vcmo_lo) - before_strobe)
let deviation_close = abs(v(vcmo_lo) - during_reset)
let deviation_open = abs(v(vcmo_lo) - before_reset)
let strobe_rise_ms = 0
let strobe_fall_ms = 0
let reset_close_ms = 0
let reset_open_ms = 0
if vecmax(deviation_strobe * (time gt 22m) * (time lt 23m)) > 1m
  let strobe_rise_ms = 1000
  meas tran back_rise when deviation_strobe=1m fall=last from=22m to=23m
  let strobe_rise_ms = 1000 * back_rise - 22
end
if vecmax(deviation_strobe * (time gt 23m) * (time lt 25m)) > 1m
  let strobe_fall_ms = 1000
  meas tran back_fall when deviation_strobe=1m fall=last from=23m to=25m
  let strobe_fall_ms = 1000 * back_fall - 23
end
if vecmax(deviation_close * (time gt 25m) * (time lt 27m)) > 1m
  let reset_close_ms = 1000
  meas tran back_close when deviation_close=1m fall=last from=25m to=27m
  let reset_close_ms = 1000 * back_close - 25
end
if vecmax(deviation_open * (time gt 27m)) > 1m
  let reset_open_ms = 1000
  meas tran back_open when deviation_open=1m fall=last from=27m to=30m
  let reset_open_ms = 1000 * back_open - 27
end
let vcmo_strobe_recovery_ms = max(strobe_rise_ms, strobe_fall_ms)
let vcmo_reset_recovery_ms = max(reset_close_ms, reset_open_ms)
let vcmo_recovery_ms = max(vcmo_strobe_recovery_ms, vcmo_reset_recovery_ms)
let reset_shift_mv = 1000 * (during_reset - before_reset)
echo "reset_shift_mv = $&reset_shift_mv"
meas tran kick_strobe max v(vcmo_lo) from=22m to=25m
meas tran dip_strobe min v(vcmo_lo) from=22m to=25m
meas tran kick_reset max v(vcmo_lo) from=25m to=30m
meas tran dip_reset min v(vcmo_lo) from=25m to=30m
let strobe_kick_mv = 1000 * max(kick_strobe - before_strobe, before_strobe - dip_strobe)
let reset_kick_mv = 1000 * max(kick_reset - before_reset, before_reset - dip_reset)
meas tran reset_end find v(vcmo_lo) at=30m
let reset_end_mv = 1000 * (reset_end - before_reset)
echo "strobe_kick_mv = $&strobe_kick_mv"
echo "reset_kick_mv = $&reset_kick_mv"
echo "reset_end_mv = $&reset_end_mv"
echo "vcmo_strobe_recovery_ms = $&vcmo_strobe_recovery_ms"
echo "vcmo_reset_recovery_ms = $&vcmo_reset_recovery_ms"

* Both windows must end back inside the band, or there is no recovery time.
if abs(reset_end_mv) < 1
  echo "vcmo_recovery_ms = $&vcmo_recovery_ms"
else
  echo "vcmo not back within 1 mV at 30 ms"
end
.endc
.end
