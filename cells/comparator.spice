* StrongARM comparator with offset trim
.subckt comparator inp inn clk_cmp en t0 t1 t2 t3 t4 t5 half outp outn vdda vss

* enable buffer
* Minimum inverters with a 2:1 PMOS, because enable drives only the gating inputs below
xenable_1_n en_b en vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xenable_1_p en_b en vdda vdda sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xenable_2_n en_on en_b vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xenable_2_p en_on en_b vdda vdda sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u

* clock gated by enable
* Size the NAND's four devices alike at 0.6u, because two in series drive the 3u of driver gates
xgate_n1 evaluate_b clk_cmp gate_mid vss sg13_lv_nmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xgate_n2 gate_mid en_on vss vss sg13_lv_nmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xgate_p1 evaluate_b clk_cmp vdda vdda sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xgate_p2 evaluate_b en_on vdda vdda sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xclock_driver_n evaluate evaluate_b vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; 1u: drives the 2u tail gate and the 2.7u of reset gates
xclock_driver_p evaluate evaluate_b vdda vdda sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u ; 2u: twice the NMOS for equal edges

* input pair and tail
xtail tail evaluate vss vss sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u ; 2u: holds the tail near ground so the pair starts with its whole gate drive
* Two 1.6u x 1u fingers a side, drawn as a common-centroid quad. Their 3.2 um2 give 3.1 mV of
* offset sigma, and the long channel keeps the trim step's spread over the corners near 2.3.
* In reset the pair adds about 3 fF more to each top plate than the 2.4u x 0.5u of the first cut.
xinput_p dip inp tail vss sg13_lv_nmos w=3.2u l=1u ng=2 as=1.088p ad=0.608p ps=7.76u pd=3.96u
xinput_n din inn tail vss sg13_lv_nmos w=3.2u l=1u ng=2 as=1.088p ad=0.608p ps=7.76u pd=3.96u

* cross-coupled latch
* The NMOS pair sits on the integrating nodes, so its mismatch reaches the input divided only by
* the integration gain (3.4 to 7). At 3u x 0.26u in two fingers it adds 0.9 to 1.8 mV of sigma,
* against 1.9 to 4.0 mV at the first cut's 1u x 0.13u. The PMOS pair matches better and stays short.
xlatch_np xp xn dip vss sg13_lv_nmos w=3u l=0.26u ng=2 as=1.02p ad=0.57p ps=7.36u pd=3.76u
xlatch_nn xn xp din vss sg13_lv_nmos w=3u l=0.26u ng=2 as=1.02p ad=0.57p ps=7.36u pd=3.76u
xlatch_pp xp xn vdda vdda sg13_lv_pmos w=1.5u l=0.13u as=0.51p ad=0.51p ps=3.68u pd=3.68u ; 1.5u: with the NMOS, decides 1 mV within 2 ns at ss_cold on the extracted layout
xlatch_pn xn xp vdda vdda sg13_lv_pmos w=1.5u l=0.13u as=0.51p ad=0.51p ps=3.68u pd=3.68u

* reset
* 0.6u each: recharges the four latch and integrating nodes well within the 3.85 ns reset phase
xreset_xp xp evaluate vdda vdda sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xreset_xn xn evaluate vdda vdda sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xreset_dp dip evaluate vdda vdda sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xreset_dn din evaluate vdda vdda sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xreset_tail tail evaluate vdda vdda sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u ; 0.3u: holds the tail high in reset, so the pair is off while the plates sample

