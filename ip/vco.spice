* Ormeld LC oscillator core

.subckt vco vtune band0 band1 band2 tank_p tank_n vdd vss

* invert band bits
XMinv0p band0_inv band0 vdd vdd sg13_lv_pmos w=1u l=0.13u
XMinv0n band0_inv band0 vss vss sg13_lv_nmos w=0.5u l=0.13u
XMinv1p band1_inv band1 vdd vdd sg13_lv_pmos w=1u l=0.13u
XMinv1n band1_inv band1 vss vss sg13_lv_nmos w=0.5u l=0.13u
XMinv2p band2_inv band2 vdd vdd sg13_lv_pmos w=4u l=0.13u
XMinv2n band2_inv band2 vss vss sg13_lv_nmos w=2u l=0.13u

* cross-coupled pair and tail
XMpair_p tank_p tank_n tail vss sg13_lv_nmos w=288u l=0.13u ng=144 ; low current density for gm/I, start-up gain 2.3 at ss
XMpair_n tank_n tank_p tail vss sg13_lv_nmos w=288u l=0.13u ng=144
XMtail tail bias_f vss vss sg13_lv_nmos w=10u l=0.5u ng=5 m=9 ; 9 times the reference, 2 mA in band 7
Cw_tail tail vss 12f ; 60 um at 0.2 fF/um

* add tail current with each closed bank switch
* A bank capacitor lowers the frequency and the coil's parallel resistance with it, so each closed switch adds
* current in proportion to its capacitor. The swing is then the same in every band, and so is the shape of Kv.
XMstep0 step0 bias_f vss vss sg13_lv_nmos w=2u l=0.5u m=1 ; 43 uA
XMstep0_sw tail band0_inv step0 vss sg13_lv_nmos w=1u l=0.13u m=1
XMstep1 step1 bias_f vss vss sg13_lv_nmos w=2u l=0.5u m=3
XMstep1_sw tail band1_inv step1 vss sg13_lv_nmos w=1u l=0.13u m=3
XMstep2 step2 bias_f vss vss sg13_lv_nmos w=2u l=0.5u m=6
XMstep2_sw tail band2_inv step2 vss sg13_lv_nmos w=1u l=0.13u m=6
Cw_bias_f bias_f vss 8f ; 40 um along the tail row

* bias the tail with a beta multiplier
* Use this rather than a resistor to vdd, which left the ss corner with too little current to start.
XMref bias_n bias_n vss vss sg13_lv_nmos w=10u l=0.5u ng=5
XMdeg mirror bias_n degen vss sg13_lv_nmos w=10u l=0.5u ng=5 m=4
XMmirror_a mirror mirror vdd vdd sg13_lv_pmos w=40u l=0.3u ng=10
XMmirror_b bias_n mirror vdd vdd sg13_lv_pmos w=40u l=0.3u ng=10
XRdegen degen vss vss rppd w=2u l=4.6u b=0 ; sets 0.22 mA reference
XRstart mirror vss vss rppd w=0.5u l=200u b=0 ; start-up leak, 6 uA
XCbias bias_n vss cap_cmim w=10u l=10u

* filter the bias into the tail gates
* The tail copies the reference nine times and more, and at 125 C the frequency falls by 14 to 127 MHz/mA with the
* tail current over the corners and crossings, so the bias network's white and flicker noise would reach the tank
* around the loop's 2 MHz, where the loop no longer removes it. The pole at 58 to 89 kHz over the corners takes it
* down by 27 to 31 dB there.
* The resistor carries only the tail gates' leakage, under 2 nA, so the tail moves by under 0.2 %, and the gates
* settle with a time constant of at most 2.8 us after power-up.
XRbias_filter bias_n bias_f vss rppd w=0.5u l=385u b=0 ; 174 to 220 kohm over the corners
XCbias_filter bias_f vss cap_cmim w=87u l=87u ; at least 10 pF at bcs, under the tail's row
Cw_bias_n bias_n vss 2f ; 10 um from the reference to the filter

* varactor bias, referenced to vss
* Every group is coupled to the tank through cap_cmim and biased from this reference, so a step of vdd moves no
* varactor gate.
Xvaractor_ref ref low_ref slice_ref sink_bias vdd vss vcoref

* shift vtune down for the upper groups and the lower group
* A gate bias referenced to vss cannot come within 0.1 V of vdd at ss, so the channels of these groups sit a
* follower's Vgs below vtune instead, 0.45 V for the upper groups and 0.25 V for the lower group. The followers'
* Vgs track the varactors' own threshold. Below about 0.5 V of vtune the upper groups' sink leaves saturation,
* where those groups are fully on and tune little anyway.
XMfollow vdd vtune shift vss sg13_lv_nmos w=4u l=0.5u
XMsink shift sink_bias vss vss sg13_lv_nmos w=64u l=8u m=4 ; 34 uA
XCshift shift vss cap_cmim w=12.9u l=12.9u ; RF ground, as C3 is for vtune
XMfollow_low vdd vtune shift_low vss sg13_lv_nmos w=20u l=1u ; weak inversion for the small Vgs
XMsink_low shift_low sink_bias vss vss sg13_lv_nmos w=64u l=8u m=1 ; 9 uA
XCshift_low shift_low vss cap_cmim w=12.9u l=12.9u
Cw_shift shift vss 12f ; 60 um along the upper groups
Cw_shift_low shift_low vss 8f ; 40 um along the lower group
Cw_sink_bias sink_bias vss 20f ; 100 um from the reference

