* Current-steering charge pump

.subckt cp up upb dn dnb cal_up cal_dn code4 icp vctrl vdd vss

* input, self-cascoded diode fed by the DAC
XMin_top pin icp vdd vdd sg13_lv_pmos w=96u l=0.5u ng=12 ; triode, 0.11 V at 290 uA, ss
XMin_bot icp icp pin vdd sg13_lv_pmos w=128u l=0.3u ng=16

* up source, its cascode held so that psrc follows pin
* The up switch needs pout up to 1.0 V at the top of the range at ss, which leaves the source about 0.1 V.
* Only a regulated cascode copies the input there, because its gate can fall to a few tens of millivolts.
XMsrc_top psrc icp vdd vdd sg13_lv_pmos w=96u l=0.5u ng=12
XMsrc_bot pout vcas psrc vdd sg13_lv_pmos w=128u l=0.3u ng=16 ; same size as before, so pout is no larger

* regulate the cascode, common-gate sense of psrc against pin
* Both gate stages draw the same current, from pin and psrc, so the copy stays one to one.
XMreg_ref vreg vreg pin vdd sg13_lv_pmos w=4u l=1u
XMreg_ref_sink vreg nbias vss vss sg13_lv_nmos w=1u l=4u
XMreg_sense sense vreg psrc vdd sg13_lv_pmos w=4u l=1u
XMreg_sense_sink sense nbias vss vss sg13_lv_nmos w=1u l=4u
XMreg_out vcas sense vss vss sg13_lv_nmos w=2u l=0.5u
XMreg_load_top vcas_top icp vdd vdd sg13_lv_pmos w=4u l=0.5u
XMreg_load vcas icp vcas_top vdd sg13_lv_pmos w=5.3u l=0.3u
XCreg vcas sense cap_cmim w=18u l=18u ; 0.5 pF, 1.2 to 21 MHz with at least 42 degrees

* steer the up current into vctrl or into the replica node
* Both switches sit in triode, so the current splits by drain voltage while both conduct. Keep them
* narrow, so that a few millivolts between replica and vctrl move little charge at code 0.
XMup_main vctrl gate_main pout pout sg13_lv_pmos w=4u l=0.13u ; own well at pout, no body effect near vctrl = 0.35 V
XMup_dummy replica gate_dummy pout pout sg13_lv_pmos w=4u l=0.13u

* second up pair, on from code 16
* At code 31 and the 1.14 V, 125 C corners one 4 um switch passes less than the DAC asks for at Vmid + 0.2 V.
* A pair only for the upper codes leaves the calibrated codes with the 4 um pair that the loop was tuned on.
* The down pair needs none, since the sink's wide device at vss lets its 4 um hold code 31 within 1.4 %.
* Two fingers share their middle diffusion at vctrl (replica), so the idle pair adds less junction to pout.
XMup_main_hi vctrl gate_main_hi pout pout sg13_lv_pmos w=4u l=0.13u ng=2
XMup_dummy_hi replica gate_dummy_hi pout pout sg13_lv_pmos w=4u l=0.13u ng=2

* down sink, self-cascode driven by the amplifier
XMsnk_bot nout vbnc nsnk vss sg13_lv_nmos w=22u l=0.3u ng=4 ; gate 0.45 V at ff code 0 to 0.87 V at ss code 31
XMsnk_top nsnk vbnc vss vss sg13_lv_nmos w=11u l=0.5u ; keeps the gate under 0.8 V at 430 uA, fast_hot_low

* steer the down current from vctrl or from the replica node
XMdn_main vctrl gate_dn_main nout vss sg13_lv_nmos w=4u l=0.13u
XMdn_dummy replica gate_dn_dummy nout vss sg13_lv_nmos w=4u l=0.13u

