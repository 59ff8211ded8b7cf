# AnalogProjector

AnalogProjector is a hard macro for a microcontroller that monitors rotating machines. It is one harmonic projection channel on IHP SG13G2 (sg13_lv devices), drawing under 60 nA from 1.2 V. The input is multiplied by a square basis of plus or minus one and integrated over a 400 ms window on a fully differential OTA-C integrator, so the MCU reads one coefficient and sleeps. The offset is trimmed to 10 mV at the output by skewing the bias currents of the two halves of the degenerated input pair through an 8-bit MOS ladder, under a successive-approximation search run by the channel's own logic.

## 1. Block diagram

```
 from the MCU:  basis      gain[3:0]                   iref (4 nA)
                  |            |                           |
                  |            |                      +----+----+
                  |            |                      | ap_bias |--- vcmo and bias nets
                  |            |                      +---------+
          +-------+-----+ ip +-+---------------------+ outp  +----------+
 inp ---->| ap_switch   |--->| ap_core               |--+--->| ap_reset |
 inn ---->| commutator  |--->| ap_ota ap_cmfb ap_dac |--+--->| T-switch |
          +--+-------+--+ in +-----------+-----------+  |    +----+-----+
 vcmi -------+       | cal               | code[7:0]    |         | zero
                     |                   |              +-- 2 x 30 pF cap_cmim to vssa
                     |                   |              +-> ap_comparator --> cmp
                     |                   |                    ^ strobe        |
          +----------+-------------------+--------------------+---------------+--+
          | ap_ctrl (SystemVerilog): sequencer, SAR and scan trim, sample        |
          +----------------------------------------------------------------------+
                     ^ clk (1 kHz tick), rst_n, start, trim, sample from the MCU
```

## 2. Results

The tables below give each row at each corner. Every figure comes from one whole run, `bash .ci/run` on a clean clone of commit 218d1fc with an empty HOME (`signoff run` on signoff/channel.toml and signoff/core.toml, the runs that `make test` makes), unless the row says otherwise. Benches that hold ap_core simulate its extracted netlist (view "extracted"), and the other blocks are simulated from their SPICE netlists. A row that is not met, or not measured, stands in signoff/pending with its reason. That run ended in SIGNOFF OPEN for signoff/channel.toml and in SIGNOFF PASS for signoff/core.toml, with every planted fault caught. Its report notes one run that reached its operating point only through ngspice's transient fallback, the trim bench at ss_cold, sample 2 (residual_offset row below).

