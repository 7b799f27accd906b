* CDAC bottom-plate driver
.subckt dac_driver bot sw dn trk vin vref vcm vss vdda units=1

* switch widths in um, scaled to the weight
.param wref={max(0.3, 0.02*units)} ; 4.6u at 228 units: 0.63 kohm at ss_cold, 0.2 ns on the MSB plate
.param wvss={max(0.3, 0.01*units)} ; an NMOS at full gate drive needs half the PMOS width
.param wcm={max(0.3, 0.2*units)} ; 60 kohm um near threshold at ss_cold, so 1.3 ns on any plate
.param wtrack={max(0.3, 0.15*units)} ; settles a 0.6 V step on the group plate within the track window at ss_cold
.param wgate_ref={max(0.3, wref/4)} ; gate drivers at a fan-out near four, six on the wide vcm gate
.param wgate_vss={max(0.3, wvss/2)}
.param wgate_cm={max(0.3, wcm/6)}
.param wgate_track={max(0.3, wtrack/4)}

* vin gate, on while trk is high
xtrk_inv_n in_b trk vss vss sg13_lv_nmos w={wgate_track*1u} l=0.13u as={wgate_track*0.34p} ad={wgate_track*0.34p} ps={2*(wgate_track+0.34)*1u} pd={2*(wgate_track+0.34)*1u} ; fan-out of 4 into the vin gate
xtrk_inv_p in_b trk vdda vdda sg13_lv_pmos w={2*wgate_track*1u} l=0.13u as={2*wgate_track*0.34p} ad={2*wgate_track*0.34p} ps={2*(2*wgate_track+0.34)*1u} pd={2*(2*wgate_track+0.34)*1u}
xtrk_buf_n in_on in_b vss vss sg13_lv_nmos w={wgate_track*1u} l=0.13u as={wgate_track*0.34p} ad={wgate_track*0.34p} ps={2*(wgate_track+0.34)*1u} pd={2*(wgate_track+0.34)*1u}
xtrk_buf_p in_on in_b vdda vdda sg13_lv_pmos w={2*wgate_track*1u} l=0.13u as={2*wgate_track*0.34p} ad={2*wgate_track*0.34p} ps={2*(2*wgate_track+0.34)*1u} pd={2*(2*wgate_track+0.34)*1u}

* vcm gate, on once sw is low and the vin gate is off
xcm_nor_pa cm_m sw vdda vdda sg13_lv_pmos w={2*wgate_cm*1u} l=0.13u as={2*wgate_cm*0.34p} ad={2*wgate_cm*0.34p} ps={2*(2*wgate_cm+0.34)*1u} pd={2*(2*wgate_cm+0.34)*1u} ; series pair at twice the inverter's PMOS
xcm_nor_pb cm_on in_on cm_m vdda sg13_lv_pmos w={2*wgate_cm*1u} l=0.13u as={2*wgate_cm*0.34p} ad={2*wgate_cm*0.34p} ps={2*(2*wgate_cm+0.34)*1u} pd={2*(2*wgate_cm+0.34)*1u}
xcm_nor_na cm_on sw vss vss sg13_lv_nmos w={wgate_cm*1u} l=0.13u as={wgate_cm*0.34p} ad={wgate_cm*0.34p} ps={2*(wgate_cm+0.34)*1u} pd={2*(wgate_cm+0.34)*1u}
xcm_nor_nb cm_on in_on vss vss sg13_lv_nmos w={wgate_cm*1u} l=0.13u as={wgate_cm*0.34p} ad={wgate_cm*0.34p} ps={2*(wgate_cm+0.34)*1u} pd={2*(wgate_cm+0.34)*1u}
xcm_inv_n cm_b cm_on vss vss sg13_lv_nmos w={wgate_cm*1u} l=0.13u as={wgate_cm*0.34p} ad={wgate_cm*0.34p} ps={2*(wgate_cm+0.34)*1u} pd={2*(wgate_cm+0.34)*1u}
xcm_inv_p cm_b cm_on vdda vdda sg13_lv_pmos w={2*wgate_cm*1u} l=0.13u as={2*wgate_cm*0.34p} ad={2*wgate_cm*0.34p} ps={2*(2*wgate_cm+0.34)*1u} pd={2*(2*wgate_cm+0.34)*1u}

