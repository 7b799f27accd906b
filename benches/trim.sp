* Wake-up trim search and residual offset
.include $ROOT/benches/sequencer.inc

* supplies
vdda vdda 0 {vdd}
vss vss 0 0

* common mode on top-plate loads
vinp sourcep 0 dc 0.6
vinn sourcen 0 dc 0.6
rinp sourcep topp 50
rinn sourcen topn 50
xtopp topp vss cap_cmim w=27.3u l=27.3u mm_ok=1
xtopn topn vss cap_cmim w=27.3u l=27.3u mm_ok=1
; top-plate wiring estimate
cw_topp topp vss 20f
cw_topn topn vss 20f

* clock, 130 MHz with 100 ps edges
vclk clocksource 0 pulse(0 {vdd} 1n 100p 100p 3.746n 7.692n)
rclk clocksource clk 50

* enable and host inputs
venable enablesource 0 pwl(0 0 2n 0 2.1n {vdd})
renable enablesource enable 50

* Give the sequencer its own copy of enable, which falls once the search is over so that the
* sequencer rests in reset while the bench drives the comparator
vsequencer_enable sequencer_enablesource 0 pwl(0 0 2n 0 2.1n {vdd} 652n {vdd} 652.1n 0)
rsequencer_enable sequencer_enablesource sequencer_enable 50
rskip vss cal_skip 50

* analog blocks
xcal topp topn cal vdda vss cal_switch
xcomparator topp topn clk_cmp enable t0 t1 t2 t3 t4 t5 half outp outn vdda vss comparator

* Make clk_seq, clk_cmp and cal with a few gates in place of clock_gate, whose 102 devices would
* double the cost of every sample. The last stages copy clock_gate's, so the comparator sees the
* same clock edge, and the wake-up and levels benches run the search through clock_gate itself.
xclk_seq_1_n clk_b clk vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xclk_seq_1_p clk_b clk vdda vdda sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xclk_seq_2_n clk_seq clk_b vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xclk_seq_2_p clk_seq clk_b vdda vdda sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xclk_cmp_n1 clk_cmp_b clk clk_cmp_mid vss sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xclk_cmp_n2 clk_cmp_mid cmp_en_gate vss vss sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xclk_cmp_p1 clk_cmp_b clk vdda vdda sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xclk_cmp_p2 clk_cmp_b cmp_en_gate vdda vdda sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xclk_cmp_n clk_cmp clk_cmp_b vss vss sg13_lv_nmos w=1.5u l=0.13u as=0.51p ad=0.51p ps=3.68u pd=3.68u
xclk_cmp_p clk_cmp clk_cmp_b vdda vdda sg13_lv_pmos w=6u l=0.13u as=2.04p ad=2.04p ps=12.68u pd=12.68u
xcal_1_n cal_b cal_hold_gate vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xcal_1_p cal_b cal_hold_gate vdda vdda sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xcal_2_n cal cal_b vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xcal_2_p cal cal_b vdda vdda sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u

* stages outside this bench
cw_clk_seq clk_seq vss 5f ; wire to the sequencer's clock pin
cw_clk_cmp clk_cmp vss 5f ; wire to the comparator
cl_outp outp vss 5f ; wire to the sequencer
cl_outn outn vss 5f ; wire stub

* Feed the sequencer's cmp input through a minimum buffer, as its input gate would, because
* ngspice stopped with 'timestep too small' in an ss_cold sample while outp, driving the bridge
* directly, switched
xcmp_1_n cmp_b outp vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xcmp_1_p cmp_b outp vdda vdda sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xcmp_2_n cmp cmp_b vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xcmp_2_p cmp cmp_b vdda vdda sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u

* sequencer
xsequencer clk_seq sequencer_enable cal_skip cmp vss vss vss vss vss vss
+ samp_a samp_b cal_a cal_hold cmp_en vcm_en vcm_fast half
+ sequence_t0 sequence_t1 sequence_t2 sequence_t3 sequence_t4 sequence_t5
+ sw0 sw1 sw2 sw3 sw4 sw5 sw6 sw7 sw8 sw9
+ dnp0 dnp1 dnp2 dnp3 dnp4 dnp5 dnp6 dnp7 dnp8 dnp9
+ dnn0 dnn1 dnn2 dnn3 dnn4 dnn5 dnn6 dnn7 dnn8 dnn9
+ code0 code1 code2 code3 code4 code5 code6 code7 code8 code9 valid
+ trim_out0 trim_out1 trim_out2 trim_out3 trim_out4 trim_out5
+ sequencer vhigh={vdd}

