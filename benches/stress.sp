Whole-circuit terminal stress
.include $ROOT/benches/harness.inc
.include $ROOT/benches/stress_nodes.inc

* operating settings
.param sequencer_delay=0.3n clock_pulses=1000000
.param trim_bit0=0 trim_bit1=0 trim_bit2=0 trim_bit3=0 trim_bit4=0 trim_bit5=1
.param frequency=4.8999e6

* wake-up with the trim preset, then power-down entry mid-conversion
* A second wake-up 600 ns after the first, in the same clock phase, enters power-down in the middle
* of the track window from 853 to 860 ns, while both sampling switches conduct.
venable enable_source 0 pwl(0 0 20n 0 20.1n {vdd} 505n {vdd} 505.1n 0 620n 0 620.1n {vdd} 856n {vdd} 856.1n 0)
vskip cal_skip_source 0 {vdd}

* full-scale sine near 4.9 MHz
vinp vinp_source 0 sin(0.6 0.5 {frequency})
vinn vinn_source 0 sin(0.6 -0.5 {frequency})

.control
set wr_vecnames
set wr_singlescale
tran 0.1n 950n
wrdata stress.txt all
.endc
.end
