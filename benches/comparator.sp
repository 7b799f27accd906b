* Comparator offset, trim, memory, decision time and supply current

* supplies
* The clock driver has its own supply, so that vdda carries the comparator's current alone
vdda vdda 0 {vdd}
vclock_supply clock_supply 0 {vdd}
vss vss 0 0

* inputs on top-plate loads
vinp sourcep 0 dc 0.6
vinn sourcen 0 dc 0.6
rinp sourcep inp 50
rinn sourcen inn 50
xtopp inp vss cap_cmim w=27.3u l=27.3u mm_ok=1
xtopn inn vss cap_cmim w=27.3u l=27.3u mm_ok=1
; top-plate wiring estimate
cw_inp inp vss 20f
cw_inn inn vss 20f

* clock through a driver sized like clock_gate's output stage
vclk clocksource 0 pulse({vdd} 0 1n 100p 100p 3.746n 7.692n)
rclk clocksource clockin 50
xclkn clk_cmp clockin vss vss sg13_lv_nmos w=1.5u l=0.13u as=0.51p ad=0.51p ps=3.68u pd=3.68u
xclkp clk_cmp clockin clock_supply clock_supply sg13_lv_pmos w=6u l=0.13u as=2.04p ad=2.04p ps=12.68u pd=12.68u
cw_clk_cmp clk_cmp vss 5f

* sequencer levels
ven enablesource 0 dc {vdd}
ren enablesource en 50
vt0 trim0 0 dc 0
vt1 trim1 0 dc 0
vt2 trim2 0 dc 0
vt3 trim3 0 dc 0
vt4 trim4 0 dc 0
vt5 trim5 0 dc {vdd}
vhalf halfsource 0 dc 0
rt0 trim0 t0 50
rt1 trim1 t1 50
rt2 trim2 t2 50
rt3 trim3 t3 50
rt4 trim4 t4 50
rt5 trim5 t5 50
rhalf halfsource half 50

xdut inp inn clk_cmp en t0 t1 t2 t3 t4 t5 half outp outn vdda vss comparator

* sequencer bridge inputs
cl_outp outp vss 5f
cl_outn outn vss 5f

* Tie every node to ground through 1e12 ohm, as the trim bench does
.option rshunt=1e12

.control
save v(outp) v(outn) v(clk_cmp) i(vdda)
let supply = @vdda[dc]
let threshold = supply / 2
let common = 0.6
let period = 7.692e-9
let failures = 0
let started = 0
let next_stop = 0.5e-9

* Tasks 0 to 4 search codes 32, 31, 33, 0 and 63. Tasks 5 and 6 search code 32 again with a
* 20 mV decision of the other sign before each step, high first and then low.
let codes = vector(7)
let steps = vector(7)
let lows = vector(7)
let highs = vector(7)
let offsets = vector(7)
let codes[0] = 32
let codes[1] = 31
let codes[2] = 33
let codes[3] = 0
let codes[4] = 63
let codes[5] = 32
let codes[6] = 32
let steps[0] = 11
let steps[1] = 7
let steps[2] = 7
let steps[3] = 8
let steps[4] = 8
let steps[5] = 7
let steps[6] = 7
let lows[0] = -0.064
let highs[0] = 0.064
let priming = 0 * vector(7)
let priming[5] = 0.02
let priming[6] = -0.02

* Search with one decision a clock cycle, or two where a priming decision comes first. Keep
* gear integration and bound the step at 50 ps, because longer steps move the offset found by a
* bisection by a few tenths of a millivolt.
let task = 0
let step = 0
let current_from = 0
while task < 7
  if step = 0
    let code = codes[task]
    alter vt0 dc = supply * (floor(code / 1) - 2 * floor(code / 2))
    alter vt1 dc = supply * (floor(code / 2) - 2 * floor(code / 4))
    alter vt2 dc = supply * (floor(code / 4) - 2 * floor(code / 8))
    alter vt3 dc = supply * (floor(code / 8) - 2 * floor(code / 16))
    alter vt4 dc = supply * (floor(code / 16) - 2 * floor(code / 32))
    alter vt5 dc = supply * (floor(code / 32) - 2 * floor(code / 64))
    let low = lows[task]
    let high = highs[task]
  end
  if priming[task] <> 0
    let middle = offsets[0] + priming[task]
    alter vinp dc = common + middle / 2
    alter vinn dc = common - middle / 2
    let next_stop = next_stop + period
    delete all
    stop when time > $&next_stop
    resume
  end
  let middle = (low + high) / 2
  alter vinp dc = common + middle / 2
  alter vinn dc = common - middle / 2
  let next_stop = next_stop + period
  if started = 0
    stop when time > $&next_stop
    tran 50p 2u 0 50p
    let started = 1
  else
    delete all
    stop when time > $&next_stop
    resume
  end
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
    echo "code $&code: offset $&offset_found V"
    if (low = lows[task]) | (high = highs[task])
      echo "comparator bench: the search at code $&code ended on its window"
      let failures = failures + 1
    end
    if task = 0
      let current_from = next_stop
      let lows[1] = offsets[0] - 0.004
      let highs[1] = offsets[0]
      let lows[2] = offsets[0]
      let highs[2] = offsets[0] + 0.004
      let lows[3] = offsets[0] - 0.064
      let highs[3] = offsets[0]
      let lows[4] = offsets[0]
      let highs[4] = offsets[0] + 0.064
      let lows[5] = offsets[0] - 0.002
      let highs[5] = offsets[0] + 0.002
      let lows[6] = offsets[0] - 0.002
      let highs[6] = offsets[0] + 0.002
    end
    if task = 4
      let current_to = next_stop
    end
    let task = task + 1
    let step = 0
  end
