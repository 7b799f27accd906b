* CDAC bottom-plate driver
.subckt dac_driver bot sw dn vref vcm vss vdda units=1

* switch widths in um, scaled to the weight
.param wref={max(0.3, 0.02*units)} ; 4.6u at 228 units: 0.63 kohm at ss_cold, 0.2 ns on the MSB plate
.param wvss={max(0.3, 0.01*units)} ; an NMOS at full gate drive needs half the PMOS width
.param wcm={max(0.3, 0.2*units)} ; 60 kohm um near threshold at ss_cold, so 1.3 ns on any plate

* gate driver widths in um
* The vcm inverters carry a fan-out near six into the wide transmission gate. Below 1.8u of switch
* they stay at the 0.3u floor, because a wider stage only gives its next gate a faster edge and so
* a larger coupled overshoot.
.param wgate_cm={max(0.3, wcm/6)}
.param wgate_ref={max(0.3, wref/4)}
.param wgate_vss={max(0.3, wvss/2)}
.param wgate_dn={max(0.3, wgate_ref/2)}

* vcm gate, on while sw is low
xcm_inv_n cm_on sw vss vss sg13_lv_nmos w={wgate_cm*1u} l=0.13u as={wgate_cm*0.34p} ad={wgate_cm*0.34p} ps={2*(wgate_cm+0.34)*1u} pd={2*(wgate_cm+0.34)*1u} ; wgate_cm: a fan-out near six into the NMOS of the vcm gate
xcm_inv_p cm_on sw vdda vdda sg13_lv_pmos w={2*wgate_cm*1u} l=0.13u as={2*wgate_cm*0.34p} ad={2*wgate_cm*0.34p} ps={2*(2*wgate_cm+0.34)*1u} pd={2*(2*wgate_cm+0.34)*1u} ; twice the NMOS for equal edges
xcm_buf_n cm_b cm_on vss vss sg13_lv_nmos w={wgate_cm*1u} l=0.13u as={wgate_cm*0.34p} ad={wgate_cm*0.34p} ps={2*(wgate_cm+0.34)*1u} pd={2*(wgate_cm+0.34)*1u} ; wgate_cm: drives the PMOS of the wide vcm gate
xcm_buf_p cm_b cm_on vdda vdda sg13_lv_pmos w={2*wgate_cm*1u} l=0.13u as={2*wgate_cm*0.34p} ad={2*wgate_cm*0.34p} ps={2*(2*wgate_cm+0.34)*1u} pd={2*(2*wgate_cm+0.34)*1u} ; twice the NMOS for equal edges

* dn complement
xdn_inv_n dn_b dn vss vss sg13_lv_nmos w={wgate_dn*1u} l=0.13u as={wgate_dn*0.34p} ad={wgate_dn*0.34p} ps={2*(wgate_dn+0.34)*1u} pd={2*(wgate_dn+0.34)*1u} ; half of wgate_ref: turns the low device of the vss gate on before cm_on falls
xdn_inv_p dn_b dn vdda vdda sg13_lv_pmos w={2*wgate_dn*1u} l=0.13u as={2*wgate_dn*0.34p} ad={2*wgate_dn*0.34p} ps={2*(2*wgate_dn+0.34)*1u} pd={2*(2*wgate_dn+0.34)*1u} ; twice the NMOS for equal edges

* vref gate, low for sw and not dn once the vcm gate is off, else high
* dn itself is the pass source, so that no series stack and no inner node exist. Every input
* state leaves ref_g on a conducting device, so no edge finds it floating and kicks it past a rail.
* Each device is a quarter of the switch, because at half of it their gate overlap lifted ref_g
* 0.1 V above vdda as cm_b rose.
xref_pass ref_g cm_b dn vss sg13_lv_nmos w={wgate_ref*1u} l=0.13u as={wgate_ref*0.34p} ad={wgate_ref*0.34p} ps={2*(wgate_ref+0.34)*1u} pd={2*(wgate_ref+0.34)*1u} ; wgate_ref: passes the low of dn that turns the switch on
xref_hold ref_g cm_b vdda vdda sg13_lv_pmos w={wgate_ref*1u} l=0.13u as={wgate_ref*0.34p} ad={wgate_ref*0.34p} ps={2*(wgate_ref+0.34)*1u} pd={2*(wgate_ref+0.34)*1u} ; wgate_ref: holds the switch off while the vcm gate is on
xref_high ref_g dn_b vdda vdda sg13_lv_pmos w={wgate_ref*1u} l=0.13u as={wgate_ref*0.34p} ad={wgate_ref*0.34p} ps={2*(wgate_ref+0.34)*1u} pd={2*(wgate_ref+0.34)*1u} ; wgate_ref: a full high for dn, where the pass device stops a threshold short

* vss gate, high for sw and dn once the vcm gate is off, else low
xvss_pass vss_on cm_on dn vdda sg13_lv_pmos w={2*wgate_vss*1u} l=0.13u as={2*wgate_vss*0.34p} ad={2*wgate_vss*0.34p} ps={2*(2*wgate_vss+0.34)*1u} pd={2*(2*wgate_vss+0.34)*1u} ; twice wgate_vss: passes the high of dn that turns the switch on
xvss_hold vss_on cm_on vss vss sg13_lv_nmos w={wgate_vss*1u} l=0.13u as={wgate_vss*0.34p} ad={wgate_vss*0.34p} ps={2*(wgate_vss+0.34)*1u} pd={2*(wgate_vss+0.34)*1u} ; wgate_vss: holds the switch off while the vcm gate is on
xvss_low vss_on dn_b vss vss sg13_lv_nmos w={wgate_vss*1u} l=0.13u as={wgate_vss*0.34p} ad={wgate_vss*0.34p} ps={2*(wgate_vss+0.34)*1u} pd={2*(wgate_vss+0.34)*1u} ; wgate_vss: a full low for not dn, where the pass device stops a threshold short

* estimated wire loads, about 8 um of route each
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

.ends dac_driver
