Accumulation varactor stops the transient when hot
==================================================

With sg13_hv_svaricap in the oscillator and its wells on vtune, the osc bench ran at tt, ff, slow_cold and
ff_slow_rc, and at ss, fast_hot_low and ss_fast_rc every transient stopped at its first time point with "Timestep too
small ... trouble with ... dsubw" (osc bench runs a4 and b, schematic). The operating point and AC runs at 125 °C were
unaffected.

The fault is in the kit's model of the well's junction to the substrate (dsubw), not in the varactor itself. Its
junction potential vj is 0.1 V, and with ngspice's default temperature law for diodes the potential falls through
zero at 52.5 °C and reaches -0.29 V at 125 °C. Once the well is reverse biased by more than the magnitude of that
potential, the junction charge takes the logarithm of a negative number. A one-unit transient at 125 °C ran with the
well at 0.1 V and stopped at 0.3 V, and at 0.6 V it ran at 50 °C and stopped at 60 °C (scratch decks, ss, schematic).
Neither the integration method nor starting from initial conditions helped.

The model is the kit's, so the project cannot correct it, and the lock region needs the well at 0.35 V and above.
The design was therefore not used. A scratch copy of the model with vj raised to 0.336 V ran every hot corner, and
its figures are in the note on the accumulation varactor, marked as not from the kit. A kit whose well diode keeps a
positive junction potential up to 125 °C would remove this fault.
