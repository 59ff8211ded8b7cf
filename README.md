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

The table below is filled from signoff runs as the rows are met. A row that is not met stands in signoff/pending with its reason.

| Row | Limit | Value | Corner | View | Run |
|---|---|---|---|---|---|

## 3. Output load

The coefficient is held on two unbuffered 30 pF capacitors, so the MCU's ADC may load each output with at most 0.3 pF and 1 pA at 70 C. A larger sampling capacitor shares away more than 1% of the coefficient, and such an ADC must read through a buffer on the MCU side. The MCU reads the coefficient before it samples the sign, because a sign read shares the held charge with the comparator's input gates (at most 2% at full scale). The gain, hold, supply, trim and function benches carry this load on each output.

## 4. Use

Two commands serve a fresh machine:

| Command | What it runs |
|---|---|
| `make` | builds the logic and runs the typical function run, printing the 8 coefficients and the cosine error |
| `make test` | the project's pytest, then `signoff run` whole on each configuration in signoff/, then the pending list |

The project needs the `signoff` command, which is installed on the machine with ngspice 45, Icarus Verilog and Verilator. Only a last line of SIGNOFF PASS from `signoff run` is signed off. SIGNOFF OPEN means that every failing item stands in signoff/pending, with its reason. `.ci/run` installs what the run uses and calls `make test`.

While designing, one bench runs at one corner with `signoff sim signoff/channel.toml BENCH --corner tt`.
