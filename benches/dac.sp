ap_dac half currents, gain steps, trim transfer, DNL and headroom

* ------------------------------------------------------------------ supplies and reference
vdda   vdda  0  {vdd}
vddd   vddd  0  {vdd_d}
iref   idac  0  {iref}

* pair sources held at 0.65 V
vsa    sa    0  0.65
vsb    sb    0  0.65

* ------------------------------------------------------------------ logic lines
* 1 kohm source behind each line; the levels are set in the control section
vg0  g0  0  0
vg1  g1  0  0
vg2  g2  0  0
vg3  g3  0  {vdd_d}
vc0  c0  0  0
vc1  c1  0  0
vc2  c2  0  0
vc3  c3  0  0
vc4  c4  0  0
vc5  c5  0  0
vc6  c6  0  0
vc7  c7  0  {vdd_d}
rg0  g0  gain0  1k
rg1  g1  gain1  1k
rg2  g2  gain2  1k
rg3  g3  gain3  1k
rc0  c0  code0  1k
rc1  c1  code1  1k
rc2  c2  code2  1k
rc3  c3  code3  1k
rc4  c4  code4  1k
rc5  c5  code5  1k
rc6  c6  code6  1k
rc7  c7  code7  1k

xdac gain0 gain1 gain2 gain3 code0 code1 code2 code3 code4 code5 code6 code7
+ sa sb idac vddd vdda 0 ap_dac

* picoamp steps on nanoamp currents need tight tolerances and a small gmin
.options gmin=1e-15 abstol=1e-16 reltol=1e-6

.csparam logic_high = {vdd_d}
.csparam supply_level = {vdd}

.control
set num_threads=1
let high = logic_high

* code and gain setters
define bit(value, k) floor(value / 2^k) - 2 * floor(value / 2^(k + 1))

* every vector is made before the first analysis, so it lives in the const plot
let k = 0
let c = 0
let v0 = 0
let v1 = 0
let v2 = 0
let v3 = 0
let v4 = 0
let v5 = 0
let v6 = 0
let v7 = 0
let step = 0
let step_max = 0
let supply = 0
let is_gain = vector(16)
let codes = vector(19)
let delta = vector(19)
let total = vector(19)
let lsb = 0
let dnl_max = 0
let step_127_128_lsb = 0
let is_ref = 0
let is_now = 0
let vs = 0
let failed = 0
let compliance_v = 0
let headroom_ok = 0
let is_na = 0
let is_min_na = 0
let is_max_na = 0
let gain_step_max_pct = 0
let supply_na = 0
let skew_hi_pct = 0
let skew_lo_pct = 0
let sum_change_pct = 0
let lsb_pa = 0
let dnl_max_lsb = 0
let mid_offset_lsb = 0

* ------------------------------------------------------------------ gain sweep at code 128
let k = 0
while k < 16
  let v0 = bit(k, 0) * high
  let v1 = bit(k, 1) * high
  let v2 = bit(k, 2) * high
  let v3 = bit(k, 3) * high
  alter vg0 dc = $&v0
  alter vg1 dc = $&v1
  alter vg2 dc = $&v2
  alter vg3 dc = $&v3
  op
  let is_gain[k] = (i(vsa) + i(vsb)) / 2
  if k = 8
    let supply = -i(vdda)
  end
  let k = k + 1
end
let step_max = 0
let k = 0
while k < 15
  let step = (is_gain[k + 1] - is_gain[k]) / is_gain[k]
  if step > step_max
    let step_max = step
  end
  let k = k + 1
end
let is_na = is_gain[8] * 1e9
let is_min_na = is_gain[0] * 1e9
let is_max_na = is_gain[15] * 1e9
let gain_step_max_pct = step_max * 100
let supply_na = supply * 1e9

* gain 8 from here on
alter vg0 dc = 0
alter vg1 dc = 0
alter vg2 dc = 0
alter vg3 dc = $&high

* ------------------------------------------------------------------ trim transfer
* codes 0 and 255 first, then 120 to 136 for the steps around mid-scale
let codes[0] = 0
let codes[1] = 255
let k = 2
while k < 19
  let codes[k] = 118 + k
  let k = k + 1
end
let k = 0
while k < 19
  let c = codes[k]
  let v0 = bit(c, 0) * high
  let v1 = bit(c, 1) * high
  let v2 = bit(c, 2) * high
  let v3 = bit(c, 3) * high
  let v4 = bit(c, 4) * high
  let v5 = bit(c, 5) * high
  let v6 = bit(c, 6) * high
  let v7 = bit(c, 7) * high
  alter vc0 dc = $&v0
  alter vc1 dc = $&v1
  alter vc2 dc = $&v2
  alter vc3 dc = $&v3
  alter vc4 dc = $&v4
  alter vc5 dc = $&v5
  alter vc6 dc = $&v6
  alter vc7 dc = $&v7
  op
  let delta[k] = (i(vsa) - i(vsb)) / 2
  let total[k] = i(vsa) + i(vsb)
  let k = k + 1
end
let skew_hi_pct = delta[1] / is_gain[8] * 100
let skew_lo_pct = delta[0] / is_gain[8] * 100
let sum_change_pct = (total[1] - total[0]) / total[0] * 100

* one LSB is a change of delta by lsb/2, since delta is half the difference
let lsb = (delta[18] - delta[2]) * 2 / 16
let lsb_pa = lsb * 1e12
let dnl_max = 0
let k = 2
while k < 18
  let step = (delta[k + 1] - delta[k]) * 2 / lsb
  if abs(step - 1) > dnl_max
    let dnl_max = abs(step - 1)
  end
  if codes[k] = 127
    let step_127_128_lsb = step
  end
  let k = k + 1
end
let dnl_max_lsb = dnl_max
let mid_offset_lsb = delta[10] * 2 / lsb

* ------------------------------------------------------------------ headroom at gain 15, code 128
alter vg0 dc = $&high
alter vg1 dc = $&high
alter vg2 dc = $&high
alter vc0 dc = 0
alter vc1 dc = 0
alter vc2 dc = 0
alter vc3 dc = 0
alter vc4 dc = 0
alter vc5 dc = 0
alter vc6 dc = 0
alter vc7 dc = $&high
alter vsa dc = 0.55
alter vsb dc = 0.55
op
let is_ref = (i(vsa) + i(vsb)) / 2
let compliance_v = 0.5
let failed = 0
let vs = 0.5
while vs < 0.8005
  alter vsa dc = $&vs
  alter vsb dc = $&vs
  op
  let is_now = (i(vsa) + i(vsb)) / 2
  if abs(is_now / is_ref - 1) < 0.01
    if failed = 0
      let compliance_v = vs
    end
  else
    if vs > 0.55
      let failed = 1
    end
  end
  let vs = vs + 0.01
end
let headroom_ok = 0
if compliance_v >= supply_level - 0.35
  let headroom_ok = 1
end

echo "is_na = $&is_na"
echo "is_min_na = $&is_min_na"
echo "is_max_na = $&is_max_na"
echo "gain_step_max_pct = $&gain_step_max_pct"
echo "skew_hi_pct = $&skew_hi_pct"
echo "skew_lo_pct = $&skew_lo_pct"
echo "lsb_pa = $&lsb_pa"
echo "step_127_128_lsb = $&step_127_128_lsb"
echo "dnl_max_lsb = $&dnl_max_lsb"
echo "mid_offset_lsb = $&mid_offset_lsb"
echo "sum_change_pct = $&sum_change_pct"
echo "compliance_v = $&compliance_v"
echo "headroom_ok = $&headroom_ok"
echo "supply_na = $&supply_na"
.endc
.end