* vss gate, on for sw and dn once the vcm gate is off
xvss_nand_na vss_m sw vss vss sg13_lv_nmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u ; series pair at twice the minimum
xvss_nand_nb vss_b dn vss_m vss sg13_lv_nmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xvss_nand_pa vss_b sw vdda vdda sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xvss_nand_pb vss_b dn vdda vdda sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xvss_nor_pa vss_n vss_b vdda vdda sg13_lv_pmos w={2*wgate_vss*1u} l=0.13u as={2*wgate_vss*0.34p} ad={2*wgate_vss*0.34p} ps={2*(2*wgate_vss+0.34)*1u} pd={2*(2*wgate_vss+0.34)*1u}
xvss_nor_pb vss_on cm_on vss_n vdda sg13_lv_pmos w={2*wgate_vss*1u} l=0.13u as={2*wgate_vss*0.34p} ad={2*wgate_vss*0.34p} ps={2*(2*wgate_vss+0.34)*1u} pd={2*(2*wgate_vss+0.34)*1u}
xvss_nor_na vss_on vss_b vss vss sg13_lv_nmos w={wgate_vss*1u} l=0.13u as={wgate_vss*0.34p} ad={wgate_vss*0.34p} ps={2*(wgate_vss+0.34)*1u} pd={2*(wgate_vss+0.34)*1u}
xvss_nor_nb vss_on cm_on vss vss sg13_lv_nmos w={wgate_vss*1u} l=0.13u as={wgate_vss*0.34p} ad={wgate_vss*0.34p} ps={2*(wgate_vss+0.34)*1u} pd={2*(wgate_vss+0.34)*1u}

* vref gate, low for sw and not dn once the vcm gate is off
xdn_inv_n dn_b dn vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u ; minimum: drives one gate
xdn_inv_p dn_b dn vdda vdda sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xref_nand_na ref_m1 sw vss vss sg13_lv_nmos w={3*wgate_ref*1u} l=0.13u as={3*wgate_ref*0.34p} ad={3*wgate_ref*0.34p} ps={2*(3*wgate_ref+0.34)*1u} pd={2*(3*wgate_ref+0.34)*1u} ; three in series at three times the inverter's NMOS
xref_nand_nb ref_m2 dn_b ref_m1 vss sg13_lv_nmos w={3*wgate_ref*1u} l=0.13u as={3*wgate_ref*0.34p} ad={3*wgate_ref*0.34p} ps={2*(3*wgate_ref+0.34)*1u} pd={2*(3*wgate_ref+0.34)*1u}
xref_nand_nc ref_g cm_b ref_m2 vss sg13_lv_nmos w={3*wgate_ref*1u} l=0.13u as={3*wgate_ref*0.34p} ad={3*wgate_ref*0.34p} ps={2*(3*wgate_ref+0.34)*1u} pd={2*(3*wgate_ref+0.34)*1u}
xref_nand_pa ref_g sw vdda vdda sg13_lv_pmos w={wgate_ref*1u} l=0.13u as={wgate_ref*0.34p} ad={wgate_ref*0.34p} ps={2*(wgate_ref+0.34)*1u} pd={2*(wgate_ref+0.34)*1u}
xref_nand_pb ref_g dn_b vdda vdda sg13_lv_pmos w={wgate_ref*1u} l=0.13u as={wgate_ref*0.34p} ad={wgate_ref*0.34p} ps={2*(wgate_ref+0.34)*1u} pd={2*(wgate_ref+0.34)*1u}
xref_nand_pc ref_g cm_b vdda vdda sg13_lv_pmos w={wgate_ref*1u} l=0.13u as={wgate_ref*0.34p} ad={wgate_ref*0.34p} ps={2*(wgate_ref+0.34)*1u} pd={2*(wgate_ref+0.34)*1u}

* switches
xref_switch bot ref_g vref vdda sg13_lv_pmos w={wref*1u} l=0.13u as={wref*0.34p} ad={wref*0.34p} ps={2*(wref+0.34)*1u} pd={2*(wref+0.34)*1u} ; sized by wref above
xvss_switch bot vss_on vss vss sg13_lv_nmos w={wvss*1u} l=0.13u as={wvss*0.34p} ad={wvss*0.34p} ps={2*(wvss+0.34)*1u} pd={2*(wvss+0.34)*1u} ; half the PMOS for the same resistance
xcm_switch_n bot cm_on vcm vss sg13_lv_nmos w={wcm*1u} l=0.13u as={wcm*0.34p} ad={wcm*0.34p} ps={2*(wcm+0.34)*1u} pd={2*(wcm+0.34)*1u} ; sized by wcm above
xcm_switch_p bot cm_b vcm vdda sg13_lv_pmos w={wcm*1u} l=0.13u as={wcm*0.34p} ad={wcm*0.34p} ps={2*(wcm+0.34)*1u} pd={2*(wcm+0.34)*1u}
xin_switch_n bot in_on vin vss sg13_lv_nmos w={wtrack*1u} l=0.13u as={wtrack*0.34p} ad={wtrack*0.34p} ps={2*(wtrack+0.34)*1u} pd={2*(wtrack+0.34)*1u} ; lag matched to the bootstrapped switch
xin_switch_p bot in_b vin vdda sg13_lv_pmos w={wtrack*1u} l=0.13u as={wtrack*0.34p} ad={wtrack*0.34p} ps={2*(wtrack+0.34)*1u} pd={2*(wtrack+0.34)*1u}

.ends dac_driver
