Oscillator start-up at the slow corner
======================================

With a 20 um pair and its tail mirrored from a resistor to vdd, the oscillator ran at tt but barely grew at ss: the
scratch oscillator deck at ss showed single-ended amplitudes of 0.02 to 0.18 V after 6 ns, and an AC run of the tank
admittance gave a start-up loop gain of 0.84 in band 0. The reference current fell with the low supply and the high
resistors of that corner while the coil losses rose. The tail is now mirrored from a beta multiplier whose current
holds within a few percent over the corners, and the pair is 96 um wide. The same AC run now gives a gain of 2.1 in
band 0 and 2.9 in band 7 at ss.
