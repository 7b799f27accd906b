* CDAC bottom-plate driver
.subckt dac_driver bot sw dn vref vcm vss vdda units=1

* switch widths in um, scaled to the weight
.param wref={max(0.3, 0.02*units)} ; 4.6u at 228 units: 0.63 kohm at ss_cold, 0.2 ns on the MSB plate
.param wvss={max(0.3, 0.01*units)} ; an NMOS at full gate drive needs half the PMOS width
.param wcm={max(0.3, 0.2*units)} ; 60 kohm um near threshold at ss_cold, so 1.3 ns on any plate

* gate driver widths in um
* The vcm inverters carry a fan-out near six into the wide transmission gate, and never drop
* below 0.6u, because they also drive the enable gates of the two muxes below.
.param wgate_cm={max(0.6, wcm/6)}
.param wgate_ref={max(0.3, wref/4)}
.param wgate_vss={max(0.3, wvss/2)}

* vcm gate, on while sw is low
xcm_inv_n cm_on sw vss vss sg13_lv_nmos w={wgate_cm*1u} l=0.13u as={wgate_cm*0.34p} ad={wgate_cm*0.34p} ps={2*(wgate_cm+0.34)*1u} pd={2*(wgate_cm+0.34)*1u} ; wgate_cm: a fan-out near six into the NMOS of the vcm gate
xcm_inv_p cm_on sw vdda vdda sg13_lv_pmos w={2*wgate_cm*1u} l=0.13u as={2*wgate_cm*0.34p} ad={2*wgate_cm*0.34p} ps={2*(2*wgate_cm+0.34)*1u} pd={2*(2*wgate_cm+0.34)*1u} ; twice the NMOS for equal edges
xcm_buf_n cm_b cm_on vss vss sg13_lv_nmos w={wgate_cm*1u} l=0.13u as={wgate_cm*0.34p} ad={wgate_cm*0.34p} ps={2*(wgate_cm+0.34)*1u} pd={2*(wgate_cm+0.34)*1u} ; wgate_cm: drives the PMOS of the wide vcm gate
xcm_buf_p cm_b cm_on vdda vdda sg13_lv_pmos w={2*wgate_cm*1u} l=0.13u as={2*wgate_cm*0.34p} ad={2*wgate_cm*0.34p} ps={2*(2*wgate_cm+0.34)*1u} pd={2*(2*wgate_cm+0.34)*1u} ; twice the NMOS for equal edges

* vref request, low for sw and not dn
* sw sits on top because dn_b falls only one gate after sw has risen, so the inner node always
* finds the output through the sw device and never floats at vss.
xdn_inv_n dn_b dn vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u ; minimum: drives one NAND input
xdn_inv_p dn_b dn vdda vdda sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u ; twice the NMOS for equal edges
xref_nand_na ref_req sw ref_m vss sg13_lv_nmos w={2*wgate_ref*1u} l=0.13u as={2*wgate_ref*0.34p} ad={2*wgate_ref*0.34p} ps={2*(2*wgate_ref+0.34)*1u} pd={2*(2*wgate_ref+0.34)*1u} ; series pair at twice the gate driver
xref_nand_nb ref_m dn_b vss vss sg13_lv_nmos w={2*wgate_ref*1u} l=0.13u as={2*wgate_ref*0.34p} ad={2*wgate_ref*0.34p} ps={2*(2*wgate_ref+0.34)*1u} pd={2*(2*wgate_ref+0.34)*1u} ; as its series partner
xref_nand_pa ref_req sw vdda vdda sg13_lv_pmos w={wgate_ref*1u} l=0.13u as={wgate_ref*0.34p} ad={wgate_ref*0.34p} ps={2*(wgate_ref+0.34)*1u} pd={2*(wgate_ref+0.34)*1u} ; wgate_ref: only raises the request as sw falls
xref_nand_pb ref_req dn_b vdda vdda sg13_lv_pmos w={wgate_ref*1u} l=0.13u as={wgate_ref*0.34p} ad={wgate_ref*0.34p} ps={2*(wgate_ref+0.34)*1u} pd={2*(wgate_ref+0.34)*1u} ; as the sw pull-up

