dac: half currents, gain steps, trim transfer, DNL, gate current and headroom
* ------------------------------------------------------------------
* dac.sp  gain and trim ladder testbench
* ------------------------------------------------------------------

* ------------------------------------------------------------------
* supplies and reference
* ------------------------------------------------------------------
vdac    vdac 0 {vdd}
vbias   vbias_supply 0 {vdd}
vddd    vddd 0 {vdd_d}
vref    ref_supply 0 {vdd}
iref    ref_supply iref {iref}

xbias   iref vcmo idac vbn vbp vcn vcp vbias_supply 0 ap_bias

* ------------------------------------------------------------------
* pair sources, both held at vpair
* ------------------------------------------------------------------
vpair   pair 0 0.65
vsa     sa pair 0
vsb     sb pair 0

* ------------------------------------------------------------------
* code and gain lines
* ------------------------------------------------------------------
* Each line is one bit of a swept code voltage, rounded to the nearest
* integer, behind 1 kohm.
vcode   code 0 128
vgain   gain 0 8
bc0     c0 0 v = {vdd_d} * (floor(v(code) + 0.5) - 2 * floor((v(code) + 0.5) / 2))
bc1     c1 0 v = {vdd_d} * (floor((v(code) + 0.5) / 2) - 2 * floor((v(code) + 0.5) / 4))
bc2     c2 0 v = {vdd_d} * (floor((v(code) + 0.5) / 4) - 2 * floor((v(code) + 0.5) / 8))
bc3     c3 0 v = {vdd_d} * (floor((v(code) + 0.5) / 8) - 2 * floor((v(code) + 0.5) / 16))
bc4     c4 0 v = {vdd_d} * (floor((v(code) + 0.5) / 16) - 2 * floor((v(code) + 0.5) / 32))
bc5     c5 0 v = {vdd_d} * (floor((v(code) + 0.5) / 32) - 2 * floor((v(code) + 0.5) / 64))
bc6     c6 0 v = {vdd_d} * (floor((v(code) + 0.5) / 64) - 2 * floor((v(code) + 0.5) / 128))
bc7     c7 0 v = {vdd_d} * (floor((v(code) + 0.5) / 128) - 2 * floor((v(code) + 0.5) / 256))
bg0     g0 0 v = {vdd_d} * (floor(v(gain) + 0.5) - 2 * floor((v(gain) + 0.5) / 2))
bg1     g1 0 v = {vdd_d} * (floor((v(gain) + 0.5) / 2) - 2 * floor((v(gain) + 0.5) / 4))
bg2     g2 0 v = {vdd_d} * (floor((v(gain) + 0.5) / 4) - 2 * floor((v(gain) + 0.5) / 8))
bg3     g3 0 v = {vdd_d} * (floor((v(gain) + 0.5) / 8) - 2 * floor((v(gain) + 0.5) / 16))
rc0     c0 code0 1k
rc1     c1 code1 1k
rc2     c2 code2 1k
rc3     c3 code3 1k
rc4     c4 code4 1k
rc5     c5 code5 1k
rc6     c6 code6 1k
rc7     c7 code7 1k
rg0     g0 gain0 1k
rg1     g1 gain1 1k
rg2     g2 gain2 1k
rg3     g3 gain3 1k

* ------------------------------------------------------------------
* ladder
* ------------------------------------------------------------------
xdac    gain0 gain1 gain2 gain3 code0 code1 code2 code3 code4 code5 code6 code7
+       sa sb idac vddd vdac 0 ap_dac

.nodeset v(idac)=0.92 v(xdac.ref_mid)=1.1 v(xdac.sum)=1.09 v(iref)=0.22

* A code step moves 11 pA, so currents are solved to 1 fA. A tighter reltol
* stalls the operating point on the long mirror stacks.
.options abstol=1e-15

.csparam supply_level = {vdd}

.control
set num_threads=1
save i(vsa) i(vsb) i(vdac) i(vbias) vcmo
+ @n.xdac.xsega8.nsg13_lv_nmos[ige] @n.xdac.xbita0.nsg13_lv_nmos[ige]

* results live in the const plot, so they are made before the first analysis
let gain_step_max_pct = 0
let gain_step_min_pct = 0
let is_na = 0
let is_min_na = 0
let is_max_na = 0
let supply_na = 0
let bias_na = 0
let skew_lo_pct = 0
let skew_hi_pct = 0
let share_spread_pct = 0
let lsb_pa = 0
let dnl_max_lsb = 0
let step_127_128_lsb = 0
let mid_offset_lsb = 0
let gate_segment_pa = 0
let gate_bit_pa = 0
let compliance_v = 0
let failed = 0
let headroom_v = 0
let headroom_drop_pct = 0
let vcmo_v = 0
let k = 0
let skew_ends = vector(6)
let share = vector(3)

