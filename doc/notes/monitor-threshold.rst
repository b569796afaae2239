Monitor threshold too high
==========================

With 0.3 um gates in the delay inverters and in the sampling stages, the monitor bench gave thresholds of 170 ps
for a leading reference and 180 ps for a leading feedback (tt, schematic), which left no room for the slow corner.
Shortening those gates to 0.2 um gave 130 and 140 ps at tt and 190 and 200 ps at ss in the same bench.

With the final detector and synchroniser the same bench gives 130 and 130 ps at tt, 180 and 190 ps at ss and 90
and 100 ps at ff (schematic).

The monitor now takes ref and fb through buffers of its own, two equal inverters on each, so that the detector's two
clocks carry the same load. Driven through refbuf and the detector drivers, with the fb source moved so that the
offset at the detector's inputs is within 2 ps of the one applied, the bench gives 140 and 120 ps at tt, 190 and 180
ps at ss and 100 and 90 ps at ff, with no false, missed or stopped-fb flag and no count error (monitor bench,
schematic).
