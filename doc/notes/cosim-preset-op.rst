Pump out of balance at the start of the settling runs
=====================================================

At ss the settling run drove the phase error from -202 ps the wrong way, to -313 ps over 30 reference cycles, before
it turned, and its 20 % settling time came out at 429 ns against the model's 92 ns (settle bench, ss, schematic). d_cosim
answers only after the first time step, so the operating point was solved with every logic output low, code 0
among them. The preset code arrived 35 ps into the run, and the pump's replica amplifier, compensated for a crossover
of 0.3 to 28 MHz, was still slewing when the detector was enabled 73 ns later: the replica node stood at 0.97 V
with vctrl at 0.55 V, and the down pulses lost to the up pulses (scratch run of the settle deck, ss).

The bridges now hold every output at its preset level through the operating point and the first 100 ps, after which
the logic's own outputs, already at the same levels, take over. In the same scratch run the replica node then
starts 5 mV from vctrl, and the error falls from -197 ps to -144 ps in eight cycles, as the model's does.
