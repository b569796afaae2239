Impulse-sensitivity window at the end of the run
================================================

The model bench stopped at tt_cold_low (tt, 1.14 V, -40 C, wcs) with "no kicked edge within a quarter period of
41.2454 ns" in the oscillator's impulse-sensitivity runs for N = 31 (run filter_x of the crossings).

Cause: the phase step of the last kick is read over a window that ended at the run's end. The reference run's last
rising edge fell 0.2 ps before that end, and the kicked run, delayed by its kicks, crossed zero just after it, so
its matching edge was never written. The measurement took the missing edge for a lost one and stopped. Whether it
happens depends only on where the reference's edges fall against the stop time, so any corner can meet it.

Fix: the last kick's window now stops a quarter period before the run's end (``isf_samples`` in
py/ormeld/vco_noise.py). A kicked edge that moved by less than a quarter period, the most that the measurement
accepts, then always lies inside the run. The model bench at tt_cold_low ran through on commit 7ce6c56.

Test: tests/test_vco_noise.py gives a reference edge 0.008 periods before the end and a kicked run delayed by
0.1 rad; the old code stops with the same message, and the new one returns the step. The same test still refuses a
kicked run that loses an edge inside the window.
