Behavioural oscillator 95 MHz off at the slow corner
====================================================

The first settling run at ss never locked: fb drifted 80 ps a cycle from the first comparison and the phase error
slipped whole cycles for 2 µs (settle bench, ss, schematic with the behavioural oscillator). The bench passed only
the first four coefficients of the fitted tuning curve to the behavioural block, while the fit had moved to a
quartic, so the block ran at 6.105 GHz where the curve gives 6.200 GHz at the preset vtune. The block now takes up
to six coefficients, the bench passes every one and fails on a longer curve, and the number of points measured
around the lock voltage follows the fit's degree.
