Loss in the varactor bias feeds
===============================

Each coupled varactor group takes its gate bias through an rppd resistor, which sits across the gate node from an AC
ground. Its conductance loads the tank at nearly the full swing. With the 4.2 kOhm feeds of the other groups on the
upper group too, the start-up gain at ss fell by 0.9 to 3.1 % against the design with that group on the tank, in
bands 0, 3, 4 and 7 at 0.35 V, Vmid and vdd - 0.35 V. The gains come from AC runs of the tank's differential
admittance with the pair's gates crossed and held, taken at the oscillation frequency that the osc bench gives for
each point (scratch decks, schematic). With 42 kOhm feeds on the upper group the gain was within -1.3 to +0.5 % of
the old design's, and within -3.0 to +1.2 % when taken at the small-signal resonance instead.

The upper group's feeds are 4.2 kOhm all the same. Its gates and the coupling capacitors form a time constant of
about 25 ns with 42 kOhm, which puts a doublet in the tuning path near 6 MHz, three times the loop bandwidth, and in
the cycles bench the gates had not settled between runs (design note on the varactor followers in the transistor
loop). With 4.2 kOhm it lies near 60 MHz. The cost is the start-up gain above and 3 % of swing at slow_cold, where
the osc bench gives a lowest swing of 0.317 V differential peak against 0.326 V with the varactors on vdd (osc bench at
the crossings, schematic).

With 42 kOhm on every group the swing rose by 11 to 13 %, the tank reached 0.36 V above vdd at ff, and the pushing,
most of which follows the swing, went to -70, -100 and -128 MHz/V at tt, ss and ff (osc bench, schematic).
