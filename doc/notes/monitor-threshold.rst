Monitor threshold too high
==========================

With 0.3 um gates in the delay inverters and in the sampling stages, the monitor bench gave thresholds of 170 ps
for a leading reference and 180 ps for a leading feedback (tt, schematic), which left no room for the slow corner.
Shortening those gates to 0.2 um gave 130 and 140 ps at tt and 190 and 200 ps at ss in the same bench.

With the final detector and synchroniser the same bench gives 130 and 130 ps at tt, 180 and 190 ps at ss and 90
and 100 ps at ff (schematic).
