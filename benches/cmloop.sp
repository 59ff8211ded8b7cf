cmloop: common-mode loop gain broken at vcmfbp and vcmfbn, 30 pF outputs, three differential levels
* ------------------------------------------------------------------
* cmloop.sp  common-mode loop stability testbench
* ------------------------------------------------------------------

.param vdm = 0

* ---------------------------------------------------------------- supplies and reference
vdda       vdda   0      {vdd}
vddd       vddd   0      {vdd_d}
iref       vdda   iref   {iref}

* ---------------------------------------------------------------- inputs at vicm, 10 kohm sources
vicm       icm    0      {vicm}
rip        icm    ip     10k
rin        icm    in     10k

* ---------------------------------------------------------------- gain code 8, offset code 128
vhigh      high   0      {vdd_d}
vlow       low    0      0

* ---------------------------------------------------------------- core blocks
* ap_core is written out here so the two steering lines can be broken.
xbias      iref vcmo idac vbn vbp vcn vcp vdda 0  ap_bias
xota       ip in sa sb outp outn gatep gaten vcn vcp vdda 0  ap_ota
xcmfb      outp outn vcmo linep linen vbn vbp vdda 0  ap_cmfb
xdac       low low low high low low low low low low low high
+          sa sb idac vddd vdda 0  ap_dac
cwire_fbp  linep  0      10f    $ wire loads of ap_core
cwire_fbn  linen  0      10f
cwire_sa   sa     0      20f
cwire_sb   sb     0      20f

* ---------------------------------------------------------------- integration capacitors and their wires
xcoutp1    outp   0      cap_cmim  w=70.7u l=70.7u
xcoutp2    outp   0      cap_cmim  w=70.7u l=70.7u
xcoutp3    outp   0      cap_cmim  w=70.7u l=70.7u
xcoutp4    outp   0      cap_cmim  w=70.7u l=70.7u
xcoutn1    outn   0      cap_cmim  w=70.7u l=70.7u
xcoutn2    outn   0      cap_cmim  w=70.7u l=70.7u
xcoutn3    outn   0      cap_cmim  w=70.7u l=70.7u
xcoutn4    outn   0      cap_cmim  w=70.7u l=70.7u
cwire_outp outp   0      50f
cwire_outn outn   0      50f

* ---------------------------------------------------------------- gate load on the cmfb side of the break
* A second ap_ota, with its pair off and its outputs following the real ones,
* gives the broken lines the gate load of the output sources and sinks.
xload      vdda vdda vdda vdda loadp loadn linep linen vcn vcp vdda 0  ap_ota
eloadp     loadp  0      outp   0      1
eloadn     loadn  0      outn   0      1

* ---------------------------------------------------------------- loop break
* The inductors close the loop for the operating point and open it for AC. The
* test signal reaches the ota side of each line through a 1 F capacitor.
lbreakp    linep  gatep  1e15
lbreakn    linen  gaten  1e15
cinjp      gatep  injp   1
cinjn      gaten  injn   1
vinjp      injp   0      dc 0 ac 0
vinjn      injn   0      dc 0 ac 1

* ---------------------------------------------------------------- differential hold
* A purely differential conductance holds outp - outn at vdm, so the common
* mode stays free.
bhold      outp   outn   i = 1e-6 * (v(outp) - v(outn) - vdm)

.control
set num_threads=1
save outp outn vcmo linep linen
let worst_pm = 1000
let swing_pm = 1000
let worst_error = 0
let worst_unity = 0
let level_cm = 0
let lost = 0
foreach level 0 0.56 -0.56
  alterparam vdm = $level
  reset

  op
  let level_cm = 1000 * ((v(outp) + v(outn)) / 2 - v(vcmo))
  if $level ne 0
    if abs(level_cm) > worst_error
      let worst_error = abs(level_cm)
    end
  end

  alter @vinjp[acmag] = 0
  alter @vinjn[acmag] = 1
  ac dec 20 0.1 1meg
  let return_n = v(linen)
  set first = $curplot
  alter @vinjp[acmag] = 1
  alter @vinjn[acmag] = 0
  ac dec 20 0.1 1meg
  let loop = -(v(linep) + {$first}.return_n)
  let loop_mag = mag(loop)
  let loop_phase = 180 / pi * cph(loop)
  let unity = 0
  let phase_at_unity = 1000
  meas ac unity when loop_mag = 1 fall = 1
  meas ac phase_at_unity find loop_phase at = unity
  if phase_at_unity eq 1000
    let lost = 1
  end
  let pm = 180 + phase_at_unity
  echo "level $level: cm $&level_cm mV, unity $&unity Hz, margin $&pm deg"
  if pm < worst_pm
    let worst_pm = pm
    let worst_unity = unity
  end
  if $level ne 0
    if pm < swing_pm
      let swing_pm = pm
    end
  end
end

* A level without a unity crossing leaves the margins unprinted, so the rows
* fail instead of reading a stale measure.
echo "cm_error_mv = $&worst_error"
if lost eq 0
  echo "phase_margin_deg = $&worst_pm"
  echo "unity_gain_hz = $&worst_unity"
  echo "phase_margin_full_swing_deg = $&swing_pm"
else
  echo "no unity crossing at one level"
end
.endc
.end
