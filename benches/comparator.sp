comparator: trip point, decision time, kickback and idle leakage
* ------------------------------------------------------------------
* comparator.sp  comparator trip, kick and leakage testbench
* ------------------------------------------------------------------

* ------------------------------------------------------------------
* supplies and references
* ------------------------------------------------------------------
vdda    vdda 0 {vdd}
vddd    vddd 0 {vdd_d}
vssa    vssa 0 0
vcmo_s  vcmo_s 0 0.55
rcmo    vcmo_s vcmo 100k                                     $ vcmo source impedance
cvcmo   vcmo 0 2p                                            $ vcmo line and its loads

* ------------------------------------------------------------------
* strobe: 1 ms high every 2 ms, 10 ns edges, through a kit buffer
* ------------------------------------------------------------------
vstb    strobe_in 0 pulse(0 {vdd_d} 1m 10n 10n 1m 2m)
xbuf    strobe strobe_in vddd vssa sg13g2_buf_1

* ------------------------------------------------------------------
* ramp comparator: -0.5 mV to +0.5 mV over 10 ms through 10 Mohm
* ------------------------------------------------------------------
* The strobes find the differential at -0.4 mV to +0.4 mV in 0.2 mV steps.
vrp     rampp 0 pwl(0 0.54975 10m 0.55025)
vrn     rampn 0 pwl(0 0.55025 10m 0.54975)
rrp     rampp outp 10meg                                     $ 10 Mohm source, 0.3 ms with 30 pF
rrn     rampn outn 10meg
xcpa    outp vssa cap_cmim w=70.7u l=70.7u
xcpb    outp vssa cap_cmim w=70.7u l=70.7u
xcpc    outp vssa cap_cmim w=70.7u l=70.7u
xcpd    outp vssa cap_cmim w=70.7u l=70.7u
xcna    outn vssa cap_cmim w=70.7u l=70.7u
xcnb    outn vssa cap_cmim w=70.7u l=70.7u
xcnc    outn vssa cap_cmim w=70.7u l=70.7u
xcnd    outn vssa cap_cmim w=70.7u l=70.7u
xramp   outp outn vcmo strobe cmp vdda vddd vssa ap_comparator
xlda    cmp_load cmp vddd vssa sg13g2_buf_1

* ------------------------------------------------------------------
* held comparator: 0.80/0.30 V floating on 30 pF, two strobes
* ------------------------------------------------------------------
xhpa    hp vssa cap_cmim w=70.7u l=70.7u
xhpb    hp vssa cap_cmim w=70.7u l=70.7u
xhpc    hp vssa cap_cmim w=70.7u l=70.7u
xhpd    hp vssa cap_cmim w=70.7u l=70.7u
xhna    hn vssa cap_cmim w=70.7u l=70.7u
xhnb    hn vssa cap_cmim w=70.7u l=70.7u
xhnc    hn vssa cap_cmim w=70.7u l=70.7u
xhnd    hn vssa cap_cmim w=70.7u l=70.7u
vstbh   strobe_held_in 0 pwl(0 0 1m 0 1.00001m {vdd_d} 2m {vdd_d} 2.00001m 0
+                               3m 0 3.00001m {vdd_d} 4m {vdd_d} 4.00001m 0)
xbufh   strobe_held strobe_held_in vddd vssa sg13g2_buf_1
xheld   hp hn vcmo strobe_held cmp_held vdda vddd vssa ap_comparator
xldb    cmp_held_load cmp_held vddd vssa sg13g2_buf_1
.ic v(hp)=0.80 v(hn)=0.30

* ------------------------------------------------------------------
* idle comparator: 0.80/0.30 V from ideal sources, for leakage
* ------------------------------------------------------------------
* Its strobe stays low, so it adds no events to the run.
vsp     sp 0 0.80
vsn     sn 0 0.30
xsense  sp sn vcmo vssa cmp_sense vdda vddd vssa ap_comparator
xldc    cmp_sense_load cmp_sense vddd vssa sg13g2_buf_1

* The default charge tolerance stops the run with a too-small timestep on vcmo
* when the latch fires, so it is tightened with abstol.
.options abstol=1e-15 chgtol=1e-16

.control
set num_threads=1
save v(outp) v(outn) v(cmp) v(strobe) v(hp) v(hn) i(vsp)
tran 50u 10m

let diff = v(outp) - v(outn)
let held = v(hp) - v(hn)
let isp = -i(vsp)
let half = vecmax(v(strobe))/2

* decision of each strobe, read half a tick after its edge
* The latch state before the first strobe is arbitrary, so the flip is found
* from the decisions themselves, not from the first edge of cmp.
let k_flip = -1
let k = 0
while k < 5
  let t_read = 1.5m + 2m*k
  meas tran c_read find v(cmp) at=$&t_read
  if c_read > half
    if k_flip < 0
      let k_flip = k
    end
  else
    let k_flip = -1
  end
  let k = k + 1
end
let t_edge_nom = 1m + 2m*k_flip
let t_prev_nom = t_edge_nom - 2m
let t_prev_from = t_prev_nom - 10u
let t_edge_from = t_edge_nom - 10u
meas tran t_prev when v(strobe)=half rise=1 from=$&t_prev_from
meas tran t_edge when v(strobe)=half rise=1 from=$&t_edge_from
meas tran t_flip when v(cmp)=half rise=1 from=$&t_edge
meas tran d_at find diff at=$&t_edge
meas tran d_prev find diff at=$&t_prev
let trip_mv = 1e3*(d_at + d_prev)/2
let decision_us = 1e6*(t_flip - t_edge)

* held output: two strobes
meas tran h0 find held at=0.9m
meas tran h2 find held at=4.9m
let kick_mv = 1e3*(h2 - h0)/2
let kick_pct = 100*kick_mv/(1e3*h0)

* idle output current
meas tran i_idle find isp at=9.9m
let idle_leak_pa = 1e12*i_idle

echo "trip_mv = $&trip_mv"
echo "decision_us = $&decision_us"
echo "kick_mv = $&kick_mv"
echo "kick_pct = $&kick_pct"
echo "idle_leak_pa = $&idle_leak_pa"
.endc
.end