* Let the bench take over the trim code, cal_hold and cmp_en after the wake-up run by swapping
* these resistors, because the offset searches need codes the sequencer does not hold.
rsequence_t0 sequence_t0 t0 50
rsequence_t1 sequence_t1 t1 50
rsequence_t2 sequence_t2 t2 50
rsequence_t3 sequence_t3 t3 50
rsequence_t4 sequence_t4 t4 50
rsequence_t5 sequence_t5 t5 50
rsequence_cal_hold cal_hold cal_hold_gate 50
rsequence_cmp_en cmp_en cmp_en_gate 50
vforce_t0 force_t0 0 dc 0
vforce_t1 force_t1 0 dc 0
vforce_t2 force_t2 0 dc 0
vforce_t3 force_t3 0 dc 0
vforce_t4 force_t4 0 dc 0
vforce_t5 force_t5 0 dc 0
vforce_cal_hold force_cal_hold 0 dc 0
vforce_cmp_en force_cmp_en 0 dc {vdd}
rforce_t0 force_t0 t0 1e12
rforce_t1 force_t1 t1 1e12
rforce_t2 force_t2 t2 1e12
rforce_t3 force_t3 t3 1e12
rforce_t4 force_t4 t4 1e12
rforce_t5 force_t5 t5 1e12
rforce_cal_hold force_cal_hold cal_hold_gate 1e12
rforce_cmp_en force_cmp_en cmp_en_gate 1e12

* Tie every node to ground through 1e12 ohm, because some ss_cold mismatch samples find no
* operating point without it
.option rshunt=1e12

* Return to the default tolerance, which the pacing source below keeps accurate here, because
* reltol=1e-4 and no pacing makes a sample take twice as long. Use trapezoidal integration, because
* gear integration stopped with 'timestep too small' in 3 of 30 ff_hot samples near metastable
* decisions, while trapezoidal integration ran all 93 runs of the three corners.
.option method=trap reltol=1e-3

* Force short time steps while the comparator integrates, because longer steps shift its
* simulated offset by several millivolts. Keep them until 2.4 ns after the clock edge, because
* a near-metastable search decision at ss_cold stopped the solver with 'timestep too small'
* when they ended at 1.6 ns.
vpace pace 0 pwl(0 0 1.0n 1 1.1n 0 1.2n 1 1.3n 0 1.4n 1 1.5n 0 1.6n 1 1.7n 0 1.8n 1 2.0n 0 2.2n 1 2.4n 0 2.6n 1 2.8n 0 3.0n 1 3.2n 0 3.4n 1 7.692n 0) r=0 td=223.068n
rpace pace 0 1meg

.control
save v(trim_out0) v(trim_out1) v(trim_out2) v(trim_out3) v(trim_out4) v(trim_out5) v(half)
save v(outp) v(outn) v(clk_cmp)
let supply = @vdda[dc]
let threshold = supply / 2
let period = 7.692e-9
let failures = 0
let search_start = 0
let search_end = 0
let trim_code = 0
let weight = 1

* Stop 0.3 ns after each falling clock edge, with the decision held in the latch
let next_stop = 651.3e-9

* run the wake-up search
stop when time > $&next_stop
tran 2n 1200n 0 2n
meas tran search_start when v(half)=$&threshold rise=1
meas tran search_end when v(half)=$&threshold fall=1
if (search_start <= 0) | (search_end <= search_start)
  echo "trim bench: the wake-up search did not run to its end"
  let failures = failures + 1
end

* read the code in use
foreach node trim_out0 trim_out1 trim_out2 trim_out3 trim_out4 trim_out5
  let level = v($node)[length(v($node)) - 1]
  if level > threshold
    let trim_code = trim_code + weight
  end
  let weight = 2 * weight
end
echo "wake-up search found code $&trim_code"

* take over the trim code, cal_hold and cmp_en while the sequencer goes to reset
foreach line t0 t1 t2 t3 t4 t5 cal_hold cmp_en
  alter rsequence_$line = 1e12
  alter rforce_$line = 50
