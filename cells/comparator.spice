* StrongARM comparator with offset trim
.subckt comparator inp inn clk_cmp en t0 t1 t2 t3 t4 t5 half outp outn vdda vss

* enable buffer
xenable_1_n en_b en vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u ; minimum: the sequencer drives gate capacitance only
xenable_1_p en_b en vdda vdda sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xenable_2_n en_on en_b vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xenable_2_p en_on en_b vdda vdda sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u

* clock gated by enable
xgate_n1 evaluate_b clk_cmp gate_mid vss sg13_lv_nmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u ; 0.6u: two in series, sized like the driver it feeds
xgate_n2 gate_mid en_on vss vss sg13_lv_nmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xgate_p1 evaluate_b clk_cmp vdda vdda sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xgate_p2 evaluate_b en_on vdda vdda sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xclock_driver_n evaluate evaluate_b vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; 1u/2u: drives the tail and the four reset gates
xclock_driver_p evaluate evaluate_b vdda vdda sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u

* input pair and tail
xtail tail evaluate vss vss sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u ; 2u: holds the tail near ground so the pair starts with its whole gate drive
xinput_p dip inp tail vss sg13_lv_nmos w=2.4u l=0.5u as=0.816p ad=0.816p ps=5.48u pd=5.48u ; 2.4u x 0.5u: offset sigma near 5 mV, 15 fF on each top plate while evaluating
xinput_n din inn tail vss sg13_lv_nmos w=2.4u l=0.5u as=0.816p ad=0.816p ps=5.48u pd=5.48u

* cross-coupled latch
xlatch_np xp xn dip vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; 1u: decides a 1 mV input within 1.6 ns at ss_cold
xlatch_nn xn xp din vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xlatch_pp xp xn vdda vdda sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xlatch_pn xn xp vdda vdda sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* reset
xreset_xp xp evaluate vdda vdda sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u ; 0.6u: recharges dip and din to 1 mV within 1.4 ns at ss_cold
xreset_xn xn evaluate vdda vdda sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xreset_dp dip evaluate vdda vdda sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xreset_dn din evaluate vdda vdda sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xreset_tail tail evaluate vdda vdda sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u ; 0.3u: holds the tail high in reset, so the pair is off while the plates sample

* integrating node load
xload_p vss dip vss vss sg13_lv_nmos w=2.9u l=0.5u as=0.986p ad=0.986p ps=6.48u pd=6.48u ; 2.9u x 0.5u: about 22 fF that sets the trim step near 1.16 mV at ff_hot
xload_n vss din vss vss sg13_lv_nmos w=2.9u l=0.5u as=0.986p ad=0.986p ps=6.48u pd=6.48u

