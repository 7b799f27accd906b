# diewake-sar

diewake-sar is a 10-bit, 10 MS/s differential SAR ADC hard macro on IHP SG13G2, built from sg13_lv MOS and cap_cmim capacitors on a 1.2 V supply. It serves the baseband I and Q paths of a burst-mode receiver that sleeps between packets, and it trims its own comparator offset at every wake-up, before its first sample.

The input is sampled on the top plates of two capacitive DACs by bootstrapped NMOS switches. A StrongARM comparator with a 6-bit capacitive trim bank makes 11 decisions per sample. The DAC bottom plates are switched between vcm, vref and ground by merged-capacitor switching, and the ten weights (228, 130, 74, 42, 24, 14, 8, 4, 2, 1) overlap, so the code is the sum of fixed nominal weights with no weight calibration. An attenuation group of the 42 and 4 weights samples vin on its bottom plates through drivers of its own (dac_driver_track), so that a 2.0 Vpp input fits the DAC's range. A SystemVerilog sequencer runs the conversion, decodes the redundant decisions and runs the trim search. The user guide, with ports, operation and results, is doc/datasheet.rst.

```
 vinp ─[bootstrap_switch]─┬─ topp ──[cdac_array]── botp[9:0] ─[dac_driver x8, dac_driver_track x2]─┐
                          │    │                                                                    ├─ vref, vcm, vss, vin
                          │ [cal_switch]          [comparator + trim] ─ cmp                         │
                          │    │                   ▲ clk_cmp, trim[5:0]                             │
 vinn ─[bootstrap_switch]─┴─ topn ──[cdac_array]── botn[9:0] ─[dac_driver x8, dac_driver_track x2]─┘
 vref ─[vcm_gen]─ vcm      clk ─[clock_gate]─ samp, cal, clk_cmp, pd, clk_seq     sar_sequencer ─ code[9:0], valid
```

## Results

Every figure below was made by one run of `bash .ci/run` on a clean clone of commit 9373514, which calls `make test` and so `signoff run -j 8` on signoff/comparator.toml and on signoff/sar.toml. Later commits changed only documents, plots and the pending list. Since the run of commit 8d7d80d, the sampling switch has been folded into two fingers about the top plate (design notes, "p missed its budget with fast passives"), and each bench runs its own block runs and synthesis. Against that run, the fold moved p, the sampler, the model's SNDR, the agreement, the DC level fit at ss_cold and ff_hot and the codes of full scale. The trim rows, the wake-up, power and stress figures and the sequencer's own figures gave the same values. The source column says where each figure comes from. Model means the behavioural model in diewake/model.py, whose parameters come from block runs at the same corner with the comparator extracted. Extracted means that the comparator is simulated from its extracted layout and every other block from its schematic with estimated wire loads. signoff prints these rows as "met on the schematic", because the other blocks are not drawn. Logic and flow figures come from Icarus Verilog and the kit's OpenROAD flow. The margin is the distance to the limit at the worst corner named. signoff/comparator.toml ended with SIGNOFF PASS. signoff/sar.toml ended OPEN, with every failure on the pending list, and all three of its planted faults were caught.

