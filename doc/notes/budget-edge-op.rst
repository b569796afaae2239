Edge noise runs stalled on the operating point
==============================================

The first deck of the edges' noise held the whole set of clock paths at once: refbuf, both clock drivers, the
counters, the detector, the monitor and the pump with its bias and DAC, with each edge's node held at vdd/2 in turn.
Every operating point failed gmin stepping and took 7 to 12 s of source stepping, and some fell back to a transient
operating point that took minutes (scratch runs, tt, schematic). Each edge needs two solutions (the operating point
and the noise run), so the deck would have taken over five CPU minutes. Adding rshunt = 1e12 made it worse: the
transient operating point stopped with a time step too small.

Single cells converged in well under a second. The trouble came from cells with dynamic nodes or a high-gain loop
meeting in one matrix: the counters' TSPC nodes float with the clock static, the monitor's sticky flags and Johnson
counter are bistable, and the pump's replica amplifier rails whenever a detector state leaves the replica node open.
The monitor with the detector alone took 5 s a solution.

The deck now runs in three parts (the reference path into the detector, the counters into the fb driver, and the fb
driver into the detector), each with the nodes where it meets the others held. The pump stays as the load of up and
dn, with a bench current source in place of its DAC and its replica amplifier's output and input held at the lock
voltage. The monitor is left out, so the input buffers that it hangs on ref, fb, up and dn are missing from those
nodes' capacitance. The fourteen edges then take about 15 CPU seconds in all, 10 of them in the reference part.
