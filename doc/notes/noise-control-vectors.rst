Signs in control vectors
========================

The first device noise deck took the impulse sensitivity of each point of the cycle from a control line such as
``compose point_gn values 0.48 -0.52 -0.45``. ngspice reads the values of ``compose`` as expressions, so a negative
value after a positive one became a difference: the vector came out shorter, its elements were shifted, and several
points weighed the tank currents with values such as -2.17 or -3.87. The coil then came out at -102.4 dBc/Hz at
1 MHz (tt, schematic), 15 dB above the -117 dBc/Hz that its parallel resistance of about 415 ohm gives in closed form.
The positive lists of node voltages were read correctly, which hid the fault.

Python now writes every control vector element by element (``let point_gn[1] = -0.52``), and a test checks that
negative values keep their sign. With this change the coil gives -117.0 dBc/Hz at tt, as the closed form predicts.
