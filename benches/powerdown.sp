Whole-circuit power-down current
.include $ROOT/benches/harness.inc

* operating settings
.param sequencer_delay=0.3n clock_pulses=178
.param trim_bit0=0 trim_bit1=0 trim_bit2=0 trim_bit3=0 trim_bit4=0 trim_bit5=1

* two wake-ups with the trim preset, each entering power-down mid-conversion
* the clock runs through the first power-down and stops one cycle after the second entry
venable enable_source 0 pwl(0 0 20n 0 20.1n {vdd} 505n {vdd} 505.1n 0 880n 0 880.1n {vdd} 1365n {vdd} 1365.1n 0)
vskip cal_skip_source 0 {vdd}

* mid-scale input
vinp vinp_source 0 0.65
vinn vinn_source 0 0.55

.control
save v(enable) i(vdda_src) i(vref_src)
tran 0.1n 1.75u
wrdata powerdown.txt v(enable) i(vdda_src) i(vref_src)
.endc
.end
