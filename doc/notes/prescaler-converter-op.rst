Prescaler converter without a defined level
===========================================

To gain speed the converter was first built as an inverter held at its own threshold by a feedback
resistor, with m1_n coupled onto it through cap_cmim. Its output then rests at mid-rail when the
clock stops, and with the counters on that node the operating point did not converge at ff
(scratch prescaler and counters deck at ff, operating point, schematic). Skewing the second
inverter gave a defined level at every corner, but the skew cost so much gain that the output
stayed low at ss from 7.2 GHz in divide-by-2 (scratch prescaler runs at ss, schematic). A single
inverter after a mirror stage, with the pair inputs swapped for polarity, hung the operating point
at ss for more than ten minutes (scratch divider deck at ss, schematic).

The converter is again a pair into a PMOS mirror with two inverters, which follows the latched
level of m1 when the clock stops. With a 3 um and 6 um output inverter and the counters' first
stage at its old sizes, q0 reached only half the supply at ss and fb came out at 24 and 26 input
periods for N = 30 (scratch divider deck at ss, 7.2 GHz, schematic). The output inverter is now
5 um and 10 um and the first stage of the counters is wider. From the zero crossing of m1 to
pre_out takes about 150 ps at ss, the largest share of the modulus path described in the note
Swallow window arrives too late.
