* Clock gate delays and non-overlap
.include sequencer.inc

* Supply
vsupply vdda 0 {vdd}

* Clock at 130 MHz with 100 ps edges behind 50 ohm
vclock clock_source 0 pulse(0 {vdd} 1n 100p 100p 3.746n 7.692n)
rclock clock_source clk 50

* Wake up in a low phase, convert twice, power down in the third conversion's high track phase
venable enable_source 0 pwl(0 0 22n 0 22.1n {vdd} 456n {vdd} 456.1n 0)
renable enable_source enable 50
vskip cal_skip 0 {vdd}

xgate clk enable samp_a samp_b cal_a cal_hold cmp_en samp cal clk_cmp pd clk_seq vdda 0 clock_gate

* Sampling switches on samp, each on its top plate, to judge the power-down order at their gates
* Full-scale inputs put one switch at each end of the range, where their turn-off times differ most.
* The switches have a supply of their own, so that the clock gate's power is measured alone.
vinp_source srcp 0 1.1
vinn_source srcn 0 0.1
rinp srcp vinp 50
rinn srcn vinn 50
vcm_source vcm 0 0.5
vswitch_supply vdda_switch 0 {vdd}
xsample_p vinp topp samp track_p vdda_switch 0 bootstrap_switch
xsample_n vinn topn samp track_n vdda_switch 0 bootstrap_switch
xdac_p topp vcm vcm vcm vcm vcm vcm vcm vcm vcm vcm 0 cdac_array
xdac_n topn vcm vcm vcm vcm vcm vcm vcm vcm vcm vcm 0 cdac_array

* Run the sequencer with trim_in preset to zero and the comparator input low
xsequencer clk_seq enable cal_skip 0 0 0 0 0 0 0 samp_a samp_b cal_a cal_hold cmp_en vcm_en vcm_fast
+ half t0 t1 t2 t3 t4 t5 sw0 sw1 sw2 sw3 sw4 sw5 sw6 sw7 sw8 sw9 dnp0 dnp1 dnp2 dnp3 dnp4 dnp5 dnp6
+ dnp7 dnp8 dnp9 dnn0 dnn1 dnn2 dnn3 dnn4 dnn5 dnn6 dnn7 dnn8 dnn9 code0 code1 code2 code3 code4 code5
+ code6 code7 code8 code9 valid trim_out0 trim_out1 trim_out2 trim_out3 trim_out4 trim_out5
+ sequencer vhigh={vdd}

* Next-stage loads
cw_samp samp 0 15f ; route to the two bootstrap switches, whose inputs are above
cload_cal cal 0 20f ; cal_switch control
cload_clk_cmp clk_cmp 0 40f ; comparator clock devices
cload_pd pd 0 5f ; vcm_gen's pd inverter and its route
cload_track_p track_p 0 8f ; the two group drivers' trk inputs on the positive side
cload_track_n track_n 0 8f ; the two group drivers' trk inputs on the negative side

* Give the floating top plates an operating point with a 1 Tohm shunt on every node
.option rshunt=1e12
cw_clk_seq clk_seq 0 5f ; wire to the sequencer's clock pin

.control
save v(clk) v(enable) v(samp) v(cal) v(clk_cmp) v(pd) v(clk_seq) v(vdda) i(vsupply) v(vinp) v(vinn)
+ v(xsample_p.gate) v(xsample_n.gate) v(track_p) v(track_n)
tran 5p 475n

* Thresholds
meas tran supply find v(vdda) at=10n
let half = supply/2
let low = supply/10
let high = 0.9*supply

* Sampling instant of the first conversion
meas tran samp_fall when v(samp)=$&half fall=2
let samp_search_from = samp_fall - 2n
meas tran clk_fall when v(clk)=$&half fall=1 td=$&samp_search_from
let clk_to_samp_fall_ps = (samp_fall - clk_fall)*1e12
echo "clk_to_samp_fall_ps = $&clk_to_samp_fall_ps"

* Comparator window start of the first conversion
meas tran clk_cmp_rise when v(clk_cmp)=$&half rise=1
let clk_cmp_search_from = clk_cmp_rise - 2n
meas tran clk_rise when v(clk)=$&half rise=1 td=$&clk_cmp_search_from
let clk_to_clk_cmp_rise_ps = (clk_cmp_rise - clk_rise)*1e12
echo "clk_to_clk_cmp_rise_ps = $&clk_to_clk_cmp_rise_ps"

* Gap from cal opening to samp rising, at the feet of both edges
meas tran samp_start when v(samp)=$&low rise=2
let gap_search_from = samp_start - 3n
meas tran cal_open when v(cal)=$&low fall=1 td=$&gap_search_from
let samp_cal_gap_ps = (samp_start - cal_open)*1e12
echo "samp_cal_gap_ps = $&samp_cal_gap_ps"

* Check that samp opens, then cal closes, then pd rises on power-down
meas tran enable_fall when v(enable)=$&half fall=1
meas tran samp_stop when v(samp)=$&low fall=1 td=$&enable_fall
meas tran cal_close when v(cal)=$&low rise=1 td=$&enable_fall
meas tran cal_closed when v(cal)=$&high rise=1 td=$&enable_fall
meas tran pd_start when v(pd)=$&low rise=1 td=$&enable_fall
let cal_after_samp_ps = (cal_close - samp_stop)*1e12
let pd_after_cal_ps = (pd_start - cal_closed)*1e12
echo "cal_after_samp_ps = $&cal_after_samp_ps"
echo "pd_after_cal_ps = $&pd_after_cal_ps"

* Check that cal starts to close only once both switch gates have fallen within 0.3 V of their inputs
let drive_p = v(xsample_p.gate) - v(vinp)
let drive_n = v(xsample_n.gate) - v(vinn)
meas tran switch_p_off when drive_p=0.3 fall=1 td=$&enable_fall
meas tran switch_n_off when drive_n=0.3 fall=1 td=$&enable_fall
let switches_off = max(switch_p_off, switch_n_off)
let cal_after_switch_ps = (cal_close - switches_off)*1e12
echo "cal_after_switch_ps = $&cal_after_switch_ps"

* Supply power over one whole conversion from the first comparator clock
meas tran window_start when v(clk_cmp)=$&half rise=1
let window_end = window_start + 13*7.692n
meas tran supply_current avg i(vsupply) from=$&window_start to=$&window_end
let clock_gate_uw = -supply_current*supply*1e6
echo "clock_gate_uw = $&clock_gate_uw"

* First and last sequencer clock pulses, full width without runts
meas tran seq_first_rise when v(clk_seq)=$&half rise=1
meas tran seq_first_fall when v(clk_seq)=$&half fall=1
meas tran seq_last_rise when v(clk_seq)=$&half rise=last
meas tran seq_last_fall when v(clk_seq)=$&half fall=last
let clk_seq_first_high_ns = (seq_first_fall - seq_first_rise)*1e9
let clk_seq_last_high_ns = (seq_last_fall - seq_last_rise)*1e9
echo "clk_seq_first_high_ns = $&clk_seq_first_high_ns"
echo "clk_seq_last_high_ns = $&clk_seq_last_high_ns"
.endc

.end
