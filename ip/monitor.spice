* Phase monitor and gated feedback counter

.subckt monitor ref up dn fb gate clear flag_up flag_dn cnt_clk cnt_q0 cnt_q1 vdd vss

* buffer ref and fb
* Both inputs get the same cell, so the detector's clocks see equal loads.
XMref_in_n ref_b ref vss vss sg13_lv_nmos w=0.5u l=0.13u
XMref_in_p ref_b ref vdd vdd sg13_lv_pmos w=1u l=0.13u
XMref_out_n ref_local ref_b vss vss sg13_lv_nmos w=1u l=0.13u
XMref_out_p ref_local ref_b vdd vdd sg13_lv_pmos w=2u l=0.13u
XMfb_in_n fb_b fb vss vss sg13_lv_nmos w=0.5u l=0.13u
XMfb_in_p fb_b fb vdd vdd sg13_lv_pmos w=1u l=0.13u
XMfb_out_n fb_local fb_b vss vss sg13_lv_nmos w=1u l=0.13u
XMfb_out_p fb_local fb_b vdd vdd sg13_lv_pmos w=2u l=0.13u

* delay up and dn by the first buffer
XMlate_upb_n late_upb up vss vss sg13_lv_nmos w=0.3u l=0.2u ; long gates set the threshold
XMlate_upb_p late_upb up vdd vdd sg13_lv_pmos w=0.6u l=0.2u
XMlate_dnb_n late_dnb dn vss vss sg13_lv_nmos w=0.3u l=0.2u
XMlate_dnb_p late_dnb dn vdd vdd sg13_lv_pmos w=0.6u l=0.2u

* pass delayed up while dn is low and while ref is low
XMup_top up_top late_upb vdd vdd sg13_lv_pmos w=0.6u l=0.2u
XMup_at_dn_p up_at_dn dn up_top vdd sg13_lv_pmos w=0.6u l=0.13u
XMup_at_dn_n up_at_dn late_upb vss vss sg13_lv_nmos w=0.3u l=0.13u
XMup_at_ref_p up_at_ref ref_local up_top vdd sg13_lv_pmos w=0.6u l=0.13u
XMup_at_ref_n up_at_ref late_upb vss vss sg13_lv_nmos w=0.3u l=0.13u

* pass delayed dn while up is low
XMdn_top dn_top late_dnb vdd vdd sg13_lv_pmos w=0.6u l=0.2u
XMdn_at_up_p dn_at_up up dn_top vdd sg13_lv_pmos w=0.6u l=0.13u
XMdn_at_up_n dn_at_up late_dnb vss vss sg13_lv_nmos w=0.3u l=0.13u

* set flag_up on the dn edge, or on the ref edge if up is still high
XMset_up_dn1 quiet_up up_at_dn set_up_dn vss sg13_lv_nmos w=1u l=0.13u
XMset_up_dn2 set_up_dn dn vss vss sg13_lv_nmos w=1u l=0.13u
XMset_up_ref1 quiet_up up_at_ref set_up_ref vss sg13_lv_nmos w=1u l=0.13u
XMset_up_ref2 set_up_ref ref_local vss vss sg13_lv_nmos w=1u l=0.13u

* set flag_dn on the up edge
XMset_dn_up1 quiet_dn dn_at_up set_dn_up vss sg13_lv_nmos w=1u l=0.13u
XMset_dn_up2 set_dn_up up vss vss sg13_lv_nmos w=1u l=0.13u

* hold the flags until clear
* The output pull-ups are weaker than the clear devices, which flip each latch from its output side.
XMflag_up_n flag_up quiet_up vss vss sg13_lv_nmos w=0.5u l=0.13u
XMflag_up_p flag_up quiet_up vdd vdd sg13_lv_pmos w=0.5u l=0.13u
XMkeep_up_p quiet_up flag_up vdd vdd sg13_lv_pmos w=0.3u l=1u
XMkeep_up_n quiet_up flag_up vss vss sg13_lv_nmos w=0.3u l=1u
XMclear_up flag_up clear vss vss sg13_lv_nmos w=1.5u l=0.13u
XMflag_dn_n flag_dn quiet_dn vss vss sg13_lv_nmos w=0.5u l=0.13u
XMflag_dn_p flag_dn quiet_dn vdd vdd sg13_lv_pmos w=0.5u l=0.13u
XMkeep_dn_p quiet_dn flag_dn vdd vdd sg13_lv_pmos w=0.3u l=1u
XMkeep_dn_n quiet_dn flag_dn vss vss sg13_lv_nmos w=0.3u l=1u
XMclear_dn flag_dn clear vss vss sg13_lv_nmos w=1.5u l=0.13u

