* CDAC bottom-plate driver of the attenuation group
.subckt dac_driver_track bot sw dn trk vin vref vcm vss vdda units=1

* switch widths in um, scaled to the weight
.param wref={max(0.3, 0.02*units)} ; 4.6u at 228 units: 0.63 kohm at ss_cold, 0.2 ns on the MSB plate
.param wvss={max(0.3, 0.01*units)} ; an NMOS at full gate drive needs half the PMOS width
.param wcm={max(0.3, 0.2*units)} ; 60 kohm um near threshold at ss_cold, so 1.3 ns on any plate
.param wtrack={max(0.3, 0.15*units)} ; settles a 0.6 V step on the group plate within the track window at ss_cold

* gate driver widths in um
.param wgate_cm={max(0.6, wcm/6)}
.param wgate_ref={max(0.3, wref/4)}
.param wgate_vss={max(0.3, wvss/2)}
.param wgate_track={max(0.3, wtrack/4)}
.param wgate_dn={max(0.3, wgate_ref/2)}

* mux enables, from sw alone
xen_inv_n en_b sw vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u ; minimum: a wider first stage gives en a faster edge and so a larger coupled overshoot
xen_inv_p en_b sw vdda vdda sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u ; twice the NMOS for equal edges
xen_buf_n en en_b vss vss sg13_lv_nmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u ; 0.6u: twice the first stage, so that the vref gate's two devices see a sharp enable
xen_buf_p en en_b vdda vdda sg13_lv_pmos w=1.2u l=0.13u as=0.408p ad=0.408p ps=3.08u pd=3.08u ; twice the NMOS for equal edges

* vin gate, on while trk is high
xtrk_inv_n in_b trk vss vss sg13_lv_nmos w={wgate_track*1u} l=0.13u as={wgate_track*0.34p} ad={wgate_track*0.34p} ps={2*(wgate_track+0.34)*1u} pd={2*(wgate_track+0.34)*1u} ; fan-out of 4 into the vin gate
xtrk_inv_p in_b trk vdda vdda sg13_lv_pmos w={2*wgate_track*1u} l=0.13u as={2*wgate_track*0.34p} ad={2*wgate_track*0.34p} ps={2*(2*wgate_track+0.34)*1u} pd={2*(2*wgate_track+0.34)*1u} ; twice the NMOS for equal edges
xtrk_buf_n in_on in_b vss vss sg13_lv_nmos w={wgate_track*1u} l=0.13u as={wgate_track*0.34p} ad={wgate_track*0.34p} ps={2*(wgate_track+0.34)*1u} pd={2*(wgate_track+0.34)*1u} ; wgate_track: a fan-out of 4 into the NMOS of the vin gate
xtrk_buf_p in_on in_b vdda vdda sg13_lv_pmos w={2*wgate_track*1u} l=0.13u as={2*wgate_track*0.34p} ad={2*wgate_track*0.34p} ps={2*(2*wgate_track+0.34)*1u} pd={2*(2*wgate_track+0.34)*1u} ; twice the NMOS for equal edges

* vcm gate, on once sw is low and the vin gate is off
* sw and in_on never turn their devices off together, and each turns off only while the other
* conducts, so the inner node always sits on a driven side.
xcm_nor_pa cm_m sw vdda vdda sg13_lv_pmos w={2*wgate_cm*1u} l=0.13u as={2*wgate_cm*0.34p} ad={2*wgate_cm*0.34p} ps={2*(2*wgate_cm+0.34)*1u} pd={2*(2*wgate_cm+0.34)*1u} ; series pair at twice the inverter's PMOS
xcm_nor_pb cm_on in_on cm_m vdda sg13_lv_pmos w={2*wgate_cm*1u} l=0.13u as={2*wgate_cm*0.34p} ad={2*wgate_cm*0.34p} ps={2*(2*wgate_cm+0.34)*1u} pd={2*(2*wgate_cm+0.34)*1u} ; as its series partner
xcm_nor_na cm_on sw vss vss sg13_lv_nmos w={wgate_cm*1u} l=0.13u as={wgate_cm*0.34p} ad={wgate_cm*0.34p} ps={2*(wgate_cm+0.34)*1u} pd={2*(wgate_cm+0.34)*1u} ; wgate_cm: a fan-out near six into the NMOS of the vcm gate
xcm_nor_nb cm_on in_on vss vss sg13_lv_nmos w={wgate_cm*1u} l=0.13u as={wgate_cm*0.34p} ad={wgate_cm*0.34p} ps={2*(wgate_cm+0.34)*1u} pd={2*(wgate_cm+0.34)*1u} ; as the sw input
xcm_inv_n cm_b cm_on vss vss sg13_lv_nmos w={wgate_cm*1u} l=0.13u as={wgate_cm*0.34p} ad={wgate_cm*0.34p} ps={2*(wgate_cm+0.34)*1u} pd={2*(wgate_cm+0.34)*1u} ; wgate_cm: drives the PMOS of the wide vcm gate
xcm_inv_p cm_b cm_on vdda vdda sg13_lv_pmos w={2*wgate_cm*1u} l=0.13u as={2*wgate_cm*0.34p} ad={2*wgate_cm*0.34p} ps={2*(2*wgate_cm+0.34)*1u} pd={2*(2*wgate_cm+0.34)*1u} ; twice the NMOS for equal edges

