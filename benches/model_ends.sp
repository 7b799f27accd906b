* Comparator threshold with the DAC at its ends

* supplies
* The clock driver has its own supply, as in the comparator bench
vdda vdda 0 {vdd}
vclock_supply clock_supply 0 {vdd}
vss vss 0 0

* reference behind 50 ohm, as the whole-circuit benches give it, and vcm
vreference reference_source 0 {vref}
rreference reference_source vref 50
vcommon common_source 0 {vref/2}
rcommon common_source vcm 50

* Hold the plates on both arrays. The drive resistors float them at the sampling instant.
vinp sourcep 0 dc 0.6
vinn sourcen 0 dc 0.6
rinp sourcep inp 50
rinn sourcen inn 50
xdac_p inp botp botp botp botp botp botp botp botp botp botp vss cdac_array
xdac_n inn botn botn botn botn botn botn botn botn botn botn vss cdac_array
xcal inp inn vss vdda vss cal_switch

* sampling switches open, inputs at the held levels
vsignalp signalp 0 dc 0.6
vsignaln signaln 0 dc 0.6
rsignalp signalp inputp 50
rsignaln signaln inputn 50
xsample_p inputp inp vss trackp vdda vss bootstrap_switch
xsample_n inputn inn vss trackn vdda vss bootstrap_switch
cw_trackp trackp vss 5f
cw_trackn trackn vss 5f

* One driver a side takes all ten weights at once, so that the plates see paths to vref, vss and
* vcm like the converter's. Its vcm gate matches the ten drivers together, while its vref and vss
* switches are 8 % and 20 % narrower, because the small drivers' switches sit at the 0.3 um floor.
xdrive_p botp swp dnp vref vcm vss vdda dac_driver units=527
xdrive_n botn swn dnn vref vcm vss vdda dac_driver units=527
vswitch switch_source 0 dc 0
rswitch_p switch_source swp 50
rswitch_n switch_source swn 50
vdown_p downp_source 0 dc 0
vdown_n downn_source 0 dc 0
rdown_p downp_source dnp 50
rdown_n downn_source dnn 50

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
let reference = @vreference[dc]
let common = 0.6
let period = 7.692e-9
let failures = 0

* Alter the sources 2.5 ns before each rising clock edge, with the comparator in reset and the
* last decision held in its latch
let next_stop = 6.192e-9

* Measure the share of the reference that reaches the plates, 527 / (527 + p) in the model's
* terms, from both sides switching from vcm to their ends on floating plates
let next_stop = next_stop + period
stop when time > $&next_stop
tran 50p 2u 0 50p
let before_step = v(inp)[length(v(inp)) - 1] - v(inn)[length(v(inn)) - 1]
alter rinp = 1e12
alter rinn = 1e12
alter vswitch dc = supply
alter vdown_p dc = supply
alter vdown_n dc = 0
let next_stop = next_stop + period
delete all
stop when time > $&next_stop
resume
let after_step = v(inp)[length(v(inp)) - 1] - v(inn)[length(v(inn)) - 1]
let ratio = (before_step - after_step) / reference
echo "plates follow $&ratio of the reference"

* Sample the end's held difference plus a tested level with every driver at vcm, then switch
* the drivers to the end, which leaves the tested level on the plates, and find by bisection
* over eight conversions the level at which the comparator turns. End +1 puts the positive
* side on vss and the negative side on vref, as decisions for a positive input do.
let ends = vector(3)
let ends[0] = -1
let ends[1] = 0
let ends[2] = 1
let thresholds = vector(3)
let plates = vector(3)
let index = 0
while index < 3
  let position = ends[index]
  let low = -0.008
  let high = 0.008
  let step = 0
  while step < 8
    let level = (low + high) / 2
    let held = position * ratio * reference + level

    * drive the held difference for one cycle
    alter rinp = 50
    alter rinn = 50
    alter vinp dc = common + held / 2
    alter vinn dc = common - held / 2
    alter vsignalp dc = common + held / 2
    alter vsignaln dc = common - held / 2
    alter vswitch dc = 0
    let next_stop = next_stop + period
    delete all
    stop when time > $&next_stop
    resume

    * float the plates and switch the drivers to the end
    alter rinp = 1e12
    alter rinn = 1e12
    if position <> 0
      alter vswitch dc = supply
      alter vdown_p dc = supply * (position + 1) / 2
      alter vdown_n dc = supply * (1 - position) / 2
    end
    let next_stop = next_stop + period
    delete all
    stop when time > $&next_stop
    resume

    * read the decision and the plates 0.2 ns before it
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
    echo "ends bench: the search at end $&position ended on its window"
    let failures = failures + 1
  end
  let thresholds[index] = (low + high) / 2

  * Refer the turning point also to the plates, from their difference before the last decision
  let plates[index] = plate - level + thresholds[index]
  let found = thresholds[index]
  let found_plate = plates[index]
  echo "end $&position: threshold $&found V, on the plates $&found_plate V"
  let index = index + 1
end

* report, with the kick as the odd part of the move between the ends
let threshold_low_end_mv = 1e3 * thresholds[0]
let threshold_middle_mv = 1e3 * thresholds[1]
let threshold_high_end_mv = 1e3 * thresholds[2]
let end_kick_mv = 1e3 * (thresholds[2] - thresholds[0]) / 2
let end_even_mv = 1e3 * ((thresholds[2] + thresholds[0]) / 2 - thresholds[1])
let plate_low_end_mv = 1e3 * plates[0]
let plate_high_end_mv = 1e3 * plates[2]
if failures > 0
  echo "ends bench: $&failures checks failed, no figures printed"
else
  echo "threshold_low_end_mv = $&threshold_low_end_mv"
  echo "threshold_middle_mv = $&threshold_middle_mv"
  echo "threshold_high_end_mv = $&threshold_high_end_mv"
  echo "end_kick_mv = $&end_kick_mv"
  echo "end_even_mv = $&end_even_mv"
  echo "plate_low_end_mv = $&plate_low_end_mv"
  echo "plate_high_end_mv = $&plate_high_end_mv"
  echo "end_step_share = $&ratio"
end
.endc

.end
