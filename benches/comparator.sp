comparator: trip point, decision time, sample settling, kickback and idle leakage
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
* trip comparator: DC differential through 10 Mohm on 30 pF
* ------------------------------------------------------------------
* The control section moves the differential and repeats a short
* transient with one strobe, halving the interval each time. Each trial
* ends with strobe low and the latch reset, so the next operating point
* starts from the idle state: at ss_cold, operating points that started
* from a decided latch failed.
vtp     tripp 0 0.55
vtn     tripn 0 0.55
rtp     tripp outp 10meg
rtn     tripn outn 10meg
xcpa    outp vssa cap_cmim w=70.7u l=70.7u
xcpb    outp vssa cap_cmim w=70.7u l=70.7u
xcpc    outp vssa cap_cmim w=70.7u l=70.7u
xcpd    outp vssa cap_cmim w=70.7u l=70.7u
xcna    outn vssa cap_cmim w=70.7u l=70.7u
xcnb    outn vssa cap_cmim w=70.7u l=70.7u
xcnc    outn vssa cap_cmim w=70.7u l=70.7u
xcnd    outn vssa cap_cmim w=70.7u l=70.7u
vstb    strobe_in 0 pwl(0 0 5u 0 5.01u {vdd_d} 30u {vdd_d} 30.01u 0)
xbuf    strobe strobe_in vddd vssa sg13g2_buf_1
xtrip   outp outn vcmo strobe cmp vdda vddd vssa ap_comparator
xlda    cmp_load cmp vddd vssa sg13g2_buf_1

* ------------------------------------------------------------------
* held comparator: 0.83/0.25 V floating on 30 pF, two strobes
* ------------------------------------------------------------------
* Its vcmo comes through 100 Mohm, the highest bias impedance allowed,
* so the gate reset's kick into vcmo is seen at its worst.
vcmoh_s vcmoh_s 0 0.55
rcmoh   vcmoh_s vcmo_h 100meg
ccmoh   vcmo_h 0 40f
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
xheld   hp hn vcmo_h strobe_held cmp_held vdda vddd vssa ap_comparator
xldb    cmp_held_load cmp_held vddd vssa sg13g2_buf_1
.ic v(hp)=0.83 v(hn)=0.25

* ------------------------------------------------------------------
* idle comparator: 0.80/0.30 V from ideal sources, for leakage
* ------------------------------------------------------------------
* Its strobe stays low, so it adds no events to the run.
vsp     sp 0 0.80
vsn     sn 0 0.30
xsense  sp sn vcmo vssa cmp_sense vdda vddd vssa ap_comparator
xldc    cmp_sense_load cmp_sense vddd vssa sg13g2_buf_1

* The default charge tolerance stops the run with a too-small timestep on vcmo
* when the latch fires, so it is tightened with abstol. At ss_cold some trial
* operating points needed gmin stepping, which failed, and converge directly
* with a larger iteration limit (itl1).
.options abstol=1e-15 chgtol=1e-16 itl1=1000

.control
set num_threads=1
save v(cmp) v(strobe) v(hp) v(hn) v(vcmo_h) v(strobe_held) i(vsp)
+ v(xheld.gp) v(xheld.gn) v(xheld.conn)

* ------------------------------------------------------------------
* held and idle comparators
* ------------------------------------------------------------------
tran 10u 4.5m
let held = v(hp) - v(hn)
let isp = -i(vsp)
let half = vecmax(v(strobe_held))/2

* sample settling: each gate against its output as the sample opens
let conn_open = 0.9*vecmax(v(strobe_held))
meas tran t_open when v(xheld.conn)=$&conn_open fall=1 from=1m
meas tran gp_open find v(xheld.gp) at=$&t_open
meas tran gn_open find v(xheld.gn) at=$&t_open
meas tran hp_open find v(hp) at=$&t_open
meas tran hn_open find v(hn) at=$&t_open
let settle_p = abs(gp_open - hp_open)
let settle_n = abs(gn_open - hn_open)
let settle_mv = 1e3*settle_p
if settle_n > settle_p
  let settle_mv = 1e3*settle_n
end

* held output: two strobes
meas tran h0 find held at=0.9m
meas tran h2 find held at=4.4m
let kick_mv = 1e3*(h2 - h0)/2
let kick_pct = 100*kick_mv/(1e3*h0)

* vcmo as the first strobe falls
meas tran cmo_before find v(vcmo_h) at=1.99m
meas tran cmo_high max v(vcmo_h) from=2m to=2.2m
meas tran cmo_low min v(vcmo_h) from=2m to=2.2m
let vcmo_kick_mv = 1e3*abs(cmo_high - cmo_before)
if abs(cmo_low - cmo_before) > abs(cmo_high - cmo_before)
  let vcmo_kick_mv = 1e3*abs(cmo_low - cmo_before)
end

* idle output current
meas tran i_idle find isp at=4.4m
let idle_leak_pa = 1e12*i_idle

echo "settle_mv = $&settle_mv"
echo "kick_mv = $&kick_mv"
echo "kick_pct = $&kick_pct"
echo "vcmo_kick_mv = $&vcmo_kick_mv"
echo "idle_leak_pa = $&idle_leak_pa"

* ------------------------------------------------------------------
* trip point by bisection over +-3 mV
* ------------------------------------------------------------------
* A decision is read 20 us after the strobe edge at 5 us. Both ends of the
* interval are decided first, so a trip point outside it voids the run, and
* so does a trial without a decision. Every transient opens a new plot, so
* the search state is kept in variables rather than vectors.
set threshold = "$&half"
set lo = -3e-3
set hi = 3e-3
set trial = 0
while $trial < 12
  let d = ($lo + $hi)/2
  if $trial = 0
    let d = $lo
  end
  if $trial = 1
    let d = $hi
  end
  let v_p = 0.55 + d/2
  let v_n = 0.55 - d/2
  alter vtp = $&v_p
  alter vtn = $&v_n
  set d_trial = "$&d"
  tran 0.1u 45u
  let c_read = -1
  meas tran c_read find v(cmp) at=25u
  if c_read < 0
    echo "error: no decision read at trial $trial"
    quit 1
  end
  let high = c_read gt $threshold
  if $trial = 0
    if high
      echo "error: the trip point lies below -3 mV"
      quit 1
    end
  end
  if $trial = 1
    if not high
      echo "error: the trip point lies above +3 mV"
      quit 1
    end
  end
  if $trial > 1
    if high
      set hi = $d_trial
    else
      set lo = $d_trial
    end
  end
  let next = $trial + 1
  set trial = "$&next"
end
let trip = ($lo + $hi)/2
set trip_value = "$&trip"

* decision time 0.1 mV above the trip point
let v_p = 0.55 + ($trip_value + 0.1e-3)/2
let v_n = 0.55 - ($trip_value + 0.1e-3)/2
alter vtp = $&v_p
alter vtn = $&v_n
tran 0.1u 45u
meas tran t_edge when v(strobe)=$threshold rise=1
meas tran t_flip when v(cmp)=$threshold rise=1 from=$&t_edge
let decision_us = 1e6*(t_flip - t_edge)
let trip_mv = 1e3*$trip_value

echo "trip_mv = $&trip_mv"
echo "decision_us = $&decision_us"
.endc
.end