* trim bit drivers
* Size each bit's two inverters with its weight, because a weak driver lets the selected bank's
* channel charge lift its source node during evaluation and the large bits then lose weight.
* 0.3u, the smallest inverter: one unit on each bank
xbit0_1_n select_p0 t0 vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xbit0_1_p select_p0 t0 vdda vdda sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xbit0_2_n select_n0 select_p0 vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xbit0_2_p select_n0 select_p0 vdda vdda sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
* 0.3u: two units on each bank
xbit1_1_n select_p1 t1 vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xbit1_1_p select_p1 t1 vdda vdda sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xbit1_2_n select_n1 select_p1 vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xbit1_2_p select_n1 select_p1 vdda vdda sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
* 0.4u: four units on each bank
xbit2_1_n select_p2 t2 vss vss sg13_lv_nmos w=0.4u l=0.13u as=0.136p ad=0.136p ps=1.48u pd=1.48u
xbit2_1_p select_p2 t2 vdda vdda sg13_lv_pmos w=0.4u l=0.13u as=0.136p ad=0.136p ps=1.48u pd=1.48u
xbit2_2_n select_n2 select_p2 vss vss sg13_lv_nmos w=0.4u l=0.13u as=0.136p ad=0.136p ps=1.48u pd=1.48u
xbit2_2_p select_n2 select_p2 vdda vdda sg13_lv_pmos w=0.4u l=0.13u as=0.136p ad=0.136p ps=1.48u pd=1.48u
* 0.8u: eight units on each bank
xbit3_1_n select_p3 t3 vss vss sg13_lv_nmos w=0.8u l=0.13u as=0.272p ad=0.272p ps=2.28u pd=2.28u
xbit3_1_p select_p3 t3 vdda vdda sg13_lv_pmos w=0.8u l=0.13u as=0.272p ad=0.272p ps=2.28u pd=2.28u
xbit3_2_n select_n3 select_p3 vss vss sg13_lv_nmos w=0.8u l=0.13u as=0.272p ad=0.272p ps=2.28u pd=2.28u
xbit3_2_p select_n3 select_p3 vdda vdda sg13_lv_pmos w=0.8u l=0.13u as=0.272p ad=0.272p ps=2.28u pd=2.28u
* 1.6u: 16 units on each bank
xbit4_1_n select_p4 t4 vss vss sg13_lv_nmos w=1.6u l=0.13u as=0.544p ad=0.544p ps=3.88u pd=3.88u
xbit4_1_p select_p4 t4 vdda vdda sg13_lv_pmos w=1.6u l=0.13u as=0.544p ad=0.544p ps=3.88u pd=3.88u
xbit4_2_n select_n4 select_p4 vss vss sg13_lv_nmos w=1.6u l=0.13u as=0.544p ad=0.544p ps=3.88u pd=3.88u
xbit4_2_p select_n4 select_p4 vdda vdda sg13_lv_pmos w=1.6u l=0.13u as=0.544p ad=0.544p ps=3.88u pd=3.88u
* 3.2u: 32 units on each bank
xbit5_1_n select_p5 t5 vss vss sg13_lv_nmos w=3.2u l=0.13u as=1.088p ad=1.088p ps=7.08u pd=7.08u
xbit5_1_p select_p5 t5 vdda vdda sg13_lv_pmos w=3.2u l=0.13u as=1.088p ad=1.088p ps=7.08u pd=7.08u
xbit5_2_n select_n5 select_p5 vss vss sg13_lv_nmos w=3.2u l=0.13u as=1.088p ad=1.088p ps=7.08u pd=7.08u
xbit5_2_p select_n5 select_p5 vdda vdda sg13_lv_pmos w=3.2u l=0.13u as=1.088p ad=1.088p ps=7.08u pd=7.08u
* 0.3u/0.6u: the half unit is a single unit of load
xhalf_1_n select_half half vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xhalf_1_p select_half half vdda vdda sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u

* trim capacitors
* A unit is a 0.15u x 0.14u finger, selected while its source and drain are low, so that its
* channel adds about 0.09 fF to the node. The bank on dip follows the code and the bank on din
* its complement, so a higher code slows dip and raises the offset, by two units a code. The
* 0.14u length sets the step on the extracted nodes, which carry no fixed load. Larger bits use
* fingers of four units (0.635u) and eight units (1.28u), widths that the kit's model gives 3.95
* to 4.04 and 7.9 to 8.1 units over the corners, so that the drawn bank has 28 devices where
* 130 unit fingers would nearly double the cost of the trim bench. Both banks are the same list of
* devices, placed alike on both nodes.
xtrim_p0 select_p0 dip select_p0 vss sg13_lv_nmos w=0.15u l=0.14u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xtrim_n0 select_n0 din select_n0 vss sg13_lv_nmos w=0.15u l=0.14u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xtrim_p1 select_p1 dip select_p1 vss sg13_lv_nmos w=0.3u l=0.14u ng=2 as=0.102p ad=0.057p ps=1.96u pd=1.06u
xtrim_n1 select_n1 din select_n1 vss sg13_lv_nmos w=0.3u l=0.14u ng=2 as=0.102p ad=0.057p ps=1.96u pd=1.06u
xtrim_p2 select_p2 dip select_p2 vss sg13_lv_nmos w=0.635u l=0.14u as=0.2159p ad=0.2159p ps=1.95u pd=1.95u
xtrim_n2 select_n2 din select_n2 vss sg13_lv_nmos w=0.635u l=0.14u as=0.2159p ad=0.2159p ps=1.95u pd=1.95u
xtrim_p3 select_p3 dip select_p3 vss sg13_lv_nmos w=1.27u l=0.14u ng=2 as=0.4318p ad=0.2413p ps=3.9u pd=2.03u
xtrim_n3 select_n3 din select_n3 vss sg13_lv_nmos w=1.27u l=0.14u ng=2 as=0.4318p ad=0.2413p ps=3.9u pd=2.03u
xtrim_p4 select_p4 dip select_p4 vss sg13_lv_nmos w=2.56u l=0.14u ng=2 as=0.8704p ad=0.4864p ps=6.48u pd=3.32u
xtrim_n4 select_n4 din select_n4 vss sg13_lv_nmos w=2.56u l=0.14u ng=2 as=0.8704p ad=0.4864p ps=6.48u pd=3.32u
xtrim_p5 select_p5 dip select_p5 vss sg13_lv_nmos w=5.12u l=0.14u ng=4 as=1.3568p ad=0.9728p ps=9.8u pd=6.64u
xtrim_n5 select_n5 din select_n5 vss sg13_lv_nmos w=5.12u l=0.14u ng=4 as=1.3568p ad=0.9728p ps=9.8u pd=6.64u

