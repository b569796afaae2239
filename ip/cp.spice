* Current-steering charge pump

.subckt cp up upb dn dnb cal_up icp vctrl vdd vss

* input, self-cascoded diode fed by the DAC
XMin_top pin icp vdd vdd sg13_lv_pmos w=32u l=0.5u ng=4 ; triode, 8 to 1 below the lower device
XMin_bot icp icp pin vdd sg13_lv_pmos w=128u l=0.3u ng=16 ; 0.25 V headroom at 300 uA, ss

* up source, same self-cascode
XMsrc_top psrc icp vdd vdd sg13_lv_pmos w=32u l=0.5u ng=4
XMsrc_bot pout icp psrc vdd sg13_lv_pmos w=128u l=0.3u ng=16

* steer the up current into vctrl or into the replica node
* Both switches sit in triode, so the current splits by drain voltage while both conduct. Keep them
* narrow, so that a few millivolts between replica and vctrl move little charge at code 0.
XMup_main vctrl gate_main pout pout sg13_lv_pmos w=4u l=0.13u ; own well at pout, no body effect near vctrl = 0.35 V
XMup_dummy replica gate_dummy pout pout sg13_lv_pmos w=4u l=0.13u

* down sink, self-cascode driven by the amplifier
XMsnk_bot nout vbnc nsnk vss sg13_lv_nmos w=22u l=0.3u ng=4 ; gate 0.47 V at ff code 0 to 0.86 V at ss code 31
XMsnk_top nsnk vbnc vss vss sg13_lv_nmos w=5.5u l=0.5u

* steer the down current from vctrl or from the replica node
XMdn_main vctrl gate_dn_main nout vss sg13_lv_nmos w=4u l=0.13u
XMdn_dummy replica gate_dn_dummy nout vss sg13_lv_nmos w=4u l=0.13u

* hold the replica node at vctrl, NMOS and PMOS input halves summed at vbnc
* The replica node is on the diode side of each half, so a high replica raises vbnc and the sink.
* Keep the inputs narrow and the loads long. The high gate voltages keep each output device out of
* triode at the ends of the range, and the loads then sit near vbnc, which cancels most of the
* offset between the halves.
XMan_rep nd replica ntail vss sg13_lv_nmos w=0.5u l=1u
XMan_ctl vbnc vctrl ntail vss sg13_lv_nmos w=0.5u l=1u
XManl_d nd nd vdd vdd sg13_lv_pmos w=1u l=2u
XManl_o vbnc nd vdd vdd sg13_lv_pmos w=1u l=2u
XMan_tail ntail icp vss vss sg13_lv_nmos w=0.5u l=4u ; gate on the pump bias, never off
XMap_rep pd replica ptail vdd sg13_lv_pmos w=2u l=1u ; well at vdd, body effect lifts ptail at vctrl = 0.35 V
XMap_ctl vbnc vctrl ptail vdd sg13_lv_pmos w=2u l=1u
XMapl_d pd pd vss vss sg13_lv_nmos w=0.5u l=2u
XMapl_o vbnc pd vss vss sg13_lv_nmos w=0.5u l=2u
XMap_tail ptail icp vdd vdd sg13_lv_pmos w=2u l=1u ; Icp / 40

* compensate the replica loop
XRz vbnc zc vss rppd w=1u l=6.54u b=0
XCc zc vss cap_cmim w=18u l=18u ; 0.5 pF
XCr replica vss cap_cmim w=20u l=20u ; 0.6 pF, holds the node through steering steps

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

* drive the down pair, make before break, rising faster than falling
XMgn_n gate_dn_main dnb vss vss sg13_lv_nmos w=1.5u l=0.13u
XMgn_p gate_dn_main dnb vdd vdd sg13_lv_pmos w=5u l=0.13u
XMgnd_n gate_dn_dummy dn vss vss sg13_lv_nmos w=1.5u l=0.13u
XMgnd_p gate_dn_dummy dn vdd vdd sg13_lv_pmos w=5u l=0.13u

Cw_pout pout vss 6f ; 30 um of M2
Cw_nout nout vss 6f ; 30 um of M2
Cw_replica replica vss 8f ; 40 um of M2
Cw_vbnc vbnc vss 5f ; 25 um of M2
.ends cp
