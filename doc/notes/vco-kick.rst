Oscillator kick in the bench
============================

The first bench started the oscillator with an initial condition of 0.2 V on each tank node. Because the coil ties
both nodes to vdd through a few ohms, the operating point held about 100 mA in the coil at the start, and several
runs stopped with a time step too small on vtune. The bench now sets the tank nodes 10 mV either side of vdd, which
puts about 5 mA in the coil, close to its current in steady oscillation, and every run of the oscillator bench at tt
starts without error.
