Whole-circuit analog power
.include $ROOT/benches/harness.inc

* operating settings
.param sequencer_delay=0.3n clock_pulses=1000000
.param trim_bit0=0 trim_bit1=0 trim_bit2=0 trim_bit3=0 trim_bit4=0 trim_bit5=1
.param amplitude=0.891 frequency=4.8999e6

* wake-up with the trim preset
venable enable_source 0 pwl(0 0 20n 0 20.1n {vdd})
vskip cal_skip_source 0 {vdd}

* -1 dBFS sine near 4.9 MHz
vinp vinp_source 0 sin(0.6 {amplitude/2} {frequency})
vinn vinn_source 0 sin(0.6 {-amplitude/2} {frequency})

.control
save v(valid) i(vdda_src) i(vref_src) v(vref)
tran 0.1n 1.2u
wrdata power.txt v(valid) i(vdda_src) i(vref_src) v(vref)
.endc
.end
