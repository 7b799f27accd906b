* SAR ADC top level
.subckt sar_adc vinp vinn vref vdda vss clk enable clk_seq samp_a samp_b cal_a cal_hold cmp_en vcm_en vcm_fast half
+ t0 t1 t2 t3 t4 t5
+ sw0 sw1 sw2 sw3 sw4 sw5 sw6 sw7 sw8 sw9
+ dnp0 dnp1 dnp2 dnp3 dnp4 dnp5 dnp6 dnp7 dnp8 dnp9
+ dnn0 dnn1 dnn2 dnn3 dnn4 dnn5 dnn6 dnn7 dnn8 dnn9
+ cmp

* clocks and common mode
xclock clk enable samp_a samp_b cal_a cal_hold cmp_en samp cal clk_cmp pd clk_seq vdda vss clock_gate
xvcm vref vcm vcm_en vcm_fast pd vdda vss vcm_gen

* sampling
xsample_p vinp topp samp track_p vdda vss bootstrap_switch
xsample_n vinn topn samp track_n vdda vss bootstrap_switch
xcal topp topn cal vdda vss cal_switch

* capacitive DACs
xdac_p topp botp0 botp1 botp2 botp3 botp4 botp5 botp6 botp7 botp8 botp9 vss cdac_array
xdac_n topn botn0 botn1 botn2 botn3 botn4 botn5 botn6 botn7 botn8 botn9 vss cdac_array

* bottom-plate drivers, attenuation group 42 + 4 tracks vin
* In power-down vcm_gen clamps vcm to vss, which takes every bottom plate with it
xdrive_p0 botp0 sw0 dnp0 vref vcm vss vdda dac_driver units=228
xdrive_p1 botp1 sw1 dnp1 vref vcm vss vdda dac_driver units=130
xdrive_p2 botp2 sw2 dnp2 vref vcm vss vdda dac_driver units=74
xdrive_p3 botp3 sw3 dnp3 track_p vinp vref vcm vss vdda dac_driver_track units=42
xdrive_p4 botp4 sw4 dnp4 vref vcm vss vdda dac_driver units=24
xdrive_p5 botp5 sw5 dnp5 vref vcm vss vdda dac_driver units=14
xdrive_p6 botp6 sw6 dnp6 vref vcm vss vdda dac_driver units=8
xdrive_p7 botp7 sw7 dnp7 track_p vinp vref vcm vss vdda dac_driver_track units=4
xdrive_p8 botp8 sw8 dnp8 vref vcm vss vdda dac_driver units=2
xdrive_p9 botp9 sw9 dnp9 vref vcm vss vdda dac_driver units=1
xdrive_n0 botn0 sw0 dnn0 vref vcm vss vdda dac_driver units=228
xdrive_n1 botn1 sw1 dnn1 vref vcm vss vdda dac_driver units=130
xdrive_n2 botn2 sw2 dnn2 vref vcm vss vdda dac_driver units=74
xdrive_n3 botn3 sw3 dnn3 track_n vinn vref vcm vss vdda dac_driver_track units=42
xdrive_n4 botn4 sw4 dnn4 vref vcm vss vdda dac_driver units=24
xdrive_n5 botn5 sw5 dnn5 vref vcm vss vdda dac_driver units=14
xdrive_n6 botn6 sw6 dnn6 vref vcm vss vdda dac_driver units=8
xdrive_n7 botn7 sw7 dnn7 track_n vinn vref vcm vss vdda dac_driver_track units=4
xdrive_n8 botn8 sw8 dnn8 vref vcm vss vdda dac_driver units=2
xdrive_n9 botn9 sw9 dnn9 vref vcm vss vdda dac_driver units=1

* comparator
xcomparator topp topn clk_cmp enable t0 t1 t2 t3 t4 t5 half cmp cmp_n vdda vss comparator

* estimated routes of the clock gate's outputs
cw_samp samp vss 15f ; to the two bootstrap switches, as in the clock gate's bench
cw_cal cal vss 5f ; to cal_switch
cw_clk_cmp clk_cmp vss 5f ; to the comparator
cw_pd pd vss 3f ; to vcm_gen
cw_clk_seq clk_seq vss 5f ; to the sequencer's clock pin, as in the clock gate's bench

.ends sar_adc
