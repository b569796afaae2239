* Ormeld varactor bias reference

.subckt vcoref vref vlow vslice vsink vdd vss

* beta multiplier in weak inversion
* Degenerate it with silicided poly, whose resistance rises with temperature about as fast as the Vgs difference
* of XMref and XMdeg, so the current and every drop of the rppd ladder below are nearly flat over temperature.
* The ladder then sits at a fixed voltage, and the followers in the oscillator track the varactors' threshold.
XMref core core vss vss sg13_lv_nmos w=64u l=8u
XMdeg cascode core degen vss sg13_lv_nmos w=64u l=8u m=4
XMmirror_a mirror mirror vdd vdd sg13_lv_pmos w=80u l=4u
XMmirror_b drain_b mirror vdd vdd sg13_lv_pmos w=80u l=4u
XMpcascode core pcascode_gate drain_b vdd sg13_lv_pmos w=80u l=4u
XRdegen degen vss vss rsil w=0.5u l=500u b=0 ; 8 uA
XCcore core vss cap_cmim w=10u l=10u

* hold the drain of XMdeg against vdd
* In weak inversion drain-induced barrier lowering turns any drain voltage that follows vdd into current.
XMcascode mirror cascode_gate cascode vss sg13_lv_nmos w=4u l=1u m=4
XMsource_cascode cascode_gate mirror vdd vdd sg13_lv_pmos w=80u l=4u
XMcascode_upper cascode_gate cascode_gate cascode_foot vss sg13_lv_nmos w=4u l=1u
XMcascode_foot cascode_foot cascode_foot vss vss sg13_lv_nmos w=4u l=1u

* hold the drain of XMmirror_b 0.2 V below vdd
XMpbias pbias pbias vdd vdd sg13_lv_pmos w=80u l=4u
XRpbias pbias pcascode_gate vss rppd w=0.5u l=42u b=0 ; 0.2 V
XMpbias_sink pcascode_gate core vss vss sg13_lv_nmos w=64u l=8u

* start-up
* Sense the mirror rather than the core, whose Vgs is under 0.25 V in weak inversion and too close to a device's
* leakage. The kick feeds the core directly and is off once the mirror conducts, and the sense current returns to
* vss outside the multiplier. The cascode's gate stack takes its current from the mirror too, so it gets a kick of
* its own.
XMstart_detect sense mirror vdd vdd sg13_lv_pmos w=4u l=1u ; on at the mirror's Vsg of 0.52 V and more
XMstart_pull sense vdd vss vss sg13_lv_nmos w=0.15u l=80u
XMstart_kick core sense vdd vdd sg13_lv_pmos w=0.3u l=1u
XMstart_kick_cascode cascode_gate sense vdd vdd sg13_lv_pmos w=0.3u l=1u ; the cascode's gate stack feeds from the mirror too

* start-up leaks
* Keep these beside the kicks. They hardly follow vdd, and without them the operating point's source stepping of
* the whole top level fails at ff.
XMstart_leak core vss vdd vdd sg13_lv_pmos w=0.15u l=200u
XMstart_leak_cascode cascode_gate vss vdd vdd sg13_lv_pmos w=0.15u l=100u

* output ladder, 0.78, 0.67 and 0.61 V at tt
* vref also serves as the reference of an amplitude loop.
XMsource ladder mirror vdd vdd sg13_lv_pmos w=160u l=8u ; long against drain-induced barrier lowering
XRref ladder tap_low vss rppd w=0.5u l=28.4u b=0
XRlow tap_low tap_slice vss rppd w=0.5u l=15.4u b=0
XRslice tap_slice vss vss rppd w=0.5u l=159.5u b=0

* filter every output at 100 kHz
* The varactors turn noise on these nodes into frequency at Kv. The gates take no DC current, so the resistors
* drop nothing.
XRfilter_ref ladder vref vss rppd w=0.5u l=200u b=0
XCfilter_ref vss vref vss vss sg13_lv_nmos w=36u l=36u ; 15 pF of gate oxide
XRfilter_low tap_low vlow vss rppd w=0.5u l=200u b=0
XCfilter_low vss vlow vss vss sg13_lv_nmos w=36u l=36u
XRfilter_slice tap_slice vslice vss rppd w=0.5u l=200u b=0
XCfilter_slice vss vslice vss vss sg13_lv_nmos w=36u l=36u
XRfilter_sink core vsink vss rppd w=0.5u l=200u b=0
XCfilter_sink vss vsink vss vss sg13_lv_nmos w=36u l=36u

.ends vcoref
