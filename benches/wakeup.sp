Whole-circuit wake-up
.include $ROOT/benches/harness.inc

* operating settings
.param sequencer_delay=0.3n clock_pulses=1000000
.param trim_bit0=0 trim_bit1=0 trim_bit2=0 trim_bit3=0 trim_bit4=0 trim_bit5=1
.param level=0.75

* searched wake-up, power-down, then a wake-up with the trim preset
venable enable_source 0 pwl(0 0 20n 0 20.1n {vdd} 950n {vdd} 950.1n 0 1000n 0 1000.1n {vdd})
vskip cal_skip_source 0 pwl(0 0 970n 0 970.1n {vdd})

* large differential input, held
vinp vinp_source 0 {0.6+level/2}
vinn vinn_source 0 {0.6-level/2}

.control
save v(valid) v(code0) v(code1) v(code2) v(code3) v(code4) v(code5) v(code6) v(code7) v(code8) v(code9) v(enable)
tran 0.1n 1.55u
wrdata wakeup.txt v(valid) v(code0) v(code1) v(code2) v(code3) v(code4) v(code5) v(code6) v(code7) v(code8) v(code9) v(enable)
.endc
.end
