Accumulation varactor's well on vtune
=====================================

The accumulation varactor tunes through its well, so the well sits on vtune and brings its junction to the substrate
with it. With 56 units (l 0.5 um, w 3.74 um, Nx 1) for a lock-band Kv of 379 MHz/V at tt, the osc bench measured
1520 fF on vtune, against 511 fF for the inversion varactors at 420 MHz/V (osc bench runs a4 and base, tt,
schematic). About 12 fF of each unit's 27 fF is the well's junction, and the rest is the gates' capacitance, whose
far side the tank and the bias capacitor hold (one-unit AC run from the well at 300 MHz, l 0.3 and 0.8 um, tt,
schematic). With the filter sized for today's load, the margin that the osc bench computes from the measured response
fell from 60.8° to 49.4° at tt, and to between 46.9° and 51.6° over the other corners (runs b).

The same junction leaks. The model gives 0.52 nA for each unit at 125 °C and 0.6 pA at 27 °C, whatever the
process corner, so the 56 units draw 29.2 to 29.3 nA from vtune at ss and fast_hot_low over the control range, against
-0.15 to +0.14 nA for the inversion varactors (scratch operating points of the oscillator and coil, schematic). At
120 uA of pump current that is a static phase error of about 1.2 ps.

Longer units help a little. Thirty-six units of l 0.8 um gave 387 MHz/V with 1294 fF on vtune (osc bench run a5, tt,
schematic), at a Q of 17 instead of 24. No size of this device brings the load near today's, so a loop filter that
takes the varactor as most of C3 would be needed, with the leakage counted in the static phase error.
