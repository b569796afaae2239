Oscillator start-up at the slow corner
======================================

The start-up gain is the ratio of the pair's negative conductance to the tank's loss conductance at resonance. You get
it from two AC runs of the differential admittance between tank_p and tank_n at the operating point, with the coil and
both buffers in place. In the first run the pair's gates are crossed to the tank as usual, and in the second they are
held at their bias, so the pair adds its capacitance and output conductance but no gain.

With a 20 um pair and its tail mirrored from a resistor to vdd, the oscillator ran at tt but barely grew at ss. The
scratch oscillator deck at ss showed single-ended amplitudes of 0.02 to 0.18 V after 6 ns, and the AC runs gave a gain
of 0.84 in band 0. The reference current fell with the low supply and the high resistors of that corner while the
coil losses rose. The tail was then mirrored from a beta multiplier whose current holds within a few percent over the
corners, and the pair was made 96 um wide, which gave 2.1 in band 0 and 2.9 in band 7 at ss.

Cutting the tail to bring the swing under 0.4 V above vdd would have taken band 0 below 2 at ss. The current design
(288 um pair, wider bank switches, 2.0 to 2.4 mA of tail current depending on the band) gives the following gains in
the same AC runs at ss (scratch decks, schematic).

=======  =========  ==========  ==========
Band     0.35 V     0.57 V      0.79 V
=======  =========  ==========  ==========
0        2.31       2.32        2.43
3        2.32       2.34        2.46
4        2.40       2.42        2.52
7        2.43       2.45        2.58
=======  =========  ==========  ==========

The lowest gain is 2.31, in band 0 at the low end of the control range.

With the varactors coupled through cap_cmim and biased from vcoref, and the upper group's feeds at 42 kOhm, the same
two AC runs, taken at the frequency at which the osc bench finds each point oscillating, gave gains within -1.3 to
+0.5 % of the design before the change in bands 0, 3, 4 and 7 at 0.35 V, Vmid and vdd - 0.35 V. The oscillator now
has 4.2 kOhm feeds on that group too, which cost 0.9 to 3.1 % of gain at ss in the same runs, so the lowest gain is
about 2.24 (scratch decks, schematic; design note on loss in the varactor bias feeds).
