* Wake-up trim search and residual offset
.include $ROOT/benches/sequencer.inc

* supplies
vdda vdda 0 {vdd}
vss vss 0 0

* common mode on top-plate loads
vinp sourcep 0 dc 0.6
vinn sourcen 0 dc 0.6
vstepp stepp sourcep dc 0
vstepn stepn sourcen dc 0
rinp stepp topp 50
rinn stepn topn 50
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
vsequencer_enable sequencer_enablesource 0 pwl(0 0 2n 0 2.1n {vdd})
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

.control
save v(trim_out0) v(trim_out1) v(trim_out2) v(trim_out3) v(trim_out4) v(trim_out5) v(half)
let supply = @vdda[dc]
let common = 0.6
let failures = 0

* run the wake-up search
tran 100p 665n
let threshold = supply / 2
meas tran search_start when v(half)=$&threshold rise=1
meas tran search_end when v(half)=$&threshold fall=1
let trim_code = 0
let bit = 0
let weight = 1
foreach node trim_out0 trim_out1 trim_out2 trim_out3 trim_out4 trim_out5
  let level = v($node)[length(v($node)) - 1]
  if level > supply / 2
    let trim_code = trim_code + weight
  end
  let weight = 2 * weight
end
echo "search from $&search_start to $&search_end s found code $&trim_code"
destroy $curplot
.endc

.end
