* Clock gate for sampling, reset and comparator clocks
.subckt clock_gate clk enable samp_a samp_b cal_a cal_hold cmp_en samp cal clk_cmp pd clk_seq vdda vss

* Buffer the sequencer levels
xn_enable_bar enable_bar enable vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; 0.5u: drives six gating inputs
xp_enable_bar enable_bar enable vdda vdda sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; 1u: twice the NMOS for equal edges
xn_enable_buf enable_buf enable_bar vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; 0.5u: drives four gating inputs
xp_enable_buf enable_buf enable_bar vdda vdda sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; 1u: twice the NMOS for equal edges
xn_samp_a_bar samp_a_bar samp_a vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; 0.3u: the sequencer drives only gate capacitance
xp_samp_a_bar samp_a_bar samp_a vdda vdda sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u ; 0.6u: twice the NMOS for equal edges
xn_samp_b_bar samp_b_bar samp_b vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; 0.3u: the sequencer drives only gate capacitance
xp_samp_b_bar samp_b_bar samp_b vdda vdda sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u ; 0.6u: twice the NMOS for equal edges
xn_cal_a_bar cal_a_bar cal_a vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; 0.3u: the sequencer drives only gate capacitance
xp_cal_a_bar cal_a_bar cal_a vdda vdda sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u ; 0.6u: twice the NMOS for equal edges
xn_cal_hold_bar cal_hold_bar cal_hold vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; 0.3u: the sequencer drives only gate capacitance
xp_cal_hold_bar cal_hold_bar cal_hold vdda vdda sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u ; 0.6u: twice the NMOS for equal edges
xn_cmp_en_bar cmp_en_bar cmp_en vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; 0.3u: the sequencer drives only gate capacitance
xp_cmp_en_bar cmp_en_bar cmp_en vdda vdda sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u ; 0.6u: twice the NMOS for equal edges

* Invert the clock only while enabled
xn_clk_bar_clk clk_bar clk clk_bar_stack vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; 1u: two in series drive the 2u of the low-phase track inputs
xn_clk_bar_enable clk_bar_stack enable_buf vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; 1u: in series with the clock device
xp_clk_bar_clk clk_bar clk vdda vdda sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; 1u: the low-phase edge of samp is not the sampling instant
xp_clk_bar_enable clk_bar enable_buf vdda vdda sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; 1u: holds clk_bar high in power-down so that it stops toggling

* Allow tracking only while enabled and with cal open
xn_track_low_level track_low samp_a_bar vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; 0.5u: static gating, settles within the opposite phase
xn_track_low_enable track_low enable_bar vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; 0.5u: as the level input
xn_track_low_cal track_low cal vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; 0.5u: as the level input
xp_track_low_level track_low_stack1 samp_a_bar vdda vdda sg13_lv_pmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u ; 1.5u: three in series pull up like one 0.5u device
xp_track_low_enable track_low_stack2 enable_bar track_low_stack1 vdda sg13_lv_pmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u ; 1.5u: as the level input
xp_track_low_cal track_low cal track_low_stack2 vdda sg13_lv_pmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u ; 1.5u: as the level input
xn_track_high_level track_high samp_b_bar vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; 0.5u: static gating, settles within the opposite phase
xn_track_high_enable track_high enable_bar vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; 0.5u: as the level input
xn_track_high_cal track_high cal vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; 0.5u: as the level input
xp_track_high_level track_high_stack1 samp_b_bar vdda vdda sg13_lv_pmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u ; 1.5u: three in series pull up like one 0.5u device
xp_track_high_enable track_high_stack2 enable_bar track_high_stack1 vdda sg13_lv_pmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u ; 1.5u: as the level input
xp_track_high_cal track_high cal track_high_stack2 vdda sg13_lv_pmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u ; 1.5u: as the level input

* Track with samp_a in the low phase and samp_b in the high phase
xn_samp_low_clk samp_bar clk_bar samp_low_stack vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; 1u: the rising edge of samp only starts tracking
xn_samp_low_level samp_low_stack track_low vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; 1u: as the clock device
xn_samp_high_clk samp_bar clk samp_high_stack vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; 1u: takes over from the low-phase pair as clk rises
xn_samp_high_level samp_high_stack track_high vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; 1u: as the clock device
xp_samp_low_clk samp_pull clk_bar vdda vdda sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; 1u: conducts only while track_low is high, off the sampling path
xp_samp_low_level samp_pull track_low vdda vdda sg13_lv_pmos w=8u l=0.13u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u ; 8u: carries the sampling edge in series with the 8u clock device
xp_samp_high_clk samp_bar clk samp_pull vdda sg13_lv_pmos w=8u l=0.13u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u ; 8u: raises samp_bar within one gate delay of clk falling
xp_samp_high_level samp_bar track_high samp_pull vdda sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; 2u: opens samp on power-down in the high phase
xn_samp samp samp_bar vss vss sg13_lv_nmos w=5u l=0.13u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u ; 5u: pulls the 60 fF samp load down in about 35 ps at the sampling instant
xp_samp samp samp_bar vdda vdda sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u ; 4u: the rising edge only starts tracking, so it is kept small

