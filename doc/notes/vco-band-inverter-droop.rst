Slice divider loading the band inverter
=======================================

The lower half of the varactor slice takes its bias from band2_inv through a divider. The first divider was 2.1 and
2.7 kohm, so in bands 0 to 3 it drew 250 uA from the band inverter, whose 2 um PMOS let band2_inv sag to 0.96 V at tt
(operating point of the scratch oscillator deck, schematic). The upper half of the slice, the gate of the bank 2
switch and the tail step of bank 2 all saw 0.96 V instead of vdd, and the slice was tuned around that error.

Both slice dividers are now 0.5 um rppd of 50 to 100 kohm, which draw about 40 uA together, and the inverter is twice
as wide, so band2_inv stays within a few millivolts of vdd. The slice ratios were then set again on the osc bench.
