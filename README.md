# diewake-sar

diewake-sar is a 10-bit, 10 MS/s differential SAR ADC hard macro on IHP SG13G2, built from sg13_lv MOS and cap_cmim capacitors on a 1.2 V supply. It serves the baseband I and Q paths of a burst-mode receiver that sleeps between packets, and it trims its own comparator offset at every wake-up, before its first sample.

The input is sampled on the top plates of two capacitive DACs by bootstrapped NMOS switches. A StrongARM comparator with a 6-bit capacitive trim bank makes 11 decisions per sample. The DAC bottom plates are switched between vcm, vref and ground by merged-capacitor switching, and the ten weights (228, 130, 74, 42, 24, 14, 8, 4, 2, 1) overlap, so the code is the sum of fixed nominal weights with no weight calibration. An attenuation group of the 42 and 4 weights samples vin on its bottom plates through drivers of its own (dac_driver_track), so that a 2.0 Vpp input fits the DAC's range. A SystemVerilog sequencer runs the conversion, decodes the redundant decisions and runs the trim search.

```
 vinp ─[bootstrap_switch]─┬─ topp ──[cdac_array]── botp[9:0] ─[dac_driver x8, dac_driver_track x2]─┐
                          │    │                                                                    ├─ vref, vcm, vss, vin
                          │ [cal_switch]          [comparator + trim] ─ cmp                         │
                          │    │                   ▲ clk_cmp, trim[5:0]                             │
 vinn ─[bootstrap_switch]─┴─ topn ──[cdac_array]── botn[9:0] ─[dac_driver x8, dac_driver_track x2]─┘
 vref ─[vcm_gen]─ vcm      clk ─[clock_gate]─ samp, cal, clk_cmp, pd, clk_seq     sar_sequencer ─ code[9:0], valid
```

## Results

Every figure below was made by one run of `bash .ci/run` on a clean clone of commit ff49c8b, which calls `make test` and so `signoff run -j 8` on signoff/comparator.toml and on signoff/sar.toml. Later commits changed only documents and the pending list. The comparator is simulated from its extracted layout in every bench that holds it (the trim rows, the parasitic and sampler benches and every whole-circuit deck). Every other block is simulated from its schematic with estimated wire loads, which is why signoff prints "met on the schematic" for these rows. The behavioural model does not exist yet, so nothing is from the model. The margin is the distance to the limit at the worst corner named. signoff/comparator.toml ended with SIGNOFF PASS, and signoff/sar.toml ended its spec check OPEN, with every failure on the pending list.

