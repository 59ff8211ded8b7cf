trimrange: input offset nulled at trim codes 0, 128 and 255
* ------------------------------------------------------------------
* trimrange.sp  offset trim range testbench
* ------------------------------------------------------------------
.include $ROOT/cells/ap_core.spice
.include $ROOT/cells/ap_bias.spice

* ------------------------------------------------------------------
* supplies and reference
* ------------------------------------------------------------------
vdda    vdda 0 {vdd}
vddd    vddd 0 {vdd_d}
vssa    vssa 0 0
vref    ref_supply 0 {vdd}
iref    ref_supply iref {iref}

* ------------------------------------------------------------------
* differential input around vicm, 10 kohm sources
* ------------------------------------------------------------------
vdiff   diff 0 0
bip     ip_src 0 v = {vicm} + v(diff) / 2
bin     in_src 0 v = {vicm} - v(diff) / 2
rip     ip_src ip 10k
rin     in_src in 10k

* ------------------------------------------------------------------
* gain code 8, trim code from vcode
* ------------------------------------------------------------------
vhigh   high 0 {vdd_d}
vlow    low 0 0
vcode   code 0 128
bc0     c0 0 v = {vdd_d} * (floor(v(code) + 0.5) - 2 * floor((v(code) + 0.5) / 2))
bc1     c1 0 v = {vdd_d} * (floor((v(code) + 0.5) / 2) - 2 * floor((v(code) + 0.5) / 4))
bc2     c2 0 v = {vdd_d} * (floor((v(code) + 0.5) / 4) - 2 * floor((v(code) + 0.5) / 8))
bc3     c3 0 v = {vdd_d} * (floor((v(code) + 0.5) / 8) - 2 * floor((v(code) + 0.5) / 16))
bc4     c4 0 v = {vdd_d} * (floor((v(code) + 0.5) / 16) - 2 * floor((v(code) + 0.5) / 32))
bc5     c5 0 v = {vdd_d} * (floor((v(code) + 0.5) / 32) - 2 * floor((v(code) + 0.5) / 64))
bc6     c6 0 v = {vdd_d} * (floor((v(code) + 0.5) / 64) - 2 * floor((v(code) + 0.5) / 128))
bc7     c7 0 v = {vdd_d} * (floor((v(code) + 0.5) / 128) - 2 * floor((v(code) + 0.5) / 256))
rc0     c0 code0 1k
rc1     c1 code1 1k
rc2     c2 code2 1k
rc3     c3 code3 1k
rc4     c4 code4 1k
rc5     c5 code5 1k
rc6     c6 code6 1k
rc7     c7 code7 1k

* ------------------------------------------------------------------
* core and bias, outputs held at vcmo
* ------------------------------------------------------------------
xbias   iref vcmo idac vbn vbp vcn vcp vdda vssa ap_bias
xcore   ip in outp outn vcmo low low low high
+       code0 code1 code2 code3 code4 code5 code6 code7
+       idac vbn vbp vcn vcp vddd vdda vssa ap_core
vholdp  outp vcmo 0
vholdn  outn vcmo 0

* The first point of each sweep needs more Newton iterations than the
* defaults give: with the planted swapped ladder segment the ss_cold sweep at
* code 255 failed its operating point through every fallback.
.options itl1=1000 itl2=1000

.control
set num_threads=1
save i(vholdp) i(vholdn) xcore.sa

* results live in the const plot, so they are made before the first analysis
let vos_low = 0
let vos_mid = 0
let vos_high = 0
let pair_source_v = 0

* ------------------------------------------------------------------
* null at mid-scale
* ------------------------------------------------------------------
dc vdiff -0.004 0.004 0.0005
let idiff = i(vholdp) - i(vholdn)
meas dc null_mid when idiff=0
let vos_mid = null_mid
let pair_source_v = v(xcore.sa)[8]

* ------------------------------------------------------------------
* nulls at the ends of the code
* ------------------------------------------------------------------
alter vcode dc = 255
dc vdiff -0.04 0.04 0.002
let idiff = i(vholdp) - i(vholdn)
meas dc null_high when idiff=0
let vos_high = null_high

alter vcode dc = 0
dc vdiff -0.04 0.04 0.002
let idiff = i(vholdp) - i(vholdn)
meas dc null_low when idiff=0
let vos_low = null_low

let up_mv = 1000 * (vos_high - vos_mid)
let down_mv = 1000 * (vos_low - vos_mid)
let range_mv = abs(up_mv)
if abs(down_mv) < range_mv
  let range_mv = abs(down_mv)
end
let lsb_uv = 1e6 * abs(vos_high - vos_low) / 255
let offset_mv = 1000 * vos_mid

echo "range_mv = $&range_mv"
echo "up_mv = $&up_mv"
echo "down_mv = $&down_mv"
echo "lsb_uv = $&lsb_uv"
echo "offset_mv = $&offset_mv"
echo "pair_source_v = $&pair_source_v"
.endc
.end
