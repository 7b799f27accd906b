* Bootstrapped sampling switch
.subckt bootstrap_switch vin top samp track vdda vss

* samp buffers
xbuf1_n sa samp vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u ; minimum, samp drives only this gate
xbuf1_p sa samp vdda vdda sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u ; twice the NMOS for equal edges
xbuf2_n sd sa vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; 1u: drives the gate-drive pair, the reset gate and the delay line
xbuf2_p sd sa vdda vdda sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u ; twice the NMOS for equal edges

* bottom-plate reset, applied as samp falls and released after the gate has risen
* six stages, about 150 ps at tt, between the gate drive and the release of cn
xdelay1_n sd1 sd vss vss sg13_lv_nmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u ; 0.6u: the first two stages take the sharp sd edge into the line
xdelay1_p sd1 sd vdda vdda sg13_lv_pmos w=1.2u l=0.13u as=0.408p ad=0.408p ps=3.08u pd=3.08u ; twice the NMOS for equal edges
xdelay2_n sd2 sd1 vss vss sg13_lv_nmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u ; 0.6u: as the first stage
xdelay2_p sd2 sd1 vdda vdda sg13_lv_pmos w=1.2u l=0.13u as=0.408p ad=0.408p ps=3.08u pd=3.08u ; twice the NMOS for equal edges
xdelay3_n sd3 sd2 vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u ; minimum: each stage only adds its delay
xdelay3_p sd3 sd2 vdda vdda sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u ; twice the NMOS for equal edges
xdelay4_n sd4 sd3 vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u ; minimum: each stage only adds its delay
xdelay4_p sd4 sd3 vdda vdda sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u ; twice the NMOS for equal edges
xdelay5_n sd5 sd4 vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u ; minimum: each stage only adds its delay
xdelay5_p sd5 sd4 vdda vdda sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u ; twice the NMOS for equal edges
xdelay6_n sd6 sd5 vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u ; minimum: each stage only adds its delay
xdelay6_p sd6 sd5 vdda vdda sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u ; twice the NMOS for equal edges
xreset_na reset sd6 rmid vss sg13_lv_nmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u ; 0.6u, late input on top, so rmid never floats below vss
xreset_nb rmid sd vss vss sg13_lv_nmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u ; 0.6u: the pair releases the bottom device's gate within a stage delay
xreset_pa reset sd vdda vdda sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u ; 0.6u: sd alone pulls reset up, so cn starts to fall as soon as samp falls
xreset_pb reset sd6 vdda vdda sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u ; 0.6u: only holds reset high until the turn-on edge has passed the line

* track output, falls after the switch's gate has fallen and rises after it has risen
* Four more stages after the reset line make track fall 90 to 170 ps after the gate of a switch at
* its slowest input (mid-range) has fallen, so that the attenuation group's vin gate opens only
* once this switch is off.
xtrack1_n track_1 sd6 vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u ; minimum: light load on the reset line
xtrack1_p track_1 sd6 vdda vdda sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u ; twice the NMOS for equal edges
xtrack2_n track_2 track_1 vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; tapers up by about two a stage towards the output
xtrack2_p track_2 track_1 vdda vdda sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; twice the NMOS for equal edges
xtrack3_n track_3 track_2 vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; tapers up by about two a stage towards the output
xtrack3_p track_3 track_2 vdda vdda sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u ; twice the NMOS for equal edges
xtrack4_n track track_3 vss vss sg13_lv_nmos w=1.5u l=0.13u as=0.51p ad=0.51p ps=3.68u pd=3.68u ; 1.5u: the two group drivers' trk inputs and their route
xtrack4_p track track_3 vdda vdda sg13_lv_pmos w=3u l=0.13u as=1.02p ad=1.02p ps=6.68u pd=6.68u ; twice the NMOS for equal edges
cw_track track vss 10f ; route to the two group drivers

* bootstrap capacitor
xboot cp cn cap_cmim w=14.1u l=14.1u mm_ok=1 ; 300 fF, ten times the gate node, so the switch sees about 0.92 vdda
cw_boot cn vss 24f ; bottom plate to substrate, 8 % of xboot
xbottom cn reset vss vss sg13_lv_nmos w=1.5u l=0.13u as=0.51p ad=0.51p ps=3.68u pd=3.68u ; 1.5u: holds cn at vss while ctl dumps its charge at turn-on, and lowers a 1.1 V plate in about 100 ps
xcharge cp gate vdda cp sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; 1u: recharges xboot well within the 92 ns hold, light on cp

* gate drive, every node between cn and cp
xcontrol_p cmid sd vdda vdda sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u ; 2u with control_q: lifts ctl within about 50 ps so that low inputs turn off as fast as high ones
xcontrol_q ctl cn cmid vdda sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u ; 2u, gate on cn: ctl stays at cn until cn is below vdda minus a threshold, so the gate follows cp down first
xcontrol_n ctl sd cn vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; 1u: pulls ctl to cn at turn-on while cn is still held at vss
xlift gate ctl cp cp sg13_lv_pmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u ; 4u: the gate follows cp down within vdda of cn while cn falls
xdrop gate ctl cn cn sg13_lv_nmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u ; 4u: discharges the gate to cn, the only turn-off path at low vin
xhold ctl gate cn cn sg13_lv_nmos w=0.2u l=1u as=0.068p ad=0.068p ps=1.08u pd=1.08u ; weak: keeps ctl at cn while tracking, control_p overrides it
xfollow vin gate cn cn sg13_lv_nmos w=0.3u l=1u as=0.102p ad=0.102p ps=1.28u pd=1.28u ; weak on purpose: cn and so the gate rise in about 0.6 ns, slower than the plate follows vin

* switch, its bulk on cn in an isolated p-well
* Fold the switch into two fingers about the top plate, so that the shared drain halves the junction
* that the top plate carries into p. The vin side takes the two outer diffusions.
xswitch top gate vin cn sg13_lv_nmos w=8u l=0.13u ng=2 ad=1.52p pd=8.76u as=2.72p ps=17.36u ; 8u: 0.1 ns lag on 1.16 pF, settles 10 bits well inside the 7.7 ns window

* estimated wire loads, about 8 um of route on each node but the stacks
cw_sa sa vss 1f
cw_sd sd vss 1f
cw_sd1 sd1 vss 1f
cw_sd2 sd2 vss 1f
cw_sd3 sd3 vss 1f
cw_sd4 sd4 vss 1f
cw_sd5 sd5 vss 1f
cw_sd6 sd6 vss 1f
cw_reset reset vss 1f
cw_track_1 track_1 vss 1f
cw_track_2 track_2 vss 1f
cw_track_3 track_3 vss 1f
cw_ctl ctl vss 1f
cw_gate gate vss 1f
cw_cp cp vss 1f

.ends bootstrap_switch
