* Weak-inversion beta multiplier

.subckt bias vbn vdd vss

* core pair, 8 to 1 in weak inversion
XMn1 nb nb vss vss sg13_lv_nmos w=40u l=0.5u ng=8 ; IC about 0.1 at 6.2 uA
XMn2 pb nb rs vss sg13_lv_nmos w=40u l=0.5u ng=8 m=8

* PTAT current set by seven units of the filter's rppd
* Iu x R1 then depends on temperature alone, because R1 is four of the same units.
XRb1 rs r1 vss rppd w=1u l=6.54u b=0
XRb2 r1 r2 vss rppd w=1u l=6.54u b=0
XRb3 r2 r3 vss rppd w=1u l=6.54u b=0
XRb4 r3 r4 vss rppd w=1u l=6.54u b=0
XRb5 r4 r5 vss rppd w=1u l=6.54u b=0
XRb6 r5 r6 vss rppd w=1u l=6.54u b=0
XRb7 r6 vss vss rppd w=1u l=6.54u b=0

* mirror
XMp3 nb pb vdd vdd sg13_lv_pmos w=8u l=2u ng=2
XMp4 pb pb vdd vdd sg13_lv_pmos w=8u l=2u ng=2

* kick the core out of its zero-current state
XMs1 kick vss vdd vdd sg13_lv_pmos w=0.15u l=20u ; about 0.1 uA pull-up
XMs2 kick vbn vss vss sg13_lv_nmos w=4u l=0.5u
XMs3 pb kick nb vss sg13_lv_nmos w=0.3u l=0.13u

* unit mirror device, shared with the pump DAC
XMp5 vbn pb vdd vdd sg13_lv_pmos w=8u l=2u ng=2
XMn6 vbn vbn vss vss sg13_lv_nmos w=2u l=1u ; unit, Vdsat about 0.1 V at Iu

Cw_nb nb vss 3f ; 15 um of M1
Cw_pb pb vss 4f ; 20 um of M1
.ends bias
