* Comparator threshold against the held input

* supplies
* The clock driver has its own supply, as in the comparator bench
vdda vdda 0 {vdd}
vclock_supply clock_supply 0 {vdd}
vss vss 0 0

* Hold the top plates on both arrays, as the converter does. The drive resistors float the plates
* at the sampling instant, and the bottom plates then step as a successive approximation would.
vinp sourcep 0 dc 0.6
vinn sourcen 0 dc 0.6
rinp sourcep inp 50
rinn sourcen inn 50
vbotp bottomp_source 0 dc 0.5
vbotn bottomn_source 0 dc 0.5
rbotp bottomp_source botp 50
rbotn bottomn_source botn 50
xdac_p inp botp botp botp botp botp botp botp botp botp botp vss cdac_array
xdac_n inn botn botn botn botn botn botn botn botn botn botn vss cdac_array
xcal inp inn vss vdda vss cal_switch

* Hold the sampling switches open with their inputs at the held levels, because without their
* junctions the charge of the comparator's gates alone moved the turning point by 6 mV per volt
vsignalp signalp 0 dc 0.6
vsignaln signaln 0 dc 0.6
rsignalp signalp inputp 50
rsignaln signaln inputn 50
xsample_p inputp inp vss trackp vdda vss bootstrap_switch
xsample_n inputn inn vss trackn vdda vss bootstrap_switch
cw_trackp trackp vss 5f
cw_trackn trackn vss 5f

* clock through a driver sized like clock_gate's output stage
vclk clocksource 0 pulse({vdd} 0 1n 100p 100p 3.746n 7.692n)
rclk clocksource clockin 50
xclkn clk_cmp clockin vss vss sg13_lv_nmos w=1.5u l=0.13u as=0.51p ad=0.51p ps=3.68u pd=3.68u
xclkp clk_cmp clockin clock_supply clock_supply sg13_lv_pmos w=6u l=0.13u as=2.04p ad=2.04p ps=12.68u pd=12.68u
cw_clk_cmp clk_cmp vss 5f

* enable and trim code 32
ven enablesource 0 dc {vdd}
ren enablesource en 50
vtrim_low trim_low 0 dc 0
vtrim_high trim_high 0 dc {vdd}
rt0 trim_low t0 50
rt1 trim_low t1 50
rt2 trim_low t2 50
rt3 trim_low t3 50
rt4 trim_low t4 50
rt5 trim_high t5 50
rhalf trim_low half 50

xdut inp inn clk_cmp en t0 t1 t2 t3 t4 t5 half outp outn vdda vss comparator

* sequencer bridge inputs
cl_outp outp vss 5f
cl_outn outn vss 5f

* Keep gear integration at reltol 1e-4 and a 50 ps step, as the comparator bench does
.option method=gear reltol=1e-4 rshunt=1e12

.control
save v(outp) v(inp) v(inn)
let supply = @vdda[dc]
let threshold = supply / 2
let common = 0.6
let bottom = 0.5
let period = 7.692e-9
let failures = 0

* Alter the sources 2.5 ns before each rising clock edge, with the comparator in reset and the
* last decision held in its latch
let next_stop = 6.192e-9

* Measure the share of a bottom-plate step that reaches the plates, 527 / (527 + p) in the
* model's terms, from a 100 mV differential step on floating plates at the common mode
let next_stop = next_stop + period
stop when time > $&next_stop
tran 50p 4u 0 50p
let before_step = v(inp)[length(v(inp)) - 1] - v(inn)[length(v(inn)) - 1]
alter rinp = 1e12
alter rinn = 1e12
alter vbotp dc = bottom + 0.05
alter vbotn dc = bottom - 0.05
let next_stop = next_stop + period
delete all
stop when time > $&next_stop
resume
let after_step = v(inp)[length(v(inp)) - 1] - v(inn)[length(v(inn)) - 1]
let ratio = (after_step - before_step) / 0.1
echo "plates follow $&ratio of a bottom-plate step"

