Varactor followers in the transistor loop
=========================================

The oscillator with its varactors biased from vcoref and its channels on followers of vtune (design note on supply
pushing) met every osc bench row at the CI corners and the crossings, and the model bench at tt locked with 2.12 and
2.15 MHz. Together with the pump of the regulated cascode and the prescaler with more latch gain it then failed the
clean CI run of ``.ci/run`` in two benches, while the other 39 rows of the specification and the project passed. It was
taken out of the oscillator again, and the pump and the prescaler stayed.

Loop bench at tt
----------------

The loop bench's first transient (preview) stopped at its first time point with "timestep too small", on the node
xdut.xvco.shift. The operating point of the whole top level, with the bench's initial conditions on the tank, vctrl,
the filter's zero and vtune, failed gmin and source stepping, and ngspice's transient operating point left vcoref's
ladder at 0.40 V instead of 0.78 V, with the core of its beta multiplier at 0.09 V. The followers' sinks then
carried almost nothing, so shift was held by capacitors alone. The osc bench and the cycles bench, whose operating
points have fewer initial conditions, found vcoref at 0.785 V.

Cause: the beta multiplier's start-up leaks of a few tens of nA, chosen because they do not follow vdd, are too
weak to pull the multiplier out of its low state in an operating point that is already hard to find. Fix before the
design comes back: a start-up device that is switched off once the multiplier runs, as the accumulation varactor's
reference had (design note on the supply sensitivity of the accumulation varactor's reference), and node sets for
vcoref's outputs in the benches that start from initial conditions.

Cycles bench at ss
------------------

At N = 32 in band 5 the bench read a gain of 194 MHz/V between its two runs near lock, where the osc bench gives 368,
and the lead run's error grew from -57.8 to -59.4 ps over the ten cycles, one cycle that corrected the wrong way
(lock_correction = 1). The bench carries the state of one run into the next so that the varactor bias has settled.
The upper group's gates are fed through 42 kOhm and coupled through 0.5 pF, a time constant of about 25 ns, where
the design before it had the group on the tank with no feed at all. A step of vtune between runs moves the mean of
those gates, which then settles over several runs, so the frequency drifted during the measurement and the gain
and the predicted lock voltage came out wrong.

Fix before the design comes back: feeds short enough that the gates settle within a run (the 4.2 kOhm of the other
groups cost up to 3 % of start-up gain on the upper group, design note on loss in the varactor bias feeds), or a
cycles bench that waits that long after each step of vtune.

Figures of the failed run: every other row met, the jitter estimate 0.287 to 0.550 ps over the corners (model
bench, estimate from the noise budget). The run's folder was not kept.
