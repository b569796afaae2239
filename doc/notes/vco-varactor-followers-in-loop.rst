Varactor followers in the transistor loop
=========================================

The first oscillator with its varactors biased from vcoref and its channels on followers of vtune (design note on
supply pushing) met every osc bench row at the CI corners and the crossings, and the model bench at tt locked with
2.12 and 2.15 MHz. Together with the pump of the regulated cascode and the prescaler with more latch gain it then
failed the clean CI run of ``.ci/run`` in two benches, while the other 39 rows of the specification and the project
passed. It was taken out of the oscillator, and came back with the fixes at the end of this note.

Loop bench at tt
----------------

The loop bench's first transient (preview) stopped at its first time point with "timestep too small", on the node
xdut.xvco.shift. The operating point of the whole top level, with the bench's initial conditions on the tank, vctrl,
the filter's zero and vtune, failed gmin and source stepping, and ngspice's transient operating point left vcoref's
ladder at 0.40 V instead of 0.78 V, with the core of its beta multiplier at 0.09 V. The followers' sinks then
carried almost nothing, so shift was held by capacitors alone. The osc bench and the cycles bench, whose operating
points have fewer initial conditions, found vcoref at 0.785 V.

Cause: the beta multiplier's start-up leaks of a few tens of nA, chosen because they do not follow vdd, are too
weak to pull the multiplier out of its low state in an operating point that is already hard to find. Fix: kicks
that a detector switches off once the multiplier runs (design note on the start-up of the varactor reference), so
that the low state is no solution of the operating point.

Cycles bench at ss
------------------

At N = 32 in band 5 the bench read a gain of 194 MHz/V between its two runs near lock, where the osc bench gives 368,
and the lead run's error grew from -57.8 to -59.4 ps over the ten cycles, one cycle that corrected the wrong way
(lock_correction = 1). The bench carries the state of one run into the next so that the varactor bias has settled.
The upper group's gates are fed through 42 kOhm and coupled through 0.5 pF, a time constant of about 25 ns, where
the design before it had the group on the tank with no feed at all. A step of vtune between runs moves the mean of
those gates, which then settles over several runs, so the frequency drifted during the measurement and the gain
and the predicted lock voltage came out wrong.

Fix: 4.2 kOhm feeds on the upper group, as on the other groups (design note on loss in the varactor bias feeds).

Figures of the failed run: every other row met, the jitter estimate 0.287 to 0.550 ps over the corners (model
bench, estimate from the noise budget). The run's folder was not kept.

The oscillator with the fixes
-----------------------------

With the kicks and the 4.2 kOhm feeds the loop bench at tt passed: the preview ran 4.03 MHz under the fitted curve,
the loop locked with a final error of 31.4 ps against 24.3 ps with the varactors on vdd, and the model followed the
transistors within 1.73 % on the overshoot and 0.13 % on the settling (loop bench, tt, schematic). The cycles bench
passed at ss but failed at tt, with lock_correction = 4 and gains of -231 and -114 MHz/V between its runs near lock.

Step runs of the whole top level from the lead state at N = 32, with vtune moved by -20 mV and by +20 mV and the
detector off, showed why (scratch runs of the cycles deck, tt, schematic). The frequency now settles to 2 % of a step
of vtune in about 8 ns, against 1 to 2 ns with the varactors on vtune, because the followers' outputs follow vtune
with a time constant of about 2 ns and the varactor gates relax through their feeds. In the steady state the
frequency held within 0.02 MHz over 60 ns. The bench took its first frequency from 3 ns after a step of 57 mV and
its gain from a window that can open 1.5 ns after a step of 10 mV, so it read a frequency still in motion.

Followers with four times the current and width settled no faster, because their larger gates pulled vtune itself,
which then settled through R3 over about 10 ns, and they raised the curvature of Kv at tt from 6.3 to 15.8 %
(osc bench, tt, schematic). They were not kept. The cycles bench now waits 8 ns after every step of vtune before it
takes a frequency or the state that its cycles start from (design note on oscillator drift after the start of the
cycles bench).