* Take each held difference through one decision at the held level and one at the tested level,
* and find by bisection over eight conversions the tested level at which the second turns. A run
* with nine decisions approaching the tested level gave the same turning points at tt.
let decisions = 2
let helds = vector(5)
let helds[0] = -0.8
let helds[1] = -0.4
let helds[2] = 0
let helds[3] = 0.4
let helds[4] = 0.8
let thresholds = vector(5)
let plates = vector(5)
let index = 0
while index < 5
  let held = helds[index]
  let low = -0.008
  let high = 0.008
  let step = 0
  while step < 8
    let level = (low + high) / 2

    * drive the held difference for one cycle
    alter rinp = 50
    alter rinn = 50
    alter vinp dc = common + held / 2
    alter vinn dc = common - held / 2
    alter vsignalp dc = common + held / 2
    alter vsignaln dc = common - held / 2
    alter vbotp dc = bottom
    alter vbotn dc = bottom
    let next_stop = next_stop + period
    delete all
    stop when time > $&next_stop
    resume

    * float the plates and step the bottom plates towards the tested level
    alter rinp = 1e12
    alter rinn = 1e12
    let cycle = 1
    while cycle <= decisions
      let next_stop = next_stop + period
      delete all
      stop when time > $&next_stop
      resume
      let residual = level
      if cycle < decisions - 1
        let residual = level + (held - level) / 2 ^ cycle
      end
      let shift = (held - residual) / ratio
      alter vbotp dc = bottom - shift / 2
      alter vbotn dc = bottom + shift / 2
      let cycle = cycle + 1
    end

    * read the last decision and the plates 0.2 ns before it
    let decision = v(outp)[length(v(outp)) - 1]
    let before = next_stop - period + 2.3e-9
    meas tran plate_p find v(inp) at=$&before
    meas tran plate_n find v(inn) at=$&before
    let plate = plate_p - plate_n
    if decision > threshold
      let high = level
    else
      let low = level
    end
    let step = step + 1
  end
  if (low = -0.008) | (high = 0.008)
    echo "threshold bench: the search at $&held V ended on its window"
    let failures = failures + 1
  end
  let thresholds[index] = (low + high) / 2

  * Refer the turning point also to the plates, from their difference before the last decision
  let plates[index] = plate - level + thresholds[index]
  let found = thresholds[index]
  let found_plate = plates[index]
  echo "held $&held V: threshold $&found V, on the plates $&found_plate V"
  let index = index + 1
end

* report the thresholds and their slope against the held difference
let slope_mv_per_v = 1e3 * (thresholds[4] - thresholds[0]) / (helds[4] - helds[0])
let threshold_minus_800_mv = 1e3 * thresholds[0]
let threshold_minus_400_mv = 1e3 * thresholds[1]
let threshold_zero_mv = 1e3 * thresholds[2]
let threshold_plus_400_mv = 1e3 * thresholds[3]
let threshold_plus_800_mv = 1e3 * thresholds[4]
let plate_threshold_minus_800_mv = 1e3 * plates[0]
let plate_threshold_zero_mv = 1e3 * plates[2]
let plate_threshold_plus_800_mv = 1e3 * plates[4]
if failures > 0
  echo "threshold bench: $&failures checks failed, no figures printed"
else
  echo "threshold_minus_800_mv = $&threshold_minus_800_mv"
  echo "threshold_minus_400_mv = $&threshold_minus_400_mv"
  echo "threshold_zero_mv = $&threshold_zero_mv"
  echo "threshold_plus_400_mv = $&threshold_plus_400_mv"
  echo "threshold_plus_800_mv = $&threshold_plus_800_mv"
  echo "threshold_slope_mv_per_v = $&slope_mv_per_v"
  echo "step_share = $&ratio"
  echo "plate_threshold_minus_800_mv = $&plate_threshold_minus_800_mv"
  echo "plate_threshold_zero_mv = $&plate_threshold_zero_mv"
  echo "plate_threshold_plus_800_mv = $&plate_threshold_plus_800_mv"
end
.endc

.end