| figure | limit | result | margin | worst corner | source |
|---|---|---|---|---|---|
| SNDR at -1 dBFS, 4.8999 MHz, 4096-point coherent record | 54 dB (stretch 57 dB) | 58.84 to 59.42 dB | 4.84 dB | ff_hot | model |
| model against transistors, 16-sample sine at 3/16 of the sample rate | 0.7 LSB RMS | 0 to 0.50 LSB | 0.20 LSB | ss_cold | model and extracted |
| DC level fit error, 12 levels, trim preset, typical corner | 2 LSB | 0.43 LSB | 1.57 LSB | tt | extracted |
| DC level fit error at every corner | 2 LSB | 0.38 to 0.44 LSB | 1.56 LSB | ss_cold | extracted |
| gain of the level fit at every corner | 0.9 to 1.1 | 0.971 to 0.980 | 0.071 | ss_cold | extracted |
| codes of +1.0 V and -1.0 V inside the clip | at least 1 code | 9 to 14 codes | 8 codes | ff_hot | extracted |
| codes of +1.1 V and -1.1 V | 1023 and 0 | 1023 and 0 | met | every corner | extracted |
| residual comparator offset after trim, 30 mismatch samples a corner | 1.95 mV | 0.69 mV | 1.26 mV | ff_hot | extracted |
| the same at the conversion common mode (0.589 V and 0.611 V) | 1.95 mV | 0.66 mV | 1.29 mV | ff_hot | extracted |
| signed offset at code 32 over half the trim range, 3 sigma | within 0.75 | -0.50 | 0.25 | ss_cold | extracted |
| comparator offset before trim, same samples | reported (stretch 1.95 mV) | up to 6.75 mV | stretch missed | ff_hot | extracted |
| mean trim step | 1.5 mV | 0.53 to 1.28 mV | 0.22 mV | ff_hot | extracted |
| comparator decision after the trim search, 1 mV input | 3 ns | 1.96 ns | 1.04 ns | ss_cold | extracted |
| comparator decision for 1 mV at code 32 (comparator's own row) | 2.5 ns | 1.93 ns | 0.57 ns | ss_cold | extracted |
| comparator DRC errors and LVS | zero, match | zero, match | met | | drawn |
| enable to the first valid code, trim search included | 1.5 us (stretch 0.8 us) | 0.748 us | 0.75 us (stretch 0.052 us) | ss_cold | extracted |
| first code against settled and preset-trim codes | 2 LSB | 0 to 1 LSB | 1 LSB | tt, ff_hot | extracted |
| analog supply plus reference power at 10 MS/s | 200 uW | 73.4 uW | 127 uW | tt | extracted |
| power-down supply current, vdda plus vref | 2 uA | 0.93 uA | 1.07 uA | ff_hot | extracted |
| sequencer's vddd current in power-down, gate level | reported (stretch 2 uA) | 4.02 uA | stretch missed | ff_hot | schematic |
| power-down current of vdda, vref and vddd together | 2 uA | 4.95 uA | not met, pending | ff_hot | extracted and schematic |
| top-plate parasitic p | 45 fF | 42.65 to 42.98 fF | 2.02 fF | ff_hot | extracted |
| sampler SNDR, 32 coherent samples at 15/32 of the sample rate | 62 dB | 65.17 to 77.18 dB | 3.17 dB | ss_cold | extracted |
| worst terminal pair over vdda | 1 | 1.15 to 1.18 | not met, pending | ss_cold | extracted |
| failed checks of the sequencer's self-checking bench | 0 | 0 | met | | logic |
| unknown outputs after reset and in power-down | 0 | 0 | met | | logic |
| worst setup slack of the routed sequencer, slow and fast, 5 % derate | at least 0 ns | 0.200 ns | 0.200 ns | slow | flow |
| worst hold slack, same | at least 0 ns | 0.123 ns | 0.123 ns | fast | flow |
| router violations | 0 | 0 | met | | flow |

![Model spectrum at ff_hot](doc/model_spectrum_ff_hot.png)

![DC levels at tt](doc/levels_tt.png)

![Trim residual](doc/trim_residual.png)

The attenuation group is the 42 and 4 weights (a = 46 units), chosen from the measured p of 19.2 to 22.8 units at the locked corners before the sampling switch was folded. With p now 18.2 to 22.0 units, it leaves +1.0 V and -1.0 V 9 to 14 codes inside the clip. doc/levels_tt.png is drawn by python3 -m diewake.plots, the command of `make plots`, from that CI run's levels record at tt, doc/trim_residual.png by `make trim-plot` from that CI run's values, and doc/model_spectrum_ff_hot.png by the command of `make model-plot` from that CI run's model record at ff_hot.

The trim search leaves a residual of at most 0.69 mV on 90 mismatch samples of the extracted comparator, against an offset before trim of up to 6.75 mV. The residual is within half a trim step only where the steps are equal. The middle step (codes 31 to 32) varies most with mismatch, and where it is wide the residual can reach that step less the half step. The top-plate parasitic meets its 45 fF budget by 2.02 fF at the locked corners and by 1.70 fF at the four crossed corners, whose block runs outside CI are in the design notes ("Crossed corners").

The model agrees with the transistors once it carries the move of the comparator's threshold with the weights already switched. That move was found on the fourth recorded attempt, after a block run with every bottom plate on one source had shown none, and benches/model_ends.sp now measures it at each corner (design notes, "The model and the transistors differ by about 1 LSB RMS"). One figure of the specification misses. In power-down, the sequencer's standard cells leak 4.02 uA on vddd at ff_hot, so the macro draws 4.95 uA in all against the specification's 2 uA, although vdda and vref alone draw 0.93 uA. It stays on the pending list with the project's terminal stress row.

## Ports

| port | direction | level | description |
|---|---|---|---|
| vinp, vinn | in | 0.1 to 1.1 V | differential input, 0.6 V common mode, 2.0 Vpp differential full scale |
| vref | in | 1.0 V | reference, from outside through its source impedance |
| vdda | supply | 1.2 V | analog blocks and their control buffers |
| vddd | supply | 1.2 V | sequencer |
| vss | ground | 0 V | common ground |
| clk | in | 130 MHz | conversion clock, 13 cycles per sample |
| enable | in | logic | rising edge wakes the macro, trims and converts; low powers down at once, with or without clk. Hold enable low while vdda and vddd come up. The sequencer is reset only while enable is low, so a macro powered with enable high can skip the trim search or give no valid code until enable falls. |
| cal_skip | in | logic | held high at wake-up to load trim_in and skip the trim search |
| trim_in[5:0] | in | logic | preset trim code |
| code[9:0] | out | logic | offset-binary output code |
| valid | out | logic | high for one clk cycle with each new code |
| trim_out[5:0] | out | logic | trim code in use, for the host to store |

## Operation

After enable rises, the sequencer synchronises the edge in two cycles, starts vcm_gen with its fast divider and waits 24 cycles, with the top plates tracking the input through the last 12 while the fast divider still holds vcm. It then samples the input once and shorts the top plates, so that both comparator inputs sit at the input common mode. The trim search starts at code 32 and decides the six bits from the MSB down, each on a majority of 8 decisions, with a half step connected during the search so that the residual is centred. The first conversion follows. With cal_skip high the search is replaced by loading trim_in, for a warm wake-up.

Each conversion takes 13 clk cycles. In cycle 0 cal_switch equalises the top plates and the bottom plates return to vcm while the last code is presented with valid. The top plates track from the falling edge of cycle 0 to the falling edge of cycle 1, which is the sampling instant. Cycles 2 to 12 each make one decision in the clk-high phase and switch one weight pair right after it. The code is clip(512 + T + b10 - 1, 0, 1023), where T is the signed sum of the ten weights.

When enable falls, the sequencer resets asynchronously. clock_gate opens the sampling switches, closes cal_switch and only then asserts pd, which makes vcm_gen clamp vcm, and with it every bottom plate, to ground. The comparator's output latch is forced to a fixed state and the sequencer's clock stops.

## Drawn comparator

The comparator with its 6-bit trim bank is drawn by layout/comparator.py, a klayout.db script that places the kit's PCells. The input pair is a cross-coupled quad about the cell's axis, the integrating and latch nodes are drawn as mirror images, and the two trim banks sit alike on either side of one shared gate bar. Each input rises from its gate contacts straight to Metal5, so that inp and inn never run side by side. Every port is labelled on metal in the top cell. The cell measures 24.04 um by 53.31 um (1282 um2), which is reported and not bound, and holds 104 transistors in its extracted netlist.

![Comparator layout](doc/comparator_layout.png)

doc/comparator_layout.png is generated by `make layout-plot` from the GDS that layout/comparator.py writes.

## Behavioural model

diewake/model.py converts a sampled input the way the circuit does. It holds the ten weights of each side with the kit's cap_cmim mismatch, the top-plate parasitic and the attenuation group, the sampler's delay and its held value as a cubic in the input, kT/C noise, the comparator's trimmed offset and its noise, the move of its threshold with the weights already switched, the DAC's settling at each decision and the sequencer's redundant decoding. That move comes from the comparator's tail, whose common-mode kick at the start of each decision reaches the two plates through unequal paths, vref through PMOS switches and the reference pin on one side and vss through NMOS switches on the other (design notes, "The model and the transistors differ by about 1 LSB RMS"). The model bench (`python3 -m diewake.model_bench`) measures these from block runs at the corner it is given, through the netlists that signoff hands it, so the comparator's figures come from its extracted layout. It then converts a 4096-point coherent record at 2007/4096 of the sample rate and -1 dBFS and prints the SNDR, SFDR and ENOB with every parameter that it used. The model and agreement benches each run the block runs in their own folder at every corner, and neither reads a record that another run made.

The comparator's noise is an estimate. ngspice has no periodic noise analysis and its devices are silent in transient, so the bench takes the input pair's noise density from a .noise run at its integration-phase operating point and weighs it by the integration window. The latch and trim devices are not in that run.

The table gives each term of the SNDR budget as the model's input-referred share, from the model bench of the CI run named under Results, at ff_hot, the corner of the lowest SNDR.

| term | budget, mV rms | model at ff_hot, mV rms | largest share and corner |
|---|---|---|---|
| quantisation | 0.58 | 0.585 | 0.585 at ff_hot |
| comparator noise, estimate | 0.43 | 0.382 | 0.382 at ff_hot |
| capacitor mismatch | 0.3 | 0.169 | 0.169 at ff_hot |
| reference settling | 0.43 | 0.000 | 0.000 at every corner |
| sampling distortion | 0.3 | 0.075 | 0.199 at ss_cold |
| kT/C | 0.1 | 0.114 | 0.114 at ff_hot |
| total | 0.95 | 0.732 | 0.732 at ff_hot |

kT/C is largest at ff_hot, where the capacitors are smallest and the temperature highest, and the comparator's noise is largest there too. The total there leaves the model at 58.8 dB. The model holds 0.096 mV rms of kT/C noise on the plates at ff_hot, about 0.106 mV at the input, just over its 0.1 mV budget. A share this small scatters between runs, because it is the rise in one record's error over the quantiser's, and the run of 8d7d80d gave 0.101 mV with nearly the same capacitors.

## Sequencer

rtl/sar_sequencer.sv runs in every whole-circuit deck through d_cosim and Verilator. benches/logic/ holds a self-checking Icarus Verilog bench around it, driven by a seeded noisy comparator model with the transistors' polarity, and a reset test that fails on any unknown output. `flow/sequencer.sh` takes the same RTL through the kit's stock OpenROAD flow at 130 MHz with a 5 % derate, timed at the slow and fast Liberty corners. In the flow of the CI run named under Results, the routed block takes a die of 42,801 um2 at 30 % core utilisation with 731 cells in its final netlist, which is reported and not bound.

![Routed sequencer](doc/sequencer_layout.png)

doc/sequencer_layout.png is drawn by `make flow-plot` (flow/plot.py) from the routed GDS of the CI run named under Results. netlist/diewake_sar.spice is the macro as an integrator receives it, with the pins of the port table, holding sar_adc and the sequencer's gate-level netlist from `make sequencer-netlist`.

## Layout of the repository

| folder | contents |
|---|---|
| cells/ | one hand-written SPICE subcircuit per block, and sar_adc, which only instantiates them |
| netlist/ | the macro as an integrator receives it, sar_adc with the sequencer's gate-level netlist |
| rtl/ | the sequencer and its d_cosim wrapper |
| benches/ | plain ngspice decks, the whole-circuit harness, the sequencer's d_cosim hook-up and the Icarus benches in benches/logic/ |
| diewake/ | the behavioural model and the measurement code: coherent FFT, DC level fit, code and waveform reading, power, timing, terminal stress, the model's block runs and the agreement |
| flow/ | the script that takes the sequencer through the kit's OpenROAD flow |
| tests/ | pytest tests, their cases, and the planted faults |
| layout/ | the comparator's layout script |
| signoff/ | the sign-off configurations, the copied locked limits and the pending list |
| doc/ | datasheet, design review, design notes and the plots |

## Getting started

You need ngspice 45, Verilator, Icarus Verilog, Yosys, OpenROAD with the stock OpenROAD-flow-scripts under $FLOW_HOME, KLayout, Magic, Netgen, Python 3 with numpy, scipy, matplotlib and pytest, the IHP SG13G2 kit under $PDK_ROOT, and signoff.

| command | what it does |
|---|---|
| `make demo` | runs the model's block simulations at the typical corner, prints the model's SNDR and draws its spectrum into build/ |
| `make test` | builds everything from source, runs pytest, then `signoff run` whole on signoff/comparator.toml and signoff/sar.toml |
| `make cosim` | builds build/cosim/sar_cosim.so from the SystemVerilog with Verilator |
| `make layout` | draws the comparator with its trim bank into build/layout/comparator.gds |
| `make layout-plot` | draws doc/comparator_layout.png from that GDS |
| `make flow` | takes the sequencer through the kit's OpenROAD flow into build/flow/ |
| `make flow-plot` | draws doc/sequencer_layout.png from the routed sequencer |
| `make sequencer-netlist` | synthesises the sequencer with the kit's cells into a SPICE subcircuit under build/ |
| `make model-plot` | runs the model at ff_hot, its worst corner, and draws doc/model_spectrum_ff_hot.png |
| `make trim-plot` | draws doc/trim_residual.png from the last sign-off run of signoff/sar.toml |
| `make plots` | draws doc/levels_tt.png from a levels run at tt (`signoff sim signoff/sar.toml levels --corner tt`) |
| `make blocks` | runs the block benches that no locked row needs at the three corners, among them the comparator's threshold against the held input (benches/model_threshold.sp) and with the DAC at its ends (benches/model_ends.sp, also a block run of the model) |
| `make crossings` | runs the block benches once at four crossed corners (benches/crossings.toml), outside CI |

`.ci/run` installs what CI uses and calls `make test`.

## Sign-off

signoff is a tool that this project needs: it runs the project's benches at every corner that the specification's rows name and holds each figure to its limit. Only a run whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the pending list in signoff/pending, which CI prints. The locked rows are in signoff/sar.limits.toml, copied from the project's lock and never edited. The project's own rows, benches, planted faults and the power-down goal are in signoff/sar.toml. The drawn comparator has a configuration of its own, signoff/comparator.toml, which requires zero DRC errors, an LVS match, a decision time of at most 2.5 ns for a 1 mV input at every corner, and catches a planted layout fault. Every bench of signoff/sar.toml that holds the comparator simulates its extracted netlist.

| planted fault | slip | row that catches it |
|---|---|---|
| tests/faults/cdac_short_weight.patch | the 42-unit capacitor drawn 2 um short | sndr, on the model |
| tests/faults/narrow_sampling_switch.patch | the sampling switch drawn 0.8 um wide instead of 8 um | sampler_sndr |
| tests/faults/trim_polarity.patch | the trim search counting the comparator's low decisions as votes | logic_bench |
| tests/faults/comparator_centre_to_ground.patch | the deselected twin of the centre trim unit tied to vss in the layout script | lvs of signoff/comparator.toml |

## Run time

The clean-clone run of `bash .ci/run` that made the results above, of commit 9373514, took 49.7 minutes of wall time on 8 cores and 321 minutes of CPU (19,245 s). signoff/sar.toml's spec check took 37.3 minutes and its three planted faults 9.5 minutes. Its DC levels decks took 16.0 to 16.4 minutes, its agreement benches 22.2 to 22.9 minutes with their own block runs, its wake-up decks 10.3 to 10.6 minutes, its sequencer supply bench 7.4 minutes and its flow 4.7 minutes, each under half its time-out. The next clean-clone run, of commit b5a6a49, which changed only documents, plots and the pending list, took 55.6 minutes and 359 minutes of CPU (21,568 s) and gave every figure above unchanged. The run of commit 14fbdc7 took 29.3 minutes and 186 minutes of CPU (11,163 s) on a machine that ran the same decks more than twice as fast as the machine of the run of 8d7d80d. The run times below are from the two slowest runs, which set the bench time-outs.

The clean-clone run of `bash .ci/run` of commit 8d7d80d took 75.7 minutes of wall time on 8 cores and 409 minutes of CPU (24,524 s). signoff/sar.toml's spec check took 58 minutes and its three planted faults 15 minutes. The longest bench, the agreement bench with its 1.87 us whole-circuit deck, took 30.2 to 30.6 minutes at each corner, which is 40 % of the wall time. The machine was more loaded than in the run of commit 7687c11 just before it, which took 57.6 minutes and 347 minutes of CPU (20,790 s). Its flow, which no circuit change touches, took 9.6 minutes against 6.6, and its trim samples, whose bench holds neither the clock gate nor the sampling switches, 76 s each against 52 s. The run misses two aims of the project. `make test` should take at most 30 minutes on 8 cores, and at 347 to 409 minutes of CPU a machine with 2 cores would need about 175 to 205 minutes, over CI's two-hour limit. The benches of the locked rows alone took about 275 CPU-minutes in the faster run, so the aims are out of reach on this simulator at the accuracy that the codes need. Both stay on the pending list, and the design notes ("The whole specification takes 400 minutes of CPU", "Step and Newton settings gave little more speed" and "The CI run cannot fit two hours on 2 cores") say where the time goes and what was tried.

| part of the run | runs | wall time each, 8 at once, 8d7d80d | same, 7687c11 |
|---|---|---|---|
| agreement bench, whole circuit (1.87 us) and the model | 3 corners | 30.2 to 30.6 minutes, 7.7 to 7.8 of them waiting for the block runs | 22.4 to 23.1 minutes |
| DC levels deck (1.87 us) | 3 corners | 21.8 to 22.5 minutes | 16.4 to 17.5 minutes |
| wake-up deck (1.55 us) | 3 corners | 19.0 to 19.4 minutes | 13.9 to 14.8 minutes |
| power deck (1.2 us) | tt | 16.9 minutes | 12.8 minutes |
| power-down deck (1.75 us) | ff_hot | 16.6 minutes | 12.3 minutes |
| sequencer supply, gate level | ff_hot | 13.9 minutes | 9.4 minutes |
| terminal stress deck (0.95 us) | 3 corners | 9.4 to 11.3 minutes | 7.1 to 8.0 minutes |
| model bench, block runs and model | 3 corners and the short-weight fault | 7.7 to 7.8 minutes | 6.2 to 6.6 minutes |
| OpenROAD flow of the sequencer | once | 9.6 minutes | 6.6 minutes |
| trim bench, extracted comparator | 93 | 76 s (118 minutes for the 90 mismatch samples) | 52 s (80 minutes) |

In that run the model and agreement benches shared the block runs of a corner, so the agreement bench waited for the model bench's. Each bench now runs its own. signoff starts the benches in the order of their rows, the locked rows first, so the wake-up, power and power-down decks start only after the 90 trim samples, 27 minutes into the spec check in the faster run and 36 minutes in the slower. The project's rows of the sequencer supply, stress and sampler benches come first among its own rows, so that they start next.

`make demo` runs the model's block runs afresh each time. Its model step, `signoff sim signoff/sar.toml model --corner tt`, took 2 minutes 48 seconds of wall time on the tree of commit 8625052, with the layout already drawn.

Each whole-circuit deck runs more than three times faster than with the first cut's settings and circuit. The table compares the first 0.6 us of each deck at tt, run on one machine within the same hour. The CPU times depend on the machine's load, and the Newton iteration counts do not. The first cut ran gear integration at reltol 1e-4 on 931 transistors. Today's decks run trapezoidal integration at reltol 3e-4 with ngspice's default truncation tolerance on 679 transistors. The design notes give the comparisons behind each setting.

| deck | first cut | today | ratio |
|---|---|---|---|
| levels | 1,092 s, 93,030 iterations | 351 s, 35,031 iterations | 3.1 |
| wake-up | 1,012 s, 77,272 iterations | 303 s, 30,389 iterations | 3.3 |
| power | 1,194 s, 93,056 iterations | 346 s, 35,142 iterations | 3.5 |
| power-down | 1,029 s, 80,867 iterations | 316 s, 31,854 iterations | 3.3 |
| terminal stress | 1,067 s, 81,236 iterations | 316 s, 31,834 iterations | 3.4 |

The bench time-outs are at least twice each bench's time in the slower run above (90 minutes for the agreement bench, 60 for the levels and wake-up decks, 40 for the other whole-circuit decks, 30 for the sequencer supply bench, 20 for the model bench and the flow, 10 for the sampler and 5 for each trim sample). The flow's and the sequencer supply bench's time-outs were raised from 15 and 20 minutes after that run, which took them to 9.6 and 13.9 minutes. The run of 14fbdc7 was the first to use the new values.
