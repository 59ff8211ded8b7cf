..
   ----------------------------------------------------------------------------
   crossings.rst  block benches at the corner crossings
   ----------------------------------------------------------------------------

=================
Corner crossings
=================

1. Crossings
============

The sign-off corners (tt, ss_cold and ff_hot) tie slow process to cold and low supply, and fast process to hot and high supply. The shortest bench of each block is also run once, outside CI, at the crossings that the specification's ranges allow, which the table below lists. Every crossing has an input common mode of 0.2 V and a 4 nA reference. The conversion gain of the present channel at every crossing of process, supply and temperature is given in the design failures, note 47.

.. list-table::
   :header-rows: 1

   * - Crossing
     - Process
     - vdda
     - vddd
     - Temperature
     - Resistors and capacitors
   * - tt
     - tt
     - 1.20 V
     - 1.20 V
     - 27 C
     - typical
   * - ss_hot
     - ss
     - 1.08 V
     - 1.08 V
     - 70 C
     - wcs
   * - ff_low_hot
     - ff
     - 1.08 V
     - 1.08 V
     - 70 C
     - bcs
   * - ff_cold
     - ff
     - 1.32 V
     - 1.32 V
     - 0 C
     - bcs
   * - ss_bcs
     - ss
     - 1.08 V
     - 1.08 V
     - 0 C
     - bcs
   * - ff_wcs
     - ff
     - 1.32 V
     - 1.32 V
     - 70 C
     - wcs
   * - analog_high
     - tt
     - 1.32 V
     - 1.08 V
     - 27 C
     - typical
   * - logic_high
     - tt
     - 1.08 V
     - 1.32 V
     - 27 C
     - typical

2. Run
======

The figures below come from one run of ``make crossings`` (``signoff run crossings/crossings.toml``, on two cores), which took 23.3 CPU-minutes. The run was made on commit c8f77d6 with uncommitted changes. The sources that it read are those of commit 0433630, apart from the gm bench, which that commit changed after the run, and the crossings configuration, which adds the full-swing phase margin row. That run was made on the channel before vcmo was taken from the reference through a follower, which about doubled the supply current, so its supply current figures are withdrawn and the present channel's figure is read from the results table of AnalogProjector, section 2. The configuration has no layout key, so every figure comes from the schematic. The gm, cmloop and trimrange benches hold ap_bias, ap_ota, ap_cmfb and ap_dac. The startup bench adds ap_reset, the dac bench holds ap_bias and ap_dac, the supply bench holds the whole channel with its kit logic cells, and the comparator bench holds ap_comparator.

signoff ended with SIGNOFF FAIL, because the spec check failed. The lock item passed with the note "this configuration includes no locked \*.limits.toml, so its limits are its own", and the Liberty checks were not applicable.

3. Results
==========

The table gives each row's figure at each crossing, with its limit. A figure outside its limit is marked "missed", and a run that stopped is marked with where it stopped. The full-swing common-mode error is a row of the sign-off configuration at ss_cold alone, and it is judged here at every crossing.

.. list-table::
   :header-rows: 1
   :stub-columns: 1

   * - Row
     - Limit
     - tt
     - ss_hot
     - ff_low_hot
     - ff_cold
     - ss_bcs
     - ff_wcs
     - analog_high
     - logic_high
   * - gm_flatness (%)
     - at most 10
     - 3.13
     - 2.11
     - 2.12
     - 3.86
     - 2.35
     - 2.38
     - 7.15
     - stopped in the operating point at -20 mV
   * - cm_phase_margin (deg)
     - at least 55
     - 85.7
     - 87.0
     - 85.5
     - 80.4
     - 87.6
     - 86.8
     - 85.7
     - 85.7
   * - cm_phase_margin_full_swing (deg)
     - at least 55
     - 90.4
     - 91.5
     - 93.7
     - 89.7
     - 90.7
     - 93.0
     - 90.3
     - 90.6
   * - cm_error_full_swing (mV)
     - at most 10
     - 10.6 missed
     - 12.0 missed
     - 51.0 missed
     - 3.30
     - 7.60
     - 29.7 missed
     - 9.77
     - 10.6 missed
   * - cm_startup (ms)
     - at most 10
     - 7.61
     - 7.11
     - 7.61
     - 10.2 missed
     - 6.52
     - 9.78
     - 8.05
     - 7.13
   * - trim_range (mV)
     - at least 20
     - 23.6
     - 30.9
     - 23.6
     - 16.8 missed
     - 24.4
     - 22.9
     - 23.1
     - 24.1
   * - offset_ladder_step (LSB)
     - 0.25 to 1.75
     - 1.00
     - -2.24 missed
     - -3.27 missed
     - 0.89
     - 0.98
     - -4.45 missed
     - 0.66
     - 1.05, run void (stopped at gain code 4)
   * - comparator_trip (mV)
     - -1 to 1
     - -0.130
     - 0.067
     - -0.127
     - -0.126
     - 0.073
     - -0.132
     - 0.070
     - 0.070

