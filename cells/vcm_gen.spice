* Common-mode reference divider
.subckt vcm_gen vref vcm en fast pd vdda vss

* control buffers
* Each is a minimum inverter, 0.3u with a 0.5u PMOS, because it drives one or two small gates.
xen_inv_p enb en vdda vdda sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xen_inv_n enb en vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.10p ad=0.10p ps=1.28u pd=1.28u
xen_buf_p enl enb vdda vdda sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xen_buf_n enl enb vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.10p ad=0.10p ps=1.28u pd=1.28u
xfast_inv_p fastb fast vdda vdda sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xfast_inv_n fastb fast vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.10p ad=0.10p ps=1.28u pd=1.28u
xfast_buf_p fastl fastb vdda vdda sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xfast_buf_n fastl fastb vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.10p ad=0.10p ps=1.28u pd=1.28u

* fast divider, on for the first cycles after enable
xfast_top_sw ft fastb vref vdda sg13_lv_pmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u ; 4u: under 1 % of the 12k leg at vsg 1.0 V
xfast_top vcm ft vss rhigh w=0.5u l=4.2u ; 12 kohm: tau about 25 ns on the 1 pF decoupling plus the plates
xfast_bot fb vcm vss rhigh w=0.5u l=4.2u ; 12 kohm: equal to the top leg, so vcm sits at vref/2
xfast_bot_sw fb fastl vss vss sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u ; 2u: under 1 % of the 12k leg

* keeper, on while enabled
xkeep_top_sw kt enb vref vdda sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; small: the 100k leg hides its resistance
xkeep_top vcm kt vss rhigh w=0.5u l=34u ; 100 kohm: 5 uW from vref
xkeep_bot kb vcm vss rhigh w=0.5u l=34u ; 100 kohm: equal to the top leg, so vcm sits at vref/2
xkeep_bot_sw kb enl vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; as the top switch, hidden by the 100k leg

* power-down clamp
xpd_inv_p pdb pd vdda vdda sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; minimum inverter, drives the buffer alone
xpd_inv_n pdb pd vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.10p ad=0.10p ps=1.28u pd=1.28u ; minimum, as the PMOS
xpd_buf_p pdl pdb vdda vdda sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; 1u: a fan-out of two into the 2u clamp
xpd_buf_n pdl pdb vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; half the PMOS, as in the control buffers
xclamp vcm pdl vss vss sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u ; 2u: takes vcm, its decoupling and every bottom plate to vss in about 10 ns

* decoupling
xdecap vcm vss cap_cmim w=25.8u l=25.8u mm_ok=1 ; 1 pF: the attenuation group's 20 fC common-mode kick moves vcm by 20 mV
cw_vcm vcm vss 30f ; vcm route to twenty drivers

.ends vcm_gen
