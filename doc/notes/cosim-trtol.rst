Logic bridges doubled the whole-loop time points
================================================

The first whole-loop preview with the logic in d_cosim took 3.8 CPU minutes for 26 ns, where the same deck with the
logic's outputs on fixed sources needs about 3 s a nanosecond (scratch runs of the loop deck, tt, schematic). The
mean step fell from the 3.2 ps cap to 1.9 ps and the rejected time points grew sixteenfold. A single A device of any
kind, even a pull-down on an unused digital node, did the same to the oscillator alone. ngspice lowers trtol from 7
to 1 whenever the deck holds an A device and prints "Reducing trtol to 1 for xspice 'A' devices". A `.options trtol`
line cannot undo it, but `set xtrtol=7` in the control section can.

The loop deck now sets xtrtol to 7, so its step is again held by the 3.2 ps cap as in the loop without the logic,
and 4 ns of the scratch run gave 1290 time points against 1291 with fixed sources.
