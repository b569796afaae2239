* Control-voltage forcing

.subckt vforce force_mid force_v1 vctrl vdd vss

* invert the selects
XMim_n mid_b force_mid vss vss sg13_lv_nmos w=0.5u l=0.13u
XMim_p mid_b force_mid vdd vdd sg13_lv_pmos w=1u l=0.13u
XMiv_n v1_b force_v1 vss vss sg13_lv_nmos w=0.5u l=0.13u
XMiv_p v1_b force_v1 vdd vdd sg13_lv_pmos w=1u l=0.13u

* power the divider only while forcing
XMen_mid top mid_b vdd vdd sg13_lv_pmos w=80u l=0.13u ng=16 ; 12 ohm, 0.3 % of the divider
XMen_v1 top v1_b vdd vdd sg13_lv_pmos w=80u l=0.13u ng=16

* divider, 3.5 kohm of rppd units four in parallel
* The V1 tap has 0.47 units of source resistance, which is part of Rcal_eff.
XRd1 top d1 vss rppd w=1u l=6.54u b=0 m=4
XRd2 d1 d2 vss rppd w=1u l=6.54u b=0 m=4
XRd3 d2 d3 vss rppd w=1u l=6.54u b=0 m=4
XRd4 d3 tap_mid vss rppd w=1u l=6.54u b=0 m=4
XRd5 tap_mid tap_v1 vss rppd w=1u l=6.54u b=0 m=4
XRd6 tap_v1 d6 vss rppd w=1u l=6.54u b=0 m=4
XRd7 d6 d7 vss rppd w=1u l=6.54u b=0 m=4
XRd8 d7 vss vss rppd w=1u l=6.54u b=0 m=4

* connect a tap
XSm_n tap_mid force_mid cal vss sg13_lv_nmos w=60u l=0.13u ng=12 ; 30 ohm with the PMOS at vdd/2, ss
XSm_p tap_mid mid_b cal vdd sg13_lv_pmos w=40u l=0.13u ng=8
XSv_n tap_v1 force_v1 cal vss sg13_lv_nmos w=120u l=0.13u ng=24 ; body effect at the V1 tap, 60 ohm at ss
XSv_p tap_v1 v1_b cal vdd sg13_lv_pmos w=40u l=0.13u ng=8

* Rcal, two units in parallel
XRcal cal vctrl vss rppd w=1u l=6.54u b=0 m=2

Cw_top top vss 4f ; 20 um of M2
Cw_cal cal vss 3f ; 15 um of M2
.ends vforce