end

* time a 1 mV overdrive of each polarity at code 32, each after a decision of the other sign
alter vt0 dc = 0
alter vt1 dc = 0
alter vt2 dc = 0
alter vt3 dc = 0
alter vt4 dc = 0
alter vt5 dc = supply
let levels = vector(4)
let levels[0] = offsets[0] - 0.02
let levels[1] = offsets[0] + 0.001
let levels[2] = offsets[0] + 0.02
let levels[3] = offsets[0] - 0.001
let starts = vector(4)
let index = 0
while index < 4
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
let negative_from = starts[3]
let rise_positive = 0
let fall_positive = 0
let rise_negative = 0
let fall_negative = 0
meas tran rise_positive trig v(clk_cmp) val=$&threshold rise=1 td=$&positive_from targ v(outp) val=$&threshold rise=1 td=$&positive_from
meas tran fall_positive trig v(clk_cmp) val=$&threshold rise=1 td=$&positive_from targ v(outn) val=$&threshold fall=1 td=$&positive_from
meas tran rise_negative trig v(clk_cmp) val=$&threshold rise=1 td=$&negative_from targ v(outn) val=$&threshold rise=1 td=$&negative_from
meas tran fall_negative trig v(clk_cmp) val=$&threshold rise=1 td=$&negative_from targ v(outp) val=$&threshold fall=1 td=$&negative_from
if (rise_positive <= 0) | (fall_positive <= 0) | (rise_negative <= 0) | (fall_negative <= 0)
  echo "comparator bench: a timed decision did not switch the outputs"
  let failures = failures + 1
end
if (rise_positive > period / 2) | (rise_negative > period / 2)
  echo "comparator bench: a timed decision fell outside its own cycle"
  let failures = failures + 1
end

* average the supply over the range searches, one decision a cycle
let supply_current = 0
meas tran supply_current avg i(vdda) from=$&current_from to=$&current_to

* Disable the comparator with the clock still running and average the supply over the last
* three clock periods, once the latch and trim nodes have settled
alter ven dc = 0
let next_stop = next_stop + 8 * period
let off_from = next_stop - 3 * period
delete all
stop when time > $&next_stop
resume
let powerdown_current = 0
meas tran powerdown_current avg i(vdda) from=$&off_from to=$&next_stop
let outp_off = v(outp)[length(v(outp)) - 1]
let outn_off = v(outn)[length(v(outn)) - 1]
if (outp_off > threshold) | (outn_off < threshold)
  echo "comparator bench: the latch is not held with outn high while disabled"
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

* report, with power at 11 decisions in 100 ns
let decision_ns = 1e9 * slowest
let offset_mv = 1e3 * abs(offsets[0])
let offset_signed_mv = 1e3 * offsets[0]
let range_mv = 1e3 * (offsets[4] - offsets[3])
let step_mv = range_mv / 63
let midscale_step_mv = 1e3 * (offsets[0] - offsets[1])
let memory_mv = 1e3 * abs(offsets[5] - offsets[6])
let power_uw = 1e6 * supply * abs(supply_current) * period * 11 / 100e-9
let powerdown_ua = 1e6 * abs(powerdown_current)
if range_mv <= 0
  echo "comparator bench: code 63 does not raise the offset above code 0"
  let failures = failures + 1
end
if failures > 0
  echo "comparator bench: $&failures checks failed, no figures printed"
else
  echo "decision_ns = $&decision_ns"
  echo "offset_mv = $&offset_mv"
  echo "offset_signed_mv = $&offset_signed_mv"
  echo "step_mv = $&step_mv"
  echo "range_mv = $&range_mv"
  echo "midscale_step_mv = $&midscale_step_mv"
  echo "memory_mv = $&memory_mv"
  echo "power_uw = $&power_uw"
  echo "powerdown_ua = $&powerdown_ua"
end
.endc

.end