* ------------------------------------------------------------------
* gain sweep at code 128
* ------------------------------------------------------------------
dc vgain 0 15 1
let is_gain = (i(vsa) + i(vsb)) / 2
let steps = is_gain[1,15] / is_gain[0,14] - 1
let gain_step_max_pct = 100 * vecmax(steps)
let gain_step_min_pct = 100 * vecmin(steps)
let is_na = 1e9 * is_gain[8]
let is_min_na = 1e9 * is_gain[0]
let is_max_na = 1e9 * is_gain[15]
let supply_na = -1e9 * i(vdac)[8]
let bias_na = -1e9 * i(vbias)[8]
let vcmo_v = v(vcmo)[8]

* ------------------------------------------------------------------
* trim ends at gains 0, 8 and 15
* ------------------------------------------------------------------
let k = 0
foreach level 0 8 15
  alter vgain dc = $level
  dc vcode 0 255 255
  let skew = 100 * (i(vsa) - i(vsb)) / (i(vsa) + i(vsb))
  let skew_ends[k] = skew[0]
  let skew_ends[k + 1] = skew[1]
  let k = k + 2
end
let skew_lo_pct = skew_ends[2]
let skew_hi_pct = skew_ends[3]
let share[0] = skew_ends[1] - skew_ends[0]
let share[1] = skew_ends[3] - skew_ends[2]
let share[2] = skew_ends[5] - skew_ends[4]
let share_spread_pct = 100 * (vecmax(share) - vecmin(share)) / share[1]

* ------------------------------------------------------------------
* codes 120 to 136 at gain 8
* ------------------------------------------------------------------
alter vgain dc = 8
dc vcode 120 136 1
let difference = i(vsa) - i(vsb)
let lsb = (difference[16] - difference[0]) / 16
let lsb_pa = 1e12 * lsb
let dnl = difference[1,16] / lsb - difference[0,15] / lsb - 1
let dnl_max_lsb = vecmax(abs(dnl))
let step_127_128_lsb = dnl[7] + 1
let mid_offset_lsb = difference[8] / lsb
* an on switch passes all of its gate current into its leg
let gate_segment = @n.xdac.xsega8.nsg13_lv_nmos[ige]
let gate_bit = @n.xdac.xbita0.nsg13_lv_nmos[ige]
let gate_segment_pa = 1e12 * abs(gate_segment[8])
let gate_bit_pa = 1e12 * abs(gate_bit[7])

* ------------------------------------------------------------------
* headroom at gain 15, code 128
* ------------------------------------------------------------------
* The ladder's output conductance lowers Is slowly as the pair sources rise.
* Is at vdda - 0.35 V is compared with Is at 0.55 V, and the compliance is
* where Is has fallen by 3%.
alter vgain dc = 15
alter vcode dc = 128
dc vpair 0.55 1.05 0.02
let is_ratio = (i(vsa) + i(vsb)) / (i(vsa)[0] + i(vsb)[0])
let top = floor((supply_level - 0.35 - 0.55) / 0.02 + 0.5)
let headroom_drop_pct = 100 * (1 - is_ratio[$&top])
let compliance_v = 0.55
let k = 0
let failed = 0
while k < length(is_ratio)
  if is_ratio[k] > 0.97
    if failed = 0
      let compliance_v = 0.55 + 0.02 * k
    end
  else
    let failed = 1
  end
  let k = k + 1
end
let headroom_v = supply_level - compliance_v

echo "is_na = $&is_na"
echo "is_min_na = $&is_min_na"
echo "is_max_na = $&is_max_na"
echo "gain_step_max_pct = $&gain_step_max_pct"
echo "gain_step_min_pct = $&gain_step_min_pct"
echo "skew_hi_pct = $&skew_hi_pct"
echo "skew_lo_pct = $&skew_lo_pct"
echo "share_spread_pct = $&share_spread_pct"
echo "lsb_pa = $&lsb_pa"
echo "step_127_128_lsb = $&step_127_128_lsb"
echo "dnl_max_lsb = $&dnl_max_lsb"
echo "mid_offset_lsb = $&mid_offset_lsb"
echo "gate_segment_pa = $&gate_segment_pa"
echo "gate_bit_pa = $&gate_bit_pa"
echo "headroom_drop_pct = $&headroom_drop_pct"
echo "compliance_v = $&compliance_v"
echo "headroom_v = $&headroom_v"
echo "supply_na = $&supply_na"
echo "bias_na = $&bias_na"
echo "vcmo_v = $&vcmo_v"
.endc
.end
