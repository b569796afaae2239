Kicks through the loop filter
=============================

The first kicked transient used the tuning fit's set-up, with vctrl held by a source and the loop filter between
vctrl and vtune. A kick changes the swing for about a nanosecond, the varactors' mean charge follows the swing, and
the charge moves vtune, which then returns through R3. The phase therefore kept moving long after the swing had
recovered. One kick of 2 % of q_max at the positive peak of the tank voltage gave these values of Gamma (ss,
schematic).

===================  =========================  ===========
Time after the kick  Loop filter                vtune held
===================  =========================  ===========
0.3 ns               -0.012                     +0.041
1.4 ns               -0.037                     +0.011
3.4 ns               -0.041                     +0.009
13.3 ns              -0.047, still moving       +0.009
===================  =========================  ===========

No slot of a few nanoseconds catches the final step with the filter in place, and the part that a slot catches
depends on its length. The sine part of the sensitivity, which carries the conversion from amplitude to phase and
with it the upconversion of the bias network's flicker, came out at -0.011 with the filter and 1.3 ns slots, and at
-0.028 with vtune held (tt, schematic).

The kicked transient now holds vtune's mean with a bench source at the control voltage, which is where R3 holds it
at low offsets, and uses slots of ten periods. The source reaches vtune through 500 ohm, so vtune keeps its second
harmonic (design note on the second harmonic on vtune) and its mean settles within a nanosecond. The supply and tail
steps are taken in the same set-up, which also removes the slow start of vtune from those short runs.

The path from the swing through the varactors' charge into vtune depends on the filter's impedance at the offset,
so the loop's noise analysis takes it. The tail step gives the charge that the varactors take from the holding
source per ampere of tail current, and the budget carries the tail current through that charge and vtune's
impedance, summed with df/dI with its sign (design note on the jitter budget). The measured charge is negative at
tt, ss and ff: a wider swing gives charge back to vtune. A pair of tail steps with vtune behind R3 (7957 ohm) from
a held source confirms the sign: with the tail 5 % wider, vtune sat 0.73 mV higher from 1 to 2 ns and the
difference decayed with R3's time constant, to 0.14 mV at 9 to 10 ns (scratch runs of the bench's tail-step deck,
tt, band 3, schematic). The kicks above, at ss, moved the phase the other way while vtune was still returning from
its rise at start-up, so their sign is not that of the slow path. The sources other than the tail and its bias
have no path through vtune in the budget.
