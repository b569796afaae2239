* Ormeld 2/3 prescaler

.subckt prescaler in_p in_n mc out vdd vss

* couple the clock in
* The buffer holds the clock near vdd - 0.2 V, which would leave the clock devices no drain headroom,
* so the clock is coupled in through cap_cmim and biased again from a replica of one clock device.
XCin_p in_p ck_p cap_cmim w=20u l=20u ; 600 fF, ten times the clock gates and wire
XCin_n in_n ck_n cap_cmim w=20u l=20u
XRck_p ck_p vbias vss rppd w=0.5u l=20u b=0 ; 10 kohm, 25 MHz corner
XRck_n ck_n vbias vss rppd w=0.5u l=20u b=0
XRbias vdd vbias vss rppd w=0.5u l=15.1u b=0 ; 8 kohm, 60 uA replica current
XMbias vbias vbias vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ; 1/12.5 of a clock device

* latch 1, master of the first flop, m1 = not (a or b)
* The clock devices have no tail, so the clock swing steers the current without a stacked level.
* The series side needs both a and b low, so every state is decided by a full input swing.
XRl1p vdd m1_p vss rppd w=2u l=6.3u b=0 ; 850 ohm, 0.7 V swing at tt
XRl1n vdd m1_n vss rppd w=2u l=6.3u b=0
XMc1d s1d ck_n vss vss sg13_lv_nmos w=12.5u l=0.13u ng=8 ; sized with vbias for 5.4 to 7.2 GHz at ss after extraction
XMc1h s1h ck_p vss vss sg13_lv_nmos w=12.5u l=0.13u ng=8
XMa1 m1_p a_p s1d vss sg13_lv_nmos w=6.3u l=0.13u ng=2
XMb1 m1_p b_p s1d vss sg13_lv_nmos w=6.3u l=0.13u ng=2
XMan1 m1_n a_n x1 vss sg13_lv_nmos w=8.4u l=0.13u ng=4 ; at 10.4 um the series pair loaded a and b too much for divide-by-3 at ss
XMbn1 x1 b_n s1d vss sg13_lv_nmos w=8.4u l=0.13u ng=4
XMh1p m1_p m1_n s1h vss sg13_lv_nmos w=8u l=0.13u ng=2 ; 6.2 um held the balanced state at 125 C with bcs loads and 0.33 V of tank swing
XMh1n m1_n m1_p s1h vss sg13_lv_nmos w=8u l=0.13u ng=2

* latch 2, slave of the first flop
XRl2p vdd a_p vss rppd w=2u l=6.3u b=0
XRl2n vdd a_n vss rppd w=2u l=6.3u b=0
XMc2d s2d ck_p vss vss sg13_lv_nmos w=12.5u l=0.13u ng=8
XMc2h s2h ck_n vss vss sg13_lv_nmos w=12.5u l=0.13u ng=8
XMd2p a_n m1_p s2d vss sg13_lv_nmos w=6.8u l=0.13u ng=2
XMd2n a_p m1_n s2d vss sg13_lv_nmos w=6.8u l=0.13u ng=2
XMh2p a_p a_n s2h vss sg13_lv_nmos w=8u l=0.13u ng=2
XMh2n a_n a_p s2h vss sg13_lv_nmos w=8u l=0.13u ng=2

* latch 3, master of the second flop, m2 = a and mcr
XRl3p vdd m2_p vss rppd w=2u l=6.3u b=0
XRl3n vdd m2_n vss rppd w=2u l=6.3u b=0
XMc3d s3d ck_n vss vss sg13_lv_nmos w=12.5u l=0.13u ng=8
XMc3h s3h ck_p vss vss sg13_lv_nmos w=12.5u l=0.13u ng=8
XMa3 m2_n a_p x3 vss sg13_lv_nmos w=8.4u l=0.13u ng=4
XMr3 x3 mcr_p s3d vss sg13_lv_nmos w=8.4u l=0.13u ng=4 ; a 6 um switch lost divide-by-3 below 5.3 GHz at ss
XMan3 m2_p a_n s3d vss sg13_lv_nmos w=6.3u l=0.13u ng=2
XMrn3 m2_p mcr_n s3d vss sg13_lv_nmos w=3u l=0.13u ng=2 ; only holds m2 low while mcr is low
XMh3p m2_p m2_n s3h vss sg13_lv_nmos w=8u l=0.13u ng=2
XMh3n m2_n m2_p s3h vss sg13_lv_nmos w=8u l=0.13u ng=2

