Top-plate parasitic of the sampler

* supplies
vdda_source vdda 0 {vdd}

* common-mode input for the sample, 50 ohm each side
vinp_source srcp 0 0.6
vinn_source srcn 0 0.6
rinp srcp vinp 50
rinn srcn vinn 50

* one track window, then the switches stay open
vsamp_source samp_pin 0 pulse({vdd} 0 5n 100p 100p 7.5923n 1u)
rsamp samp_pin samp_b 50
xsamp_n samp samp_b 0 0 sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xsamp_p samp samp_b vdda vdda sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u

* bottom plates step by +50 mV on the positive side and -50 mV on the negative side at 40 ns
vbotp_source botp_pin 0 pwl(0 0.5 40n 0.5 40.1n 0.55)
vbotn_source botn_pin 0 pwl(0 0.5 40n 0.5 40.1n 0.45)
rbotp botp_pin botp 50
rbotn botn_pin botn 50

* sampler, arrays, comparator in reset and cal_switch open
xsample_p vinp topp samp track_p vdda 0 bootstrap_switch
xsample_n vinn topn samp track_n vdda 0 bootstrap_switch
xdac_p topp botp botp botp botp botp botp botp botp botp botp 0 cdac_array
xdac_n topn botn botn botn botn botn botn botn botn botn botn 0 cdac_array
xcal topp topn 0 vdda 0 cal_switch
xcomparator topp topn 0 vdda 0 0 0 0 0 vdda 0 outp outn vdda 0 comparator

* one unit capacitor on a 1 V/ns ramp gives the corner's unit
vunit_source unit 0 pwl(0 0 60n 0 61n 1)
xunit unit 0 cap_cmim w=1.145u l=1.145u mm_ok=1

* Converge the operating point at ss_cold with gear integration and a 1 Tohm shunt on every node, which
* leaks less than 1e-7 of a held plate's charge over the hold.
.option method=gear reltol=1e-4 rshunt=1e12

.control
save topp topn botp botn i(vunit_source)
tran 20p 80n
let top = v(topp) - v(topn)
let bottom = v(botp) - v(botn)
meas tran top_before find top at=39n
meas tran top_after find top at=59n
meas tran bottom_before find bottom at=39n
meas tran bottom_after find bottom at=59n
meas tran unit_current avg i(vunit_source) from=60.3n to=60.8n
if (top_after - top_before) > 0 & (bottom_after - bottom_before) > 0
  let p_units = 527*((bottom_after - bottom_before)/(top_after - top_before) - 1)
  let unit_ff = abs(unit_current)*1e-9*1e15
  let p_ff = p_units*unit_ff
  echo "p_units = $&p_units"
  echo "p_ff = $&p_ff"
  echo "unit_ff = $&unit_ff"
else
  echo "parasitic: the top plates did not step"
end
.endc
.end
