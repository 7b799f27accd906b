Whole-circuit power-down current
.include $ROOT/benches/harness.inc

* operating settings
.param sequencer_delay=0.3n clock_pulses=173
.param trim_bit0=0 trim_bit1=0 trim_bit2=0 trim_bit3=0 trim_bit4=0 trim_bit5=1

* two wake-ups with the trim preset
* The first enters power-down mid-conversion with the clock running on. The second enters in the
* middle of the track window from 1314 to 1322 ns, while both sampling switches conduct, and the
* clock stops one cycle later.
venable enable_source 0 pwl(0 0 20n 0 20.1n {vdd} 505n {vdd} 505.1n 0 880n 0 880.1n {vdd} 1318n {vdd} 1318.1n 0)
vskip cal_skip_source 0 {vdd}

* mid-scale input
vinp vinp_source 0 0.65
vinn vinn_source 0 0.55

.control
save v(enable) i(vdda_src) i(vref_src) v(xadc.samp)
tran 0.1n 1.75u
wrdata powerdown.txt v(enable) i(vdda_src) i(vref_src)

* show that the second entry falls inside a track window
meas tran entry_samp_v find v(xadc.samp) at=1318.05n
echo "entry_samp_v = $&entry_samp_v"
.endc
.end
