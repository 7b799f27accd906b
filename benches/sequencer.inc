* Sequencer in d_cosim
.subckt sequencer clk_seq enable cal_skip cmp trim_in0 trim_in1 trim_in2 trim_in3 trim_in4 trim_in5
+ samp_a samp_b cal_a cal_hold cmp_en vcm_en vcm_fast half t0 t1 t2 t3 t4 t5 sw0 sw1 sw2 sw3 sw4 sw5
+ sw6 sw7 sw8 sw9 dnp0 dnp1 dnp2 dnp3 dnp4 dnp5 dnp6 dnp7 dnp8 dnp9 dnn0 dnn1 dnn2 dnn3 dnn4 dnn5
+ dnn6 dnn7 dnn8 dnn9 code0 code1 code2 code3 code4 code5 code6 code7 code8 code9 valid trim_out0
+ trim_out1 trim_out2 trim_out3 trim_out4 trim_out5
+ params: vhigh=1.2 tco=0.3n

* Bridge the inputs
* Give them an uneven 9.87p delay because an output event on the solver's step grid stops ngspice
ainputs [ clk_seq enable cal_skip cmp trim_in0 trim_in1 trim_in2 trim_in3 trim_in4 trim_in5 ]
+ [ d_clk_seq d_enable d_cal_skip d_cmp d_trim_in0 d_trim_in1 d_trim_in2 d_trim_in3 d_trim_in4
+ d_trim_in5 ] input_bridge
.model input_bridge adc_bridge(in_low={vhigh/2} in_high={vhigh/2} rise_delay=9.87p fall_delay=9.87p)

* Run the sequencer, most significant bit of each vector first
* Delay its outputs by tco, an estimate of a kit flip-flop's clock-to-output plus an output buffer
acosim [ d_trim_in5 d_trim_in4 d_trim_in3 d_trim_in2 d_trim_in1 d_trim_in0 d_cmp d_cal_skip d_enable
+ d_clk_seq ]
+ [ d_trim_out5 d_trim_out4 d_trim_out3 d_trim_out2 d_trim_out1 d_trim_out0 d_valid d_code9 d_code8
+ d_code7 d_code6 d_code5 d_code4 d_code3 d_code2 d_code1 d_code0 d_dnn9 d_dnn8 d_dnn7 d_dnn6 d_dnn5
+ d_dnn4 d_dnn3 d_dnn2 d_dnn1 d_dnn0 d_dnp9 d_dnp8 d_dnp7 d_dnp6 d_dnp5 d_dnp4 d_dnp3 d_dnp2 d_dnp1
+ d_dnp0 d_sw9 d_sw8 d_sw7 d_sw6 d_sw5 d_sw4 d_sw3 d_sw2 d_sw1 d_sw0 d_t5 d_t4 d_t3 d_t2 d_t1 d_t0
+ d_half d_vcm_fast d_vcm_en d_cmp_en d_cal_hold d_cal_a d_samp_b d_samp_a ] sequencer_model
.model sequencer_model d_cosim(simulation="$ROOT/build/cosim/sar_cosim.so" delay={tco})

* Bridge the outputs with 80p edges, about those of the sequencer's output buffers
aoutputs [ d_samp_a d_samp_b d_cal_a d_cal_hold d_cmp_en d_vcm_en d_vcm_fast d_half d_t0 d_t1 d_t2
+ d_t3 d_t4 d_t5 d_sw0 d_sw1 d_sw2 d_sw3 d_sw4 d_sw5 d_sw6 d_sw7 d_sw8 d_sw9 d_dnp0 d_dnp1 d_dnp2
+ d_dnp3 d_dnp4 d_dnp5 d_dnp6 d_dnp7 d_dnp8 d_dnp9 d_dnn0 d_dnn1 d_dnn2 d_dnn3 d_dnn4 d_dnn5 d_dnn6
+ d_dnn7 d_dnn8 d_dnn9 d_code0 d_code1 d_code2 d_code3 d_code4 d_code5 d_code6 d_code7 d_code8
+ d_code9 d_valid d_trim_out0 d_trim_out1 d_trim_out2 d_trim_out3 d_trim_out4 d_trim_out5 ]
+ [ samp_a samp_b cal_a cal_hold cmp_en vcm_en vcm_fast half t0 t1 t2 t3 t4 t5 sw0 sw1 sw2 sw3 sw4
+ sw5 sw6 sw7 sw8 sw9 dnp0 dnp1 dnp2 dnp3 dnp4 dnp5 dnp6 dnp7 dnp8 dnp9 dnn0 dnn1 dnn2 dnn3 dnn4
+ dnn5 dnn6 dnn7 dnn8 dnn9 code0 code1 code2 code3 code4 code5 code6 code7 code8 code9 valid
+ trim_out0 trim_out1 trim_out2 trim_out3 trim_out4 trim_out5 ] output_bridge
.model output_bridge dac_bridge(out_low=0 out_high={vhigh} out_undef={vhigh/2} t_rise=80p t_fall=80p)

.ends sequencer
