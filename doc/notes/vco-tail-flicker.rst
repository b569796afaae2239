Tail flicker through the impulse sensitivity
============================================

The first estimate took the flicker of the tail and of its bias network, like that of every other source, through
the mean over the cycle of Gamma times the device's current into each tank node, with that current split read from
the device noise deck at frozen bias points. The pair commutates the tail current, so the mean is a small remainder
of two halves of the cycle of opposite sign, and a few degrees of delay between the pair's current and its gate
voltage, which frozen bias points cannot show, move it by as much as it is worth. At tt a tail device 5 % wider
drew 0.12 mA more and moved the frequency by -0.38 MHz with vtune held, where the mean over the cycle predicted a
change of about 0.96 MHz (schematic). The bias network's flicker came out 7.8 dB higher through the mean over the
cycle than through the step. At ss, where the same step moves the frequency six times as far, the two agreed within
0.4 dB, so the error is an absolute one that matters where the sensitivity is small.

The supply-step deck now also runs the oscillator with the tail device 5 % wider, and the tail and bias sources take
their flicker through the measured change of frequency per ampere of supply current, times the mean amplitude of
their flicker current into both tank nodes. The other sources, whose flicker is far below their white noise at
1 MHz, keep the mean over the cycle.