| Row | Limit | tt | ss_cold | ff_hot | View | Status |
|---|---|---|---|---|---|---|
| residual_offset (6 samples a corner) | at most 10 mV | 2.62, 1.69, 2.97, 1.60 mV (samples 1, 3, 4, 6); sample 2 ends at code 0 with 107.5 mV; sample 5 stops with "timestep too small" | 0.71, 2.41, 2.07, 1.92 mV (samples 1, 4, 5, 6); sample 2 ends at code 0 with 162.1 mV, its operating point reached through the transient fallback; sample 3 stops with "timestep too small" | 1.96, 6.66, 1.56 mV (samples 1, 3, 6); sample 2 ends at code 0 with 49.5 mV; samples 4 and 5 end at code 255 with no comparator flip | extracted | pending |
| untrimmed_offset (stretch) | reported | 33.2 to 689 mV at the output | 40.8 to 729 mV | 171 to 630 mV | extracted | 2 to 3 samples a corner lie beyond the trim range |
| trim_range | at least 20 mV | 24.90 mV | 25.98 mV | 23.75 mV | extracted | met, also in `signoff run signoff/core.toml` |
| conversion_gain | 0.485 to 0.515 V | 0.5001 V at code 8 | 0.4955 V at code 9 | 0.5045 V at code 9 | extracted | met |
| gm_flatness | at most 10% | 3.14% | 2.95% | 3.43% | extracted | met |
| cm_phase_margin | at least 55 deg | 85.7 deg | 88.0 deg | 85.5 deg | schematic blocks (the loop is broken inside the core) | met |
| cm_startup | at most 10 ms | 7.84 ms | 7.58 ms | 8.02 ms | extracted | met |
| hold_droop (70 C) | at most 10 mV | 0.29 mV | 0.19 mV | 0.74 mV | extracted | met |
| supply_current | at most 60 nA | 31.4 nA | judged at tt | judged at tt | extracted | met |
| input_noise (stretch) | at most 20 uV/rtHz | 100 uV/rtHz | 57.8 uV/rtHz | 167 uV/rtHz | extracted, estimate from .noise | missed (stretch) |
| function_typical | at most 5% | 1.30% on the schematic (`signoff sim signoff/channel.toml function --corner tt`, design failures, note 19); the extracted run timed out | judged at tt | judged at tt | schematic | pending |
| function | at most 5% | as function_typical | 0.69% | timed out | extracted | pending at tt and ff_hot |
| model_agreement | at most 5% | not built | not built | not built | model | pending |
| logic_bench, logic_reset | 0 | 0 failures in 24 checks, 0 unknown outputs | no corners | no corners | logic, Icarus | met |
| flow_setup_slack, flow_hold_slack, flow_violations | slack at least 0 ns, no violation | 796.92 ns setup, 0.1263 ns hold, 0 violations (section 6) | timed in the flow | timed in the flow | routed logic, parasitics extracted by the flow | met |

The rows below are the project's own, kept from the design review.

| Row | Limit | tt | ss_cold | ff_hot | View | Status |
|---|---|---|---|---|---|---|
| offset_3sigma (20 samples) | at most 17 mV at tt | 172.8 mV (-125.1 to +148.8 mV) | not judged | not judged | extracted | missed, pending (offset budget) |
| comparator_offset (20 samples) | at most 1 mV at tt | 0.873 mV (-0.84 to +0.37 mV) | not judged | not judged | schematic | met |
| cm_error_full_swing | at most 10 mV at ss_cold | 10.34 mV (not judged) | 6.89 mV | 49.5 mV (not judged) | schematic blocks | met |
| cm_phase_margin_full_swing | at least 55 deg at ss_cold | 90.5 deg (not judged) | 90.6 deg | 92.6 deg (not judged) | schematic blocks | met |
| bias_settling | at most 10 ms | 6.47 ms | 3.29 ms | 7.93 ms | extracted core, schematic bias | met |
| vcmo_recovery | at most 1 ms | 0.68 ms | 0.41 ms | 0.72 ms | extracted core, schematic bias | met |
| vcmo_level | 0.53 to 0.57 V | 0.552 V | 0.543 V | 0.550 V | schematic bias | met |
| conversion_gain_stepped | 0.485 to 0.515 V | 0.4999 V | 0.4954 V | 0.5044 V | extracted | met |
| gain_step_error | -1 to +1% | -0.047% | -0.027% | -0.009% | extracted | met |
| conversion_gain_hot_low_supply (1.08 V, 70 C) | 0.485 to 0.515 V | 0.4903 V at code 12 | 0.4988 V at code 15 | 0.5041 V at code 11 | extracted | met |
| sample_step (70 C) | at most 2% | 1.20% | 1.08% | 1.57% | extracted | met |
| node_current | at most 1 pA at ff_hot | 4.35 pA (70 C, not judged) | 2.87 pA (70 C, not judged) | 11.3 pA | extracted | missed, pending |
| node_slope | at most 1 pS at ff_hot | 17.4 pS (not judged) | 11.5 pS (not judged) | 45.1 pS | extracted | missed, pending |
| offset_ladder_step | 0.25 to 1.75 LSB | 1.01 LSB | 0.98 LSB | -4.09 LSB | schematic (dac bench) | missed at ff_hot, pending |

