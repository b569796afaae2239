* Oscillator amplitude loop

.subckt vcoamp tank_p tank_n vref gate vdd vss

* bias
XRbias vdd unit vss rppd w=0.5u l=340u b=0 ; 5 uA
XMunit unit unit vss vss sg13_lv_nmos w=4u l=1u
XCunit unit vss cap_cmim w=10u l=10u
XMleg pbias unit vss vss sg13_lv_nmos w=2u l=1u
XMpbias pbias pbias vdd vdd sg13_lv_pmos w=4u l=1u

* reference current vref/Rbelow
* The current drops vref x Rabove/Rbelow below vdd, so the wanted swing is a ratio of like resistors times a
* vss-referenced voltage and does not follow vdd.
XMrtail rtail pbias vdd vdd sg13_lv_pmos w=4u l=1u
XMrin_a rdiode vref rtail rtail sg13_lv_pmos w=8u l=0.5u
XMrin_b rgate sense rtail rtail sg13_lv_pmos w=8u l=0.5u
XMrload_a rdiode rdiode vss vss sg13_lv_nmos w=2u l=1u
XMrload_b rgate rdiode vss vss sg13_lv_nmos w=2u l=1u
XCrgate rgate vss cap_cmim w=12u l=12u ; dominant pole of the current loop
XMref shift rgate sense vss sg13_lv_nmos w=20u l=1u
XRbelow sense vss vss rppd w=1u l=134u b=0 ; 10 uA at vref = 0.35 V
XRabove vdd shift vss rppd w=1u l=76.9u b=0 ; shift 0.201 V, swing 0.221 V a side

* peak detector
* The gates are coupled to the tank and biased at vdd less the shift, so the followers' crest reaches vdd when
* the swing is about the shift, and the replica below compares at the same DC level.
XCcouple_p tank_p detect_p cap_cmim w=14u l=14u ; 0.3 pF, ten times the follower's gate
XCcouple_n tank_n detect_n cap_cmim w=14u l=14u
XRgate_p shift detect_p vss rppd w=0.5u l=100u b=0 ; 52 kohm, 10 MHz high-pass
XRgate_n shift detect_n vss rppd w=0.5u l=100u b=0
XMdetect_p vdd detect_p peak vss sg13_lv_nmos w=10u l=0.25u ; weak inversion at the mean current
XMdetect_n vdd detect_n peak vss sg13_lv_nmos w=10u l=0.25u
XChold peak vss cap_cmim w=14u l=14u ; about 1 mV of ripple at twice the tank frequency
XMsink_peak peak unit vss vss sg13_lv_nmos w=4u l=1u

* replica follower at vdd
* It runs at 3.0 times the detectors' current density. The detectors conduct only near the crests, so their
* source sits a few Ut below the crest's follower level, and the denser replica drops by about as much, which
* holds the swing within +-3.2 % over the corners and crossings.
XMreplica vdd vdd level vss sg13_lv_nmos w=6.7u l=0.25u m=2
XClevel level vss cap_cmim w=14u l=14u
XMsink_level level unit vss vss sg13_lv_nmos w=4u l=1u m=2

* cascode biases
* Each is a copy of its mirror's diode at the same current density plus 0.17 V across a resistor, so the mirror
* devices keep about that much across them at every corner.
XMleg_n ncas_feed pbias vdd vdd sg13_lv_pmos w=4u l=1u
XRncas ncas_feed ncas_base vss rppd w=0.5u l=125u b=0
XMncas ncas_base ncas_base vss vss sg13_lv_nmos w=0.5u l=4u
XMleg_p pcas unit vss vss sg13_lv_nmos w=2u l=1u
XRpcas pcas_base pcas vss rppd w=0.5u l=125u b=0
XMpcas pcas_base pcas_base vdd vdd sg13_lv_pmos w=4u l=1u

* error amplifier
* The degeneration sets the transconductance near 10 uS, which with the integrator puts the loop's crossover
* under 200 kHz. Every mirror is cascoded on both sides: with plain mirrors the output conductance gave the
* integrator a DC gain of about ten, and the swing then moved with the integrator's voltage.
XMin_a amp_a level pair_a vss sg13_lv_nmos w=2u l=2u
XMin_b amp_b peak pair_b vss sg13_lv_nmos w=2u l=2u
XRdegen pair_a pair_b vss rppd w=0.5u l=400u b=0 ; 208 kohm
XMtail_a pair_a unit vss vss sg13_lv_nmos w=4u l=1u
XMtail_b pair_b unit vss vss sg13_lv_nmos w=4u l=1u
XMload_a load_a amp_a vdd vdd sg13_lv_pmos w=8u l=1u
XMcas_load_a amp_a pcas load_a vdd sg13_lv_pmos w=16u l=1u
XMload_b load_b amp_b vdd vdd sg13_lv_pmos w=8u l=1u
XMcas_load_b amp_b pcas load_b vdd sg13_lv_pmos w=16u l=1u
XMout_a out_a amp_a vdd vdd sg13_lv_pmos w=8u l=1u
XMcas_out_a hold pcas out_a vdd sg13_lv_pmos w=16u l=1u
XMout_b out_b amp_b vdd vdd sg13_lv_pmos w=8u l=1u
XMcas_out_b turn pcas out_b vdd sg13_lv_pmos w=16u l=1u
XMturn turn_low turn vss vss sg13_lv_nmos w=1u l=4u
XMcas_turn turn ncas_feed turn_low vss sg13_lv_nmos w=4u l=1u
XMsink_hold sink_low turn vss vss sg13_lv_nmos w=1u l=4u
XMcas_sink hold ncas_feed sink_low vss sg13_lv_nmos w=4u l=1u

* integrator, 5.3 pF
* Split the capacitor between vss and vdd, so that a fast supply ramp leaves hold near half of vdd, inside its
* range of 0.5 to 0.8 V, and the tail starts near its settled current instead of waiting for the amplifier.
XChold_loop hold vss cap_cmim w=42u l=42u
XChold_top hold vdd cap_cmim w=42u l=42u

* tail drive, a rising hold raises the tail current
* hold sits one NMOS Vgs and 0.25 V above vss, which keeps the amplifier's output cascodes in saturation.
XMdrive feed hold drive_source vss sg13_lv_nmos w=10u l=1u
XRsource drive_source vss vss rppd w=1u l=61.5u b=0 ; 16 kohm
XMfeed feed feed vdd vdd sg13_lv_pmos w=8u l=0.5u
XMcopy master feed vdd vdd sg13_lv_pmos w=8u l=0.5u
XMmaster master master vss vss sg13_lv_nmos w=1u l=0.5u ; 1/90 of the tail

* filter of the tail gates
* It keeps the noise of the loop's devices off the tail above 460 kHz.
XRfilter master gate vss rppd w=0.5u l=57.7u b=0 ; 30 kohm
XCfilter gate vss cap_cmim w=87.6u l=87.6u ; 11.5 pF, 10.4 pF at the low capacitor corner

.ends vcoamp
