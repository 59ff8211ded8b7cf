comparator: trip point, decision time, kickback, idle leakage and strobe charge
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
* ramp comparator: -1.2 mV to +1.2 mV over 24 ms through 10 Mohm
* ------------------------------------------------------------------
vrp     rampp 0 pwl(0 0.5494 24m 0.5506)
vrn     rampn 0 pwl(0 0.5506 24m 0.5494)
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
* held comparator: 0.80/0.30 V floating on 30 pF
* ------------------------------------------------------------------
xhpa    hp vssa cap_cmim w=70.7u l=70.7u
xhpb    hp vssa cap_cmim w=70.7u l=70.7u
xhpc    hp vssa cap_cmim w=70.7u l=70.7u
xhpd    hp vssa cap_cmim w=70.7u l=70.7u
xhna    hn vssa cap_cmim w=70.7u l=70.7u
xhnb    hn vssa cap_cmim w=70.7u l=70.7u
xhnc    hn vssa cap_cmim w=70.7u l=70.7u
xhnd    hn vssa cap_cmim w=70.7u l=70.7u
xheld   hp hn vcmo strobe cmp_held vdda vddd vssa ap_comparator
xldb    cmp_held_load cmp_held vddd vssa sg13g2_buf_1
.ic v(hp)=0.80 v(hn)=0.30

* ------------------------------------------------------------------
* sensed comparator: 0.80/0.30 V from ideal sources, for current
* ------------------------------------------------------------------
vsp     sp 0 0.80
vsn     sn 0 0.30
xsense  sp sn vcmo strobe cmp_sense vdda vddd vssa ap_comparator
xldc    cmp_sense_load cmp_sense vddd vssa sg13g2_buf_1

.options abstol=1e-16

.control
set num_threads=1
save v(vddd) v(outp) v(outn) v(cmp) v(strobe) v(hp) v(hn) i(vsp)
tran 10u 24m

let diff = v(outp) - v(outn)
let held = v(hp) - v(hn)
let isp = -i(vsp)
let half = v(vddd)[0]/2

* flip of cmp and the strobe that caused it
meas tran t_flip when v(cmp)=half rise=1
let k = floor((t_flip - 1m)/2m)
let t_edge_nom = 1m + 2m*k
meas tran t_edge when v(strobe)=half rise=1 from=$&t_edge_nom
let t_before = t_edge - 2m
meas tran d_at find diff at=$&t_edge
meas tran d_prev find diff at=$&t_before
let trip_mv = 1e3*(d_at + d_prev)/2
let decision_us = 1e6*(t_flip - t_edge)

* held output: ten strobes
meas tran h0 find held at=0.9m
meas tran h10 find held at=20.9m
let kick_mv = 1e3*(h10 - h0)/10

* sensed output: idle current and charge over one strobe period
meas tran i_idle find isp at=18.9m
meas tran q_strobe integ isp from=18.9m to=20.9m
let idle_leak_pa = 1e12*i_idle
let strobe_charge_fc = 1e15*(q_strobe - i_idle*2m)

echo "trip_mv = $&trip_mv"
echo "decision_us = $&decision_us"
echo "kick_mv = $&kick_mv"
echo "idle_leak_pa = $&idle_leak_pa"
echo "strobe_charge_fc = $&strobe_charge_fc"
.endc
.end
