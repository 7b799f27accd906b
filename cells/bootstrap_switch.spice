* Bootstrapped sampling switch
.subckt bootstrap_switch vin top samp vdda vss

* samp buffers
xbuf1_n sa samp vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u ; minimum, samp drives only this gate
xbuf1_p sa samp vdda vdda sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xbuf2_n sd sa vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; 1u: holds sd at vss while the falling plate kicks it through control_n
xbuf2_p sd sa vdda vdda sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u

* bottom-plate reset, released four stages after the gate drive and applied at once
xdelay1_n sd1 sd vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u ; four minimum stages, about 100 ps at tt
xdelay1_p sd1 sd vdda vdda sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xdelay2_n sd2 sd1 vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xdelay2_p sd2 sd1 vdda vdda sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xdelay3_n sd3 sd2 vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xdelay3_p sd3 sd2 vdda vdda sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xdelay4_n sd4 sd3 vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xdelay4_p sd4 sd3 vdda vdda sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xreset_na reset sd4 rmid vss sg13_lv_nmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u ; late input on top, so rmid never floats below vss
xreset_nb rmid sd vss vss sg13_lv_nmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xreset_pa reset sd vdda vdda sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u ; weak pull-up turns xbottom on gradually at turn-off
xreset_pb reset sd4 vdda vdda sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u

* bootstrap capacitor
xboot cp cn cap_cmim w=14.1u l=14.1u mm_ok=1 ; 300 fF, ten times the gate node, so the switch sees about 0.92 vdda
cw_boot cn vss 24f ; bottom plate to substrate, 8 % of xboot
xbottom cn reset vss vss sg13_lv_nmos w=1.5u l=0.13u as=0.51p ad=0.51p ps=3.68u pd=3.68u ; 1.5u: holds cn at vss while ctl dumps its charge at turn-on
xcharge cp gate vdda cp sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; recharges xboot well within the 92 ns hold, light on cp

* gate drive, every node between cn and cp
xcontrol_p ctl sd vdda vdda sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; 0.5u: slow edge keeps the kick into the gate small
xcontrol_n ctl sd cn vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; pulls ctl to cn while cn is still held at vss
xlift gate ctl cp cp sg13_lv_pmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u ; 4u: the gate follows cp down when cn falls, within vdda of cn at ss_cold
xdrop gate ctl cn cn sg13_lv_nmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u ; 4u: turns the switch off quickly at low vin, where it alone acts
xhold ctl gate cn cn sg13_lv_nmos w=0.2u l=1u as=0.068p ad=0.068p ps=1.08u pd=1.08u ; weak: keeps ctl at cn while tracking, control_p overrides it
xfollow vin gate cn cn sg13_lv_nmos w=0.3u l=1u as=0.102p ad=0.102p ps=1.28u pd=1.28u ; weak on purpose: cn and so the gate rise about 0.6 ns, slower than the plate follows vin

* switch, its bulk on cn in an isolated p-well
xswitch vin gate top cn sg13_lv_nmos w=8u l=0.13u as=2.72p ad=2.72p ps=16.68u pd=16.68u ; 8u: about 0.1 ns lag on 1.16 pF, settles 10 bits in the 7.7 ns window with margin

.ends bootstrap_switch
