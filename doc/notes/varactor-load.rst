Varactor load on vtune larger than planned
==========================================

The filter was sized for 0.15 to 0.3 pF of varactor on vtune. The oscillator bench measures 572 fF at tt, 541 fF at
ss and 605 fF at ff (small-signal, largest over bands and control voltage, schematic), because both varactor halves
load vtune in parallel at the loop's frequencies. With that load the third pole moves down, and the margin of the
built filter at a 2.4 MHz crossover is 60.1 degrees at tt (osc bench, tt, schematic, with the 2.5 ns sampling
delay) against 64.5 degrees with 0.3 pF. That still clears the 55 degrees of the specification, so C3 was kept.
The calibration's count target is computed with the measured 0.57 pF.
