Whole-circuit sine for the model agreement
.include $ROOT/benches/harness.inc

* operating settings
.param sequencer_delay=0.3n clock_pulses=1000000
.param trim_bit0=0 trim_bit1=0 trim_bit2=0 trim_bit3=0 trim_bit4=0 trim_bit5=1

* -1 dBFS sine at 3/16 of the sample rate
* Set the phase to 11.25 degrees at the clock edge of the first sample (259.74 ns), so that no two of
* the 16 samples share a level and none falls on a zero crossing.
.param amplitude=0.891251 frequency=1.875e6 phase=-164.076

* wake-up with the trim preset
venable enable_source 0 pwl(0 0 20n 0 20.1n {vdd})
vskip cal_skip_source 0 {vdd}

* differential sine at 0.6 V common mode
vinp vinp_source 0 sin(0.6 {amplitude/2} {frequency} 0 0 {phase})
vinn vinn_source 0 sin(0.6 {-amplitude/2} {frequency} 0 0 {phase})

* Stop 14 ns after the sixteenth code's valid pulse ends, 1856 ns at every corner
.control
save v(valid) v(code0) v(code1) v(code2) v(code3) v(code4) v(code5) v(code6) v(code7) v(code8) v(code9) v(xadc.samp) v(vinp) v(vinn)
tran 0.1n 1.87u
wrdata agreement.txt v(valid) v(code0) v(code1) v(code2) v(code3) v(code4) v(code5) v(code6) v(code7) v(code8) v(code9) v(xadc.samp) v(vinp) v(vinn)
.endc
.end