* bias both amplifier tails at Icp / 24, self-cascoded like the input
* Single 2u/1u devices gave Icp / 19 to / 23 with the narrower input diode. The copies keep those
* currents now that the wider input lifts icp by 0.15 V.
XMap_tail_top ptail_top icp vdd vdd sg13_lv_pmos w=4u l=0.5u
XMap_tail ptail icp ptail_top vdd sg13_lv_pmos w=5.3u l=0.3u
XMnb_src_top nbias_top icp vdd vdd sg13_lv_pmos w=4u l=0.5u
XMnb_src nbias icp nbias_top vdd sg13_lv_pmos w=5.3u l=0.3u
XMnb_diode nbias nbias vss vss sg13_lv_nmos w=1u l=4u
XMan_tail ntail nbias vss vss sg13_lv_nmos w=1u l=4u

* hold the replica node at vctrl, NMOS and PMOS input halves summed at vbnc
* Each half mirrors both input currents to the output, so vbnc can swing from rail to rail whatever the
* common mode. With the output taken at an input drain, the NMOS half went into triode at the top of the
* range and the replica fell 42 mV below vctrl at ff and code 0. The output mirrors are a quarter of the
* diodes, which cuts the gain of the loop without slowing the diode nodes. A high replica raises vbnc.
XMan_rep na replica ntail vss sg13_lv_nmos w=4u l=2u ; weak inversion, so the two halves overlap in the middle of the range
XMan_ctl nb vctrl ntail vss sg13_lv_nmos w=4u l=2u
XManl_a na na vdd vdd sg13_lv_pmos w=4u l=2u
XManl_ao vbnc na vdd vdd sg13_lv_pmos w=1u l=2u
XManl_b nb nb vdd vdd sg13_lv_pmos w=4u l=2u
XManl_bo nm nb vdd vdd sg13_lv_pmos w=1u l=2u
XMan_md nm nm vss vss sg13_lv_nmos w=0.5u l=2u
XMan_mo vbnc nm vss vss sg13_lv_nmos w=0.5u l=2u
XMap_rep pa replica ptail vdd sg13_lv_pmos w=8u l=2u ; well at vdd, body effect lifts ptail at vctrl = 0.35 V
XMap_ctl pb vctrl ptail vdd sg13_lv_pmos w=8u l=2u
XMapl_a pa pa vss vss sg13_lv_nmos w=2u l=2u
XMapl_ao vbnc pa vss vss sg13_lv_nmos w=0.5u l=2u
XMapl_b pb pb vss vss sg13_lv_nmos w=2u l=2u
XMapl_bo pm pb vss vss sg13_lv_nmos w=0.5u l=2u
XMap_md pm pm vdd vdd sg13_lv_pmos w=1u l=2u
XMap_mo vbnc pm vdd vdd sg13_lv_pmos w=1u l=2u

* compensate the replica loop
* The amplifier's output and the replica node are both integrators, so the zero of Rz and Cc must sit
* below the crossover and the pole of Rz with the sink gates above it. The crossover spans 0.16 to 30 MHz
* over codes, corners and the control range, with at least 47 degrees of margin.
XRz1 vbnc rz1 vss rppd w=1u l=6.54u b=0
XRz2 rz1 rz2 vss rppd w=1u l=6.54u b=0
XRz3 rz2 zc vss rppd w=1u l=6.54u b=0
XCc zc vss cap_cmim w=115.5u l=115.5u ; 20 pF
XCr replica vss cap_cmim w=31.6u l=31.6u ; 1.5 pF, also holds the node through steering steps

* invert cal_up
XMcal_n cal_upb cal_up vss vss sg13_lv_nmos w=0.5u l=0.13u
XMcal_p cal_upb cal_up vdd vdd sg13_lv_pmos w=1u l=0.13u

* drive the up pair, make before break
* Each gate falls about twice as fast as it rises, so both switches conduct through every edge. A
* slower rise keeps the dummy on through the whole 150 ps reset pulse.
XMgm_n1 gate_main up vss vss sg13_lv_nmos w=2u l=0.13u
XMgm_n2 gate_main cal_up vss vss sg13_lv_nmos w=0.5u l=0.13u
XMgm_p1 gate_main up gm_stack vdd sg13_lv_pmos w=4u l=0.13u
XMgm_p2 gm_stack cal_up vdd vdd sg13_lv_pmos w=8u l=0.13u
XMgd_n1 gate_dummy upb gd_stack vss sg13_lv_nmos w=3u l=0.13u
XMgd_n2 gd_stack cal_upb vss vss sg13_lv_nmos w=6u l=0.13u
XMgd_p1 gate_dummy upb vdd vdd sg13_lv_pmos w=2.7u l=0.13u
XMgd_p2 gate_dummy cal_upb vdd vdd sg13_lv_pmos w=0.5u l=0.13u

