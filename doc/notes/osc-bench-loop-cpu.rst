Oscillator bench time with the amplitude loop
=============================================

This note concerns the scratch version of the osc bench that runs the oscillator with the amplitude loop
(design note on the oscillator amplitude loop). The repository's osc bench does not have these steps yet, because
the oscillator does not have the loop yet.

The amplitude loop settles in microseconds, and each run of the osc bench lasts 3.4 ns, so every run starts the
loop's integrator node at a chosen voltage, where its 8 pF holds it over the run. The first version stepped that
voltage by the secant of the detector's error until the error was under 1.5 mV, with one extra run at each band's
Vmid for the loop gain. It needed 78 runs at tt instead of 34 and took 3.75 CPU minutes against 1.48 (osc bench,
tt, schematic, runs osc_a_tt and osc_before_tt).

The bench now runs each band's Vmid point first, twice, on either side of the zero, and interpolates every figure to
the zero. The band's gradients then carry each other point of the band to the zero from a single run, and only a
point whose error exceeds 10 mV gets a second run. With the two 20 ns runs that correct for the detector's settling
(design note on detector settling in the oscillator bench), it makes 44 runs at tt and takes 2.58 CPU minutes, 74 %
more than before the loop (run osc_j_tt), against the 10 % that the plan allows a bench to grow. The two 20 ns
runs cost about as much as twelve short ones.

The amplifier's output current into the integrator would give the loop gain directly, but the kit's OSDI devices
give their drain current only as an instance value at the last time point, not as a vector that a transient can
save, so the bench prints the detector's error per volt of the integrator and the amplifier's transconductance
comes from a DC run of the block.
