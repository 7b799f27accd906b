* CDAC bottom-plate driver
.subckt dac_driver bot sw dn trk pd vin vref vcm vss vdda units=1

* widths in um from the weight
.param wref={max(0.3, 0.02*units)} ; 4.6u at 228 units: 0.63 kohm at ss_cold, 0.2 ns on the MSB plate
.param wvss={max(0.3, 0.01*units)} ; an NMOS at full gate drive needs half the PMOS width
.param wcm={max(0.3, 0.2*units)} ; 60 kohm um near threshold at ss_cold, so 1.3 ns on any plate
.param wtrack={max(0.3, 0.15*units)} ; settles a 0.6 V step on the group plate within the track window at ss_cold
.param wref_gate={max(0.3, wref/6)} ; gate drivers at a fan-out near six
.param wvss_gate={max(0.3, wvss/4)}
.param wcm_gate={max(0.3, wcm/6)}
.param wtrack_gate={max(0.3, wtrack/6)}

* control buffers, minimum size
xpd_inv_n pd_b pd vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xpd_inv_p pd_b pd vdda vdda sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xpd_buf_n pd_l pd_b vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xpd_buf_p pd_l pd_b vdda vdda sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xtrk_inv_n trk_b trk vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xtrk_inv_p trk_b trk vdda vdda sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xtrk_buf_n trk_l trk_b vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xtrk_buf_p trk_l trk_b vdda vdda sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xsw_inv_n sw_b sw vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xsw_inv_p sw_b sw vdda vdda sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xsw_buf_n sw_l sw_b vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xsw_buf_p sw_l sw_b vdda vdda sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xdn_inv_n dn_b dn vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xdn_inv_p dn_b dn vdda vdda sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xdn_buf_n dn_l dn_b vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xdn_buf_p dn_l dn_b vdda vdda sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u

* requests, active low
xcm_req_n1 req_cm pd_b cm_m1 vss sg13_lv_nmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xcm_req_n2 cm_m1 trk_b cm_m2 vss sg13_lv_nmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xcm_req_n3 cm_m2 sw_b vss vss sg13_lv_nmos w=0.8u l=0.13u as=0.272p ad=0.272p ps=2.28u pd=2.28u ; sw at the bottom of the stack, the early input of each conversion step
xcm_req_p1 req_cm pd_b vdda vdda sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xcm_req_p2 req_cm trk_b vdda vdda sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xcm_req_p3 req_cm sw_b vdda vdda sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xin_req_n1 req_in trk_l in_m1 vss sg13_lv_nmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xin_req_n2 in_m1 pd_b vss vss sg13_lv_nmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xin_req_p1 req_in trk_l vdda vdda sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xin_req_p2 req_in pd_b vdda vdda sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xref_req_n1 req_ref pd_b ref_m1 vss sg13_lv_nmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xref_req_n2 ref_m1 trk_b ref_m2 vss sg13_lv_nmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xref_req_n3 ref_m2 sw_l ref_m3 vss sg13_lv_nmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xref_req_n4 ref_m3 dn_b vss vss sg13_lv_nmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xref_req_p1 req_ref pd_b vdda vdda sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xref_req_p2 req_ref trk_b vdda vdda sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xref_req_p3 req_ref sw_l vdda vdda sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xref_req_p4 req_ref dn_b vdda vdda sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xvss_req_n1 req_vss pd_l vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xvss_req_n2 req_vss trk_b vss_m1 vss sg13_lv_nmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xvss_req_n3 vss_m1 sw_l vss_m2 vss sg13_lv_nmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xvss_req_n4 vss_m2 dn_l vss vss sg13_lv_nmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xvss_req_p1 vss_m3 pd_l vdda vdda sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xvss_req_p2 req_vss trk_b vss_m3 vdda sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xvss_req_p3 req_vss sw_l vss_m3 vdda sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xvss_req_p4 req_vss dn_l vss_m3 vdda sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u