* dn complement
xdn_inv_n dn_b dn vss vss sg13_lv_nmos w={wgate_dn*1u} l=0.13u as={wgate_dn*0.34p} ad={wgate_dn*0.34p} ps={2*(wgate_dn+0.34)*1u} pd={2*(wgate_dn+0.34)*1u} ; half of wgate_ref: turns the low device of the vss gate on before en_b falls
xdn_inv_p dn_b dn vdda vdda sg13_lv_pmos w={2*wgate_dn*1u} l=0.13u as={2*wgate_dn*0.34p} ad={2*wgate_dn*0.34p} ps={2*(2*wgate_dn+0.34)*1u} pd={2*(2*wgate_dn+0.34)*1u} ; twice the NMOS for equal edges

* vref gate, low for sw and not dn once enabled, else high, with dn as the pass source as in dac_driver
xref_pass ref_g en dn vss sg13_lv_nmos w={wgate_ref*1u} l=0.13u as={wgate_ref*0.34p} ad={wgate_ref*0.34p} ps={2*(wgate_ref+0.34)*1u} pd={2*(wgate_ref+0.34)*1u} ; wgate_ref: passes the low of dn that turns the switch on
xref_hold ref_g en vdda vdda sg13_lv_pmos w={wgate_ref*1u} l=0.13u as={wgate_ref*0.34p} ad={wgate_ref*0.34p} ps={2*(wgate_ref+0.34)*1u} pd={2*(wgate_ref+0.34)*1u} ; wgate_ref: holds the switch off until enabled
xref_high ref_g dn_b vdda vdda sg13_lv_pmos w={wgate_ref*1u} l=0.13u as={wgate_ref*0.34p} ad={wgate_ref*0.34p} ps={2*(wgate_ref+0.34)*1u} pd={2*(wgate_ref+0.34)*1u} ; wgate_ref: a full high for dn, where the pass device stops a threshold short

* vss gate, high for sw and dn once enabled, else low
xvss_pass vss_on en_b dn vdda sg13_lv_pmos w={2*wgate_vss*1u} l=0.13u as={2*wgate_vss*0.34p} ad={2*wgate_vss*0.34p} ps={2*(2*wgate_vss+0.34)*1u} pd={2*(2*wgate_vss+0.34)*1u} ; twice wgate_vss: passes the high of dn that turns the switch on
xvss_hold vss_on en_b vss vss sg13_lv_nmos w={wgate_vss*1u} l=0.13u as={wgate_vss*0.34p} ad={wgate_vss*0.34p} ps={2*(wgate_vss+0.34)*1u} pd={2*(wgate_vss+0.34)*1u} ; wgate_vss: holds the switch off until enabled
xvss_low vss_on dn_b vss vss sg13_lv_nmos w={wgate_vss*1u} l=0.13u as={wgate_vss*0.34p} ad={wgate_vss*0.34p} ps={2*(wgate_vss+0.34)*1u} pd={2*(wgate_vss+0.34)*1u} ; wgate_vss: a full low for not dn, where the pass device stops a threshold short

* estimated wire loads, about 8 um of route each
cw_en_b en_b vss 1f
cw_en en vss 1f
cw_in_b in_b vss 1f
cw_in_on in_on vss 1f
cw_cm_on cm_on vss 1f
cw_cm_b cm_b vss 1f
cw_dn_b dn_b vss 1f
cw_ref_g ref_g vss 1f
cw_vss_on vss_on vss 1f

* switches
xref_switch bot ref_g vref vdda sg13_lv_pmos w={wref*1u} l=0.13u as={wref*0.34p} ad={wref*0.34p} ps={2*(wref+0.34)*1u} pd={2*(wref+0.34)*1u} ; sized by wref above
xvss_switch bot vss_on vss vss sg13_lv_nmos w={wvss*1u} l=0.13u as={wvss*0.34p} ad={wvss*0.34p} ps={2*(wvss+0.34)*1u} pd={2*(wvss+0.34)*1u} ; sized by wvss above
xcm_switch_n bot cm_on vcm vss sg13_lv_nmos w={wcm*1u} l=0.13u as={wcm*0.34p} ad={wcm*0.34p} ps={2*(wcm+0.34)*1u} pd={2*(wcm+0.34)*1u} ; sized by wcm above
xcm_switch_p bot cm_b vcm vdda sg13_lv_pmos w={wcm*1u} l=0.13u as={wcm*0.34p} ad={wcm*0.34p} ps={2*(wcm+0.34)*1u} pd={2*(wcm+0.34)*1u} ; as the NMOS, carries the upper half of the range
xin_switch_n bot in_on vin vss sg13_lv_nmos w={wtrack*1u} l=0.13u as={wtrack*0.34p} ad={wtrack*0.34p} ps={2*(wtrack+0.34)*1u} pd={2*(wtrack+0.34)*1u} ; sized by wtrack above
xin_switch_p bot in_b vin vdda sg13_lv_pmos w={wtrack*1u} l=0.13u as={wtrack*0.34p} ad={wtrack*0.34p} ps={2*(wtrack+0.34)*1u} pd={2*(wtrack+0.34)*1u} ; as the NMOS, carries the upper half of the input range

.ends dac_driver_track
