Input-referred noise of the comparator's input pair

* Make the bench's own resistors noiseless, so that only the input stage makes noise
* gates at the input common mode through 50 ohm
vinp sourcep 0 dc 0.6
vdiff sourcep_d sourcep dc 0 ac 1
vinn sourcen 0 dc 0.6
rinp sourcep_d inp 50 noisy=0
rinn sourcen inn 50 noisy=0

* tail fully on, as in the evaluation phase
vevaluate evaluate_source 0 dc {vdd}
revaluate evaluate_source evaluate 50 noisy=0

* Hold the integrating nodes at their mean level over the integration window and read their
* currents through zero-volt sources, because the nodes only integrate and have no DC level.
vdrain_p drain_source_p 0 dc {drain_level}
vsense_p drain_source_p dip dc 0
vdrain_n drain_source_n 0 dc {drain_level}
vsense_n drain_source_n din dc 0
hread_p read_p 0 vsense_p 1k
hread_n read_n 0 vsense_n 1k

xstage dip din inp inn tail evaluate 0 input_stage

* Use the sparse solver, because KLU breaks noise analysis
.option sparse

.control
set sqrnoise
op
print v(tail) v(dip) v(inp)
noise v(read_p, read_n) vdiff dec 20 1e6 1e11 1
setplot noise1
set wr_singlescale
wrdata noise.txt inoise_spectrum
setplot noise2
print all
.endc
.end
