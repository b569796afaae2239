Counters at the prescaler rate at ss
====================================

The first stage of the counters divides pre_out by 3 in two TSPC flops and runs at half the input
frequency, 3.6 GHz for a 7.2 GHz input. Driven from a sharp clock at ss, the original stage
divided correctly up to 4.0 GHz and failed at 4.4 GHz (scratch counters deck at ss with an
inverter-driven clock, schematic). Driven from the prescaler's converter, whose edges are slower,
it failed already at 3.6 GHz. q0 rose to only about 0.9 V, decayed while pre_out was low, and fb
came out at 24 and 26 input periods for N = 30 (scratch divider deck at ss, 7.2 GHz, schematic).

Taking the NOR of q0 and q1 in the NMOS stack of the middle stage, so that no stage stacks three
PMOS devices, was slower (q0 rose to 0.6 V at 3.6 GHz) and is not kept. The kept stage widens both
flops, the three stacked PMOS devices from 2 um to 4 um, and the converter drives it with a 5 um
and 10 um output inverter. The whole divider then divides correctly at ss up to 7.2 GHz and fails
at 7.6 GHz for N = 33, where q0 sometimes comes after two prescaler periods instead of three
(divider bench and a scratch divider deck at ss, schematic). The counters, not the prescaler,
therefore set the highest frequency of the divider at ss, about 3.8 GHz at pre_out.
