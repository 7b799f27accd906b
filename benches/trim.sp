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
xgate clk enable samp_a samp_b cal_a cal_hold_gate cmp_en_gate samp cal clk_cmp pd clk_seq vdda vss clock_gate
xcal topp topn cal vdda vss cal_switch
xcomparator topp topn clk_cmp enable t0 t1 t2 t3 t4 t5 half outp outn vdda vss comparator

* stages outside this bench
cl_samp samp vss 60f ; two bootstrap switches and the attenuation-group drivers' trk inputs
cl_pd pd vss 50f ; pd inputs of the twenty dac_drivers
cw_clk_seq clk_seq vss 5f ; wire to the sequencer's clock pin
cw_clk_cmp clk_cmp vss 5f ; wire to the comparator
cl_outp outp vss 5f ; sequencer bridge input and wire
cl_outn outn vss 5f ; wire stub

* sequencer
xsequencer clk_seq sequencer_enable cal_skip outp vss vss vss vss vss vss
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

* Return to trapezoidal integration and the default tolerance, which the pacing source below
* keeps accurate here, because gear with reltol=1e-4 makes one sample take three times as long
.option method=trap reltol=1e-3

* Force short time steps while the comparator integrates, because longer steps shift its
* simulated offset by several millivolts
vpace pace 0 pwl(0 0 1.0n 1 1.1n 0 1.2n 1 1.3n 0 1.4n 1 1.5n 0 1.6n 1 1.7n 0 1.8n 1 2.0n 0 2.2n 1 2.4n 0 2.6n 1 7.692n 0) r=0 td=223.068n
rpace pace 0 1meg

.control
save v(trim_out0) v(trim_out1) v(trim_out2) v(trim_out3) v(trim_out4) v(trim_out5) v(half)
save v(outp) v(outn) v(clk_cmp)
let supply = @vdda[dc]
let threshold = supply / 2
let common = 0.6
let period = 7.692e-9
let failures = 0
let search_start = 0
let search_end = 0
let trim_code = 0
let weight = 1
let codes = vector(4)
let lows = vector(4)
let highs = vector(4)
let steps = vector(4)
let offsets = vector(4)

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

* plan the searches at code 32, the code found, 0 and 63
let codes[0] = 32
let codes[1] = trim_code
let codes[2] = 0
let codes[3] = 63
let steps[0] = 9
let steps[1] = 7
let steps[2] = 7
let steps[3] = 7
let lows[0] = -0.048
let highs[0] = 0.048
let lows[1] = -0.004
let highs[1] = 0.004

* search with one decision a clock cycle
let task = 0
let step = 0
while task < 4
  if step = 0
    let code = codes[task]
    alter vforce_t0 dc = supply * (floor(code / 1) - 2 * floor(code / 2))
    alter vforce_t1 dc = supply * (floor(code / 2) - 2 * floor(code / 4))
    alter vforce_t2 dc = supply * (floor(code / 4) - 2 * floor(code / 8))
    alter vforce_t3 dc = supply * (floor(code / 8) - 2 * floor(code / 16))
    alter vforce_t4 dc = supply * (floor(code / 16) - 2 * floor(code / 32))
    alter vforce_t5 dc = supply * (floor(code / 32) - 2 * floor(code / 64))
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
    echo "code $&code offset $&offset_found V"
    let edge = 0
    if (low = lows[task]) | (high = highs[task])
      let edge = 1
    end

    * widen the residual search once if the trim left more than 4 mV
    if (task = 1) & (edge = 1) & (steps[1] = 7)
      let steps[1] = 10
      let lows[1] = -0.048
      let highs[1] = 0.048
      let step = 0
    else
      if edge = 1
        echo "trim bench: the search at code $&code ended on its window"
        let failures = failures + 1
      end
      if task = 0
        let lows[2] = offsets[0] - 0.056
        let highs[2] = offsets[0] - 0.008
        let lows[3] = offsets[0] + 0.008
        let highs[3] = offsets[0] + 0.056
      end
      let task = task + 1
      let step = 0
    end
  end
end

* time a 1 mV overdrive of each polarity at the code found, after a clear low decision
let code = trim_code
alter vforce_t0 dc = supply * (floor(code / 1) - 2 * floor(code / 2))
alter vforce_t1 dc = supply * (floor(code / 2) - 2 * floor(code / 4))
alter vforce_t2 dc = supply * (floor(code / 4) - 2 * floor(code / 8))
alter vforce_t3 dc = supply * (floor(code / 8) - 2 * floor(code / 16))
alter vforce_t4 dc = supply * (floor(code / 16) - 2 * floor(code / 32))
alter vforce_t5 dc = supply * (floor(code / 32) - 2 * floor(code / 64))
let levels = vector(3)
let levels[0] = offsets[1] - 0.02
let levels[1] = offsets[1] + 0.001
let levels[2] = offsets[1] - 0.001
let starts = vector(3)
let index = 0
while index < 3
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
let positive_from = starts[1]
let negative_from = starts[2]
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

* report, with the step as the mean over the whole range
let offset_before_mv = 1e3 * abs(offsets[0])
let residual_offset_mv = 1e3 * abs(offsets[1])
let range_mv = 1e3 * abs(offsets[3] - offsets[2])
let step_mv = range_mv / 63
let decision_ns = 1e9 * slowest
if failures > 0
  echo "trim bench: $&failures checks failed, no figures printed"
else
  echo "offset_before_mv = $&offset_before_mv"
  echo "residual_offset_mv = $&residual_offset_mv"
  echo "step_mv = $&step_mv"
  echo "range_mv = $&range_mv"
  echo "decision_ns = $&decision_ns"
end
.endc

.end