* vref gate, passes the request once the vcm gate is off, else held high
* The muxes have no series stack, so no inner node can be kicked past a rail when sw and dn fall
* together at the power-down entry.
xref_pass_n ref_g cm_b ref_req vss sg13_lv_nmos w={2*wgate_ref*1u} l=0.13u as={2*wgate_ref*0.34p} ad={2*wgate_ref*0.34p} ps={2*(2*wgate_ref+0.34)*1u} pd={2*(2*wgate_ref+0.34)*1u} ; 2x: passes the low that turns the switch on
xref_pass_p ref_g cm_on ref_req vdda sg13_lv_pmos w={wgate_ref*1u} l=0.13u as={wgate_ref*0.34p} ad={wgate_ref*0.34p} ps={2*(wgate_ref+0.34)*1u} pd={2*(wgate_ref+0.34)*1u} ; wgate_ref: passes a full high for dn
xref_hold ref_g cm_b vdda vdda sg13_lv_pmos w={2*wgate_ref*1u} l=0.13u as={2*wgate_ref*0.34p} ad={2*wgate_ref*0.34p} ps={2*(2*wgate_ref+0.34)*1u} pd={2*(2*wgate_ref+0.34)*1u} ; 2x: outpulls the pass gate's weak low until cm_b rises

* vss gate, passes dn once the vcm gate is off, else held low
xvss_pass_n vss_on cm_b dn vss sg13_lv_nmos w={wgate_vss*1u} l=0.13u as={wgate_vss*0.34p} ad={wgate_vss*0.34p} ps={2*(wgate_vss+0.34)*1u} pd={2*(wgate_vss+0.34)*1u} ; wgate_vss: passes the low of dn
xvss_pass_p vss_on cm_on dn vdda sg13_lv_pmos w={2*wgate_vss*1u} l=0.13u as={2*wgate_vss*0.34p} ad={2*wgate_vss*0.34p} ps={2*(2*wgate_vss+0.34)*1u} pd={2*(2*wgate_vss+0.34)*1u} ; 2x: passes the high that turns the switch on
xvss_hold vss_on cm_on vss vss sg13_lv_nmos w={2*wgate_vss*1u} l=0.13u as={2*wgate_vss*0.34p} ad={2*wgate_vss*0.34p} ps={2*(2*wgate_vss+0.34)*1u} pd={2*(2*wgate_vss+0.34)*1u} ; 2x: outpulls the pass gate's weak high as sw falls

* switches
xref_switch bot ref_g vref vdda sg13_lv_pmos w={wref*1u} l=0.13u as={wref*0.34p} ad={wref*0.34p} ps={2*(wref+0.34)*1u} pd={2*(wref+0.34)*1u} ; sized by wref above
xvss_switch bot vss_on vss vss sg13_lv_nmos w={wvss*1u} l=0.13u as={wvss*0.34p} ad={wvss*0.34p} ps={2*(wvss+0.34)*1u} pd={2*(wvss+0.34)*1u} ; sized by wvss above
xcm_switch_n bot cm_on vcm vss sg13_lv_nmos w={wcm*1u} l=0.13u as={wcm*0.34p} ad={wcm*0.34p} ps={2*(wcm+0.34)*1u} pd={2*(wcm+0.34)*1u} ; sized by wcm above
xcm_switch_p bot cm_b vcm vdda sg13_lv_pmos w={wcm*1u} l=0.13u as={wcm*0.34p} ad={wcm*0.34p} ps={2*(wcm+0.34)*1u} pd={2*(wcm+0.34)*1u} ; as the NMOS, carries the upper half of the range

.ends dac_driver
