Front-end held value at DC levels

* supplies and references
vdda_source vdda 0 {vdd}
vref_source vref_pin 0 {vref}
rref vref_pin vref 50
* vcm from the keeper resistance and decoupling of vcm_gen
vcm_source vcm_pin 0 0.5
rcm vcm_pin vcm 50k
xdecap vcm 0 cap_cmim w=25.8u l=25.8u mm_ok=1

* the specification's 12 DC levels, (2i - 11)/12 V, one each from the third sample on
* Each level steps in 40 ns after the sample before it, so every track window sees a settled input.
vinp_source srcp 0 pwl(0 0.141667 257.7n 0.141667 258.7n 0.225000 357.7n 0.225000 358.7n 0.308333
+ 457.7n 0.308333 458.7n 0.391667 557.7n 0.391667 558.7n 0.475000 657.7n 0.475000 658.7n 0.558333
+ 757.7n 0.558333 758.7n 0.641667 857.7n 0.641667 858.7n 0.725000 957.7n 0.725000 958.7n 0.808333
+ 1057.7n 0.808333 1058.7n 0.891667 1157.7n 0.891667 1158.7n 0.975000 1257.7n 0.975000 1258.7n 1.058333)
vinn_source srcn 0 pwl(0 1.058333 257.7n 1.058333 258.7n 0.975000 357.7n 0.975000 358.7n 0.891667
+ 457.7n 0.891667 458.7n 0.808333 557.7n 0.808333 558.7n 0.725000 657.7n 0.725000 658.7n 0.641667
+ 757.7n 0.641667 758.7n 0.558333 857.7n 0.558333 858.7n 0.475000 957.7n 0.475000 958.7n 0.391667
+ 1057.7n 0.391667 1058.7n 0.308333 1157.7n 0.308333 1158.7n 0.225000 1257.7n 0.225000 1258.7n 0.141667)
rinp srcp vinp 50
rinn srcn vinn 50

* one conversion every 13 cycles of 130 MHz
* cal closes for the reset half-cycle, then samp tracks from the falling edge of cycle 0 to the
* falling edge of cycle 1, with 100 ps between cal opening and samp rising as in clock_gate
.param period=7.6923n first_track=10n
vcal_source cal_pin 0 pulse({vdd} 0 {first_track-period/2+0.1n} 100p 100p {period/2-0.3n} 100n)
rcal cal_pin cal_b 50
xcal_n cal cal_b 0 0 sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xcal_p cal cal_b vdda vdda sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
vsamp_source samp_pin 0 pulse({vdd} 0 {first_track} 100p 100p {period-0.1n} 100n)
rsamp samp_pin samp_b 50
xsamp_n samp samp_b 0 0 sg13_lv_nmos w=5u l=0.13u as=1.7p ad=1.7p ps=10.68u pd=10.68u
xsamp_p samp samp_b vdda vdda sg13_lv_pmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u

* sampling switches, arrays, cal_switch and the comparator in reset
xsample_p vinp topp samp track_p vdda 0 bootstrap_switch
xsample_n vinn topn samp track_n vdda 0 bootstrap_switch
xdac_p topp botp0 botp1 botp2 botp3 botp4 botp5 botp6 botp7 botp8 botp9 0 cdac_array
xdac_n topn botn0 botn1 botn2 botn3 botn4 botn5 botn6 botn7 botn8 botn9 0 cdac_array
xcal topp topn cal vdda 0 cal_switch
xcomparator topp topn 0 vdda 0 0 0 0 0 vdda 0 outp outn vdda 0 comparator

