Static offset with the real detector drivers
============================================

In the first loop, ref reached the detector from a 3 um and 8 um driver and fb from the counters' 1 um and 2 um
inverter loaded by about 40 fF, so fb's edges were three times slower. The pump bench drove both clocks through
identical bench inverters and hid the difference, which moves the zero of the net pump charge by 14 to 28 ps. Both
clocks now leave through the same clkdrv cell with the same load: the detector's gates, the monitor's own input
buffer and 10 fF of wire. The pump bench drives ref from a 50 ohm source through refbuf and clkdrv, and fb from a 3
kohm source through an inverter like the counters' last stage and clkdrv. The 20 to 80 % rise at the detector is 36
and 37 ps at tt, 49 and 50 ps at ss and 26 and 27 ps at ff for ref and fb (scratch run of the pump bench,
schematic).

With the real drivers two faults of the pump came to light, a replica loop that rang at 40 MHz and an amplifier that
could not hold the replica at the top of the range at low codes. The notes on the replica loop and on the amplifier
swing describe them and their fixes.

What remains is largest at code 0 at the ends of the control range, where the pump current is smallest. The up side
delivers the same charge at every vctrl, while the down side's main switch, whose gate drive falls with vctrl,
conducts longer at the bottom of the range and shorter at the top. With both edges aligned at tt and code 0, the
down switch carried 11.9, 10.7 and 10.0 fC at vctrl = 0.35, 0.6 and 0.85 V against 10.75 fC on the up side (scratch
run of the pump bench). Wider down switches trade one end for the other: 2, 4 and 6 um gave +2, +14 and +23 ps at
0.35 V and -15, -13 and -7 ps at 0.85 V (same scratch run at tt, code 0). The switches stay at 4 um. Mismatch adds
an offset that hardly depends on the code. In one sample at ss the detector ended the down pulse 7 ps ahead of the
up pulse, so its two reset paths are a large part of it.

The table gives the pump bench with 30 mismatch samples at each corner (schematic). The offset is the largest over
codes 0, 14 and 31 and vctrl = 0.35 V, vdd / 2 and vdd - 0.35 V, and the limit is 50 ps.

=======  ===========  =================  ===============================
Corner   Nominal      Worst of 30        Worst point
=======  ===========  =================  ===============================
tt       14.5 ps      33.1 ps            sample 2, code 0, 0.85 V
ss       19.0 ps      38.3 ps            sample 2, code 0, 0.79 V
ff       18.7 ps      29.5 ps            sample 4, code 0, 0.35 V
=======  ===========  =================  ===============================
