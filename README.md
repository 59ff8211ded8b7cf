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

The table below gives each row of the specification at tt, with the worst of the three corners beside it. Every figure comes from the schematic (no layout is extracted yet) and from the run `signoff run signoff/channel.toml` on the committed sources, the same run that `make test` makes. A row that is not met, or not measured, stands in signoff/pending with its reason.

| Row | Limit | tt | Worst corner | View | Status |
|---|---|---|---|---|---|
| residual_offset | at most 10 mV | 3.5 mV (sample 5), 2.4 mV (sample 6) | 573 mV at ff_hot, sample 2 | schematic | pending: 4 of 18 runs give a figure, the rest stop |
| untrimmed_offset (stretch) | reported | 163 and 94 mV (samples 5 and 6) | up to 1,032 mV at tt, sample 1 | schematic | from the same trim runs |
| trim_range | at least 20 mV | 23.6 mV | 22.9 mV at ff_hot | schematic | met |
| conversion_gain | 0.485 to 0.515 V | 0.5072 V at code 11 | ss_cold and ff_hot runs stop at a reset edge | schematic | met at tt, pending at ss_cold and ff_hot |
| gm_flatness | at most 10% | 2.30% | 3.09% at ss_cold | schematic | met |
| cm_phase_margin | at least 55 deg | 84.9 deg | 84.9 deg at tt | schematic | met |
| cm_startup | at most 10 ms | 7.59 ms | 8.23 ms at ff_hot | schematic | met |
| hold_droop (70 C) | at most 10 mV | 0.53 mV | 1.46 mV at ff_hot | schematic | met at tt and ff_hot, ss_cold run stops in its operating point |
| supply_current | at most 60 nA | 14.8 nA | tt only | schematic | met |
| input_noise (stretch) | at most 20 uV/rtHz | 51.5 uV/rtHz | 86.6 uV/rtHz at ff_hot | schematic, estimate from .noise | missed (stretch) |
| function_typical | at most 5% | 1.30% | tt only | schematic | met |
| function | at most 5% | 1.30% | ss_cold and ff_hot runs stop at 2.04 and 2.44 s | schematic | met at tt, pending at ss_cold and ff_hot |
| model_agreement | at most 5% | not built | not built | model | pending |
| logic_bench, logic_reset | 0 | not built | not built | logic | pending |
| flow rows | slack at least 0, no violation | not built | not built | logic | pending |

The rows below are the project's own, kept from the design review.

| Row | Limit | tt | Worst corner | View | Status |
|---|---|---|---|---|---|
| cm_error_full_swing | at most 10 mV at ss_cold | 10.6 mV | 7.60 mV at ss_cold | schematic | met |
| sample_step (70 C) | at most 2% | run stops when the comparator fires | ss_cold stops in its operating point | schematic | pending |
| node_current | at most 1 pA at ff_hot | 8.0 pA (70 C) | 22.2 pA at ff_hot | schematic | missed, pending |
| node_slope | at most 1 pS at ff_hot | 32.0 pS (70 C) | 88.9 pS at ff_hot | schematic | missed, pending |
| offset_ladder_step | 0.25 to 1.75 LSB | 1.00 LSB | -4.45 LSB at ff_hot | schematic | met at tt and ss_cold, missed at ff_hot |

## 3. Output load

The coefficient is held on two unbuffered 30 pF capacitors, so the MCU's ADC may load each output with at most 0.3 pF and 1 pA at 70 C. A larger sampling capacitor shares away more than 1% of the coefficient, and such an ADC must read through a buffer on the MCU side. The MCU reads the coefficient before it samples the sign, because a sign read shares the held charge with the comparator's input gates (at most 2% at full scale). The gain, hold, supply, trim and function benches carry this load on each output.

## 4. Layout

ap_core (the OTA, the common-mode loop and both ladders, 350 devices) is drawn by layout/ap_core.py, a short KLayout script that reads the core's SPICE files and places the kit's PCells in rows: the input pair as an A-B-B-A array with a dummy at each end, the mirror units as two interleaved rows with their copies in the middle and dummies at the ends, the ladder units in rows with dummies, and the rest by kind. Each row has a wiring channel of Metal3 tracks below and above it, joined across rows by Metal4 trunks. The core measures 448 um by 357 um.

![ap_core layout](doc/ap_core_layout.png)

signoff/core.toml runs DRC, LVS and the trim range row on the core alone, and signoff/channel.toml names the same layout, so every channel bench that holds ap_core simulates its extracted netlist (capacitance only).

## 5. Verification

Each configuration carries planted faults, each a patch applied to a copy of the project whose first lines say that it is a deliberate test bug.

| Fault | Configuration | Row that must catch it |
|---|---|---|
| Segment 1 of the offset ladder drawn with its two switch drains exchanged (tests/faults/layout_swapped_segment.patch) | core | trim_range on the extracted core |
| The second device of the pair's series degeneration string takes its gate from ip instead of in (tests/faults/ota_degeneration_gate.patch) | channel | gm_flatness |

The block benches were also run once at the corner crossings that the specification's ranges allow (slow and hot, fast at low supply and hot, fast and cold, passives against transistors, and the two supplies 0.24 V apart both ways). doc/crossings.rst gives every figure, and the misses stand in signoff/pending.

## 6. Use

Two commands serve a fresh machine:

| Command | What it runs |
|---|---|
| `make` | builds the logic and the core's layout and runs the typical function run, printing the 8 coefficients and the cosine error |
| `make test` | the project's pytest, then `signoff run` whole on each configuration in signoff/, then the pending list |
| `make layout` | draws ap_core into build/gds/ap_core.gds (the GDS is never committed) |
| `make plots` | redraws the committed picture of the core's layout, doc/ap_core_layout.png |
| `make crossings` | the block benches at the corner crossings, once, outside CI (results in doc/crossings.rst) |

The project needs the `signoff` command, which is installed on the machine with ngspice 45, Verilator and KLayout; the co-simulated logic is a Verilator image that ngspice's vlnggen script builds. Only a last line of SIGNOFF PASS from `signoff run` is signed off. SIGNOFF OPEN means that every failing item stands in signoff/pending, with its reason. `.ci/run` installs what the run uses and calls `make test`.

While designing, one bench runs at one corner with `signoff sim signoff/channel.toml BENCH --corner tt`.
