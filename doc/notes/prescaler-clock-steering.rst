Prescaler latches and the clock swing
=====================================

The buffer gives about 0.18 V a side at ss into a light load, and about 0.09 V at the clock gates
once four latches with 24 um clock devices hang on it. The first redesign kept a resistor tail
under each latch and did not divide at all. The devices of this kit need about 0.75 V of gate drive
for 50 uA/um, so the clock sources sat near 0.1 V, the tail defined almost no current and each
latch carried about 0.6 mA with too little hold gain (scratch transients of the prescaler alone at
tt, 2 and 7.2 GHz, schematic).

Without a tail the clock devices set the current directly from vbias. With 12 um clock devices and
0.15 V of clock, a pair of such latches still decayed back to balance after an initial kick at ss,
because both clock devices conducted for most of the cycle (scratch latch-pair transients at ss, 2
to 8.6 GHz, schematic). A CML amplifier in front of the latches raised the clock to 0.19 V a side
at ss, but it drew 2.5 to 3 mA and the prescaler reached 8.8 to 9.3 mW at tt, against a budget of 9
mW (scratch prescaler runs at tt and ss, schematic). It is not kept.

The kept latches have no tail, 12.5 um clock devices biased from a replica at about 0.73 V and 850
ohm loads, and take the buffer output through the coupling capacitors alone. The sizes came from a
random search of the prescaler alone at ss (5.0 and 8.4 to 9.0 GHz, both moduli). The chosen set
was then checked from 4.6 to 9.2 GHz at ss and tt and from 4.6 to 7.2 GHz at ff, before the
converter and latch 5 took their present form (scratch runs, schematic). More current or smaller
loads moved the working band up and lost divide-by-2 at 5.0 GHz at ss, so the low end of the band
limits the sizing as much as the high end does.

The low end also depends on latch 3. With the switch under the a device in latch 3 cut to 6 um, to
load mcr less, the prescaler alone lost divide-by-3 at ss from 4.6 to 5.2 GHz with mc held high,
and the latches settled at about 0.1 V of swing (scratch prescaler deck at ss, schematic). The
switch is again as wide as the a device above it, and divide-by-3 then holds from 4.6 to 8.8 GHz at
ss.