* trim bit drivers
* Size each driver with its weight, because a weak driver lets the selected bank's channel charge
* lift its source node during evaluation and the large bits then lose part of their weight.
xbit0_1_n select_p0 t0 vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u ; 0.3u: one unit of load
xbit0_1_p select_p0 t0 vdda vdda sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xbit0_2_n select_n0 select_p0 vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xbit0_2_p select_n0 select_p0 vdda vdda sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xbit1_1_n select_p1 t1 vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u ; 0.3u: 2 units of load
xbit1_1_p select_p1 t1 vdda vdda sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xbit1_2_n select_n1 select_p1 vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xbit1_2_p select_n1 select_p1 vdda vdda sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xbit2_1_n select_p2 t2 vss vss sg13_lv_nmos w=0.4u l=0.13u as=0.136p ad=0.136p ps=1.48u pd=1.48u ; 0.4u: 4 units of load
xbit2_1_p select_p2 t2 vdda vdda sg13_lv_pmos w=0.4u l=0.13u as=0.136p ad=0.136p ps=1.48u pd=1.48u
xbit2_2_n select_n2 select_p2 vss vss sg13_lv_nmos w=0.4u l=0.13u as=0.136p ad=0.136p ps=1.48u pd=1.48u
xbit2_2_p select_n2 select_p2 vdda vdda sg13_lv_pmos w=0.4u l=0.13u as=0.136p ad=0.136p ps=1.48u pd=1.48u
xbit3_1_n select_p3 t3 vss vss sg13_lv_nmos w=0.8u l=0.13u as=0.272p ad=0.272p ps=2.28u pd=2.28u ; 0.8u: 8 units of load
xbit3_1_p select_p3 t3 vdda vdda sg13_lv_pmos w=0.8u l=0.13u as=0.272p ad=0.272p ps=2.28u pd=2.28u
xbit3_2_n select_n3 select_p3 vss vss sg13_lv_nmos w=0.8u l=0.13u as=0.272p ad=0.272p ps=2.28u pd=2.28u
xbit3_2_p select_n3 select_p3 vdda vdda sg13_lv_pmos w=0.8u l=0.13u as=0.272p ad=0.272p ps=2.28u pd=2.28u
xbit4_1_n select_p4 t4 vss vss sg13_lv_nmos w=1.6u l=0.13u as=0.544p ad=0.544p ps=3.88u pd=3.88u ; 1.6u: 16 units of load
xbit4_1_p select_p4 t4 vdda vdda sg13_lv_pmos w=1.6u l=0.13u as=0.544p ad=0.544p ps=3.88u pd=3.88u
xbit4_2_n select_n4 select_p4 vss vss sg13_lv_nmos w=1.6u l=0.13u as=0.544p ad=0.544p ps=3.88u pd=3.88u
xbit4_2_p select_n4 select_p4 vdda vdda sg13_lv_pmos w=1.6u l=0.13u as=0.544p ad=0.544p ps=3.88u pd=3.88u
xbit5_1_n select_p5 t5 vss vss sg13_lv_nmos w=3.2u l=0.13u as=1.088p ad=1.088p ps=7.08u pd=7.08u ; 3.2u: 32 units of load
xbit5_1_p select_p5 t5 vdda vdda sg13_lv_pmos w=3.2u l=0.13u as=1.088p ad=1.088p ps=7.08u pd=7.08u
xbit5_2_n select_n5 select_p5 vss vss sg13_lv_nmos w=3.2u l=0.13u as=1.088p ad=1.088p ps=7.08u pd=7.08u
xbit5_2_p select_n5 select_p5 vdda vdda sg13_lv_pmos w=3.2u l=0.13u as=1.088p ad=1.088p ps=7.08u pd=7.08u
xhalf_1_n select_half half vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xhalf_1_p select_half half vdda vdda sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u