"Not judged" marks a figure that the bench prints at a corner where its row is not set. The corner crossings, run once outside CI, are in doc/crossings.rst.

## 3. Output load

The coefficient is held on two unbuffered 30 pF capacitors, so the MCU's ADC may load each output with at most 0.3 pF and 1 pA at 70 C. A larger sampling capacitor shares away more than 1% of the coefficient, and such an ADC must read through a buffer on the MCU side. The MCU reads the coefficient before it samples the sign, because a sign read shares the held charge with the comparator's input gates (at most 2% at full scale). The gain, hold, supply, trim and function benches carry this load on each output.

## 4. Logic interface

ap_ctrl runs on the MCU's 1 kHz tick (clk). The MCU drives start, trim and sample from its own clock domain. Each request passes a two-stage synchroniser and acts on its rising edge, so it must stay high for at least 2 ticks, and low for at least 2 ticks before it rises again. A request that is held high acts once. rst_n is asserted asynchronously, needs no running clock, and is released through a two-stage synchroniser, so the logic leaves reset on the second tick edge after rst_n rises. A request that is already high then counts as rising.

The table below gives the effect of each request in each state. A dropped request is not kept pending, so the MCU waits for busy to fall and raises the request again.

| Request | Idle or hold | Window | Trim | Response |
|---|---|---|---|---|
| start | one window | dropped | dropped | busy rises 2 to 3 ticks after the request; zero for 2 ticks, then 400 ticks of integration; then hold with done set |
| trim | offset search | dropped | dropped | busy rises 2 to 3 ticks after the request; at most 14 windows (about 5.7 s); then idle with done set, and trim_error if the scan failed. The trim holds at the temperature and supply at which it ran, so the MCU runs it again after either has changed |
| sample | one decision | one decision | dropped | strobe high for one tick, from 2 to 3 ticks after the request; sign holds the decision from the end of that tick |

done is cleared when a start or trim is taken. A start and a trim that rise together run the trim. The comparator line cmp has no synchroniser, because it is read only at the end of a strobe tick, when the comparator has settled and holds its decision.

The MCU drives gain[3:0] straight into the gain ladder, which sets the pair current in units of the 4 nA reference. The table below gives the current at each code. The steps are at most 1/18 of the current at typical, and the codes span a factor of 2.0. The best gain code depends on temperature and supply as well as on process (code 8 at typical, 1.2 V, 27 C and code 12 at typical, 1.08 V, 70 C in the results of section 2), so a code set at one condition gives another gain at the next.

| gain[3:0] | Pair current (units) |
|---|---|
| 0 to 7 | (18 + gain[2:0]) x 5.5/8 |
| 8 to 15 | 18 + gain[2:0] |

## 5. Layout

ap_core (the OTA, the common-mode loop and both ladders, 329 devices) is drawn by layout/ap_core.py, a short KLayout script that reads the core's SPICE files and places the kit's PCells in rows: the input pair as an A-B-B-A array with a dummy at each end, the mirror units as two interleaved rows with their copies in the middle and dummies at the ends, the ladder units in rows with dummies, and the rest by kind. Each row has a wiring channel of Metal3 tracks below and above it, joined across rows by Metal4 trunks. The core measures 448 um by 344 um.

![ap_core layout](doc/ap_core_layout.png)

signoff/core.toml runs DRC, LVS and the trim range row on the core alone, and signoff/channel.toml names the same layout, so every channel bench that holds ap_core simulates its extracted netlist (capacitance only).

## 6. Logic flow

The logic, ap_ctrl, is taken through the kit's stock OpenROAD flow (ORFS in $FLOW_HOME, platform ihp-sg13g2, sg13g2 standard cells) by flow/run.sh, which signoff runs as the command bench flow. The RTL files are named in flow/config.mk and read from rtl/ by the flow's slang front end. The flow runs in the sign-off run folder, or in build/flow under `make flow`, and never writes into $FLOW_HOME. From the flow's metrics files the script prints the worst setup and hold slack of the final routed design with parasitics extracted by OpenRCX, and the detailed router's violation count after its last iteration. It exits non-zero when a step of the flow fails or when a figure is missing or unreadable.

