..
   ----------------------------------------------------------------------------
   design_review.rst  faults found in the channel plan and their cover
   ----------------------------------------------------------------------------

=====================
Design review results
=====================

1. Findings
===========

The plan was read by reviewers with no part in it, who worked concrete cases through it by reading and arithmetic. Each finding below names the failing case, its severity, the fix taken into the design, and the test or run that covers it. A run named as planned is not built yet and stands in signoff/pending.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - At ff_hot the trim step is 5.6 mV at the output and the comparator trips at +2 mV, so a sign-only scan ends a whole step off and the residual reaches 12 to 13 mV with ladder DNL.
     - serious
     - The scan starts with a window at the SAR result and ends with a midpoint window (200 ticks at code c, 200 at c + 1) that keeps the nearer code. The comparator is sized for 1 mV at 3 sigma and counted twice. Offset ladder DNL sigma at most 0.25 LSB.
     - Trim bench on the whole channel with the logic in co-simulation, 6 mismatch samples at each corner (residual_offset). Logic bench (logic_bench): directed cases for comparator offsets of +2 and -2 mV, trip points 0.1 and 0.9 of a step past a code, both scan directions and the nearer code kept, 0 failures in `signoff sim signoff/channel.toml rtl`. Planned: the model's search over 1000 draws.
   * - R2
     - Started from the top rail with only the PMOS sources steered, the outputs fall on the 0.19 nA mirror sink alone and take about 100 ms to settle.
     - serious
     - The common-mode loop also steers a share of the NMOS sinks (vcmfbn), so each output is pulled either way by at least 5 nA. Loop unity gain near 100 Hz.
     - Startup bench from each rail (cm_startup): 7.55, 7.65 and 8.79 ms at tt, ss_cold and ff_hot in the whole sign-off run on commit 654e5f4 (extracted core). At the crossings (corner crossings record, schematic) it settles in time at ss 70 C and ff 1.08 V 70 C, and misses at ff 1.32 V 0 C (10.2 ms, pending). Cmloop bench with the real gate loads (cm_phase_margin).
   * - R3
     - A 40 um2 comparator input gate on an output draws 9 pA at ff_hot, which drains a full window by 23%.
     - serious
     - Gate and junction current on each output at most 1 pA with a slope of at most 1 pS over 0.25 to 0.83 V at ff_hot. Small weak-inversion sense devices, minimum-width reset switches, at most 0.1 pA of gate current in a steered ladder leg.
     - Hold bench node-current sweep (node_current_pa, node_slope_ps). Dac bench 127 to 128 step over codes 120 to 136 (step_127_128_lsb).
   * - R4
     - Local switch drivers on vdda fed by 1.08 V logic lines draw 15 to 80 nA of crowbar current when the supplies are 0.24 V apart.
     - minor
     - Every local switch driver runs on vddd. Only the comparator output crosses from vdda to vddd, into a gate.
     - Supply bench (supply_current). Planned: the supply crossing with vdda and vddd 0.24 V apart.
   * - R5
     - With three states, the logic returns to idle after a window, asserts zero and wipes the coefficient before the MCU reads it.
     - minor
     - Four states. Hold keeps cal asserted and zero released until the next start or trim.
     - Function bench reads each coefficient in hold and reports a read taken with zero asserted (read_in_reset). Logic bench case hold_zero_low_until_start: zero stays low and cal high for 2000 ticks after a window and rises only after the next start, passed in `signoff sim signoff/channel.toml rtl`.
   * - R6
     - 1/f noise moves the input offset by about 73 uV across the 6 s search, which transient runs cannot show.
     - minor
     - Noise targets of 10 uV/rtHz of 1/f and 8 uV/rtHz white at 5 Hz.
     - Noise bench (input_noise, an estimate from .noise). Planned: the model's search with 1/f noise on.
   * - R7
     - At ss_cold a PMOS common-mode sense gate at 0.80 V needs its source above the 1.08 V supply, so the upper output goes unsensed and the loop lifts both outputs.
     - serious
     - Planned as complementary NMOS and PMOS difference pairs. A PMOS pair has no room for degeneration at 1.08 V and shifts the common mode by itself at full swing, so ap_cmfb senses with diode-degenerated NMOS pairs whose other gates sit on vcmo, which keeps a pair conducting at every output level.
     - Own rows cm_error_full_swing (7.60 mV at ss_cold) and cm_phase_margin_full_swing (90.6 deg at ss_cold), cmloop bench at +0.56 and -0.56 V differential, whole sign-off run on commit 654e5f4.
   * - R8
     - The residual offset and trim range rows bind the extracted core, but only schematic runs were planned, so a layout slip in the ladder passes every row.
     - serious
     - The core is drawn by a short KLayout script (ap_core, 350 devices), and a configuration of its own runs DRC, LVS and the trim range row on the extracted core. The channel configuration names the same layout, so every bench that holds ap_core simulates its extracted netlist.
     - Core configuration (``signoff run signoff/core.toml``): DRC and LVS clean, trim range 22.84 to 24.40 mV over the three corners on the extracted core. Planted layout fault (segment 1's ladder switches with their drains exchanged): caught, 17.17 mV at ff_hot.
   * - R9
     - A sign read at full scale leaves the comparator's conducting input gates on the outputs and moves the held coefficient by far more than 10 mV in a millisecond.
     - serious
     - The comparator times itself from the strobe edge. Guarded switches connect its input gates to the outputs for a short sample and open before the latch fires.
     - Sample bench: the hold bench's state, then one full-scale sample (sample_step_pct); comparator bench (kick_mv, idle_leak_pa).
   * - R10
     - An ADC sampling capacitor of 5 pF on each output takes 14% of the coefficient, and no bench applied a load.
     - serious
     - Each output may carry at most 0.3 pF and 1 pA, stated in the README and the datasheet. A larger ADC reads through a buffer.
     - 0.3 pF and 1 pA to vssa on each output in the gain, hold, supply and function benches.
   * - R11
     - The drain edges of 2 um sense devices see most of the supply across the oxide and put about 10 pS of slope on each output at ff_hot.
     - serious
     - Sense devices 0.15 um wide. Their drains are folded about 0.15 V below vdda rather than near vcmo, because drains near vcmo starved the sense device on a high output at ff_hot.
     - Own rows node_current and node_slope (hold bench, ff_hot): 17.8 pA and 71.2 pS on the extracted core, not met and pending after three recorded attempts. The output cascodes set most of it.
   * - R12
     - A clipped PMOS sense half keeps its current, so the common mode settles 33 to 43 mV high at +-0.5 to 0.56 V differential.
     - serious
     - With NMOS-only sense pairs there is no clipped PMOS half. Twelve-segment tails keep the tail drain dependence near 3%.
     - Own row cm_error_full_swing at ss_cold (7.60 mV, cmloop bench, whole sign-off run on commit 654e5f4). At the crossings it reaches 51.0 mV at ff 1.08 V 70 C (pending).
   * - R13
     - Without vcmo at its ports, the comparator's switches can be guarded only at a rail and leak 157 pA at ff_hot.
     - serious
     - The comparator takes vcmo, and its sample switches are transmission-gate T-switches whose middle node sits at vcmo while open.
     - Hold bench node-current sweep with the comparator idle; comparator bench.
   * - R14
     - A 2% sample step alone uses the whole 10 mV hold droop row.
     - serious
     - The hold row judges the millisecond before any sample, and the sample step is judged as its own figure at 2%.
     - Hold bench (droop_mv) and sample bench (sample_step_pct), from the same held state; the sample has a bench of its own so that a stop at the strobe cannot void the droop.
   * - R15
     - Extracted trim runs and faults push one whole CI run to about 290 CPU-minutes, past CI's limit on a 2-core machine.
     - serious
     - One CI run stays under 200 CPU-minutes. Trim at most 4 CPU-minutes (5 extracted), function 6, other benches 1.5, fault benches 1.
     - CPU time record: one whole CI run on a clean clone took 220 CPU-minutes with the extracted core, over the budget (pending).
   * - R16
     - Without a logic supply at its ports, the DAC's 12 local inverters would run on vdda and draw 24 to 120 nA with the supplies apart.
     - minor
     - ap_dac and ap_core take vddd, and their local inverters run on it.
     - Dac bench; supply bench.
   * - R17
     - The output stage's mismatch gives an input-referred offset sigma of 27.7 mV at tt against a trim range of +-23.6 mV, so about 60% of channels end with trim_error.
     - serious
     - Not fixed yet. Three class-AB steering attempts cut the sigma to 6.5 mV at best but cost the common-mode start-up (design failures, notes 33 to 35). The offset budget document gives each device group's share.
     - Own row offset_3sigma (gm bench, 20 samples at tt, 3 sigma at most 17 mV): 76.9 mV on the schematic, pending. Then residual_offset on the trim bench.
   * - R18
     - vcmo came from a string of four diodes, a gigaohm node that every reset, gate reset and sample kicked.
     - serious
     - vcmo is made from the reference (two PMOS and NMOS gate-voltage stages) and driven by a follower with a 10 nA tail and 2 pF of cap_cmim.
     - Own rows vcmo_level and vcmo_recovery (startup bench): 0.552, 0.543 and 0.553 V, recovery 0.76, 0.45 and 0.70 ms at tt, ss_cold and ff_hot (schematic, ``signoff sim signoff/channel.toml startup``).
   * - R19
     - Benches fell back to ngspice's transient operating point at ss_cold.
     - serious
     - The stiff bias of R18. The gain, supply, trim and function decks ramp every supply from 0, so each run starts from a powered-down channel, and the startup bench runs on Norton supplies (design failures, note 45).
     - The sign-off report's notes on transient fallback, in the whole run recorded in the README. Single runs on the extracted core: gain and supply at tt, ss_cold and ff_hot, and startup at all three, with no fallback.
   * - R20
     - 83 Gohm on each output makes the integrator lose about 8% over a window.
     - serious
     - Not fixed yet.
     - Own rows node_current and node_slope at ff_hot (18.3 pA and 73.2 pS, extracted core, pending); the gm bench's rout_tohm at every corner.
   * - R21
     - The long runs do not fit CI's CPU budget.
     - serious
     - The comparator now arms its latch after the sample switches open. The run-time work stands with the corners of the extracted core.
     - CPU time record of each bench and of one whole CI run (planned with the corner runs of the extracted core).
   * - R22
     - idac was estimated to settle over hundreds of milliseconds, and a gain-code step to disturb it.
     - serious
     - Simulation of the ladder line gave 4.6 to 14.6 Mohm and 2.7 to 6.2 ms of settling, so ap_dac was not changed.
     - Own rows bias_settling (6.47, 3.36 and 7.94 ms) and gain_step_error (-0.033%, -0.009% and +0.008% at tt, ss_cold and ff_hot), and conversion_gain_stepped, met at every corner (extracted core, ``signoff sim signoff/channel.toml startup`` and ``gain``, design failures, note 45).
   * - R23
     - The comparator's offset was about 1.3 mV at 3 sigma and never measured, and the trim ramp spanned only +-1.3 mV at ff_hot.
     - serious
     - Larger latch devices, a quarter-size tail, the latch armed after the sample opens. The trim ramp spans -3.3 to +3.1 mV at 46 /s.
     - Own row comparator_offset: 0.873 mV at 3 sigma over 20 samples at tt (``signoff sim signoff/channel.toml comparator --corner tt --samples 20``, schematic). The trim bench with the new ramp is not run yet.
   * - R24
     - The sample bench never lowered the strobe, so the gate reset's kick was outside the sample step row.
     - serious
     - The sample bench lowers the strobe after one tick and reads 2 ms after the fall. The gate reset is released by a NOR of strobe and the tail.
     - Own row sample_step: 1.33% at tt (70 C, extracted core), 2.11% at ff_hot and a stop at ss_cold (schematic), pending.
   * - R25
     - vcmo followed vdda/2, so at ff_hot the outputs left their sized range, and the held-state benches started off the loop's common mode.
     - serious
     - vcmo at 0.55 V from the reference (R18). The hold and sample benches start at vcmo +- 0.25 V and print the common mode's change.
     - Hold and sample benches (cm_change_mv, 1.4 to 5.2 mV, above the 1 mV aim). The judgement at every corner stands with the corner runs of the extracted core.
   * - R26
     - The trim bench reads the residual as a voltage rather than as the specification counts it.
     - minor
     - Not fixed yet.
     - The trim bench is to print both figures, with the corner runs of the extracted core.
   * - R27
     - At 1.08 V and 70 C, output-branch leakage and a 1.75 gain range left the top code 16% short.
     - serious
     - Narrow PMOS output cascodes, and gain3 scales every unit (range 2.0).
     - Gain bench at 1.08 V, 70 C (conversion_gain_hot_low_supply).
