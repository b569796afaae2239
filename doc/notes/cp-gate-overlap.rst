Make-before-break drive held the up dummy on
=============================================

The first local drive for the steering switches made each gate fall about five times faster than it rose. In the pump
bench at tt (schematic, codes 0 and 12, vctrl = 0.35 V and 0.85 V) the static offset came to 127 ps at code 0 and
vctrl = 0.85 V. The dummy gate of the up pair rose so slowly that it reached only 0.38 V within the 150 ps reset
pulse, so the dummy never turned off and the up current split between vctrl and the replica for the whole pulse. The
pull-ups were widened until each gate rises about half as fast as it falls. The overlap then lasts about 30 ps, and
the same run gave 63 ps at code 0 and vctrl = 0.85 V and under 6 ps at code 12.
