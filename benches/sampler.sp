Sampler with its CDAC, drivers and comparator load

* supplies and references
vdda_source vdda 0 {vdd}
vref_source vref_pin 0 {vref}
rref vref_pin vref 50
* vcm from the keeper resistance and decoupling of vcm_gen
vcm_source vcm_pin 0 0.5
rcm vcm_pin vcm 50k
xdecap vcm 0 cap_cmim w=25.8u l=25.8u mm_ok=1

* differential full-scale sine at 31/64 of the sample rate, 50 ohm each side
.param frequency=4.84375meg
vinp_source srcp 0 sin(0.6 0.5 {frequency} 0 0 0)
vinn_source srcn 0 sin(0.6 -0.5 {frequency} 0 0 0)
rinp srcp vinp 50
rinn srcn vinn 50

* samp, one track window of 1.5 clock cycles every 13 cycles of 130 MHz
vsamp_source samp_pin 0 pulse({vdd} 0 10n 100p 100p 7.5923n 100n)
rsamp samp_pin samp_b 50
xsamp_n samp samp_b 0 0 sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xsamp_p samp samp_b vdda vdda sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u

* sampling switches, arrays and the comparator in reset with cal_switch open
xsample_p vinp topp samp vdda 0 bootstrap_switch
xsample_n vinn topn samp vdda 0 bootstrap_switch
xdac_p topp botp0 botp1 botp2 botp3 botp4 botp5 botp6 botp7 botp8 botp9 0 cdac_array
xdac_n topn botn0 botn1 botn2 botn3 botn4 botn5 botn6 botn7 botn8 botn9 0 cdac_array
xcal topp topn 0 vdda 0 cal_switch
xcomparator topp topn 0 vdda 0 0 0 0 0 vdda 0 outp outn vdda 0 comparator

* bottom plates at vcm, the attenuation group 42 + 8 tracks vin
xdrive_p0 botp0 0 0 0 vcm vref vcm 0 vdda dac_driver units=228
xdrive_p1 botp1 0 0 0 vcm vref vcm 0 vdda dac_driver units=130
xdrive_p2 botp2 0 0 0 vcm vref vcm 0 vdda dac_driver units=74
xdrive_p3 botp3 0 0 samp vinp vref vcm 0 vdda dac_driver units=42
xdrive_p4 botp4 0 0 0 vcm vref vcm 0 vdda dac_driver units=24
xdrive_p5 botp5 0 0 0 vcm vref vcm 0 vdda dac_driver units=14
xdrive_p6 botp6 0 0 samp vinp vref vcm 0 vdda dac_driver units=8
xdrive_p7 botp7 0 0 0 vcm vref vcm 0 vdda dac_driver units=4
xdrive_p8 botp8 0 0 0 vcm vref vcm 0 vdda dac_driver units=2
xdrive_p9 botp9 0 0 0 vcm vref vcm 0 vdda dac_driver units=1
xdrive_n0 botn0 0 0 0 vcm vref vcm 0 vdda dac_driver units=228
xdrive_n1 botn1 0 0 0 vcm vref vcm 0 vdda dac_driver units=130
xdrive_n2 botn2 0 0 0 vcm vref vcm 0 vdda dac_driver units=74
xdrive_n3 botn3 0 0 samp vinn vref vcm 0 vdda dac_driver units=42
xdrive_n4 botn4 0 0 0 vcm vref vcm 0 vdda dac_driver units=24
xdrive_n5 botn5 0 0 0 vcm vref vcm 0 vdda dac_driver units=14
xdrive_n6 botn6 0 0 samp vinn vref vcm 0 vdda dac_driver units=8
xdrive_n7 botn7 0 0 0 vcm vref vcm 0 vdda dac_driver units=4
xdrive_n8 botn8 0 0 0 vcm vref vcm 0 vdda dac_driver units=2
xdrive_n9 botn9 0 0 0 vcm vref vcm 0 vdda dac_driver units=1

* Start the top plates at the input common mode, where the reset half-cycle leaves them
.ic v(topp)=0.6 v(topn)=0.6

* Converge the operating point at ss_cold with gear integration and a 1 Tohm shunt on every node, which
* leaks less than 1e-7 of a held plate's charge over the hold.
.option method=gear reltol=1e-4 rshunt=1e12

.control
set wr_vecnames
set wr_singlescale
save srcp srcn vinp vinn topp topn samp botp3 vdda
+ xsample_p.sa xsample_p.sd xsample_p.sd1 xsample_p.sd2 xsample_p.sd3 xsample_p.sd4 xsample_p.sd5 xsample_p.sd6
+ xsample_n.sa xsample_n.sd xsample_n.sd1 xsample_n.sd2 xsample_n.sd3 xsample_n.sd4 xsample_n.sd5 xsample_n.sd6
+ xsample_p.rmid xsample_p.reset xsample_p.cp xsample_p.cn xsample_p.ctl xsample_p.cmid xsample_p.gate
+ xsample_n.rmid xsample_n.reset xsample_n.cp xsample_n.cn xsample_n.ctl xsample_n.cmid xsample_n.gate
tran 50p 1860n
wrdata sampler.txt srcp srcn vinp vinn topp topn samp botp3 vdda
+ xsample_p.sa xsample_p.sd xsample_p.sd1 xsample_p.sd2 xsample_p.sd3 xsample_p.sd4 xsample_p.sd5 xsample_p.sd6
+ xsample_n.sa xsample_n.sd xsample_n.sd1 xsample_n.sd2 xsample_n.sd3 xsample_n.sd4 xsample_n.sd5 xsample_n.sd6
+ xsample_p.rmid xsample_p.reset xsample_p.cp xsample_p.cn xsample_p.ctl xsample_p.cmid xsample_p.gate
+ xsample_n.rmid xsample_n.reset xsample_n.cp xsample_n.cn xsample_n.ctl xsample_n.cmid xsample_n.gate
.endc
.end