The design is timed in one session at two Liberty corners, slow (1.08 V, 125 C) and fast (1.32 V, -40 C), and both are repaired (CORNERS = slow fast). The constraints in flow/ap_ctrl.sdc are listed below.

| Constraint | Value |
|---|---|
| clk period | 1000 ns (1 MHz) |
| Clock uncertainty | 0.2 ns setup, 0.05 ns hold |
| Derate | 5%, early and late, on cells and nets |
| Input delay | 0 ns min, 200 ns max, driven by sg13g2_buf_4 |
| Output delay | 0 ns min, 200 ns max, 10 fF load |
| Hold repair margin | 0.1 ns (HOLD_SLACK_MARGIN) |

The product's tick is 1 kHz, but at a 1 ms period any netlist meets setup and the setup slack would say nothing about the logic, so it is constrained at 1 MHz. A minimum input delay of zero makes the flow cover the clock tree's latency on every input, and the hold row is the binding one. The routing tracks follow the cells' grid (0.48 um across, 0.42 um up on Metal1 to Metal5) with a routing layer adjustment of 0.3, because the platform's own tracks miss that grid. In one trial run with the platform's tracks, global routing took 46 s of wall time instead of 7 s.

The table below gives the worst slack of each corner, with the RTL of commit ee3e1a0. `signoff sim signoff/channel.toml flow` printed the worst of the two corners, and `make flow` printed the same figures. The split by corner comes from an OpenSTA session on the final database and SPEF of the `make flow` run. The design has 515 cells, 61 of them hold and repair buffers, on a die of 164 um by 164 um. The detailed router reached zero violations in its fourth iteration.

| Corner | Setup slack | Hold slack |
|---|---|---|
| slow | 796.78 ns | 0.3455 ns |
| fast | 798.60 ns | 0.1132 ns |

One run takes 154 CPU-seconds (user) on 2 threads, 98 of them in detailed routing (doc/cpu_time.rst). With the synchronised ap_ctrl of commit 96fe3f8 in a copy of this tree, `bash flow/run.sh` printed 796.92 ns setup slack, 0.1263 ns hold slack and 0 violations for 547 cells in 185 CPU-seconds (user). The flow's `make lvs` fails as installed and is not run, and the logic's layout gets no DRC or LVS beyond the detailed router's own check.

## 7. Verification

Each configuration carries planted faults, each a patch applied to a copy of the project whose first lines say that it is a deliberate test bug.

| Fault | Configuration | Row that must catch it |
|---|---|---|
| Segment 1 of the offset ladder drawn with its two switch drains exchanged (tests/faults/layout_swapped_segment.patch) | core | trim_range on the extracted core |
| The second device of the pair's series degeneration string takes its gate from ip instead of in (tests/faults/ota_degeneration_gate.patch) | channel | gm_flatness |
| The midpoint window's decision in ap_ctrl is inverted, so the search keeps the other code of the pair (tests/faults/ctrl_midpoint_sign.patch) | channel | logic_bench (11 failures in `signoff sim signoff/channel.toml rtl` on a patched copy) |

The block benches were also run once at the corner crossings that the specification's ranges allow (slow and hot, fast at low supply and hot, fast and cold, passives against transistors, and the two supplies 0.24 V apart both ways). doc/crossings.rst gives every figure, and the misses stand in signoff/pending.

## 8. Logic bench

The logic is simulated in Icarus by two benches in rtl/tb/, which rtl/tb/run.py compiles and runs as the command bench rtl of signoff/channel.toml. The driver fails when a bench does not compile, stops with an error, or prints no summary or one that disagrees with its FAIL lines.

