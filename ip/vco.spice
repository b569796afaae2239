* Ormeld LC oscillator core

.subckt vco vtune band0 band1 band2 tank_p tank_n vdd vss

* invert band bits
XMinv0p band0_inv band0 vdd vdd sg13_lv_pmos w=1u l=0.13u
XMinv0n band0_inv band0 vss vss sg13_lv_nmos w=0.5u l=0.13u
XMinv1p band1_inv band1 vdd vdd sg13_lv_pmos w=1u l=0.13u
XMinv1n band1_inv band1 vss vss sg13_lv_nmos w=0.5u l=0.13u
XMinv2p band2_inv band2 vdd vdd sg13_lv_pmos w=2u l=0.13u ; also drives the slice divider
XMinv2n band2_inv band2 vss vss sg13_lv_nmos w=1u l=0.13u

* cross-coupled pair and tail
XMpair_p tank_p tank_n tail vss sg13_lv_nmos w=96u l=0.13u ng=48 ; widest that still pays, start-up gain 2.1 to 2.9 at ss
XMpair_n tank_n tank_p tail vss sg13_lv_nmos w=96u l=0.13u ng=48
XMtail tail bias_n vss vss sg13_lv_nmos w=10u l=0.5u ng=5 m=16 ; 16 times the reference, 3.5 mA
Cw_tail tail vss 6f ; 30 um at 0.2 fF/um

* bias the tail with a beta multiplier
* Use this rather than a resistor to vdd, which left the ss corner with too little current to start.
XMref bias_n bias_n vss vss sg13_lv_nmos w=10u l=0.5u ng=5
XMdeg mirror bias_n degen vss sg13_lv_nmos w=10u l=0.5u ng=5 m=4
XMmirror_a mirror mirror vdd vdd sg13_lv_pmos w=40u l=0.3u ng=10
XMmirror_b bias_n mirror vdd vdd sg13_lv_pmos w=40u l=0.3u ng=10
XRdegen degen vss vss rppd w=2u l=4.6u b=0 ; sets 0.23 mA reference
XRstart mirror vss vss rppd w=0.5u l=200u b=0 ; start-up leak, 6 uA
XCbias bias_n vss cap_cmim w=10u l=10u

* tuning varactor, gate held 0.14 V below vdd to centre the C-V curve on the control range
XCcouple_p tank_p gate_p cap_cmim w=24.5u l=24.5u
XCcouple_n tank_n gate_n cap_cmim w=24.5u l=24.5u
XMvar_p vtune gate_p vtune vss sg13_lv_nmos w=2u l=0.25u ng=1 m=24 rfmode=1
XMvar_n vtune gate_n vtune vss sg13_lv_nmos w=2u l=0.25u ng=1 m=24 rfmode=1
XRgate_p gate_p gate_bias vss rppd w=0.5u l=8u b=0
XRgate_n gate_n gate_bias vss rppd w=0.5u l=8u b=0
XRbias_top vdd gate_bias vss rppd w=1u l=8u b=0
XRbias_bottom gate_bias vss vss rppd w=1u l=60u b=0
XCgate_bias gate_bias vss cap_cmim w=10u l=10u

* varactor slice, on in bands 0 to 3 to hold Kv against the f cubed law
XCslice_p tank_p slice_p cap_cmim w=9.5u l=9.5u
XCslice_n tank_n slice_n cap_cmim w=9.5u l=9.5u
XMslice_p vtune slice_p vtune vss sg13_lv_nmos w=2u l=0.25u ng=1 m=5 rfmode=1
XMslice_n vtune slice_n vtune vss sg13_lv_nmos w=2u l=0.25u ng=1 m=5 rfmode=1
XRslice_p slice_p slice_bias vss rppd w=0.5u l=8u b=0
XRslice_n slice_n slice_bias vss rppd w=0.5u l=8u b=0
XRslice_top band2_inv slice_bias vss rppd w=1u l=8u b=0
XRslice_bottom slice_bias vss vss rppd w=1u l=60u b=0
XCslice_bias slice_bias vss cap_cmim w=10u l=10u

* switched bank, a high band bit takes its capacitors out
* Bias the switch terminals from the true bit so that an open switch sits at vdd with its gate at 0 V.
XCbank0_p tank_p bank0_p cap_cmim w=5.6u l=5.6u
XCbank0_n tank_n bank0_n cap_cmim w=5.6u l=5.6u
XMswitch0 bank0_p band0_inv bank0_n vss sg13_lv_nmos w=12u l=0.13u ng=6 m=1
XRbank0_p bank0_p band0 vss rppd w=0.5u l=10u b=0
XRbank0_n bank0_n band0 vss rppd w=0.5u l=10u b=0
XCbank1_p tank_p bank1_p cap_cmim w=7.85u l=7.85u
XCbank1_n tank_n bank1_n cap_cmim w=7.85u l=7.85u
XMswitch1 bank1_p band1_inv bank1_n vss sg13_lv_nmos w=12u l=0.13u ng=6 m=2
XRbank1_p bank1_p band1 vss rppd w=0.5u l=10u b=0
XRbank1_n bank1_n band1 vss rppd w=0.5u l=10u b=0
XCbank2_p tank_p bank2_p cap_cmim w=10.6u l=10.6u ; trimmed for the slice step
XCbank2_n tank_n bank2_n cap_cmim w=10.6u l=10.6u
XMswitch2 bank2_p band2_inv bank2_n vss sg13_lv_nmos w=12u l=0.13u ng=6 m=4
XRbank2_p bank2_p band2 vss rppd w=0.5u l=10u b=0
XRbank2_n bank2_n band2 vss rppd w=0.5u l=10u b=0

* fixed tank capacitor
XCfixed tank_p tank_n cap_cmim w=14.9u l=14.9u

.ends vco
