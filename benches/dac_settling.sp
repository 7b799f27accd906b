Bottom-plate settling of the largest weight

* supplies and references
vdda_source vdda 0 {vdd}
vref_source vref_pin 0 {vref}
rref vref_pin vref 50
* vcm through the fast divider of vcm_gen and its decoupling, so that the first sample's kick is gone by the second
vcm_source vcm_pin 0 0.5
rcm vcm_pin vcm 6k
xdecap vcm 0 cap_cmim w=25.8u l=25.8u mm_ok=1

* common-mode input, 50 ohm each side
vinp_source srcp 0 0.6
vinn_source srcn 0 0.6
rinp srcp vinp 50
rinn srcn vinn 50

* two track windows, the second ends at 112.7 ns
vsamp_source samp_pin 0 pulse({vdd} 0 5n 100p 100p 7.5923n 100n 2)
rsamp samp_pin samp_b 50
xsamp_n samp samp_b 0 0 sg13_lv_nmos w=5u l=0.13u as=1.7p ad=1.7p ps=10.68u pd=10.68u
xsamp_p samp samp_b vdda vdda sg13_lv_pmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u

* first decision at 120 ns, the positive plate of the 228 weight to vref and the negative one to vss
vsw_source sw_pin 0 pwl(0 0 120n 0 120.1n {vdd} 160n {vdd} 160.1n 0)
rsw sw_pin sw0 50
vdn_source dn_pin 0 {vdd}
rdn dn_pin dnn0 50

* sampler, arrays and comparator in reset with cal_switch open
xsample_p vinp topp samp track_p vdda 0 bootstrap_switch
xsample_n vinn topn samp track_n vdda 0 bootstrap_switch
xdac_p topp botp0 botp1 botp2 botp3 botp4 botp5 botp6 botp7 botp8 botp9 0 cdac_array
xdac_n topn botn0 botn1 botn2 botn3 botn4 botn5 botn6 botn7 botn8 botn9 0 cdac_array
xcal topp topn 0 vdda 0 cal_switch
xcomparator topp topn 0 vdda 0 0 0 0 0 vdda 0 outp outn vdda 0 comparator

* drivers, attenuation group 42 + 4 on the switches' track outputs
xdrive_p0 botp0 sw0 0 vref vcm 0 vdda dac_driver units=228
xdrive_p1 botp1 0 0 vref vcm 0 vdda dac_driver units=130
xdrive_p2 botp2 0 0 vref vcm 0 vdda dac_driver units=74
xdrive_p3 botp3 0 0 track_p vinp vref vcm 0 vdda dac_driver_track units=42
xdrive_p4 botp4 0 0 vref vcm 0 vdda dac_driver units=24
xdrive_p5 botp5 0 0 vref vcm 0 vdda dac_driver units=14
xdrive_p6 botp6 0 0 vref vcm 0 vdda dac_driver units=8
xdrive_p7 botp7 0 0 track_p vinp vref vcm 0 vdda dac_driver_track units=4
xdrive_p8 botp8 0 0 vref vcm 0 vdda dac_driver units=2
xdrive_p9 botp9 0 0 vref vcm 0 vdda dac_driver units=1
xdrive_n0 botn0 sw0 dnn0 vref vcm 0 vdda dac_driver units=228
xdrive_n1 botn1 0 0 vref vcm 0 vdda dac_driver units=130
xdrive_n2 botn2 0 0 vref vcm 0 vdda dac_driver units=74
xdrive_n3 botn3 0 0 track_n vinn vref vcm 0 vdda dac_driver_track units=42
xdrive_n4 botn4 0 0 vref vcm 0 vdda dac_driver units=24
xdrive_n5 botn5 0 0 vref vcm 0 vdda dac_driver units=14
xdrive_n6 botn6 0 0 vref vcm 0 vdda dac_driver units=8
xdrive_n7 botn7 0 0 track_n vinn vref vcm 0 vdda dac_driver_track units=4
xdrive_n8 botn8 0 0 vref vcm 0 vdda dac_driver units=2
xdrive_n9 botn9 0 0 vref vcm 0 vdda dac_driver units=1

* Start the top plates at the input common mode, where the reset half-cycle leaves them
.ic v(topp)=0.6 v(topn)=0.6

* Converge the operating point at ss_cold with gear integration and a 1 Tohm shunt on every node, which
* leaks less than 1e-7 of a held plate's charge over the hold.
.option method=gear reltol=1e-4 rshunt=1e12

.control
save topp topn botp0 botn0 botp3 botp7 vcm samp vdda vinp xsample_p.gate xdrive_p3.in_on xdrive_p3.in_b xdrive_p3.cm_on
tran 20p 200n
let half = mean(v(vdda))/2
let top = v(topp) - v(topn)

* settling of the step, in units of the weight's own 228
meas tran top_start find top at=120n
meas tran top_early find top at=123.85n
meas tran top_final find top at=159.9n
let msb_settle_error_units = 228*abs(top_final - top_early)/abs(top_final - top_start)
echo "msb_settle_error_units = $&msb_settle_error_units"

* return to vcm within the reset half-cycle
meas tran vcm_back find v(vcm) at=163.85n
meas tran botp_back find v(botp0) at=163.85n
meas tran botn_back find v(botn0) at=163.85n
let vcm_return_error_mv = 1e3*max(abs(botp_back - vcm_back), abs(botn_back - vcm_back))
echo "vcm_return_error_mv = $&vcm_return_error_mv"

* attenuation group back at vcm half a cycle after the sampling instant
meas tran sample_instant when v(samp)=$&half fall=2
meas tran group_back find v(botp3) at=116.55n
meas tran group_small_back find v(botp7) at=116.55n
meas tran vcm_group find v(vcm) at=116.55n
let group_return_error_mv = 1e3*max(abs(group_back - vcm_group), abs(group_small_back - vcm_group))
echo "group_return_error_mv = $&group_return_error_mv"

* Take the vin gate as open from the first of its two devices to turn off, the PMOS as in_b rises
* or the NMOS as in_on falls.
meas tran vin_pmos_off when v(xdrive_p3.in_b)=$&half rise=2
meas tran vin_nmos_off when v(xdrive_p3.in_on)=$&half fall=2
let vin_gate_off = min(vin_pmos_off, vin_nmos_off)
let vin_gate_closed = max(vin_pmos_off, vin_nmos_off)

* check that the vin gate is off before the vcm gate turns on
meas tran vcm_gate_on when v(xdrive_p3.cm_on)=$&half rise=2
let interlock_gap_ps = 1e12*(vcm_gate_on - vin_gate_closed)
echo "interlock_gap_ps = $&interlock_gap_ps"

* order of the vin gate and the sampling switch, taken off where its gate is 0.4 V above its input
let gate_drive = v(xsample_p.gate) - v(vinp)
meas tran switch_off when gate_drive=0.4 fall=2
let vin_gate_after_switch_ps = 1e12*(vin_gate_off - switch_off)
let switch_after_samp_ps = 1e12*(switch_off - sample_instant)
echo "vin_gate_after_switch_ps = $&vin_gate_after_switch_ps"
echo "switch_after_samp_ps = $&switch_after_samp_ps"
.endc
.end
