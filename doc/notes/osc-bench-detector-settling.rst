Detector settling in the oscillator bench
=========================================

This note concerns the scratch version of the osc bench that runs the oscillator with the amplitude loop
(design note on the oscillator amplitude loop). The repository's osc bench does not have these steps yet, because
the oscillator does not have the loop yet.

The osc bench starts each 3.4 ns run from a 20 mV kick, and the detectors' gates, which are coupled to the tank
and biased through 52 kohm, take their DC level back only over the next 10 ns or so. The first bench with the
amplitude loop took the zero of the detector's error at the end of each run, and that zero lay at a swing of
0.223 V a side in band 3 at tt. The settled loop held 0.200 V there: a time-scaled scratch transient of the
oscillator and the loop (both loop capacitors divided by eight, 1.5 us, schematic) settled at 0.2003 V, and two 20 ns
runs of the bench's deck put the zero at 0.2004 V. Setting the detector's output node to the replica's level at the
start of each run moved the 3.4 ns zero only to 0.209 V.

The bench now makes two 20 ns runs at each corner, at the first band's Vmid, the second moved by the first's
error, and takes the settled zero between them. The 3.4 ns runs' error at that zero, with its sign changed, then
corrects every 3.4 ns run before the zeros are found. The bench prints it as amp_detector_settle_mv, 7.7 to 27.6 mV
over the corners and crossings (runs osc_j_<corner>). A single 20 ns run at the 3.4 ns zero was tried first, and it
left the swing at ss 6 % under that of a scratch pair of 20 ns runs, because the correction depends on the swing
at which it is measured.