The self-checking bench (ap_ctrl_tb) drives ap_ctrl from a behavioural channel. A window at code c gives 4.9 mV x (c - 128 - offset) at the output, with the offset in codes, and the comparator decides 100 us after its strobe edge against its own offset. The search settles on the comparator's trip point, so the expected code is the one nearest 128 + offset + comparator offset / 4.9 mV. A fixed trip point always leaves the SAR just below it, so the downward scans move the offset once the SAR is done, as slow drift can. MCU requests rise off the tick grid and stay high for the 2 ticks that the interface asks for. Each case prints a PASS or FAIL line, and the bench prints the count of failed cases as rtl.failures. The cases are listed below.

| Cases | Checked |
|---|---|
| window_2_zero_400_integrate, hold_zero_low_until_start | zero for 2 ticks, 400 ticks of integration, then hold with zero low and cal high for 2000 ticks until the next start |
| sample_in_hold_positive, sample_in_hold_negative | one strobe tick in hold, sign of the held output, zero stays low |
| start_taken_third_tick, held_start_acts_once, sample_high_at_release_acts_once | request latency, and one action for a request that stays high |
| start_and_trim_dropped_in_window, start_and_sample_dropped_in_trim, trim_wins_over_start | requests while busy, and a start and trim together |
| trim_up_trip_0p1, trim_up_trip_0p9, trim_down_trip_0p1, trim_down_trip_0p9 | nearest code kept in both scan directions, trip point 0.1 and 0.9 of a step past a code |
| trim_comparator_plus_2mv, trim_comparator_minus_2mv | nearest code to the trip point with a comparator offset of +2 and -2 mV |
| trim_error_top, trim_error_bottom, trim_error_four_steps_up, trim_error_four_steps_down | trim_error at both ends of the range and after four scan steps with no change of sign |
| trim_change_on_fourth_step_up, trim_top_code_kept, trim_bottom_code_kept | no trim_error when the sign changes on the fourth step, or when code 255 or 0 is the nearest |
| reset_in_trim_to_idle_at_once | rst_n during a trim returns every output to its idle value before the next tick |

Every trim case also checks that cal stays asserted, that the search ends in idle with done set, and that it takes at most 14 windows. The reset test (ap_ctrl_reset_tb) asserts rst_n before any clock with every input unknown, releases it with the requests low, runs a trim on fixed-seed random decisions and a sample, and resets again in a window. It counts every output bit that is ever unknown as rtl.unknown_outputs.

`make rtl-test` runs both benches and fails on any failed check.

## 9. Use

Two commands serve a fresh machine:

| Command | What it runs |
|---|---|
| `make` | builds the logic and the core's layout and runs the typical function run, printing the 8 coefficients and the cosine error |
| `make test` | the project's pytest, then `signoff run` whole on each configuration in signoff/, then the pending list |
| `make rtl-test` | the logic benches in Icarus (section 8) |
| `make flow` | takes ap_ctrl through the stock OpenROAD flow into build/flow and prints its slack and violation count |
| `make layout` | draws ap_core into build/gds/ap_core.gds (the GDS is never committed) |
| `make plots` | redraws the committed picture of the core's layout, doc/ap_core_layout.png |
| `make crossings` | the block benches at the corner crossings, once, outside CI (results in doc/crossings.rst) |

The project needs the `signoff` command, which is installed on the machine with ngspice 45, Verilator, Icarus Verilog, KLayout, OpenROAD, Yosys and the OpenROAD flow scripts in $FLOW_HOME; the co-simulated logic is a Verilator image that ngspice's vlnggen script builds. Only a last line of SIGNOFF PASS from `signoff run` is signed off. SIGNOFF OPEN means that every failing item stands in signoff/pending, with its reason. `.ci/run` installs what the run uses and calls `make test`.

While designing, one bench runs at one corner with `signoff sim signoff/channel.toml BENCH --corner tt`.