* trim capacitors
* A unit is selected while its source and drain are low, so its channel adds about 0.11 fF.
* The bank on dip follows the code and the bank on din its complement, so a higher code
* slows dip and raises the offset, by two units a code.
xtrim_p0 select_p0 dip select_p0 vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u ; 0.15u x 0.13u: the smallest device, about 0.42 mV a unit at tt
xtrim_n0 select_n0 din select_n0 vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xtrim_p1 select_p1 dip select_p1 vss sg13_lv_nmos w=0.3u l=0.13u ng=2 as=0.102p ad=0.057p ps=1.96u pd=1.06u
xtrim_n1 select_n1 din select_n1 vss sg13_lv_nmos w=0.3u l=0.13u ng=2 as=0.102p ad=0.057p ps=1.96u pd=1.06u
xtrim_p2 select_p2 dip select_p2 vss sg13_lv_nmos w=0.6u l=0.13u ng=4 as=0.159p ad=0.114p ps=3.02u pd=2.12u ; at most four fingers an instance, so each group draws its own length mismatch
xtrim_n2 select_n2 din select_n2 vss sg13_lv_nmos w=0.6u l=0.13u ng=4 as=0.159p ad=0.114p ps=3.02u pd=2.12u
xtrim_p3_0 select_p3 dip select_p3 vss sg13_lv_nmos w=0.6u l=0.13u ng=4 as=0.159p ad=0.114p ps=3.02u pd=2.12u
xtrim_n3_0 select_n3 din select_n3 vss sg13_lv_nmos w=0.6u l=0.13u ng=4 as=0.159p ad=0.114p ps=3.02u pd=2.12u
xtrim_p3_1 select_p3 dip select_p3 vss sg13_lv_nmos w=0.6u l=0.13u ng=4 as=0.159p ad=0.114p ps=3.02u pd=2.12u
xtrim_n3_1 select_n3 din select_n3 vss sg13_lv_nmos w=0.6u l=0.13u ng=4 as=0.159p ad=0.114p ps=3.02u pd=2.12u
xtrim_p4_0 select_p4 dip select_p4 vss sg13_lv_nmos w=0.6u l=0.13u ng=4 as=0.159p ad=0.114p ps=3.02u pd=2.12u
xtrim_n4_0 select_n4 din select_n4 vss sg13_lv_nmos w=0.6u l=0.13u ng=4 as=0.159p ad=0.114p ps=3.02u pd=2.12u
xtrim_p4_1 select_p4 dip select_p4 vss sg13_lv_nmos w=0.6u l=0.13u ng=4 as=0.159p ad=0.114p ps=3.02u pd=2.12u
xtrim_n4_1 select_n4 din select_n4 vss sg13_lv_nmos w=0.6u l=0.13u ng=4 as=0.159p ad=0.114p ps=3.02u pd=2.12u
xtrim_p4_2 select_p4 dip select_p4 vss sg13_lv_nmos w=0.6u l=0.13u ng=4 as=0.159p ad=0.114p ps=3.02u pd=2.12u
xtrim_n4_2 select_n4 din select_n4 vss sg13_lv_nmos w=0.6u l=0.13u ng=4 as=0.159p ad=0.114p ps=3.02u pd=2.12u
xtrim_p4_3 select_p4 dip select_p4 vss sg13_lv_nmos w=0.6u l=0.13u ng=4 as=0.159p ad=0.114p ps=3.02u pd=2.12u
xtrim_n4_3 select_n4 din select_n4 vss sg13_lv_nmos w=0.6u l=0.13u ng=4 as=0.159p ad=0.114p ps=3.02u pd=2.12u
xtrim_p5_0 select_p5 dip select_p5 vss sg13_lv_nmos w=0.6u l=0.13u ng=4 as=0.159p ad=0.114p ps=3.02u pd=2.12u
xtrim_n5_0 select_n5 din select_n5 vss sg13_lv_nmos w=0.6u l=0.13u ng=4 as=0.159p ad=0.114p ps=3.02u pd=2.12u
xtrim_p5_1 select_p5 dip select_p5 vss sg13_lv_nmos w=0.6u l=0.13u ng=4 as=0.159p ad=0.114p ps=3.02u pd=2.12u
xtrim_n5_1 select_n5 din select_n5 vss sg13_lv_nmos w=0.6u l=0.13u ng=4 as=0.159p ad=0.114p ps=3.02u pd=2.12u
xtrim_p5_2 select_p5 dip select_p5 vss sg13_lv_nmos w=0.6u l=0.13u ng=4 as=0.159p ad=0.114p ps=3.02u pd=2.12u
xtrim_n5_2 select_n5 din select_n5 vss sg13_lv_nmos w=0.6u l=0.13u ng=4 as=0.159p ad=0.114p ps=3.02u pd=2.12u
xtrim_p5_3 select_p5 dip select_p5 vss sg13_lv_nmos w=0.6u l=0.13u ng=4 as=0.159p ad=0.114p ps=3.02u pd=2.12u
xtrim_n5_3 select_n5 din select_n5 vss sg13_lv_nmos w=0.6u l=0.13u ng=4 as=0.159p ad=0.114p ps=3.02u pd=2.12u
xtrim_p5_4 select_p5 dip select_p5 vss sg13_lv_nmos w=0.6u l=0.13u ng=4 as=0.159p ad=0.114p ps=3.02u pd=2.12u
xtrim_n5_4 select_n5 din select_n5 vss sg13_lv_nmos w=0.6u l=0.13u ng=4 as=0.159p ad=0.114p ps=3.02u pd=2.12u
xtrim_p5_5 select_p5 dip select_p5 vss sg13_lv_nmos w=0.6u l=0.13u ng=4 as=0.159p ad=0.114p ps=3.02u pd=2.12u
xtrim_n5_5 select_n5 din select_n5 vss sg13_lv_nmos w=0.6u l=0.13u ng=4 as=0.159p ad=0.114p ps=3.02u pd=2.12u
xtrim_p5_6 select_p5 dip select_p5 vss sg13_lv_nmos w=0.6u l=0.13u ng=4 as=0.159p ad=0.114p ps=3.02u pd=2.12u
xtrim_n5_6 select_n5 din select_n5 vss sg13_lv_nmos w=0.6u l=0.13u ng=4 as=0.159p ad=0.114p ps=3.02u pd=2.12u
xtrim_p5_7 select_p5 dip select_p5 vss sg13_lv_nmos w=0.6u l=0.13u ng=4 as=0.159p ad=0.114p ps=3.02u pd=2.12u
xtrim_n5_7 select_n5 din select_n5 vss sg13_lv_nmos w=0.6u l=0.13u ng=4 as=0.159p ad=0.114p ps=3.02u pd=2.12u