* latch 4, slave of the second flop
XRl4p vdd b_p vss rppd w=2u l=6.3u b=0
XRl4n vdd b_n vss rppd w=2u l=6.3u b=0
XMc4d s4d ck_p vss vss sg13_lv_nmos w=12.5u l=0.13u ng=8
XMc4h s4h ck_n vss vss sg13_lv_nmos w=12.5u l=0.13u ng=8
XMd4p b_n m2_p s4d vss sg13_lv_nmos w=6.8u l=0.13u ng=2
XMd4n b_p m2_n s4d vss sg13_lv_nmos w=6.8u l=0.13u ng=2
XMh4p b_p b_n s4h vss sg13_lv_nmos w=8u l=0.13u ng=2
XMh4n b_n b_p s4h vss sg13_lv_nmos w=8u l=0.13u ng=2

* delay a for latch 5
* Latch 5 closes one buffer delay after a rises, 29 ps at ss, which mc needs there. At ff the
* delay is 25 ps and mc falls 45 ps after a rises, so the hold side keeps 20 ps.
XRadp vdd ad_p vss rppd w=1u l=9u b=0 ; 2.4 kohm, swings low enough to cut the latch 5 clock off
XRadn vdd ad_n vss rppd w=1u l=9u b=0
XMadp ad_n a_p vss vss sg13_lv_nmos w=2u l=0.13u ng=2
XMadn ad_p a_n vss vss sg13_lv_nmos w=2u l=0.13u ng=2

* latch 5, retimes mc while a is low
* Latch 3 reads mcr only while a is high, so mcr holds then and mc may change at any other time.
* mc is compared with vdd/2 rather than with its complement, which would come an inverter later.
XRh1 vdd vhalf vss rppd w=0.5u l=40u b=0 ; 21 kohm each, 30 uA
XRh2 vhalf vss vss rppd w=0.5u l=40u b=0
XRl5p vdd mcr_p vss rppd w=1u l=2u b=0 ; 560 ohm, mcr low enough to cut the switch in latch 3
XRl5n vdd mcr_n vss rppd w=1u l=2u b=0
XMc5d s5d ad_n vss vss sg13_lv_nmos w=6u l=0.13u ng=2
XMc5h s5h ad_p vss vss sg13_lv_nmos w=6u l=0.13u ng=2
XMd5p mcr_n mc s5d vss sg13_lv_nmos w=6u l=0.13u ng=2 ; wide, so latch 5 follows mc well before it is full swing
XMd5n mcr_p vhalf s5d vss sg13_lv_nmos w=6u l=0.13u ng=2
XMh5p mcr_p mcr_n s5h vss sg13_lv_nmos w=5u l=0.13u ng=2 ; pulls mcr_p to 0.55 V while latch 3 reads it
XMh5n mcr_n mcr_p s5h vss sg13_lv_nmos w=5u l=0.13u ng=2

* convert to CMOS
* The pair compares m1_p with m1_n into a mirror, so out has a defined level when the clock stops.
* out rises with m1, half an input cycle ahead of a, to leave the modulus path as much time as possible.
XRtc tc vss vss rppd w=1u l=1u b=0 ; 330 ohm
XMcp dm m1_p tc vss sg13_lv_nmos w=6u l=0.13u ng=2
XMcn x m1_n tc vss sg13_lv_nmos w=6u l=0.13u ng=2
XMlp dm dm vdd vdd sg13_lv_pmos w=6u l=0.13u ng=2
XMln x dm vdd vdd sg13_lv_pmos w=6u l=0.13u ng=2
XMi1n xb x vss vss sg13_lv_nmos w=3u l=0.13u ng=1
XMi1p xb x vdd vdd sg13_lv_pmos w=6u l=0.13u ng=1
XMi2n out xb vss vss sg13_lv_nmos w=5u l=0.13u ng=2 ; sharp edges into the counters, which fail on slow ones at ss
XMi2p out xb vdd vdd sg13_lv_pmos w=10u l=0.13u ng=2

.ends prescaler