Because one of their runs stopped, signoff printed no worst value for gm_flatness and offset_ladder_step. Their other figures above are those that each run printed.

The figures below explain the misses. They have no limit of their own.

.. list-table::
   :header-rows: 1
   :stub-columns: 1

   * - Figure
     - tt
     - ss_hot
     - ff_low_hot
     - ff_cold
     - ss_bcs
     - ff_wcs
     - analog_high
     - logic_high
   * - Gm at zero input (nS)
     - 1.86
     - 1.56
     - 1.80
     - 2.48
     - 1.94
     - 2.07
     - 0.74
     - stopped
   * - Half current Is at gain code 8 (nA)
     - 2.80
     - 2.92
     - 2.91
     - 2.84
     - 2.87
     - 3.22
     - 1.10
     - 2.30, run void
   * - Start-up from vdda, from 0 V (ms)
     - 7.61, 7.34
     - 7.11, 6.79
     - 6.89, 7.61
     - 10.2, 9.48
     - 6.52, 6.22
     - 8.93, 9.78
     - 8.05, 7.79
     - 7.13, 6.83
   * - Comparator decision time (us)
     - 2.79
     - 4.98
     - 2.84
     - 1.76
     - 3.44
     - 2.51
     - 3.21
     - 2.44

4. Findings
===========

None of the cases below is mended yet. The gain ladder case is note 25 of the design failures.

- With vdda at 1.32 V and vddd at 1.08 V (analog_high), the gain ladder's pass devices, PMOS on vdda whose gates are driven from vddd, conduct with 0.24 V of source-gate voltage while off. Each of the three open gain bits returns 0.30 nA into idac (an operating point of the gm deck at analog_high), so the half current falls from 2.80 to 1.10 nA and Gm from 1.86 to 0.74 nS. No gain code can restore the conversion gain there.
- With fast transistors at 0 C the trim range is short of 20 mV at both supply ends. At ff_cold (1.32 V) it is 16.8 mV, with a step of 132 uV against 186 uV at tt. On the extracted core of commit 218d1fc the trimrange bench gives 17.35 mV at 1.32 V and 18.01 mV at 1.08 V, both at 0 C (``signoff sim signoff/channel.toml trimrange --corner ff_hot --at temp=0`` with vdd and vdd_d set to the supply).
- At ff_cold the common mode settles in 10.2 ms from vdda against 10 ms. It falls at about 2 nA (68 mV per ms on 30 pF), because the steered sink saturates. Raising the common-mode loop's bias by 1.5 and 2 times in ap_bias settled it in 7.8 and 6.2 ms, but raised the full-swing common-mode error at ss 1.08 V 0 C from 7.6 to 16.0 and 28.0 mV, so neither change was kept (design failures, note 24).
- At full swing the common-mode error reaches 51.0 mV at ff 1.08 V 70 C, 29.7 mV at ff_wcs and 12.0 mV at ss 70 C. The sign-off configuration judges this figure at ss_cold alone.
- At 70 C the 127 to 128 step of the offset ladder is wrong at every process corner (-2.24 LSB at ss, -3.27 and -4.45 LSB at ff), from the leg leakage of design failures, note 7.
- With vddd above vdda (logic_high), the gm bench stopped in its operating point at the first point of its sweep and the dac bench stopped at gain code 4. The gm bench as changed by commit 0433630, which sweeps from -22 mV, ran at every crossing in a rerun of that bench alone (``signoff sim crossings/crossings.toml gm``, commit 2b749fb with uncommitted changes, schematic). It gave 2.48% and 1.81 nS at logic_high and 3.11% and 0.74 nS at analog_high.