* invert cal_dn
XMcal_dn_n cal_dnb cal_dn vss vss sg13_lv_nmos w=0.5u l=0.13u
XMcal_dn_p cal_dnb cal_dn vdd vdd sg13_lv_pmos w=1u l=0.13u

* drive the down pair, make before break, rising faster than falling
XMgn_n1 gate_dn_main dnb gn_stack vss sg13_lv_nmos w=1.5u l=0.13u
XMgn_n2 gn_stack cal_dnb vss vss sg13_lv_nmos w=6u l=0.13u
XMgn_p1 gate_dn_main dnb vdd vdd sg13_lv_pmos w=5u l=0.13u
XMgn_p2 gate_dn_main cal_dnb vdd vdd sg13_lv_pmos w=0.5u l=0.13u
XMgnd_n1 gate_dn_dummy dn vss vss sg13_lv_nmos w=1.5u l=0.13u
XMgnd_n2 gate_dn_dummy cal_dn vss vss sg13_lv_nmos w=0.5u l=0.13u
XMgnd_p1 gate_dn_dummy dn gnd_stack vdd sg13_lv_pmos w=5u l=0.13u
XMgnd_p2 gnd_stack cal_dn vdd vdd sg13_lv_pmos w=10u l=0.13u

* sink the replica branch through a copy of the down sink while cal_dn is on
* With the main sink held on vctrl the replica node would only charge, and the amplifier would rail the sink.
* The copy keeps the loop closed, so the main sink still carries the up current.
XMcopy_bot ncopy vbnc ncopy_s vss sg13_lv_nmos w=22u l=0.3u ng=4
XMcopy_top ncopy_s vbnc vss vss sg13_lv_nmos w=11u l=0.5u
XMcopy_sw replica cal_dn ncopy vss sg13_lv_nmos w=4u l=0.13u ; matches the down main switch

* invert code[4]
XMcode4_n code4b code4 vss vss sg13_lv_nmos w=0.5u l=0.13u
XMcode4_p code4b code4 vdd vdd sg13_lv_pmos w=1u l=0.13u

* pass the up drives on to the second pair while code[4] is high, else hold that pair off
* Pass gates add only their off junctions to the drives at the lower codes. At the upper codes the second
* pair's gates lag by 13 to 31 ps, both alike, so that pair still makes before it breaks.
XMpass_gm_n gate_main_hi code4 gate_main vss sg13_lv_nmos w=1u l=0.13u
XMpass_gm_p gate_main_hi code4b gate_main vdd sg13_lv_pmos w=1u l=0.13u
XMoff_gm gate_main_hi code4 vdd vdd sg13_lv_pmos w=0.5u l=0.13u
XMpass_gd_n gate_dummy_hi code4 gate_dummy vss sg13_lv_nmos w=1u l=0.13u
XMpass_gd_p gate_dummy_hi code4b gate_dummy vdd sg13_lv_pmos w=1u l=0.13u
XMoff_gd gate_dummy_hi code4 vdd vdd sg13_lv_pmos w=0.5u l=0.13u

Cw_pout pout vss 6f ; 30 um of M2
Cw_nout nout vss 6f ; 30 um of M2
Cw_replica replica vss 8f ; 40 um of M2
Cw_vbnc vbnc vss 7f ; 35 um of M2 with the copy sink
Cw_ncopy ncopy vss 4f ; 20 um of M2
Cw_psrc psrc vss 4f ; 20 um of M2
Cw_vcas vcas vss 4f ; 20 um of M1
.ends cp
