* Ormeld 2/3 prescaler

.subckt prescaler in_p in_n mc out vdd vss

* shift clock common mode down
* The buffer holds the clock near vdd - 0.2 V, which leaves the clock pairs no drain headroom, so
* the clock is coupled in through cap_cmim and biased again at about 0.8 V.
XCin_p in_p ck_p cap_cmim w=16u l=16u ; 380 fF, 4x the clock gates and wire
XCin_n in_n ck_n cap_cmim w=16u l=16u
XRck_p ck_p vbias vss rppd w=0.5u l=20u b=0 ; 10 kohm, 40 MHz corner
XRck_n ck_n vbias vss rppd w=0.5u l=20u b=0
XRbias vdd vbias vss rppd w=0.5u l=14u b=0 ; 7.4 kohm, 50 uA replica current
XMbias vbias vbias rbias vss sg13_lv_nmos w=1u l=0.13u ng=1 ; 1/12 of a clock pair
XRrep rbias vss vss rppd w=0.5u l=3.2u b=0 ; 1.8 kohm
Cw_ck_p ck_p vss 8f ; 40 um to four latches
Cw_ck_n ck_n vss 8f

* latch 1, master with NOR input
* m1 = not (a or b and mc), with b on a wider device instead of a third stacked level.
XRl1p vdd m1_p vss rppd w=1u l=3.5u b=0 ; 980 ohm, 0.55 V swing
XRl1n vdd m1_n vss rppd w=1u l=3.5u b=0
XMc1d s1d ck_n t1 vss sg13_lv_nmos w=6u l=0.13u ng=2
XMc1h s1h ck_p t1 vss sg13_lv_nmos w=6u l=0.13u ng=2
XMa m1_p a_p s1d vss sg13_lv_nmos w=6u l=0.13u ng=2
XMan m1_n a_n s1d vss sg13_lv_nmos w=6u l=0.13u ng=2
XMb m1_p b_p sw vss sg13_lv_nmos w=18u l=0.13u ng=2 ; 3x, outweighs a_n when a = 0 and b = 1
XMsw sw swallow s1d vss sg13_lv_nmos w=8u l=0.13u ng=2 ; swallow = 0 takes b out, leaving a toggle
XMh1p m1_p m1_n s1h vss sg13_lv_nmos w=10u l=0.13u ng=2
XMh1n m1_n m1_p s1h vss sg13_lv_nmos w=10u l=0.13u ng=2
XRt1 t1 vss vss rppd w=2u l=1u b=0 ; 165 ohm tail, 0.56 mA
Cw_m1 m1_p m1_n 2f ; 10 um pair

* latch 2, slave of the first flop
XRl2p vdd a_p vss rppd w=1u l=3.5u b=0
XRl2n vdd a_n vss rppd w=1u l=3.5u b=0
XMc2d s2d ck_p t2 vss sg13_lv_nmos w=6u l=0.13u ng=2
XMc2h s2h ck_n t2 vss sg13_lv_nmos w=6u l=0.13u ng=2
XMd2p a_n m1_p s2d vss sg13_lv_nmos w=6u l=0.13u ng=2
XMd2n a_p m1_n s2d vss sg13_lv_nmos w=6u l=0.13u ng=2
XMh2p a_p a_n s2h vss sg13_lv_nmos w=9u l=0.13u ng=2
XMh2n a_n a_p s2h vss sg13_lv_nmos w=9u l=0.13u ng=2
XRt2 t2 vss vss rppd w=2u l=1u b=0

* latch 3, master of the second flop
XRl3p vdd m2_p vss rppd w=1u l=3u b=0 ; 850 ohm
XRl3n vdd m2_n vss rppd w=1u l=3u b=0
XMc3d s3d ck_n t3 vss sg13_lv_nmos w=6u l=0.13u ng=2
XMc3h s3h ck_p t3 vss sg13_lv_nmos w=6u l=0.13u ng=2
XMd3p m2_n a_p s3d vss sg13_lv_nmos w=5u l=0.13u ng=2
XMd3n m2_p a_n s3d vss sg13_lv_nmos w=5u l=0.13u ng=2
XMh3p m2_p m2_n s3h vss sg13_lv_nmos w=5u l=0.13u ng=2
XMh3n m2_n m2_p s3h vss sg13_lv_nmos w=5u l=0.13u ng=2
XRt3 t3 vss vss rppd w=3u l=1u b=0 ; 110 ohm, 0.64 mA for the swallow path

* latch 4, slave of the second flop
XRl4p vdd b_p vss rppd w=1u l=3u b=0
XRl4n vdd b_n vss rppd w=1u l=3u b=0
XMc4d s4d ck_p t4 vss sg13_lv_nmos w=6u l=0.13u ng=2
XMc4h s4h ck_n t4 vss sg13_lv_nmos w=6u l=0.13u ng=2
XMd4p b_n m2_p s4d vss sg13_lv_nmos w=5u l=0.13u ng=2
XMd4n b_p m2_n s4d vss sg13_lv_nmos w=5u l=0.13u ng=2
XMh4p b_p b_n s4h vss sg13_lv_nmos w=5u l=0.13u ng=2
XMh4n b_n b_p s4h vss sg13_lv_nmos w=5u l=0.13u ng=2
XRt4 t4 vss vss rppd w=3u l=1u b=0

* latch 5, retimes mc while a is high
* The swallow switch in latch 1 must not move while latch 1 tracks with b high, which is the
* input cycle after a was high. This latch is open only while a is high, so mc has most of an
* output period to settle. Its swing reaches down to 0.4 V so that the switch is cut off.
XMmcb_n mcb mc vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XMmcb_p mcb mc vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
XRl5p vdd swallow vss rppd w=1u l=8u b=0 ; 2.2 kohm, 0.8 V swing
XRl5n vdd swallow_n vss rppd w=1u l=8u b=0
XMc5d s5d a_p t5 vss sg13_lv_nmos w=3u l=0.13u ng=2
XMc5h s5h a_n t5 vss sg13_lv_nmos w=3u l=0.13u ng=2
XMd5p swallow mcb s5d vss sg13_lv_nmos w=3u l=0.13u ng=2
XMd5n swallow_n mc s5d vss sg13_lv_nmos w=3u l=0.13u ng=2
XMh5p swallow swallow_n s5h vss sg13_lv_nmos w=3u l=0.13u ng=2
XMh5n swallow_n swallow s5h vss sg13_lv_nmos w=3u l=0.13u ng=2
XRt5 t5 vss vss rppd w=1u l=1u b=0 ; 330 ohm
Cw_swallow swallow vss 2f ; 10 um to the switch

* convert to CMOS
* The converter taps the master latch, half an input cycle ahead of a, to give mc more time.
XRtc tc vss vss rppd w=1u l=1.5u b=0 ; 460 ohm, 0.35 mA
XMcp dm m1_p tc vss sg13_lv_nmos w=3u l=0.13u ng=2
XMcn x m1_n tc vss sg13_lv_nmos w=3u l=0.13u ng=2
XMlp dm dm vdd vdd sg13_lv_pmos w=8u l=0.13u ng=2 ; wide, the mirror starves at ss otherwise
XMln x dm vdd vdd sg13_lv_pmos w=8u l=0.13u ng=2
XMi1n xb x vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1
XMi1p xb x vdd vdd sg13_lv_pmos w=3u l=0.13u ng=1
XMi2n out xb vss vss sg13_lv_nmos w=3u l=0.13u ng=2
XMi2p out xb vdd vdd sg13_lv_pmos w=6u l=0.13u ng=2

.ends prescaler