* centre and half-step units
* Keep one unit on din always selected so that code 32 balances the banks. The half unit also
* sits on din: it lowers the offset by half a step during the search, which ends at the highest
* code still below zero, so its removal leaves the residual within half a step of zero. Each has
* a deselected twin on dip, so both nodes carry the same units.
xcentre_p vdda dip vdda vss sg13_lv_nmos w=0.15u l=0.14u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xcentre_n vss din vss vss sg13_lv_nmos w=0.15u l=0.14u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xhalf_p vdda dip vdda vss sg13_lv_nmos w=0.15u l=0.14u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xhalf_n select_half din select_half vss sg13_lv_nmos w=0.15u l=0.14u as=0.051p ad=0.051p ps=0.98u pd=0.98u

* latch node buffers
* Minimum inverters with a 2:1 PMOS, so that xp and xn carry equal small loads whatever the
* stored decision, and the second stage drives one NAND input
xbuffer_p1_n xp_b xp vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xbuffer_p1_p xp_b xp vdda vdda sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xbuffer_n1_n xn_b xn vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xbuffer_n1_p xn_b xn vdda vdda sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xbuffer_p2_n set_p xp_b vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xbuffer_p2_p set_p xp_b vdda vdda sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xbuffer_n2_n set_n xn_b vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xbuffer_n2_p set_n xn_b vdda vdda sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u

* set-reset latch
* The third input of the outp gate is tied high to match the enable input of the outn gate.
* 0.6u NMOS: three in series drive 5 fF and the other gate. 0.4u PMOS: a single one raises the output
xlatch_outp_n1 outp vdda latch_outp_m1 vss sg13_lv_nmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xlatch_outp_n2 latch_outp_m1 outn latch_outp_m2 vss sg13_lv_nmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xlatch_outp_n3 latch_outp_m2 set_p vss vss sg13_lv_nmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xlatch_outp_p1 outp set_p vdda vdda sg13_lv_pmos w=0.4u l=0.13u as=0.136p ad=0.136p ps=1.48u pd=1.48u
xlatch_outp_p2 outp outn vdda vdda sg13_lv_pmos w=0.4u l=0.13u as=0.136p ad=0.136p ps=1.48u pd=1.48u
xlatch_outp_p3 outp vdda vdda vdda sg13_lv_pmos w=0.4u l=0.13u as=0.136p ad=0.136p ps=1.48u pd=1.48u
xlatch_outn_n1 outn en_on latch_outn_m1 vss sg13_lv_nmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xlatch_outn_n2 latch_outn_m1 outp latch_outn_m2 vss sg13_lv_nmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xlatch_outn_n3 latch_outn_m2 set_n vss vss sg13_lv_nmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xlatch_outn_p1 outn set_n vdda vdda sg13_lv_pmos w=0.4u l=0.13u as=0.136p ad=0.136p ps=1.48u pd=1.48u
xlatch_outn_p2 outn outp vdda vdda sg13_lv_pmos w=0.4u l=0.13u as=0.136p ad=0.136p ps=1.48u pd=1.48u
xlatch_outn_p3 outn en_on vdda vdda sg13_lv_pmos w=0.4u l=0.13u as=0.136p ad=0.136p ps=1.48u pd=1.48u
.ends
