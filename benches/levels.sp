Whole-circuit DC levels
.include $ROOT/benches/harness.inc

* operating settings
.param sequencer_delay=0.3n clock_pulses=1000000
.param trim_bit0=0 trim_bit1=0 trim_bit2=0 trim_bit3=0 trim_bit4=0 trim_bit5=1
.param period=100n first_sample=258.5n

* levels (2i - 11)/12 V, then +1.0, -1.0, +1.1 and -1.1 V
.param level0=-0.916667 level1=-0.750000 level2=-0.583333 level3=-0.416667 level4=-0.250000 level5=-0.083333
.param level6=0.083333 level7=0.250000 level8=0.416667 level9=0.583333 level10=0.750000 level11=0.916667
.param level12=1.000000 level13=-1.000000 level14=1.100000 level15=-1.100000

* wake-up with the trim preset
venable enable_source 0 pwl(0 0 20n 0 20.1n {vdd})
vskip cal_skip_source 0 {vdd}

* input steps, each 40 ns after a sampling instant
vinp vinp_source 0 pwl(0 {0.6+level0/2} {first_sample+0*period+40n} {0.6+level0/2}
+ {first_sample+0*period+41n} {0.6+level1/2} {first_sample+1*period+40n} {0.6+level1/2}
+ {first_sample+1*period+41n} {0.6+level2/2} {first_sample+2*period+40n} {0.6+level2/2}
+ {first_sample+2*period+41n} {0.6+level3/2} {first_sample+3*period+40n} {0.6+level3/2}
+ {first_sample+3*period+41n} {0.6+level4/2} {first_sample+4*period+40n} {0.6+level4/2}
+ {first_sample+4*period+41n} {0.6+level5/2} {first_sample+5*period+40n} {0.6+level5/2}
+ {first_sample+5*period+41n} {0.6+level6/2} {first_sample+6*period+40n} {0.6+level6/2}
+ {first_sample+6*period+41n} {0.6+level7/2} {first_sample+7*period+40n} {0.6+level7/2}
+ {first_sample+7*period+41n} {0.6+level8/2} {first_sample+8*period+40n} {0.6+level8/2}
+ {first_sample+8*period+41n} {0.6+level9/2} {first_sample+9*period+40n} {0.6+level9/2}
+ {first_sample+9*period+41n} {0.6+level10/2} {first_sample+10*period+40n} {0.6+level10/2}
+ {first_sample+10*period+41n} {0.6+level11/2} {first_sample+11*period+40n} {0.6+level11/2}
+ {first_sample+11*period+41n} {0.6+level12/2} {first_sample+12*period+40n} {0.6+level12/2}
+ {first_sample+12*period+41n} {0.6+level13/2} {first_sample+13*period+40n} {0.6+level13/2}
+ {first_sample+13*period+41n} {0.6+level14/2} {first_sample+14*period+40n} {0.6+level14/2}
+ {first_sample+14*period+41n} {0.6+level15/2})
vinn vinn_source 0 pwl(0 {0.6-level0/2} {first_sample+0*period+40n} {0.6-level0/2}
+ {first_sample+0*period+41n} {0.6-level1/2} {first_sample+1*period+40n} {0.6-level1/2}
+ {first_sample+1*period+41n} {0.6-level2/2} {first_sample+2*period+40n} {0.6-level2/2}
+ {first_sample+2*period+41n} {0.6-level3/2} {first_sample+3*period+40n} {0.6-level3/2}
+ {first_sample+3*period+41n} {0.6-level4/2} {first_sample+4*period+40n} {0.6-level4/2}
+ {first_sample+4*period+41n} {0.6-level5/2} {first_sample+5*period+40n} {0.6-level5/2}
+ {first_sample+5*period+41n} {0.6-level6/2} {first_sample+6*period+40n} {0.6-level6/2}
+ {first_sample+6*period+41n} {0.6-level7/2} {first_sample+7*period+40n} {0.6-level7/2}
+ {first_sample+7*period+41n} {0.6-level8/2} {first_sample+8*period+40n} {0.6-level8/2}
+ {first_sample+8*period+41n} {0.6-level9/2} {first_sample+9*period+40n} {0.6-level9/2}
+ {first_sample+9*period+41n} {0.6-level10/2} {first_sample+10*period+40n} {0.6-level10/2}
+ {first_sample+10*period+41n} {0.6-level11/2} {first_sample+11*period+40n} {0.6-level11/2}
+ {first_sample+11*period+41n} {0.6-level12/2} {first_sample+12*period+40n} {0.6-level12/2}
+ {first_sample+12*period+41n} {0.6-level13/2} {first_sample+13*period+40n} {0.6-level13/2}
+ {first_sample+13*period+41n} {0.6-level14/2} {first_sample+14*period+40n} {0.6-level14/2}
+ {first_sample+14*period+41n} {0.6-level15/2})

* Stop 14 ns after the sixteenth code's valid pulse ends, 1856 ns at every corner
.control
save v(valid) v(code0) v(code1) v(code2) v(code3) v(code4) v(code5) v(code6) v(code7) v(code8) v(code9) v(xadc.samp) v(vinp) v(vinn)
tran 0.1n 1.87u
wrdata levels.txt v(valid) v(code0) v(code1) v(code2) v(code3) v(code4) v(code5) v(code6) v(code7) v(code8) v(code9) v(xadc.samp) v(vinp) v(vinn)
.endc
.end
