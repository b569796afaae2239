* Detector input driver

.subckt clkdrv in out vdd vss

* isolate the upstream edge
XMpre_n mid in vss vss sg13_lv_nmos w=1u l=0.13u
XMpre_p mid in vdd vdd sg13_lv_pmos w=2u l=0.13u

* drive the detector, the monitor's buffer and the wire
* ref and fb each get one of these with the same load, so their edges match at the detector.
XMout_n out mid vss vss sg13_lv_nmos w=3u l=0.13u ; about 25 fF in under 60 ps at ss
XMout_p out mid vdd vdd sg13_lv_pmos w=8u l=0.13u

Cw_mid mid vss 1f ; 5 um of M2
.ends clkdrv