* tuning varactors, upper group
XCvar_p tank_p var_p cap_cmim w=18.3u l=18.3u ; 0.5 pF, six times the group
XCvar_n tank_n var_n cap_cmim w=18.3u l=18.3u
XMvar_p shift var_p shift vss sg13_lv_nmos w=2u l=0.25u ng=1 m=10 rfmode=1
XMvar_n shift var_n shift vss sg13_lv_nmos w=2u l=0.25u ng=1 m=10 rfmode=1
XRvar_p var_p ref vss rppd w=0.5u l=8u b=0 ; 4.2 kOhm, about 2.5 ns with the coupler, so the doublet lies far above the loop
XRvar_n var_n ref vss rppd w=0.5u l=8u b=0

* tuning varactors, lower group
* Its falling tail fills the rising lower flank of the upper group.
XCcouple_p tank_p low_p cap_cmim w=23.8u l=23.8u ; 0.85 pF, six times the group
XCcouple_n tank_n low_n cap_cmim w=23.8u l=23.8u
XMlow_p shift_low low_p shift_low vss sg13_lv_nmos w=2u l=0.25u ng=1 m=17 rfmode=1
XMlow_n shift_low low_n shift_low vss sg13_lv_nmos w=2u l=0.25u ng=1 m=17 rfmode=1
XRlow_p low_p low_ref vss rppd w=0.5u l=8u b=0
XRlow_n low_n low_ref vss rppd w=0.5u l=8u b=0

* varactor slice, on in bands 0 to 3 to hold Kv against the f cubed law
* A high band2 opens the pass devices and pulls both slice gates to 0 V, where the slice is depleted and hardly
* tunes.
XMslice_pass slice_bias band2 slice_ref vdd sg13_lv_pmos w=0.5u l=0.13u
XMslice_off slice_bias band2 vss vss sg13_lv_nmos w=0.5u l=0.13u
XCslice_bias slice_bias vss cap_cmim w=10u l=10u
XCslice_p tank_p slice_p cap_cmim w=10.4u l=10.4u
XCslice_n tank_n slice_n cap_cmim w=10.4u l=10.4u
XMslice_p shift slice_p shift vss sg13_lv_nmos w=2u l=0.25u ng=1 m=3 rfmode=1
XMslice_n shift slice_n shift vss sg13_lv_nmos w=2u l=0.25u ng=1 m=3 rfmode=1
XRslice_p slice_p slice_bias vss rppd w=0.5u l=8u b=0
XRslice_n slice_n slice_bias vss rppd w=0.5u l=8u b=0
XMslice_low_pass slice_low_bias band2 slice_ref vdd sg13_lv_pmos w=0.5u l=0.13u
XMslice_low_off slice_low_bias band2 vss vss sg13_lv_nmos w=0.5u l=0.13u
XCslice_low_bias slice_low_bias vss cap_cmim w=10u l=10u
XCslice_low_p tank_p slice_low_p cap_cmim w=10.4u l=10.4u
XCslice_low_n tank_n slice_low_n cap_cmim w=10.4u l=10.4u
XMslice_low_p vtune slice_low_p vtune vss sg13_lv_nmos w=2u l=0.25u ng=1 m=3 rfmode=1
XMslice_low_n vtune slice_low_n vtune vss sg13_lv_nmos w=2u l=0.25u ng=1 m=3 rfmode=1
XRslice_low_p slice_low_p slice_low_bias vss rppd w=0.5u l=8u b=0
XRslice_low_n slice_low_n slice_low_bias vss rppd w=0.5u l=8u b=0

* filter C3 at the varactors
* The lower slice's channels drive second-harmonic current into vtune, so the filter's C3 is placed here as their
* RF ground. The loop filter cell holds R3 alone.
XC3 vtune vss cap_cmim w=12.9u l=12.9u ; 0.25 pF

* switched bank, a high band bit takes its capacitors out
* Bias the switch terminals from the true bit so that an open switch sits at vdd with its gate at 0 V.
* The switches are three times the first cut, because their resistance at ss cost band 0 most of its start-up gain.
XCbank0_p tank_p bank0_p cap_cmim w=5.6u l=5.6u
XCbank0_n tank_n bank0_n cap_cmim w=5.6u l=5.6u
XMswitch0 bank0_p band0_inv bank0_n vss sg13_lv_nmos w=36u l=0.13u ng=18
XRbank0_p bank0_p band0 vss rppd w=0.5u l=10u b=0
XRbank0_n bank0_n band0 vss rppd w=0.5u l=10u b=0
XCbank1_p tank_p bank1_p cap_cmim w=7.9u l=7.9u
XCbank1_n tank_n bank1_n cap_cmim w=7.9u l=7.9u
XMswitch1 bank1_p band1_inv bank1_n vss sg13_lv_nmos w=72u l=0.13u ng=36
XRbank1_p bank1_p band1 vss rppd w=0.5u l=10u b=0
XRbank1_n bank1_n band1 vss rppd w=0.5u l=10u b=0
XCbank2_p tank_p bank2_p cap_cmim w=11.3u l=11.3u ; trimmed for the slice step
XCbank2_n tank_n bank2_n cap_cmim w=11.3u l=11.3u
XMswitch2 bank2_p band2_inv bank2_n vss sg13_lv_nmos w=144u l=0.13u ng=72
XRbank2_p bank2_p band2 vss rppd w=0.5u l=10u b=0
XRbank2_n bank2_n band2 vss rppd w=0.5u l=10u b=0

* fixed tank capacitor
XCfixed tank_p tank_n cap_cmim w=8.1u l=8.1u

.ends vco