* Load each plate that stays at vcm with its own driver's four switches, their gates held where
* that driver's logic holds them while sw is low, and keep the attenuation group's drivers whole.
* The sixteen plain drivers' gate logic does not move in this bench and would triple its run time.
* tests/test_sampler.py checks that these switches match cells/dac_driver.spice.
.subckt driver_at_vcm bot vref vcm vss vdda units=1
.param wref={max(0.3, 0.02*units)}
.param wvss={max(0.3, 0.01*units)}
.param wcm={max(0.3, 0.2*units)}
xref_switch bot vdda vref vdda sg13_lv_pmos w={wref*1u} l=0.13u as={wref*0.34p} ad={wref*0.34p} ps={2*(wref+0.34)*1u} pd={2*(wref+0.34)*1u}
xvss_switch bot vss vss vss sg13_lv_nmos w={wvss*1u} l=0.13u as={wvss*0.34p} ad={wvss*0.34p} ps={2*(wvss+0.34)*1u} pd={2*(wvss+0.34)*1u}
xcm_switch_n bot vdda vcm vss sg13_lv_nmos w={wcm*1u} l=0.13u as={wcm*0.34p} ad={wcm*0.34p} ps={2*(wcm+0.34)*1u} pd={2*(wcm+0.34)*1u}
xcm_switch_p bot vss vcm vdda sg13_lv_pmos w={wcm*1u} l=0.13u as={wcm*0.34p} ad={wcm*0.34p} ps={2*(wcm+0.34)*1u} pd={2*(wcm+0.34)*1u}
.ends driver_at_vcm

* bottom plates at vcm, the attenuation group 42 + 4 tracks vin from the switches' track outputs
xdrive_p0 botp0 vref vcm 0 vdda driver_at_vcm units=228
xdrive_p1 botp1 vref vcm 0 vdda driver_at_vcm units=130
xdrive_p2 botp2 vref vcm 0 vdda driver_at_vcm units=74
xdrive_p3 botp3 0 0 track_p vinp vref vcm 0 vdda dac_driver_track units=42
xdrive_p4 botp4 vref vcm 0 vdda driver_at_vcm units=24
xdrive_p5 botp5 vref vcm 0 vdda driver_at_vcm units=14
xdrive_p6 botp6 vref vcm 0 vdda driver_at_vcm units=8
xdrive_p7 botp7 0 0 track_p vinp vref vcm 0 vdda dac_driver_track units=4
xdrive_p8 botp8 vref vcm 0 vdda driver_at_vcm units=2
xdrive_p9 botp9 vref vcm 0 vdda driver_at_vcm units=1
xdrive_n0 botn0 vref vcm 0 vdda driver_at_vcm units=228
xdrive_n1 botn1 vref vcm 0 vdda driver_at_vcm units=130
xdrive_n2 botn2 vref vcm 0 vdda driver_at_vcm units=74
xdrive_n3 botn3 0 0 track_n vinn vref vcm 0 vdda dac_driver_track units=42
xdrive_n4 botn4 vref vcm 0 vdda driver_at_vcm units=24
xdrive_n5 botn5 vref vcm 0 vdda driver_at_vcm units=14
xdrive_n6 botn6 vref vcm 0 vdda driver_at_vcm units=8
xdrive_n7 botn7 0 0 track_n vinn vref vcm 0 vdda dac_driver_track units=4
xdrive_n8 botn8 vref vcm 0 vdda driver_at_vcm units=2
xdrive_n9 botn9 vref vcm 0 vdda driver_at_vcm units=1

* Start the top plates at the input common mode, where the reset half-cycle leaves them
.ic v(topp)=0.6 v(topn)=0.6

* Converge the operating point at ss_cold with gear integration and a 1 Tohm shunt on every node, which
* leaks less than 1e-7 of a held plate's charge over the hold.
* A 4 ns print step lets the quiet hold phase take long steps, while the error control still
* shortens them at every edge.
.option method=gear reltol=1e-4 rshunt=1e12

.control
set wr_vecnames
set wr_singlescale
save vinp vinn topp topn samp cal
tran 4n 1360n
rusage time
wrdata front_end_levels.txt vinp vinn topp topn samp cal
.endc
.end
