Second harmonic on vtune
========================

The varactor channels drive second-harmonic current into vtune. In the first whole loop at tt, vtune carried 34 mV
at 12.4 GHz and 10 mV at 24.8 GHz, because its only RF ground was C3 at the far end of the filter, and the osc bench
fed vtune through 1 kohm with no capacitor at all, so its tuning curves were taken under other conditions than the
loop's.

The filter's C3 (0.25 pF) is now placed in the oscillator, beside the varactors, and the loop filter cell holds R3
alone, so the filter is unchanged at the loop's frequencies. The osc bench drives vctrl through 1 Mohm, which leaves
it held by C1 and C2 as the pump does, and reaches vtune through the real filter cell. The bench prints
vtune_ripple_mv, half the peak-to-peak swing of vtune over the last 0.5 ns, worst over bands and control voltage.

======  ===================  ======================
Corner  vtune_ripple_mv      Differential tank peak
======  ===================  ======================
tt      17.4                 0.60 V
ss      15.7                 0.61 V
ff      21.3                 0.63 V
======  ===================  ======================

The ripple is half that of the first loop, mostly because the tank swing is smaller. Its steady effect on the
frequency is part of every tuning point the bench measures.

The oscillator's noise runs first held vtune outright, which took the ripple away, and that changed the tail's
effect on the frequency. With vtune's mean held through 500 ohm instead, so that C3 and the varactors carry the
second harmonic as in the loop (14 mV at tt), the tail step at tt moved the frequency by -0.99 MHz per mA in band 3
against -3.08 with vtune held outright, and by -7.92 against -9.64 in band 5. The pushing (-332.3 against -332.6
MHz/V in band 3) and the impulse sensitivity (rms 0.3574 against 0.3567) hardly moved (model bench runs at tt with
each deck, schematic). The noise runs now keep the ripple.

Note that vtune rises by 7 to 14 mV during the first nanoseconds of oscillation and takes about 6 ns to return,
because the varactors' mean charge changes as the swing grows and must pass through R3 (osc bench, all corners,
schematic). The bench therefore uses the mean of vtune over each measurement window as the control voltage of that
point. A first bench version drove vctrl through 10 Mohm, and the varactors' gate leakage of about 1 nA then added
another 7 mV at every point.