* break-before-make, each switch waits until the gates of the others are off
xvss_en_n1 en_vss req_vss vss vss sg13_lv_nmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xvss_en_n2 en_vss on_ref vss vss sg13_lv_nmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xvss_en_n3 en_vss on_cm vss vss sg13_lv_nmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xvss_en_n4 en_vss on_in vss vss sg13_lv_nmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xvss_en_p1 vss_en_s1 req_vss vdda vdda sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u ; 2u: four in series still turn a switch on within about 0.2 ns at ss_cold
xvss_en_p2 vss_en_s2 on_ref vss_en_s1 vdda sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xvss_en_p3 vss_en_s3 on_cm vss_en_s2 vdda sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xvss_en_p4 en_vss on_in vss_en_s3 vdda sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xref_en_n1 en_ref req_ref vss vss sg13_lv_nmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xref_en_n2 en_ref on_vss vss vss sg13_lv_nmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xref_en_n3 en_ref on_cm vss vss sg13_lv_nmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xref_en_n4 en_ref on_in vss vss sg13_lv_nmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xref_en_p1 ref_en_s1 req_ref vdda vdda sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xref_en_p2 ref_en_s2 on_vss ref_en_s1 vdda sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xref_en_p3 ref_en_s3 on_cm ref_en_s2 vdda sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xref_en_p4 en_ref on_in ref_en_s3 vdda sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xcm_en_n1 en_cm req_cm vss vss sg13_lv_nmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xcm_en_n2 en_cm on_vss vss vss sg13_lv_nmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xcm_en_n3 en_cm on_ref vss vss sg13_lv_nmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xcm_en_n4 en_cm on_in vss vss sg13_lv_nmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xcm_en_p1 cm_en_s1 req_cm vdda vdda sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xcm_en_p2 cm_en_s2 on_vss cm_en_s1 vdda sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xcm_en_p3 cm_en_s3 on_ref cm_en_s2 vdda sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xcm_en_p4 en_cm on_in cm_en_s3 vdda sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xin_en_n1 en_in req_in vss vss sg13_lv_nmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xin_en_n2 en_in on_vss vss vss sg13_lv_nmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xin_en_n3 en_in on_ref vss vss sg13_lv_nmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xin_en_n4 en_in on_cm vss vss sg13_lv_nmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xin_en_p1 in_en_s1 req_in vdda vdda sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xin_en_p2 in_en_s2 on_vss in_en_s1 vdda sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xin_en_p3 in_en_s3 on_ref in_en_s2 vdda sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xin_en_p4 en_in on_cm in_en_s3 vdda sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u

