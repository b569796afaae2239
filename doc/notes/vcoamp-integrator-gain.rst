Static error of the amplitude loop's amplifier
==============================================

The loop's amplifier is a degenerated pair whose mirrors drive the integrator capacitor, so the swing settles where
the amplifier's output current is zero. Its transconductance is only about 10 uS, because the crossover must stay
under 200 kHz, so the output conductance of the mirrors decides how far the integrator voltage moves that point.

The figures are the detector's error at which the amplifier's output current is zero, with the integrator node held
by a source and the shift swept through vref (scratch DC runs of the block alone, schematic).

#. Plain mirrors of 1 um devices and a PMOS tail drive that kept the integrator node between 0.1 and 0.45 V. The
   offset ran from -33 mV at 0.1 V to +59 mV at 0.5 V at tt, a DC gain of about ten, so the swing would have moved by
   up to 20 % with the band and corner. The osc bench had not shown it, because it takes the zero of the error
   rather than of the output current.
#. The same mirrors cascoded, with each cascode biased from a diode and a resistor. The offset still moved by 4 to
   6 mV for each 0.2 V of the integrator node, and sat 15 to 26 mV off at fast_hot_low. The mirror devices ran in
   weak inversion, where drain-induced barrier lowering limits each device's gain to about twenty whatever its
   length, and at fast_hot_low the diode-side cascode left saturation.
#. Longer mirror devices (4 um, cascodes of 2 um) at the same inversion level made fast_hot_low worse, 54 mV.
#. The current design. The NMOS mirror runs in strong inversion (1 um by 4 um), and the tail drive is an NMOS with a
   10 kohm source resistor, so the integrator node sits between about 0.6 and 0.8 V, where both output cascodes
   are saturated. The offset is within 1.3 mV at 0.65 and 0.75 V at every corner and crossing, within 3.2 mV at
   0.55 V, where fast_hot_low is the worst, and within 6.5 mV at 0.85 V.
