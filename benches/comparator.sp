* Comparator offset, trim and decision time

* supplies
vdda vdda 0 {vdd}
vss vss 0 0

* inputs on top-plate loads
vinp sourcep 0 dc 0.6
vinn sourcen 0 dc 0.6
vstepp stepp sourcep pulse(0 0 6n 100p 100p 9n 20n)
vstepn stepn sourcen pulse(0 0 6n 100p 100p 9n 20n)
rinp stepp inp 50
rinn stepn inn 50
xtopp inp vss cap_cmim w=27.3u l=27.3u mm_ok=1
xtopn inn vss cap_cmim w=27.3u l=27.3u mm_ok=1
; top-plate wiring estimate
cw_inp inp vss 20f
cw_inn inn vss 20f

* clock through a gate-level driver
vclk clocksource 0 pulse({vdd} 0 1n 100p 100p 3.746n 7.692n)
rclk clocksource clockin 50
xclkn clk_cmp clockin vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xclkp clk_cmp clockin vdda vdda sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u

* sequencer levels
ven enablesource 0 pwl(0 0 0.3n 0 0.4n {vdd})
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

.control
save v(outp) v(outn) v(clk_cmp)
let supply = @vdda[dc]
let threshold = supply / 2
let common = 0.6
let codes = vector(5)
let codes[0] = 32
let codes[1] = 31
let codes[2] = 33
let codes[3] = 0
let codes[4] = 63
let offsets = vector(5)
let failures = 0

* find the offset at each trim code
let index = 0
while index < 5
  let code = codes[index]
  alter vt0 dc = supply * (floor(code / 1) - 2 * floor(code / 2))
  alter vt1 dc = supply * (floor(code / 2) - 2 * floor(code / 4))
  alter vt2 dc = supply * (floor(code / 4) - 2 * floor(code / 8))
  alter vt3 dc = supply * (floor(code / 8) - 2 * floor(code / 16))
  alter vt4 dc = supply * (floor(code / 16) - 2 * floor(code / 32))
  alter vt5 dc = supply * (floor(code / 32) - 2 * floor(code / 64))
  let low = -0.128
  let high = 0.128
  repeat 14
    let middle = (low + high) / 2
    alter vinp dc = common + middle / 2
    alter vinn dc = common - middle / 2
    tran 50p 11n
    let decision = v(outp)[length(v(outp)) - 1]
    if decision > threshold
      let high = middle
    else
      let low = middle
    end
    destroy $curplot
  end
  let offsets[index] = (low + high) / 2
  if (high > 0.127) | (low < -0.127)
    echo "comparator bench: the search at code $&code ended on its window"
    let failures = failures + 1
  end
  let offset_found = offsets[index]
  echo "code $&code offset $&offset_found V"
  let index = index + 1
end

* time a 1 mV overdrive of each polarity around the code 32 offset, up then down
alter vt0 dc = 0
alter vt1 dc = 0
alter vt2 dc = 0
alter vt3 dc = 0
alter vt4 dc = 0
alter vt5 dc = supply
let offset = offsets[0]
alter vinp dc = common + offset / 2
alter vinn dc = common - offset / 2
alter @vstepp[pulse] = [ 0.5m -0.5m 6n 100p 100p 9n 20n ]
alter @vstepn[pulse] = [ -0.5m 0.5m 6n 100p 100p 9n 20n ]
let rise_first = 0
let fall_first = 0
let rise_second = 0
let fall_second = 0
tran 10p 16n
meas tran rise_first trig v(clk_cmp) val=$&threshold rise=1 targ v(outp) val=$&threshold rise=1
meas tran fall_first trig v(clk_cmp) val=$&threshold rise=1 targ v(outn) val=$&threshold fall=1
meas tran rise_second trig v(clk_cmp) val=$&threshold rise=2 targ v(outn) val=$&threshold rise=1
meas tran fall_second trig v(clk_cmp) val=$&threshold rise=2 targ v(outp) val=$&threshold fall=1
if (rise_first <= 0) | (fall_first <= 0) | (rise_second <= 0) | (fall_second <= 0)
  echo "comparator bench: a timed decision did not switch the outputs"
  let failures = failures + 1
end

* take the first output edge of each decision and the slower decision
let positive = rise_first
if fall_first < rise_first
  let positive = fall_first
end
let negative = rise_second
if fall_second < rise_second
  let negative = fall_second
end
let slowest = positive
if negative > positive
  let slowest = negative
end

* report
let decision_ns = 1e9 * slowest
let offset_mv = 1e3 * abs(offsets[0])
let step_mv = 1e3 * abs(offsets[2] - offsets[1]) / 2
let range_mv = 1e3 * abs(offsets[4] - offsets[3])
if failures > 0
  echo "comparator bench: $&failures measurements failed, no figures printed"
else
  echo "decision_ns = $&decision_ns"
  echo "offset_mv = $&offset_mv"
  echo "step_mv = $&step_mv"
  echo "range_mv = $&range_mv"
end
.endc

.end
