Weights of the capacitive DAC

* Ramp the top plate by 1 V in 1 ns through 50 ohm and hold each bottom plate at ground
vramp_source ramp_pin 0 pwl(0 0 1n 0 2n 1)
rramp ramp_pin top 50
vsense0 b0 0 0
vsense1 b1 0 0
vsense2 b2 0 0
vsense3 b3 0 0
vsense4 b4 0 0
vsense5 b5 0 0
vsense6 b6 0 0
vsense7 b7 0 0
vsense8 b8 0 0
vsense9 b9 0 0
xdac top b0 b1 b2 b3 b4 b5 b6 b7 b8 b9 0 cdac_array

.control
save top i(vsense0) i(vsense1) i(vsense2) i(vsense3) i(vsense4) i(vsense5) i(vsense6) i(vsense7) i(vsense8) i(vsense9)
tran 5p 2n

* Take the slope and the currents once the 60 ps lag of the source resistance has passed
meas tran top_start find v(top) at=1.5n
meas tran top_stop find v(top) at=1.95n
let slope = (top_stop - top_start)/0.45e-9
meas tran current0 avg i(vsense0) from=1.5n to=1.95n
meas tran current1 avg i(vsense1) from=1.5n to=1.95n
meas tran current2 avg i(vsense2) from=1.5n to=1.95n
meas tran current3 avg i(vsense3) from=1.5n to=1.95n
meas tran current4 avg i(vsense4) from=1.5n to=1.95n
meas tran current5 avg i(vsense5) from=1.5n to=1.95n
meas tran current6 avg i(vsense6) from=1.5n to=1.95n
meas tran current7 avg i(vsense7) from=1.5n to=1.95n
meas tran current8 avg i(vsense8) from=1.5n to=1.95n
meas tran current9 avg i(vsense9) from=1.5n to=1.95n
if slope > 0.9e9
  let weight0_ff = abs(current0)/slope*1e15
  let weight1_ff = abs(current1)/slope*1e15
  let weight2_ff = abs(current2)/slope*1e15
  let weight3_ff = abs(current3)/slope*1e15
  let weight4_ff = abs(current4)/slope*1e15
  let weight5_ff = abs(current5)/slope*1e15
  let weight6_ff = abs(current6)/slope*1e15
  let weight7_ff = abs(current7)/slope*1e15
  let weight8_ff = abs(current8)/slope*1e15
  let weight9_ff = abs(current9)/slope*1e15
  echo "weight0_ff = $&weight0_ff"
  echo "weight1_ff = $&weight1_ff"
  echo "weight2_ff = $&weight2_ff"
  echo "weight3_ff = $&weight3_ff"
  echo "weight4_ff = $&weight4_ff"
  echo "weight5_ff = $&weight5_ff"
  echo "weight6_ff = $&weight6_ff"
  echo "weight7_ff = $&weight7_ff"
  echo "weight8_ff = $&weight8_ff"
  echo "weight9_ff = $&weight9_ff"
else
  echo "weights: the top plate did not follow the ramp"
end
.endc
.end