end

* plan the searches
* Task 0 is code 32, 1 the code found, 2 and 3 the code found at the conversion common modes
* on either side of 0.6 V, 4 code 63 and 5 code 0. The later windows are placed from the
* earlier results, and a search that ends on a narrow window is widened once.
let codes = vector(6)
let commons = vector(6)
let steps = vector(6)
let lows = vector(6)
let highs = vector(6)
let offsets = vector(6)
let widened = 0 * vector(6)
let codes[0] = 32
let codes[1] = trim_code
let codes[2] = trim_code
let codes[3] = trim_code
let codes[4] = 63
let codes[5] = 0
let commons[0] = 0.6
let commons[1] = 0.6
let commons[2] = 0.589
let commons[3] = 0.611
let commons[4] = 0.6
let commons[5] = 0.6
let steps[0] = 7
let steps[1] = 5
let steps[2] = 4
let steps[3] = 4
let steps[4] = 6
let steps[5] = 4
let lows[0] = -0.032
let highs[0] = 0.032
let lows[1] = -0.002
let highs[1] = 0.002

* search with one decision a clock cycle
let task = 0
let step = 0
let decision = 0
while task < 6
  if step = 0
    let code = codes[task]
    alter vforce_t0 dc = supply * (floor(code / 1) - 2 * floor(code / 2))
    alter vforce_t1 dc = supply * (floor(code / 2) - 2 * floor(code / 4))
    alter vforce_t2 dc = supply * (floor(code / 4) - 2 * floor(code / 8))
    alter vforce_t3 dc = supply * (floor(code / 8) - 2 * floor(code / 16))
    alter vforce_t4 dc = supply * (floor(code / 16) - 2 * floor(code / 32))
    alter vforce_t5 dc = supply * (floor(code / 32) - 2 * floor(code / 64))
    let common = commons[task]
    let low = lows[task]
    let high = highs[task]
  end
  let middle = (low + high) / 2
  alter vinp dc = common + middle / 2
  alter vinn dc = common - middle / 2
  let next_stop = next_stop + period
  delete all
  stop when time > $&next_stop
  resume
  let decision = v(outp)[length(v(outp)) - 1]
  if decision > threshold
    let high = middle
  else
    let low = middle
  end
  let step = step + 1
  if step = steps[task]
    let offsets[task] = (low + high) / 2
    let offset_found = offsets[task]
    echo "code $&code at $&common V: offset $&offset_found V"
    let edge = 0
    if (low = lows[task]) | (high = highs[task])
      let edge = 1
    end
    if (edge = 1) & (widened[task] = 0) & (task > 0) & (task <> 4)
      let widened[task] = 1
      let step = 0
      if task = 1
        let steps[1] = 9
        let lows[1] = -0.032
        let highs[1] = 0.032
      end
      if (task = 2) | (task = 3)
        let steps[task] = 8
        let lows[task] = offsets[1] - 0.016
        let highs[task] = offsets[1] + 0.016
      end
      if task = 5
        let steps[5] = 7
        let lows[5] = offsets[0] - 0.064
        let highs[5] = offsets[0]
      end
    else
      if edge = 1
        echo "trim bench: the search at code $&code ended on its window"
        let failures = failures + 1
      end

      * Place the first decision at the other common modes a quarter bin away from the residual
      * found, because a decision at that very level resolved so slowly in one ss_cold sample
      * that the solver stopped with 'timestep too small'
      if task = 1
        let lows[2] = offsets[1] - 0.00096875
        let highs[2] = offsets[1] + 0.00103125
        let lows[3] = offsets[1] - 0.00096875
        let highs[3] = offsets[1] + 0.00103125
      end
      if task = 0
        let lows[4] = offsets[0]
        let highs[4] = offsets[0] + 0.064
      end
      if task = 4
        let lows[5] = 2 * offsets[0] - offsets[4] - 0.008
        let highs[5] = 2 * offsets[0] - offsets[4] + 0.008
      end
      let task = task + 1
      let step = 0
    end
  end
end

