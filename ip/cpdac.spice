* Pump current DAC

.subckt cpdac code0 code1 code2 code3 code4 vbn icp vdd vss

* fixed part, ten units
XMfix fix vbn vss vss sg13_lv_nmos w=2u l=1u m=10
XSfix icp vdd fix vss sg13_lv_nmos w=1u l=0.13u m=10 ; always on, matches the switched bits

* binary bits, switch sized 1 um per unit
XMb0 d0 vbn vss vss sg13_lv_nmos w=2u l=1u m=1
XSb0 icp code0 d0 vss sg13_lv_nmos w=1u l=0.13u m=1
XMb1 d1 vbn vss vss sg13_lv_nmos w=2u l=1u m=2
XSb1 icp code1 d1 vss sg13_lv_nmos w=1u l=0.13u m=2
XMb2 d2 vbn vss vss sg13_lv_nmos w=2u l=1u m=4
XSb2 icp code2 d2 vss sg13_lv_nmos w=1u l=0.13u m=4
XMb3 d3 vbn vss vss sg13_lv_nmos w=2u l=1u m=8
XSb3 icp code3 d3 vss sg13_lv_nmos w=1u l=0.13u m=8
XMb4 d4 vbn vss vss sg13_lv_nmos w=2u l=1u m=16
XSb4 icp code4 d4 vss sg13_lv_nmos w=1u l=0.13u m=16

Cw_fix fix vss 3f ; 15 um of M1
.ends cpdac
