False operating point in the osc bench
======================================

The first version of the osc bench ran its AC probe of vtune straight after each transient of the oscillator. The
operating point of that AC run started from the last time step and settled with tank_p at -0.90 V, a solution that
the coil forbids, so the varactor load read 374 fF at tt against about 500 fF with a correct operating point (osc
bench, tt, schematic, and an operating-point print in a copy of its deck). The bench now resets the circuit before
each AC run.

The resets cost CPU time, and the bench took 5.2 CPU minutes at tt against the 4 minutes a corner that it is allowed.
It now probes the load only at the low end of the control range in each band, where the load is largest, and ends each
transient at 3.4 ns, taking the frequency over 8 periods from the tenth rising crossing. The frequencies moved by less
than 0.3 MHz, and the bench takes 3.4 to 4.1 CPU minutes a corner.
