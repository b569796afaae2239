Tuning points taken before vtune settles
========================================

The model bench feeds the oscillator's vtune from a held vctrl through the filter's R3 and C3, as in the loop.
When the tank starts, the varactors pull vtune up by about 10 mV, and vtune relaxes back to vctrl with R3 and the
varactor load, a time constant of about 6 ns. In the window where the frequency is taken (2.5 to 6 ns) vtune
still stood up to 15 mV above vctrl (model bench, tt, band 2, schematic), which is up to 7 MHz of tuning. Pairing each
frequency with the set vctrl would have shifted the whole curve by that much, and it moved the search count at
Vmid by a third of a count.

Each tuning point therefore pairs the frequency with the mean of vtune over the same whole periods. A steady
loop holds the mean of vtune at vctrl, because no DC current flows through R3, so the fitted curve is read at the
forced vctrl directly (Vmid, V- and V+).

A point that followed another one in the same run started from that run's state instead of a fresh operating point.
At ff in band 0 the point at 0.63 V then gave vtune 7 mV higher and a frequency 0.8 MHz off the curve of points
run alone (scratch runs of the tuning deck, ff, schematic). Every point now starts from a reset circuit, and the
same point gives the same result whatever ran before it.
