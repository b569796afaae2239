PFD reset pulse too long
========================

The first detector gave a reset pulse of 449 ps and a delay of 116 ps from ref to up, in a scratch run of the
detector alone with 15 fF on each output (tt, schematic). The reset stacks had long gates and the firing stacks
were 2 um wide, while each firing stack also drives the upb load through the pass gate. Widening the firing stacks
to 6 um, the release devices to 6 um and the reset stacks to 1.5 um at minimum length brought the pulse to 158 ps
and the delay to 73 ps in the same run.

The pump's steering switches turned out heavier than 10 fF, about 35 fF on up and upb and 20 fF on dn and dnb.
With those loads the pulse grew to 185 ps and upb lagged up by 15 ps. Firing stacks and release devices of 8 um,
output inverters of 3 and 6 um and pass gates of 1.2 and 2.4 um give 166 ps with the pump loads and 147 ps with
15 fF loads, with upb and dnb within 9 ps of up and dn (tt, schematic).

The pump bench now measures the reset pulse as the time both up and dn are high, with the real pump, the monitor's
input stages and the keepers on the released nodes, over all codes and the whole control range. Over the nominal run
and 30 mismatch samples it gives 151 to 157 ps at tt, 211 to 222 ps at ss and 112 to 117 ps at ff (pump bench with
30 samples, schematic), so the pulse misses 120 to 180 ps at both extremes. The pulse is set by gate delays in the
reset stacks, which spread by 1.9 to 1 from ff to ss, and a window of 1.5 to 1 cannot hold that spread. A reset
delay set by an rppd and cap_cmim time constant would spread only as those do, 1.49 to 1 from bcs to wcs, which the
window can just hold. It changes the detector's timing and the monitor's threshold, so it is left for a later change
and the target stays unmet. The static offset meets its limit with the short pulse at ff and the long one at ss in
the same runs.
