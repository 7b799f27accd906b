# diewake-sar

diewake-sar is a 10-bit, 10 MS/s differential SAR ADC hard macro on IHP SG13G2, built from sg13_lv MOS and cap_cmim capacitors on a 1.2 V supply. It serves the baseband I and Q paths of a burst-mode receiver that sleeps between packets, and it trims its own comparator offset at every wake-up, before its first sample.

The input is sampled on the top plates of two capacitive DACs by bootstrapped NMOS switches. A StrongARM comparator with a 6-bit capacitive trim bank makes 11 decisions per sample. The DAC bottom plates are switched between vcm, vref and ground by merged-capacitor switching, and the ten weights (228, 130, 74, 42, 24, 14, 8, 4, 2, 1) overlap, so the code is the sum of fixed nominal weights with no weight calibration. An attenuation group of the 42 and 8 weights samples vin on its bottom plates, so that a 2.0 Vpp input fits the DAC's range. A SystemVerilog sequencer runs the conversion, decodes the redundant decisions and runs the trim search.

```
 vinp ─[bootstrap_switch]─┬─ topp ──[cdac_array]── botp[9:0] ─[dac_driver x10]─┐
                          │    │                                                 ├─ vref, vcm, vss, vin
                          │ [cal_switch]          [comparator + trim] ─ cmp      │
                          │    │                   ▲ clk_cmp, trim[5:0]          │
 vinn ─[bootstrap_switch]─┴─ topn ──[cdac_array]── botn[9:0] ─[dac_driver x10]─┘
 vref ─[vcm_gen]─ vcm      clk ─[clock_gate]─ samp, cal, clk_cmp, pd, clk_seq     sar_sequencer ─ code[9:0], valid
```

## Results

RESULTS_TABLE

## Ports

| port | direction | level | description |
|---|---|---|---|
| vinp, vinn | in | 0.1 to 1.1 V | differential input, 0.6 V common mode, 2.0 Vpp differential full scale |
| vref | in | 1.0 V | reference, from outside through its source impedance |
| vdda | supply | 1.2 V | analog blocks and their control buffers |
| vddd | supply | 1.2 V | sequencer |
| vss | ground | 0 V | common ground |
| clk | in | 130 MHz | conversion clock, 13 cycles per sample |
| enable | in | logic | rising edge wakes the macro, trims and converts; low powers down at once, with or without clk |
| cal_skip | in | logic | held high at wake-up to load trim_in and skip the trim search |
| trim_in[5:0] | in | logic | preset trim code |
| code[9:0] | out | logic | offset-binary output code |
| valid | out | logic | high for one clk cycle with each new code |
| trim_out[5:0] | out | logic | trim code in use, for the host to store |

## Operation

After enable rises, the sequencer synchronises the edge in two cycles, starts vcm_gen with its fast divider and waits 24 cycles. It then samples the input once and shorts the top plates, so that both comparator inputs sit at the input common mode. The trim search starts at code 32 and decides the six bits from the MSB down, each on a majority of 8 decisions, with a half step connected during the search so that the residual is centred. The first conversion follows. With cal_skip high the search is replaced by loading trim_in, for a warm wake-up.

Each conversion takes 13 clk cycles. In cycle 0 cal_switch equalises the top plates and the bottom plates return to vcm while the last code is presented with valid. The top plates track from the falling edge of cycle 0 to the falling edge of cycle 1, which is the sampling instant. Cycles 2 to 12 each make one decision in the clk-high phase and switch one weight pair right after it. The code is clip(512 + T + b10 - 1, 0, 1023), where T is the signed sum of the ten weights.

When enable falls, the sequencer resets asynchronously. clock_gate opens the sampling switches, closes cal_switch and only then asserts pd, which makes vcm_gen clamp vcm, and with it every bottom plate, to ground. The comparator's output latch is forced to a fixed state and the sequencer's clock stops.

## Layout of the repository

| folder | contents |
|---|---|
| cells/ | one hand-written SPICE subcircuit per block, and sar_adc, which only instantiates them |
| rtl/ | the sequencer and its d_cosim wrapper |
| benches/ | plain ngspice decks, the whole-circuit harness and the sequencer's d_cosim hook-up |
| diewake/ | measurement code: waveform reading, DC level fit, code reading, power, timing and terminal stress |
| tests/ | pytest tests, their cases, and the planted faults |
| signoff/ | the sign-off configuration, the copied locked limits and the pending list |
| doc/ | design review, design notes and datasheet |

## Getting started

You need ngspice 45, Verilator, Icarus Verilog, Python 3 with numpy, scipy and pytest, the IHP SG13G2 kit under $PDK_ROOT, and signoff.

| command | what it does |
|---|---|
| `make demo` | builds the sequencer for d_cosim, converts the 12 DC levels at the typical corner and prints the codes |
| `make test` | builds everything from source, runs pytest, then `signoff run signoff/sar.toml` whole |
| `make cosim` | builds build/cosim/sar_cosim.so from the SystemVerilog with Verilator |

`.ci/run` installs what CI uses and calls `make test`.

## Sign-off

signoff is a tool that this project needs: it runs the project's benches at every corner that the specification's rows name and holds each figure to its limit. Only a run whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the pending list in signoff/pending, which CI prints. The locked rows are in signoff/sar.limits.toml, copied from the project's lock and never edited. The project's own rows and benches are in signoff/sar.toml.

CI_TIME