* gate drivers, sensed back from the last stage
xvss_pre_n vss_d en_vss vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xvss_pre_p vss_d en_vss vdda vdda sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xvss_drv_n on_vss vss_d vss vss sg13_lv_nmos w={wvss_gate*1u} l=0.13u as={wvss_gate*0.34p} ad={wvss_gate*0.34p} ps={2*(wvss_gate+0.34)*1u} pd={2*(wvss_gate+0.34)*1u}
xvss_drv_p on_vss vss_d vdda vdda sg13_lv_pmos w={2*wvss_gate*1u} l=0.13u as={2*wvss_gate*0.34p} ad={2*wvss_gate*0.34p} ps={2*(2*wvss_gate+0.34)*1u} pd={2*(2*wvss_gate+0.34)*1u}
xref_drv_n ref_g en_ref vss vss sg13_lv_nmos w={wref_gate*1u} l=0.13u as={wref_gate*0.34p} ad={wref_gate*0.34p} ps={2*(wref_gate+0.34)*1u} pd={2*(wref_gate+0.34)*1u}
xref_drv_p ref_g en_ref vdda vdda sg13_lv_pmos w={2*wref_gate*1u} l=0.13u as={2*wref_gate*0.34p} ad={2*wref_gate*0.34p} ps={2*(2*wref_gate+0.34)*1u} pd={2*(2*wref_gate+0.34)*1u}
xref_sense_n on_ref ref_g vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xref_sense_p on_ref ref_g vdda vdda sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xcm_drv_p_n cm_gp en_cm vss vss sg13_lv_nmos w={wcm_gate*1u} l=0.13u as={wcm_gate*0.34p} ad={wcm_gate*0.34p} ps={2*(wcm_gate+0.34)*1u} pd={2*(wcm_gate+0.34)*1u}
xcm_drv_p_p cm_gp en_cm vdda vdda sg13_lv_pmos w={2*wcm_gate*1u} l=0.13u as={2*wcm_gate*0.34p} ad={2*wcm_gate*0.34p} ps={2*(2*wcm_gate+0.34)*1u} pd={2*(2*wcm_gate+0.34)*1u}
xcm_drv_n_n on_cm cm_gp vss vss sg13_lv_nmos w={wcm_gate*1u} l=0.13u as={wcm_gate*0.34p} ad={wcm_gate*0.34p} ps={2*(wcm_gate+0.34)*1u} pd={2*(wcm_gate+0.34)*1u}
xcm_drv_n_p on_cm cm_gp vdda vdda sg13_lv_pmos w={2*wcm_gate*1u} l=0.13u as={2*wcm_gate*0.34p} ad={2*wcm_gate*0.34p} ps={2*(2*wcm_gate+0.34)*1u} pd={2*(2*wcm_gate+0.34)*1u}
xin_drv_p_n in_gp en_in vss vss sg13_lv_nmos w={wtrack_gate*1u} l=0.13u as={wtrack_gate*0.34p} ad={wtrack_gate*0.34p} ps={2*(wtrack_gate+0.34)*1u} pd={2*(wtrack_gate+0.34)*1u}
xin_drv_p_p in_gp en_in vdda vdda sg13_lv_pmos w={2*wtrack_gate*1u} l=0.13u as={2*wtrack_gate*0.34p} ad={2*wtrack_gate*0.34p} ps={2*(2*wtrack_gate+0.34)*1u} pd={2*(2*wtrack_gate+0.34)*1u}
xin_drv_n_n on_in in_gp vss vss sg13_lv_nmos w={wtrack_gate*1u} l=0.13u as={wtrack_gate*0.34p} ad={wtrack_gate*0.34p} ps={2*(wtrack_gate+0.34)*1u} pd={2*(wtrack_gate+0.34)*1u}
xin_drv_n_p on_in in_gp vdda vdda sg13_lv_pmos w={2*wtrack_gate*1u} l=0.13u as={2*wtrack_gate*0.34p} ad={2*wtrack_gate*0.34p} ps={2*(2*wtrack_gate+0.34)*1u} pd={2*(2*wtrack_gate+0.34)*1u}

* switches
xref_sw bot ref_g vref vdda sg13_lv_pmos w={wref*1u} l=0.13u as={wref*0.34p} ad={wref*0.34p} ps={2*(wref+0.34)*1u} pd={2*(wref+0.34)*1u}
xvss_sw bot on_vss vss vss sg13_lv_nmos w={wvss*1u} l=0.13u as={wvss*0.34p} ad={wvss*0.34p} ps={2*(wvss+0.34)*1u} pd={2*(wvss+0.34)*1u}
xcm_sw_n bot on_cm vcm vss sg13_lv_nmos w={wcm*1u} l=0.13u as={wcm*0.34p} ad={wcm*0.34p} ps={2*(wcm+0.34)*1u} pd={2*(wcm+0.34)*1u}
xcm_sw_p bot cm_gp vcm vdda sg13_lv_pmos w={wcm*1u} l=0.13u as={wcm*0.34p} ad={wcm*0.34p} ps={2*(wcm+0.34)*1u} pd={2*(wcm+0.34)*1u}
xin_sw_n bot on_in vin vss sg13_lv_nmos w={wtrack*1u} l=0.13u as={wtrack*0.34p} ad={wtrack*0.34p} ps={2*(wtrack+0.34)*1u} pd={2*(wtrack+0.34)*1u}
xin_sw_p bot in_gp vin vdda sg13_lv_pmos w={wtrack*1u} l=0.13u as={wtrack*0.34p} ad={wtrack*0.34p} ps={2*(wtrack+0.34)*1u} pd={2*(wtrack+0.34)*1u}

.ends dac_driver