* Allow cal_a only while enabled and with samp open
xn_reset_level reset_high cal_a_bar vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; 0.5u: static gating, settles within the opposite phase
xn_reset_enable reset_high enable_bar vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; 0.5u: as the level input
xn_reset_samp reset_high samp vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; 0.5u: as the level input
xp_reset_level reset_stack1 cal_a_bar vdda vdda sg13_lv_pmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u ; 1.5u: three in series pull up like one 0.5u device
xp_reset_enable reset_stack2 enable_bar reset_stack1 vdda sg13_lv_pmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u ; 1.5u: as the level input
xp_reset_samp reset_high samp reset_stack2 vdda sg13_lv_pmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u ; 1.5u: as the level input

* Delay samp for the hold path by four long stages
* Each sampling switch still conducts for 200 to 500 ps after samp falls, and cal must not join the
* input pins through them. With this delay cal starts to close 310 to 570 ps after samp falls, and
* 120 to 140 ps after the later switch gate has fallen.
xn_samp_delay1 samp_delay1 samp vss vss sg13_lv_nmos w=0.3u l=0.26u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; 0.26u long: four stages outlast the switch's turn-off at every corner
xp_samp_delay1 samp_delay1 samp vdda vdda sg13_lv_pmos w=0.6u l=0.26u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u ; twice the NMOS for equal edges
xn_samp_delay2 samp_delay2 samp_delay1 vss vss sg13_lv_nmos w=0.3u l=0.26u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; as the first stage
xp_samp_delay2 samp_delay2 samp_delay1 vdda vdda sg13_lv_pmos w=0.6u l=0.26u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u ; twice the NMOS for equal edges
xn_samp_delay3 samp_delay3 samp_delay2 vss vss sg13_lv_nmos w=0.3u l=0.26u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; as the first stage
xp_samp_delay3 samp_delay3 samp_delay2 vdda vdda sg13_lv_pmos w=0.6u l=0.26u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u ; twice the NMOS for equal edges
xn_samp_delay4 samp_late samp_delay3 vss vss sg13_lv_nmos w=0.3u l=0.26u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; as the first stage
xp_samp_delay4 samp_late samp_delay3 vdda vdda sg13_lv_pmos w=0.6u l=0.26u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u ; twice the NMOS for equal edges

* Hold cal while disabled or asked, once samp_late is low
xn_hold_level hold cal_hold_bar hold_stack vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; 0.5u: static gating
xn_hold_enable hold_stack enable_buf vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; 0.5u: in series with the level input
xn_hold_samp hold samp_late vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; 0.5u: keeps cal open while either switch may conduct
xp_hold_samp hold_pull samp_late vdda vdda sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; 1u: closes cal soon after samp_late falls on power-down
xp_hold_level hold cal_hold_bar hold_pull vdda sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; 1u: in series with the samp input
xp_hold_enable hold enable_buf hold_pull vdda sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; 1u: in series with the samp input

* Close cal in the high phase with cal_a, or on hold
xn_cal_clk cal_bar clk cal_stack vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; 1u: two in series close cal early in the high phase
xn_cal_level cal_stack reset_high vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; 1u: in series with the clock device
xn_cal_hold cal_bar hold vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; 0.5u: the hold path has no timing edge
xp_cal_hold cal_pull hold vdda vdda sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; 2u: two in series open cal as clk falls
xp_cal_clk cal_bar clk cal_pull vdda sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; 2u: in series with the hold input
xp_cal_level cal_bar reset_high cal_pull vdda sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; 1u: only opens cal when cal_a falls in the low phase
xn_cal cal cal_bar vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; 1u: opens cal_switch (20 fF) before samp rises
xp_cal cal cal_bar vdda vdda sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; 2u: twice the NMOS for equal edges

* Clock the comparator in the high phase
xn_compare_level compare cmp_en_bar vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; 0.5u: static gating, settles within the low phase
xn_compare_enable compare enable_bar vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; 0.5u: as the level input
xp_compare_level compare_stack cmp_en_bar vdda vdda sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; 1u: two in series
xp_compare_enable compare enable_bar compare_stack vdda sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; 1u: in series with the level input
xn_clk_cmp_clk clk_cmp_bar clk clk_cmp_stack vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; 2u: two in series pull clk_cmp_bar down as clk rises
xn_clk_cmp_level clk_cmp_stack compare vss vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; 2u: in series with the clock device
xp_clk_cmp_clk clk_cmp_bar clk vdda vdda sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; 1u: the falling clk_cmp edge only resets the comparator
xp_clk_cmp_level clk_cmp_bar compare vdda vdda sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; 1u: as the clock device
xn_clk_cmp clk_cmp clk_cmp_bar vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u ; 1.5u: resets the comparator (40 fF) well within the low phase
xp_clk_cmp clk_cmp clk_cmp_bar vdda vdda sg13_lv_pmos w=6u l=0.13u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u ; 6u: starts the comparator (40 fF) with a fast rising edge

