Loss in the varactor bias feeds
===============================

Each coupled varactor group takes its gate bias through an rppd resistor, which sits across the gate node from an AC
ground. Its conductance loads the tank at nearly the full swing. With the 4.2 kOhm feeds of the other groups on the
upper group too, the start-up gain at ss fell by 0.9 to 3.1 % against the design with that group on the tank, in
bands 0, 3, 4 and 7 at 0.35 V, Vmid and vdd - 0.35 V. The gains come from AC runs of the tank's differential
admittance with the pair's gates crossed and held, taken at the oscillation frequency that the osc bench gives for
each point (scratch decks, schematic). The upper group's feeds are 42 kOhm, and the gain is then within -1.3 to
+0.5 % of the old design's, and within -3.0 to +1.2 % when taken at the small-signal resonance instead. The lowest
point is band 0 at 0.35 V, 0.5 % under the old design there.

The feeds of the other groups stay at 4.2 kOhm, as before. With 42 kOhm on every group the swing rose by 11 to 13 %,
the tank reached 0.36 V above vdd at ff, and the pushing, most of which follows the swing, went to -70, -100 and
-128 MHz/V at tt, ss and ff (osc bench, schematic).
