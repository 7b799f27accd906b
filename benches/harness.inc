* Whole-circuit harness
.include $ROOT/cells/sar_adc.spice
.include $ROOT/benches/sequencer.inc

* supplies and reference
vdda_src vdda 0 {vdd}
vref_src vref_source 0 {vref}
rref vref_source vref 50

* clock, 130 MHz with 100 ps edges
vclk clk_source 0 pulse(0 {vdd} 2n 100p 100p 3.746n 7.6923n {clock_pulses})
rclk clk_source clk 50

* logic inputs
renable enable_source enable 50
rskip cal_skip_source cal_skip 50
vtrim0 trim_source0 0 {vdd*trim_bit0}
vtrim1 trim_source1 0 {vdd*trim_bit1}
vtrim2 trim_source2 0 {vdd*trim_bit2}
vtrim3 trim_source3 0 {vdd*trim_bit3}
vtrim4 trim_source4 0 {vdd*trim_bit4}
vtrim5 trim_source5 0 {vdd*trim_bit5}
rtrim0 trim_source0 trim_in0 50
rtrim1 trim_source1 trim_in1 50
rtrim2 trim_source2 trim_in2 50
rtrim3 trim_source3 trim_in3 50
rtrim4 trim_source4 trim_in4 50
rtrim5 trim_source5 trim_in5 50

* differential input, 50 ohm each side
rinp vinp_source vinp 50
rinn vinn_source vinn 50

* converter and sequencer
xadc vinp vinn vref vdda 0 clk enable clk_seq samp_a samp_b cal_a cal_hold cmp_en vcm_en vcm_fast half
+ t0 t1 t2 t3 t4 t5
+ sw0 sw1 sw2 sw3 sw4 sw5 sw6 sw7 sw8 sw9
+ dnp0 dnp1 dnp2 dnp3 dnp4 dnp5 dnp6 dnp7 dnp8 dnp9
+ dnn0 dnn1 dnn2 dnn3 dnn4 dnn5 dnn6 dnn7 dnn8 dnn9
+ cmp sar_adc
xsequencer clk_seq enable cal_skip cmp trim_in0 trim_in1 trim_in2 trim_in3 trim_in4 trim_in5
+ samp_a samp_b cal_a cal_hold cmp_en vcm_en vcm_fast half
+ t0 t1 t2 t3 t4 t5
+ sw0 sw1 sw2 sw3 sw4 sw5 sw6 sw7 sw8 sw9
+ dnp0 dnp1 dnp2 dnp3 dnp4 dnp5 dnp6 dnp7 dnp8 dnp9
+ dnn0 dnn1 dnn2 dnn3 dnn4 dnn5 dnn6 dnn7 dnn8 dnn9
+ code0 code1 code2 code3 code4 code5 code6 code7 code8 code9 valid
+ trim_out0 trim_out1 trim_out2 trim_out3 trim_out4 trim_out5
+ sequencer vhigh={vdd} tco={sequencer_delay}

* sequencer outputs to the host, one gate input each
ccode0 code0 0 2f
ccode1 code1 0 2f
ccode2 code2 0 2f
ccode3 code3 0 2f
ccode4 code4 0 2f
ccode5 code5 0 2f
ccode6 code6 0 2f
ccode7 code7 0 2f
ccode8 code8 0 2f
ccode9 code9 0 2f
cvalid valid 0 2f