| figure | limit | result | margin | worst corner | netlist |
|---|---|---|---|---|---|
| DC level fit error, 12 levels, trim preset, typical corner | 2 LSB | 0.74 LSB | 1.26 LSB | tt | comparator extracted |
| DC level fit error at every corner | 2 LSB | 0.44 to 0.74 LSB | 1.26 LSB | tt | comparator extracted |
| gain of the level fit at every corner | 0.9 to 1.1 | 0.971 to 0.981 | 0.071 | ss_cold | comparator extracted |
| codes of +1.0 V and -1.0 V inside the clip | at least 1 code | 9 to 14 codes | 8 codes | ff_hot | comparator extracted |
| codes of +1.1 V and -1.1 V | 1023 and 0 | 1023 and 0 | met | every corner | comparator extracted |
| residual comparator offset after trim, 30 mismatch samples a corner | 1.95 mV | 0.69 mV | 1.26 mV | ff_hot | extracted |
| the same at the conversion common mode (0.589 V and 0.611 V) | 1.95 mV | 0.66 mV | 1.29 mV | ff_hot | extracted |
| signed offset at code 32 over half the trim range, 3 sigma | within 0.75 | -0.50 | 0.25 | ss_cold | extracted |
| comparator offset before trim, same samples | reported (stretch 1.95 mV) | up to 6.75 mV | stretch missed | ff_hot | extracted |
| mean trim step | 1.5 mV | 0.53 to 1.28 mV | 0.22 mV | ff_hot | extracted |
| comparator decision after the trim search, 1 mV input | 3 ns | 1.96 ns | 1.04 ns | ss_cold | extracted |
| comparator decision for 1 mV at code 32 (comparator's own row) | 2.5 ns | 1.93 ns | 0.57 ns | ss_cold | extracted |
| comparator DRC errors and LVS | zero, match | zero, match | met | | drawn |
| enable to the first valid code, trim search included | 1.5 us (stretch 0.8 us) | 0.748 us | 0.75 us (stretch 0.052 us) | ss_cold | comparator extracted |
| first code against settled and preset-trim codes | 2 LSB | 1 LSB | 1 LSB | tt, ff_hot | comparator extracted |
| analog supply plus reference power at 10 MS/s | 200 uW | 70.3 uW | 130 uW | tt | comparator extracted |
| power-down supply current, vdda plus vref | 2 uA | 0.91 uA | 1.09 uA | ff_hot | comparator extracted |
| top-plate parasitic p | 45 fF | 44.64 to 44.89 fF | 0.11 fF | ff_hot | comparator extracted |
| sampler SNDR, 32 coherent samples at 15/32 of the sample rate | 62 dB | 62.84 to 75.15 dB | 0.84 dB | ss_cold | comparator extracted |
| worst terminal pair over vdda | 1 | 1.15 to 1.18 | not met, pending | ss_cold | comparator extracted |
| SNDR at -1 dBFS near 4.9 MHz, on the model | 54 dB | | | | not built, pending |
| model against transistors | 0.7 LSB | | | | not built, pending |
| sequencer bench, reset test and OpenROAD flow | | | | | not built, pending |

![DC levels at tt](doc/levels_tt.png)

The attenuation group is the 42 and 4 weights (a = 46 units), chosen from the measured p of 19.0 to 23.0 units at the locked corners. It leaves +1.0 V and -1.0 V 9 to 14 codes inside the clip. The plot is drawn by `python3 -m diewake.plots` from that run's levels at tt.

The trim search leaves a residual of at most 0.69 mV on 90 mismatch samples of the extracted comparator, against an offset before trim of up to 6.75 mV and a half range of about 17 mV at ss_cold to 41 mV at ff_hot. The top-plate parasitic meets its 45 fF budget by only 0.11 fF at the locked corners, and it misses it by up to 0.33 fF at the crossed corners with fast passives (design notes, "Crossed corners").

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

## Drawn comparator

The comparator with its 6-bit trim bank is drawn by layout/comparator.py, a klayout.db script that places the kit's PCells. The input pair is a cross-coupled quad about the cell's axis, the integrating and latch nodes are drawn as mirror images, and the two trim banks sit alike on either side of one shared gate bar. Each input rises from its gate contacts straight to Metal5, so that inp and inn never run side by side. Every port is labelled on metal in the top cell. The cell measures 24.04 um by 53.31 um (1282 um2), which is reported and not bound, and holds 104 transistors in its extracted netlist.

![Comparator layout](doc/comparator_layout.png)

doc/comparator_layout.png is generated by `make layout-plot` from the GDS that layout/comparator.py writes.

## Layout of the repository

| folder | contents |
|---|---|
| cells/ | one hand-written SPICE subcircuit per block, and sar_adc, which only instantiates them |
| rtl/ | the sequencer and its d_cosim wrapper |
| benches/ | plain ngspice decks, the whole-circuit harness and the sequencer's d_cosim hook-up |
| diewake/ | measurement code: waveform reading, DC level fit, code reading, power, timing and terminal stress |
| tests/ | pytest tests, their cases, and the planted faults |
| layout/ | the comparator's layout script |
| signoff/ | the sign-off configurations, the copied locked limits and the pending list |
| doc/ | design review, design notes and datasheet |

## Getting started

You need ngspice 45, Verilator, Icarus Verilog, KLayout, Magic, Netgen, Python 3 with numpy, scipy and pytest, the IHP SG13G2 kit under $PDK_ROOT, and signoff.

| command | what it does |
|---|---|
| `make demo` | builds the sequencer for d_cosim, converts the 12 DC levels at the typical corner and prints the codes |
| `make test` | builds everything from source, runs pytest, then `signoff run` whole on signoff/comparator.toml and signoff/sar.toml |
| `make cosim` | builds build/cosim/sar_cosim.so from the SystemVerilog with Verilator |
| `make layout` | draws the comparator with its trim bank into build/layout/comparator.gds |
| `make layout-plot` | draws doc/comparator_layout.png from that GDS |
| `make blocks` | runs the block benches that no locked row needs, at the three corners |
| `make crossings` | runs the block benches once at four crossed corners (benches/crossings.toml), outside CI |

`.ci/run` installs what CI uses and calls `make test`.

## Sign-off

signoff is a tool that this project needs: it runs the project's benches at every corner that the specification's rows name and holds each figure to its limit. Only a run whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the pending list in signoff/pending, which CI prints. The locked rows are in signoff/sar.limits.toml, copied from the project's lock and never edited. The project's own rows and benches are in signoff/sar.toml. The drawn comparator has a configuration of its own, signoff/comparator.toml, which requires zero DRC errors, an LVS match, a decision time of at most 2.5 ns for a 1 mV input at every corner, and catches a planted layout fault. Every bench of signoff/sar.toml that holds the comparator simulates its extracted netlist.

## Run time

The clean-clone run of `bash .ci/run` that made the results above took 54 minutes of wall time on 8 cores and 277 minutes of CPU (16,646 s). signoff/sar.toml's spec check took 33 minutes and the planted fault 18 minutes, part of it alongside the spec check. The longest deck, the DC levels at tt, took 20 minutes, which is 38 % of the wall time. The run misses two aims of the project. `make test` should take at most 30 minutes on 8 cores, and at 277 minutes of CPU a machine with 2 cores would need about 140 minutes, over CI's two-hour limit. Both stay on the pending list.

| part of the run | runs | wall time each, 8 at once |
|---|---|---|
| DC levels deck (1.95 us) | 3 corners and the fault | 20 minutes |
| wake-up deck (1.55 us) | 3 corners | 15 minutes |
| power deck (1.2 us) | tt | 13 minutes |
| power-down deck (1.75 us) | ff_hot | 12 minutes |
| terminal stress deck (0.95 us) | 3 corners | 8 minutes |
| trim bench, extracted comparator | 93 | 62 s (96 minutes in all) |
| sampler bench | 3 corners | 3.5 minutes |

Each whole-circuit deck runs more than three times faster than with the first cut's settings and circuit. The table compares the first 0.6 us of each deck at tt, run on one machine within the same hour. The CPU times depend on the machine's load, and the Newton iteration counts do not. The first cut ran gear integration at reltol 1e-4 on 931 transistors. Today's decks run trapezoidal integration at reltol 3e-4 with ngspice's default truncation tolerance on 679 transistors. The design notes give the comparisons behind each setting.

| deck | first cut | today | ratio |
|---|---|---|---|
| levels | 1,092 s, 93,030 iterations | 351 s, 35,031 iterations | 3.1 |
| wake-up | 1,012 s, 77,272 iterations | 303 s, 30,389 iterations | 3.3 |
| power | 1,194 s, 93,056 iterations | 346 s, 35,142 iterations | 3.5 |
| power-down | 1,029 s, 80,867 iterations | 316 s, 31,854 iterations | 3.3 |
| terminal stress | 1,067 s, 81,236 iterations | 316 s, 31,834 iterations | 3.4 |

The bench time-outs are at least twice each deck's time on this busy machine (60 minutes for the levels and wake-up decks, 40 for the other whole-circuit decks).
