noise: input-referred noise of the core at 5 Hz, an estimate from .noise
* ------------------------------------------------------------------
* noise.sp  input noise testbench
* ------------------------------------------------------------------
.include $ROOT/cells/ap_core.spice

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
vdiff   diff 0 0 ac 1
bip     ip_src 0 v = {vicm} + v(diff) / 2
bin     in_src 0 v = {vicm} - v(diff) / 2
rip     ip_src ip 10k
rin     in_src in 10k

* ------------------------------------------------------------------
* gain code 8, trim code 128
* ------------------------------------------------------------------
vhigh   high 0 {vdd_d}
vlow    low 0 0

* ------------------------------------------------------------------
* core and bias
* ------------------------------------------------------------------
* The inductors hold the outputs at the common mode for the operating point
* and leave them open at the analysis frequencies. The input-referred noise
* is the output noise current over Gm, so it does not depend on the load.
xbias   iref vcmo idac vbn vbp vcn vcp vdda vssa ap_bias
xcore   ip in outp outn vcmo low low low high
+       low low low low low low low high
+       idac vbn vbp vcn vcp vddd vdda vssa ap_core
vhold   hold 0 {vdd / 2}
lholdp  outp hold 1e9
lholdn  outn hold 1e9

.options klu=0

.control
set num_threads=1

* 5 Hz and three decades above it; the fit takes white plus 1/f
noise v(outp, outn) vdiff dec 1 5 5000
setplot noise1
let power = inoise_spectrum^2
let flicker_coefficient = (power[0] - power[1]) / (1 / 5 - 1 / 50)
let white = power[2] - flicker_coefficient / 500
if white < 0
  let white = 0
end
let input_uv_rthz = 1e6 * inoise_spectrum[0]
let white_uv_rthz = 1e6 * sqrt(white)
let flicker_uv_rthz = 1e6 * sqrt(power[0] - white)
let at_5khz_uv_rthz = 1e6 * inoise_spectrum[3]
echo "input_uv_rthz = $&input_uv_rthz"
echo "flicker_uv_rthz = $&flicker_uv_rthz"
echo "white_uv_rthz = $&white_uv_rthz"
echo "at_5khz_uv_rthz = $&at_5khz_uv_rthz"
.endc
.end
