* diewake-sar macro
.subckt diewake_sar vinp vinn vref vdda vddd vss clk enable cal_skip trim_in0 trim_in1 trim_in2
+ trim_in3 trim_in4 trim_in5 code0 code1 code2 code3 code4 code5 code6 code7 code8 code9 valid
+ trim_out0 trim_out1 trim_out2 trim_out3 trim_out4 trim_out5

* Converter with its analog blocks on vdda
xadc vinp vinn vref vdda vss clk enable clk_seq samp_a samp_b cal_a cal_hold cmp_en vcm_en vcm_fast
+ half t0 t1 t2 t3 t4 t5 sw0 sw1 sw2 sw3 sw4 sw5 sw6 sw7 sw8 sw9 dnp0 dnp1 dnp2 dnp3 dnp4 dnp5 dnp6
+ dnp7 dnp8 dnp9 dnn0 dnn1 dnn2 dnn3 dnn4 dnn5 dnn6 dnn7 dnn8 dnn9 cmp sar_adc

* Sequencer at gate level on vddd
xsequencer clk_seq enable cal_skip cmp trim_in0 trim_in1 trim_in2 trim_in3 trim_in4 trim_in5 samp_a
+ samp_b cal_a cal_hold cmp_en vcm_en vcm_fast half t0 t1 t2 t3 t4 t5 sw0 sw1 sw2 sw3 sw4 sw5 sw6
+ sw7 sw8 sw9 dnp0 dnp1 dnp2 dnp3 dnp4 dnp5 dnp6 dnp7 dnp8 dnp9 dnn0 dnn1 dnn2 dnn3 dnn4 dnn5 dnn6
+ dnn7 dnn8 dnn9 code0 code1 code2 code3 code4 code5 code6 code7 code8 code9 valid trim_out0
+ trim_out1 trim_out2 trim_out3 trim_out4 trim_out5 vddd vss sar_sequencer

.ends diewake_sar
