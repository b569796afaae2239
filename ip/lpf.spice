* Third-order loop filter

.subckt lpf vctrl vtune vss

* zero, R1 of four rppd units
XR1a vctrl r1a vss rppd w=1u l=6.54u b=0
XR1b r1a r1b vss rppd w=1u l=6.54u b=0
XR1c r1b r1c vss rppd w=1u l=6.54u b=0
XR1d r1c zero vss rppd w=1u l=6.54u b=0
XC1 zero vss cap_cmim w=200u l=200u

* ripple poles
* C3 (0.25 pF) is placed in the oscillator beside the varactors, where it is also their RF ground.
XC2 vctrl vss cap_cmim w=31.6u l=31.6u
XR3 vctrl vtune vss rppd w=1u l=30.7u b=0

Cw_zero zero vss 4f ; 20 um of M2
.ends lpf
