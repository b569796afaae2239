Cycles bench's first operating point at ff
==========================================

The CI run of commit 201e7e2 failed: the cycles bench at ff had not finished after its 40 minutes. Its first run
(vmid_band4) never left the operating point. Dynamic and true gmin stepping failed, as they do at every corner of
this bench, then source stepping failed too, and ngspice's transient operating point that followed did not finish.

Cause: the commit before it had added a 2 fF wire estimate on bias_n, the node between the oscillator's tail bias
and its filter. A capacitor takes no part in the DC solution, and the same deck without that one element completed
source stepping in a scratch run of the bench's own files. The operating point of the whole IP at ff rests on
source stepping finding the running state of the oscillator's beta multiplier, and a change in the matrix's order
was enough to lose it.

Fix: the bench's first run now sets node sets on the oscillator's tail bias near its running state over the corners
(bias_n and bias_f at 0.55 V, the mirror at 0.62 V; ``FIRST_NODESETS`` in bench/cycles_bench.py). The later runs take
their operating point from the first, as before. With them the scratch run of the failed deck completed source
stepping, and the cycles bench ran through at tt, ss and ff (run cyc3 on commit 48c636a).

What stays: gmin stepping still fails in this bench, so the first operating point still ends in source stepping,
now steered by the node sets. The loop, settle and model benches took the same netlist at tt, ss and ff in that CI
run without a failure.
