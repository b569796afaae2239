Detector fit's operating point at slow_cold
===========================================

With the regulated cascode on the pump's up source, the model bench stopped at slow_cold in its first detector run
(bench/fit_pfd.sp). The operating point failed gmin stepping and source stepping, and ngspice's transient operating
point then stopped at its first time point on the node ref. The pump bench had run at the same crossing without
trouble.

Cause: the pump bench guides its operating point with node sets on the detector's cores, the replica node and the
sink's cascode gate, and the detector fit had none. The regulated cascode's amplifier adds a high-gain loop, and at
ss and -40 C the unguided solver found no way into it.

Fix: the detector fit takes the pump bench's node sets. The failing run, repeated in a copy of its folder with the
node sets added, found its operating point by source stepping and finished. The model bench at slow_cold then ran
through (Crossings of the ranges, model bench on commit c4f1c71), and the CI corners gave the same figures as the
run before the change. The pump fit and the pump's noise run take no node sets and ran at every corner and crossing.