* sample gate on the falling fb edge
* The first flop takes the falling edge, so that its output settles while the second flop is still open.
XMsync_s1_p sync_a gate vdd vdd sg13_lv_pmos w=0.5u l=0.13u
XMsync_s1_n1 sync_a fb_local sync_a_mid vss sg13_lv_nmos w=0.5u l=0.13u
XMsync_s1_n2 sync_a_mid gate vss vss sg13_lv_nmos w=0.5u l=0.13u
XMsync_s2_n sync_b fb_local vss vss sg13_lv_nmos w=0.5u l=0.13u
XMsync_s2_p1 sync_b_mid sync_a vdd vdd sg13_lv_pmos w=0.8u l=0.13u
XMsync_s2_p2 sync_b fb_local sync_b_mid vdd sg13_lv_pmos w=0.8u l=0.13u
XMsync_s3_n gate_sync_b sync_b vss vss sg13_lv_nmos w=0.5u l=0.13u
XMsync_s3_p1 sync_c_mid sync_b vdd vdd sg13_lv_pmos w=0.8u l=0.13u
XMsync_s3_p2 gate_sync_b fb_local sync_c_mid vdd sg13_lv_pmos w=0.8u l=0.13u

* resample on the rising fb edge and pass that edge only while the gate is open
* The second flop ends in its precharged stage, so tick_b falls on a counted fb edge and is high otherwise.
XMtick_s1_p1 tick_top gate_sync_b vdd vdd sg13_lv_pmos w=0.5u l=0.13u
XMtick_s1_p2 tick_a fb_local tick_top vdd sg13_lv_pmos w=0.5u l=0.13u
XMtick_s1_n tick_a gate_sync_b vss vss sg13_lv_nmos w=0.3u l=0.13u
XMtick_s2_p tick_b fb_local vdd vdd sg13_lv_pmos w=1.5u l=0.13u ; eight clock gates
XMtick_s2_n1 tick_b tick_a tick_mid vss sg13_lv_nmos w=1.5u l=0.13u
XMtick_s2_n2 tick_mid fb_local vss vss sg13_lv_nmos w=1.5u l=0.13u

* count, q0 takes not q1 on the falling tick_b edge
* Clear gives q1 q0 = 00, and 1, 2, 3 edges give 01, 11, 10. cnt_clk rises on entering 10, so the count is
* 4 times the cnt_clk rises plus 0, 1, 2 or -1 for 00, 01, 11 or 10.
XMq0_s1_p q0_a cnt_q1 vdd vdd sg13_lv_pmos w=0.5u l=0.13u
XMq0_s1_n1 q0_a tick_b q0_a_mid vss sg13_lv_nmos w=0.5u l=0.13u
XMq0_s1_n2 q0_a_mid cnt_q1 vss vss sg13_lv_nmos w=0.5u l=0.13u
XMq0_s2_n q0_b tick_b vss vss sg13_lv_nmos w=0.5u l=0.13u
XMq0_s2_p1 q0_b_mid q0_a vdd vdd sg13_lv_pmos w=0.8u l=0.13u
XMq0_s2_p2 q0_b tick_b q0_b_mid vdd sg13_lv_pmos w=0.8u l=0.13u
XMq0_s3_n cnt_q0 q0_b vss vss sg13_lv_nmos w=0.5u l=0.13u
XMq0_s3_p1 q0_c_mid q0_b vdd vdd sg13_lv_pmos w=0.8u l=0.13u
XMq0_s3_p2 cnt_q0 tick_b q0_c_mid vdd sg13_lv_pmos w=0.8u l=0.13u

* count, q1 takes q0 on the falling tick_b edge
XMq1_s1_p q1_a cnt_clk vdd vdd sg13_lv_pmos w=0.5u l=0.13u
XMq1_s1_n1 q1_a tick_b q1_a_mid vss sg13_lv_nmos w=0.5u l=0.13u
XMq1_s1_n2 q1_a_mid cnt_clk vss vss sg13_lv_nmos w=0.5u l=0.13u
XMq1_s2_n q1_b tick_b vss vss sg13_lv_nmos w=0.5u l=0.13u
XMq1_s2_p1 q1_b_mid q1_a vdd vdd sg13_lv_pmos w=0.8u l=0.13u
XMq1_s2_p2 q1_b tick_b q1_b_mid vdd sg13_lv_pmos w=0.8u l=0.13u
XMq1_s3_n cnt_q1 q1_b vss vss sg13_lv_nmos w=0.5u l=0.13u
XMq1_s3_p1 q1_c_mid q1_b vdd vdd sg13_lv_pmos w=0.8u l=0.13u
XMq1_s3_p2 cnt_q1 tick_b q1_c_mid vdd sg13_lv_pmos w=0.8u l=0.13u

* drive the counter clock, not q0
XMcnt_clk_n cnt_clk cnt_q0 vss vss sg13_lv_nmos w=0.5u l=0.13u
XMcnt_clk_p cnt_clk cnt_q0 vdd vdd sg13_lv_pmos w=1u l=0.13u

* clear to the zero state
* The pull-ups of q0 and q1 conduct only while tick_b is low, so clear with the gate closed.
XMclear_q0 cnt_q0 clear vss vss sg13_lv_nmos w=1u l=0.13u
XMclear_q1 cnt_q1 clear vss vss sg13_lv_nmos w=1u l=0.13u

Cw_tick_b tick_b vss 2f ; 10 um of M2
Cw_ref_local ref_local vss 2f ; 10 um of M2
Cw_fb_local fb_local vss 4f ; 20 um of M2 to the flops
.ends monitor
