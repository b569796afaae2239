* Control-voltage forcing

.subckt vforce force vctrl vdd vss

* invert the select
XMinv_n force_b force vss vss sg13_lv_nmos w=0.5u l=0.13u
XMinv_p force_b force vdd vdd sg13_lv_pmos w=1u l=0.13u

* power the divider through a PMOS pair and an NMOS pair
* Switches in the supply legs see the full gate drive, while at the tap both polarities would sit near threshold.
XSp_outer p_mid force_b vdd vdd sg13_lv_pmos w=100u l=0.13u ng=20
XSp_inner top force_b p_mid vdd sg13_lv_pmos w=100u l=0.13u ng=20
XSn_inner bottom force n_mid vss sg13_lv_nmos w=40u l=0.13u ng=8
XSn_outer n_mid force vss vss sg13_lv_nmos w=40u l=0.13u ng=8

* park the middle nodes at the far rail when off
* The string then floats at vctrl, and the inner devices see VSG = vctrl - vdd and VGS = -vctrl, so neither
* leaks into vctrl. A middle node held at its own pair's rail leaves a device at VGS = 0 with vctrl across it.
XMpark_p p_mid force_b vss vss sg13_lv_nmos w=0.5u l=0.13u
XMpark_n n_mid force vdd vdd sg13_lv_pmos w=1u l=0.13u

* divider, three rppd units in series, four in parallel, on each side of the tap
* The tap's own 0.375 units of source resistance are part of Rcal_eff.
XRdiv1 top div1 vss rppd w=1u l=6.54u b=0 m=4
XRdiv2 div1 div2 vss rppd w=1u l=6.54u b=0 m=4
XRdiv3 div2 tap vss rppd w=1u l=6.54u b=0 m=4
XRdiv4 tap div4 vss rppd w=1u l=6.54u b=0 m=4
XRdiv5 div4 div5 vss rppd w=1u l=6.54u b=0 m=4
XRdiv6 div5 bottom vss rppd w=1u l=6.54u b=0 m=4

* Rcal, one rppd unit nine times in parallel
XRcal tap vctrl vss rppd w=1u l=6.54u b=0 m=9

Cw_top top vss 3f ; 15 um of M2
Cw_bottom bottom vss 3f ; 15 um of M2
Cw_tap tap vss 3f ; 15 um of M2
.ends vforce