* centre and half-step units
* Keep one unit on din always selected so that code 32 balances the banks.
* The half unit also sits on din: it lowers the offset by half a step during the search, which
* ends at the highest code still below zero, so its removal leaves the residual within half a
* step of zero.
xcentre_p vdda dip vdda vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u ; deselected twin of centre_n
xcentre_n vss din vss vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xhalf_p vdda dip vdda vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u ; deselected twin of half_n
xhalf_n select_half din select_half vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u

* latch node buffers
xbuffer_p1_n xp_b xp vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u ; minimum: equal loads on xp and xn whatever the stored decision
xbuffer_p1_p xp_b xp vdda vdda sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xbuffer_n1_n xn_b xn vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xbuffer_n1_p xn_b xn vdda vdda sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xbuffer_p2_n set_p xp_b vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xbuffer_p2_p set_p xp_b vdda vdda sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xbuffer_n2_n set_n xn_b vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xbuffer_n2_p set_n xn_b vdda vdda sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u

* set-reset latch
* The third input of the outp gate is tied high to match the enable input of the outn gate.
xlatch_outp_n1 outp vdda latch_outp_m1 vss sg13_lv_nmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u ; 0.6u: three in series drive 5 fF and the other gate
xlatch_outp_n2 latch_outp_m1 outn latch_outp_m2 vss sg13_lv_nmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xlatch_outp_n3 latch_outp_m2 set_p vss vss sg13_lv_nmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xlatch_outp_p1 outp set_p vdda vdda sg13_lv_pmos w=0.4u l=0.13u as=0.136p ad=0.136p ps=1.48u pd=1.48u ; 0.4u: a single one raises the output
xlatch_outp_p2 outp outn vdda vdda sg13_lv_pmos w=0.4u l=0.13u as=0.136p ad=0.136p ps=1.48u pd=1.48u
xlatch_outp_p3 outp vdda vdda vdda sg13_lv_pmos w=0.4u l=0.13u as=0.136p ad=0.136p ps=1.48u pd=1.48u
xlatch_outn_n1 outn en_on latch_outn_m1 vss sg13_lv_nmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xlatch_outn_n2 latch_outn_m1 outp latch_outn_m2 vss sg13_lv_nmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xlatch_outn_n3 latch_outn_m2 set_n vss vss sg13_lv_nmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xlatch_outn_p1 outn set_n vdda vdda sg13_lv_pmos w=0.4u l=0.13u as=0.136p ad=0.136p ps=1.48u pd=1.48u
xlatch_outn_p2 outn outp vdda vdda sg13_lv_pmos w=0.4u l=0.13u as=0.136p ad=0.136p ps=1.48u pd=1.48u
xlatch_outn_p3 outn en_on vdda vdda sg13_lv_pmos w=0.4u l=0.13u as=0.136p ad=0.136p ps=1.48u pd=1.48u
.ends
