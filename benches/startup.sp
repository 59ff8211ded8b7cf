startup: output common-mode settling after a supply ramp, outputs starting at either rail, reset open
* ------------------------------------------------------------------
* startup.sp  common-mode start-up testbench
* ------------------------------------------------------------------

* ---------------------------------------------------------------- supplies and reference
* Both supplies and both reference currents ramp from 0 in 1 ms. A 100 us
* ramp stalls the ss 0 C run on the reference node, below 0.3 V of supply.
vdda       vdda   0      pwl(0 0 1m {vdd})
vddd       vddd   0      pwl(0 0 1m {vdd_d})
irefhi     vdda   iref_hi  pwl(0 0 1m {iref})
ireflo     vdda   iref_lo  pwl(0 0 1m {iref})
rrefhi     vdda   iref_hi  100g   $ output resistance of the reference
rreflo     vdda   iref_lo  100g

* ---------------------------------------------------------------- inputs at vicm, 10 kohm sources
vicm       icm    0      pwl(0 0 1m {vicm})
rip        icm    ip     10k
rin        icm    in     10k

* ---------------------------------------------------------------- gain code 8, offset code 128, reset open
rhigh      vddd   high   10k
rlow       low    0      10k

* ---------------------------------------------------------------- two channels, outputs starting at vdda and at 0
.include $ROOT/cells/ap_core.spice
xbiashi    iref_hi vcmo_hi idac_hi vbn_hi vbp_hi vcn_hi vcp_hi vdda 0  ap_bias
xcorehi    ip in outp_hi outn_hi vcmo_hi low low low high low low low low low low low high
+          idac_hi vbn_hi vbp_hi vcn_hi vcp_hi vddd vdda 0  ap_core
xresethi   outp_hi outn_hi vcmo_hi low vddd 0  ap_reset
xbiaslo    iref_lo vcmo_lo idac_lo vbn_lo vbp_lo vcn_lo vcp_lo vdda 0  ap_bias
xcorelo    ip in outp_lo outn_lo vcmo_lo low low low high low low low low low low low high
+          idac_lo vbn_lo vbp_lo vcn_lo vcp_lo vddd vdda 0  ap_core
xresetlo   outp_lo outn_lo vcmo_lo low vddd 0  ap_reset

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

.control
set num_threads=1
save outp_hi outn_hi vcmo_hi outp_lo outn_lo vcmo_lo
tran 20u 15m
let cm_hi = (v(outp_hi) + v(outn_hi)) / 2 - v(vcmo_hi)
let cm_lo = (v(outp_lo) + v(outn_lo)) / 2 - v(vcmo_lo)
let err_hi = abs(cm_hi)
let err_lo = abs(cm_lo)
meas tran settle_hi when err_hi = 0.01 fall = last
meas tran settle_lo when err_lo = 0.01 fall = last
let settle_top_ms = 1000 * settle_hi
let settle_bottom_ms = 1000 * settle_lo
let settle_ms = max(settle_top_ms, settle_bottom_ms)
let final_hi_mv = 1000 * cm_hi[length(cm_hi) - 1]
let final_lo_mv = 1000 * cm_lo[length(cm_lo) - 1]
echo "settle_top_ms = $&settle_top_ms"
echo "settle_bottom_ms = $&settle_bottom_ms"
echo "final_error_hi_mv = $&final_hi_mv"
echo "final_error_lo_mv = $&final_lo_mv"

* The last fall through 10 mV is only a settling time if the error stays
* below it to the end of the run.
if abs(final_hi_mv) < 10 and abs(final_lo_mv) < 10
  echo "settle_ms = $&settle_ms"
else
  echo "common mode not settled at the end of the run"
end
.endc
.end
