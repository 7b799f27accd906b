Integration window of the comparator

* supplies
* The clock driver has its own supply, as in the comparator bench
vdda vdda 0 {vdd}
vclock_supply clock_supply 0 {vdd}
vss vss 0 0

* 1 mV input on top-plate loads
vinp sourcep 0 dc 0.6005
vinn sourcen 0 dc 0.5995
rinp sourcep inp 50
rinn sourcen inn 50
xtopp inp vss cap_cmim w=27.3u l=27.3u mm_ok=1
xtopn inn vss cap_cmim w=27.3u l=27.3u mm_ok=1
cw_inp inp vss 20f
cw_inn inn vss 20f

* clock through a driver sized like clock_gate's output stage
vclk clocksource 0 pulse({vdd} 0 1n 100p 100p 3.746n 7.692n)
rclk clocksource clockin 50
xclkn clk_cmp clockin vss vss sg13_lv_nmos w=1.5u l=0.13u as=0.51p ad=0.51p ps=3.68u pd=3.68u
xclkp clk_cmp clockin clock_supply clock_supply sg13_lv_pmos w=6u l=0.13u as=2.04p ad=2.04p ps=12.68u pd=12.68u
cw_clk_cmp clk_cmp vss 5f

* enable and trim code 32
ven enablesource 0 dc {vdd}
ren enablesource en 50
vtrim_low trim_low 0 dc 0
vtrim_high trim_high 0 dc {vdd}
rt0 trim_low t0 50
rt1 trim_low t1 50
rt2 trim_low t2 50
rt3 trim_low t3 50
rt4 trim_low t4 50
rt5 trim_high t5 50
rhalf trim_low half 50

xdut inp inn clk_cmp en t0 t1 t2 t3 t4 t5 half outp outn vdda vss comparator

* sequencer bridge inputs
cl_outp outp vss 5f
cl_outn outn vss 5f

.option method=gear reltol=1e-4 rshunt=1e12

.control
save v(clk_cmp) v(xdut.xp) v(xdut.xn) v(xdut.dip) v(xdut.din)
tran 10p 12n 0 20p
let half = @vdda[dc]/2
let latch = (v(xdut.xp) + v(xdut.xn))/2
let drains = (v(xdut.dip) + v(xdut.din))/2

* End the integration where the latch nodes' common mode has fallen a tenth of the supply, which
* is where the latch's NMOS pair, with its sources on the integrating nodes, has taken over.
let level = 0.9*@vdda[dc]
let edge = 0
let finish = 0
let drain_level = 0
meas tran edge when v(clk_cmp)=$&half rise=2
meas tran finish when latch=$&level fall=1 td=$&edge
meas tran drain_level avg drains from=$&edge to=$&finish
if (edge > 0) & (finish > edge) & (drain_level > 0)
  let integration_ps = 1e12*(finish - edge)
  echo "integration_ps = $&integration_ps"
  echo "drain_level = $&drain_level"
else
  echo "integration: the second decision was not found"
end
.endc
.end
