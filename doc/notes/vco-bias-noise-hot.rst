Oscillator bias noise at the hot crossings
==========================================

The fault
---------

The oscillator's tail copied the beta multiplier's current nine times and more with nothing between them. At
125 C the bias noise that this carried into the tank set the jitter estimate. With fast transistors at 1.26 V and
125 C and bcs passives (fast_hot_high), a crossing that no run had taken, the model bench gave 1.627 ps rms at
N = 31 and 1.624 ps at N = 32, against the specification's 1.5 ps. The oscillator's bias item was 1600 fs, 97 % of
the sum. The tail current's white part gave 754 fs and its flicker 1415 fs, through -113.7 MHz/mA (N = 31) and
-125.9 MHz/mA (N = 32) with vtune held. The crossing at 1.14 V (fast_hot_low) had given 1.464 ps, and earlier
1.81 ps, before the varactors were biased from vcoref. These figures come from the model bench with its noise
budget, fitted to the schematic benches with the extracted prescaler (run base_fhh on commit 67b0180). Like every
figure of the budget, they are estimates from simulated sensitivities and device noise.

Cause
-----

Two things add up at 125 C:

- The beta multiplier's current rises with temperature, with the lower rppd of bcs and with vdd. The oscillator
  draws 5.14 mA in band 0 at fast_hot_high, against 3.04 mA at tt (osc bench).
- The tank then swings 0.71 to 0.78 V differential, and the frequency falls steeply with the swing. At 27 C (tt,
  sf and fs), 5 % more tail current, about 120 uA, moves the frequency by +0.1 to -2.7 MHz. At the 125 C crossings,
  144 to 184 uA move it by -9.7 to -22.4 MHz (vco noise runs of the model bench at the crossings).

The bias network's current noise, the mirrors' and the reference device's flicker and white noise, therefore
became frequency noise. Around the loop's 2 MHz, the loop no longer removes it. In the device deck of the model
bench at fast_hot_high (N = 31), the two mirror devices and the reference device each put 240 to 390 pA/sqrt(Hz)
into the tank at 1.6 MHz.

Fix
---

The tail's gates and the bank's tail steps now sit behind a filter, 200 kohm of rppd (174 to 220 kohm over the
corners) and 10 pF of cap_cmim (10.2 pF at bcs). The pole lies at 58 to 89 kHz, which takes the network's noise down
by 27 to 31 dB at 2 MHz (scratch decks of the resistor and the capacitor alone, kit models, at tt and with bcs and
wcs passives at -40 and 125 C). This is the filter that the plan of the second version asks for: tail gates behind
at least 10 pF. Only the tail gates' leakage flows in the resistor, 0.29 mV at fast_hot_high (scratch operating
point of the oscillator), so the tail moves by 0.13 % and the oscillator's DC operating point stays where it was.
Over the corners the gates settle with a time constant of at most 2.8 us after power-up, inside the 20 us for which
rst_n is held.

At fast_hot_high the model bench now gives 0.443 ps at N = 31 and 0.425 ps at N = 32 (run model_fast_hot_high of
the crossings). The oscillator's bias item is 320 fs. Most of what is left is the filter resistor's own noise above
the pole. At 1.6 MHz it puts 53 pA/sqrt(Hz) into the tank, against at most 20 pA/sqrt(Hz) from each device of the
network and 37 pA/sqrt(Hz) from the tail device itself. Over the CI corners and every crossing of the supply and
temperature ranges with tt, ss and ff transistors, the estimate is at most 0.443 ps (Crossings of the ranges). This
was the first attempt.

Side effects
------------

The filter also keeps the oscillation off the beta multiplier. In a scratch transient of the oscillator alone at
slow_cold (band 3) at vdd +- 30 mV, the oscillation lifted the beta multiplier's node by 1.1 to 1.2 mV through
the tail's gate-drain capacitance before the filter. With the filter the tail gates moved by 0.24 to 0.27 mV within
the 3.4 ns run, and the beta multiplier's node did not move. The osc bench's supply pushing moved by -0.9 to
+6.3 MHz/V at the crossings: +53.2 MHz/V at slow_cold against +49.6, and +58.6 MHz/V at ff_slow_rc against +54.5,
within the row's +-60. The cause of that change was not traced further. At fast_hot_low it moved from -248.7 to -249.6 MHz/V and at ss_fast_rc from -258.9 to
-253.7 MHz/V (pending pushing_hot_crossings).

Left as it was
--------------

A flatter tail current over temperature, or the amplitude loop that sets the tail from a reference, would also
lower df/dI at 125 C. Each changes the oscillator's swing, start-up gain and Kv at every corner. The amplitude loop
is a part of the second version of its own (pending v2_amplitude_loop), so neither was tried for this fault.

The new crossing shows a tank peak of 0.414 V above vdd against the row's 0.4 V, the same figure as before the
filter (run base_osc_fhh on commit 67b0180, pending crossing_tank_peak). At tt_cold_high, one of the seven
crossings that make range adds, the bandwidth misses 1.6 MHz: 1.488 MHz for N = 31 and 1.581 MHz for N = 32. Both
lock over 110 mV above Vmid on the cold Kv curve. Before the filter, N = 31 took band 4 of a near tie there, locked
110 mV below Vmid and gave 2.328 MHz, and N = 32 gave 1.559 MHz (run base_tt_cold_high on commit 67b0180). At Vmid
bands 3 and 4 lie 54 and 56 MHz either side of 6.2 GHz there, and the filter raised both by about 2.3 MHz, which
swapped the nearer one (fits of the two model bench runs). The sixteen bands are the cure (pending
crossing_bandwidth). The model bench at tt_cold_low first stopped in the oscillator's impulse
sensitivity runs (design note on the impulse-sensitivity window at the end of the run).
