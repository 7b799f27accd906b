* Bootstrapped sampling switch
.subckt bootstrap_switch vin top samp vdda vss

* samp buffers
xbuf1_n sa samp vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xbuf1_p sa samp vdda vdda sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xbuf2_n sd sa vss vss sg13_lv_nmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xbuf2_p sd sa vdda vdda sg13_lv_pmos w=1.2u l=0.13u as=0.408p ad=0.408p ps=3.08u pd=3.08u

* bottom-plate reset, off at once on samp and on only after the gate drive has let go
xreset_na reset samp vss vss sg13_lv_nmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xreset_nb reset sd vss vss sg13_lv_nmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xreset_pa rmid samp vdda vdda sg13_lv_pmos w=2.4u l=0.13u as=0.816p ad=0.816p ps=5.48u pd=5.48u
xreset_pb reset sd rmid vdda sg13_lv_pmos w=2.4u l=0.13u as=0.816p ad=0.816p ps=5.48u pd=5.48u

* bootstrap capacitor
xboot cp cn cap_cmim w=11u l=11u mm_ok=1
cw_boot cn vss 24f
xbottom cn reset vss vss sg13_lv_nmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xcharge cp gate vdda cp sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* gate drive
xcontrol_p ctl sd vdda vdda sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xcontrol_n ctl sd cn vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xlift gate ctl cp cp sg13_lv_pmos w=0.3u l=0.6u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xdrop gate ctl cn cn sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xhold ctl gate cn cn sg13_lv_nmos w=0.2u l=1u as=0.068p ad=0.068p ps=1.08u pd=1.08u
xfollow vin gate cn cn sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* switch
xswitch vin gate top cn sg13_lv_nmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u

.ends bootstrap_switch
