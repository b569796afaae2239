Oscillator bias noise at the hot crossings with fast resistors
==============================================================

The jitter estimate of the model bench is 1.81 ps rms at fast_hot_low (ff, 1.14 V, 125 C, bcs passives) for N = 31,
against the specification's 1.5 ps, and 1.49 ps at ss_fast_rc (ss, 1.14 V, 125 C, bcs passives) for N = 32. The
oscillator's bias network gives 92 % and 90 % of it. The budget first took only the flicker of the tail current and
gave 1.61 and 1.35 ps. With its whole spectrum, the white floor gives 816 fs and the flicker 1543 fs of the tail
current's item at fast_hot_low (model bench runs ``cross_fast_hot_low`` and ``cross_ss_fast_rc``, with its noise
budget, fitted to the schematic benches with the extracted prescaler, and the design note on the tail current's
white floor). Like every figure of the budget, these are estimates from simulated sensitivities and device noise.

The budget takes the bias network's noise through the change of frequency with the tail current, measured with the
tail device 5 % wider and vtune's mean held. At the N = 31 lock point that step moved the frequency by -19.7 MHz for
164 uA at fast_hot_low and by -11.7 MHz for 147 uA at ss_fast_rc, against -2.5 to +3.3 MHz for 112 to 135 uA at the
other crossings and -0.12 MHz for 0.12 mA at tt (vco noise runs of the model bench, and the design note on tail
flicker).
Two things add up at the hot crossings. The beta multiplier's current rises at 125 C and with the lower rppd of bcs,
so the oscillator draws 4.66 mA in band 0 at fast_hot_low and 4.09 mA at ss_fast_rc, against 3.04 mA at tt, and the
tank swings 0.67 to 0.75 V differential instead of 0.54 to 0.60 V (osc bench). The frequency also falls steeply with
the swing there. A scratch copy of the tail step at fast_hot_low and 1.14 V gave 6.317 GHz at 0.54 V of swing with
the tail at 0.65 of its size, and 6.195 GHz at 0.71 V with the full tail. Even at the smaller tail, 5 % more current
moved the frequency by -8.4 MHz.

A cure must hold the tail current flatter over temperature and the resistor corner, or regulate the swing, or make
the varactors' mean capacitance depend less on the swing. Each changes the oscillator's CI figures (range, band
overlap, tank peak, start-up gain at ss, Kv), so none is made here, and the jitter row at fast_hot_low stands as a
listed miss of the crossings.