* Time a 1 mV overdrive of each polarity at the code found, the first against the last decision
let code = trim_code
alter vforce_t0 dc = supply * (floor(code / 1) - 2 * floor(code / 2))
alter vforce_t1 dc = supply * (floor(code / 2) - 2 * floor(code / 4))
alter vforce_t2 dc = supply * (floor(code / 4) - 2 * floor(code / 8))
alter vforce_t3 dc = supply * (floor(code / 8) - 2 * floor(code / 16))
alter vforce_t4 dc = supply * (floor(code / 16) - 2 * floor(code / 32))
alter vforce_t5 dc = supply * (floor(code / 32) - 2 * floor(code / 64))
let common = 0.6
let levels = vector(2)
let levels[0] = offsets[1] + 0.001
let levels[1] = offsets[1] - 0.001
if decision > threshold
  let levels[0] = offsets[1] - 0.001
  let levels[1] = offsets[1] + 0.001
end
let starts = vector(2)
let index = 0
while index < 2
  let middle = levels[index]
  alter vinp dc = common + middle / 2
  alter vinn dc = common - middle / 2
  let starts[index] = next_stop
  let next_stop = next_stop + period
  delete all
  stop when time > $&next_stop
  resume
  let index = index + 1
end
let positive_from = starts[0]
let negative_from = starts[1]
if decision > threshold
  let positive_from = starts[1]
  let negative_from = starts[0]
end
let rise_positive = 0
let fall_positive = 0
let rise_negative = 0
let fall_negative = 0
meas tran rise_positive trig v(clk_cmp) val=$&threshold rise=1 td=$&positive_from targ v(outp) val=$&threshold rise=1 td=$&positive_from
meas tran fall_positive trig v(clk_cmp) val=$&threshold rise=1 td=$&positive_from targ v(outn) val=$&threshold fall=1 td=$&positive_from
meas tran rise_negative trig v(clk_cmp) val=$&threshold rise=1 td=$&negative_from targ v(outn) val=$&threshold rise=1 td=$&negative_from
meas tran fall_negative trig v(clk_cmp) val=$&threshold rise=1 td=$&negative_from targ v(outp) val=$&threshold fall=1 td=$&negative_from
if (rise_positive <= 0) | (fall_positive <= 0) | (rise_negative <= 0) | (fall_negative <= 0)
  echo "trim bench: a timed decision did not switch the outputs"
  let failures = failures + 1
end
if (rise_positive > period / 2) | (rise_negative > period / 2)
  echo "trim bench: a timed decision fell outside its own cycle"
  let failures = failures + 1
end

* take the first output edge of each decision and the slower decision
let positive = rise_positive
if fall_positive < rise_positive
  let positive = fall_positive
end
let negative = rise_negative
if fall_negative < rise_negative
  let negative = fall_negative
end
let slowest = positive
if negative > positive
  let slowest = negative
end

* Round the offsets to 1 nV, far below the finest search bin, so that a zero prints as zero
let offsets = floor(offsets * 1e9 + 0.5) / 1e9

* check the trim polarity before any ratio
let half_range = (offsets[4] - offsets[5]) / 2
if half_range <= 0
  echo "trim bench: code 63 does not raise the offset above code 0"
  let failures = failures + 1
  let half_range = 1
end

* report, with the step as the mean over the whole range
let offset_signed_mv = 1e3 * offsets[0]
let offset_before_mv = abs(offset_signed_mv)
let offset_over_half_range = offsets[0] / half_range
let residual_offset_mv = 1e3 * abs(offsets[1])
let residual_conversion_cm_mv = 1e3 * abs(offsets[2])
if abs(offsets[3]) > abs(offsets[2])
  let residual_conversion_cm_mv = 1e3 * abs(offsets[3])
end
let range_mv = 2e3 * half_range
let step_mv = range_mv / 63
let decision_ns = 1e9 * slowest
if failures > 0
  echo "trim bench: $&failures checks failed, no figures printed"
else
  echo "offset_before_mv = $&offset_before_mv"
  echo "offset_signed_mv = $&offset_signed_mv"
  echo "offset_over_half_range = $&offset_over_half_range"
  echo "residual_offset_mv = $&residual_offset_mv"
  echo "residual_conversion_cm_mv = $&residual_conversion_cm_mv"
  echo "step_mv = $&step_mv"
  echo "range_mv = $&range_mv"
  echo "decision_ns = $&decision_ns"
end
.endc

.end