* Ground the bottom plates only after cal has closed
xn_pd_enable pd_bar enable_bar pd_stack vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; 0.5u: power-down has no timing edge
xn_pd_cal pd_stack cal vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; 0.5u: in series with the enable input
xp_pd_enable pd_bar enable_bar vdda vdda sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; 0.5u: releases pd as enable rises
xp_pd_cal pd_bar cal vdda vdda sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; 0.5u: as the enable input
xn_pd_delay1 pd_delay1 pd_bar vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; 0.3u: two small stages cover the cal_switch's own buffers
xp_pd_delay1 pd_delay1 pd_bar vdda vdda sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u ; 0.6u: twice the NMOS for equal edges
xn_pd_delay2 pd_delay2 pd_delay1 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; 0.3u: as the first delay stage
xp_pd_delay2 pd_delay2 pd_delay1 vdda vdda sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u ; 0.6u: twice the NMOS for equal edges
xn_pd pd pd_delay2 vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; 1u: drives the pd inputs of the twenty drivers
xp_pd pd pd_delay2 vdda vdda sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; 2u: twice the NMOS for equal edges

* Set the clock latch in the low phase while enabled
xp_set_clk set_stack clk vdda vdda sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; 1u: two in series, the clock device on the supply side
xp_set_enable set enable_bar set_stack vdda sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; 1u: in series with the clock device
xn_set_clk set clk vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; 0.5u: small NOR, loaded by one latch gate
xn_set_enable set enable_bar vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; 0.5u: holds set low in power-down so that no node toggles with clk

* Reset the clock latch once disabled and the sequencer clock is low
xp_reset_clock_enable reset_clock_stack enable_buf vdda vdda sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; 1u: two in series
xp_reset_clock_seq reset_clock clk_seq reset_clock_stack vdda sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; 1u: waits for the last clk_seq pulse to end, so none is cut short
xn_reset_clock_enable reset_clock enable_buf vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; 0.5u: small NOR, loaded by one latch gate
xn_reset_clock_seq reset_clock clk_seq vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; 0.5u: as the enable input

* Hold the clock enable in a NOR latch
xp_latch_reset latch_stack1 reset_clock vdda vdda sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; 1u: two in series
xp_latch_feedback latch latch_bar latch_stack1 vdda sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; 1u: in series with the reset input
xn_latch_reset latch reset_clock vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; 0.5u: drives the clock NAND and the other latch gate
xn_latch_feedback latch latch_bar vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; 0.5u: as the reset input
xp_latch_bar_set latch_stack2 set vdda vdda sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; 1u: two in series
xp_latch_bar_feedback latch_bar latch latch_stack2 vdda sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; 1u: in series with the set input
xn_latch_bar_set latch_bar set vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; 0.5u: drives one latch gate
xn_latch_bar_feedback latch_bar latch vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; 0.5u: as the set input

* Pass clk to the sequencer while the latch is set
xn_clk_seq_clk clk_seq_bar clk clk_seq_stack vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; 1u: two in series, a full clock for a 5 fF load
xn_clk_seq_level clk_seq_stack latch vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; 1u: in series with the clock device
xp_clk_seq_clk clk_seq_bar clk vdda vdda sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; 1u: as the NMOS pair
xp_clk_seq_level clk_seq_bar latch vdda vdda sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; 1u: as the NMOS pair
xn_clk_seq clk_seq clk_seq_bar vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; 0.5u: the sequencer's clock pin and its wire
xp_clk_seq clk_seq clk_seq_bar vdda vdda sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; 1u: twice the NMOS for equal edges

* estimated wire loads, about 8 um of route on each gate output, none on stack nodes
cw_cal_a_bar cal_a_bar vss 1f
cw_cal_bar cal_bar vss 1f
cw_cal_hold_bar cal_hold_bar vss 1f
cw_clk_bar clk_bar vss 1f
cw_clk_cmp_bar clk_cmp_bar vss 1f
cw_clk_seq_bar clk_seq_bar vss 1f
cw_cmp_en_bar cmp_en_bar vss 1f
cw_compare compare vss 1f
cw_enable_bar enable_bar vss 1f
cw_enable_buf enable_buf vss 1f
cw_hold hold vss 1f
cw_latch latch vss 1f
cw_latch_bar latch_bar vss 1f
cw_pd_bar pd_bar vss 1f
cw_pd_delay1 pd_delay1 vss 1f
cw_pd_delay2 pd_delay2 vss 1f
cw_reset_clock reset_clock vss 1f
cw_reset_high reset_high vss 1f
cw_samp_a_bar samp_a_bar vss 1f
cw_samp_b_bar samp_b_bar vss 1f
cw_samp_bar samp_bar vss 1f
cw_samp_delay1 samp_delay1 vss 1f
cw_samp_delay2 samp_delay2 vss 1f
cw_samp_delay3 samp_delay3 vss 1f
cw_samp_late samp_late vss 1f
cw_set set vss 1f
cw_track_high track_high vss 1f
cw_track_low track_low vss 1f

.ends clock_gate
