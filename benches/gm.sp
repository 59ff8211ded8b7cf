gm: core transconductance against differential input, outputs held at vcmo
.include $ROOT/cells/ap_core.spice

* ---- supplies and reference
vdda  vdda 0 {vdd}
vddd  vddd 0 {vdd_d}
vssa  vssa 0 0
iref  vdda iref {iref}

* ---- input: differential sweep around vicm, 10 kohm sources
vdiff diff 0 0
bip   ip_src 0 v = {vicm} + v(diff) / 2
bin   in_src 0 v = {vicm} - v(diff) / 2
rip   ip_src ip 10k
rin   in_src in 10k

* ---- gain code 8, offset code 128
vhigh high 0 {vdd_d}
vlow  low  0 0

* ---- core, outputs held at vcmo
xbias iref vcmo idac vbn vbp vcn vcp vdda vssa ap_bias
xcore ip in outp outn vcmo low low low high
+     low low low low low low low high idac vbn vbp vcn vcp vddd vdda vssa ap_core
vholdp outp vcmo 0
vholdn outn outn_mirror 0
emirror outn_mirror vcmo outp vcmo -1

.control
set num_threads=1
* Gm is taken as the slope over 4 mV centred on each point from -20 to +20 mV.
* A point-to-point derivative carries about 2% of solver noise in the
* picoamp output current, and its one-sided end points up to 9%.
dc vdiff -0.022 0.022 0.001
let idiff = i(vholdp) - i(vholdn)
let gm_curve = (idiff[4,44] - idiff[0,40]) / 4m
let gm_zero = gm_curve[20]
let deviation = 100 * abs(gm_curve / gm_zero - 1)
let deviation_pct = vecmax(deviation)
let gm_ns = 1e9 * gm_zero
let offset_mv = -1000 * idiff[22] / gm_zero
let ratio = gm_curve / gm_zero
print ratio[0] ratio[10] ratio[30] ratio[40]
echo "deviation_pct = $&deviation_pct"
echo "gm_ns = $&gm_ns"
echo "offset_mv = $&offset_mv"

* ---- output resistance per node, outputs swept 0.1 V apart each way at zero input
dc vholdp 0 0.1 0.01
let iout_up = i(vholdp) - i(vholdn)
set up = $curplot
dc vholdp 0 -0.1 -0.01
let iout_down = i(vholdp) - i(vholdn)
let rout_tohm = abs(0.4 / ({$up}.iout_up[10] - iout_down[10])) / 1e12
echo "rout_tohm = $&rout_tohm"
.endc
.end
