Varactor bias referenced to vss
===============================

Two designs biased the varactors from a reference referenced to vss. The first kept every channel on vtune and
moved only the gate bias to vss. It failed, because such a bias cannot rise high enough. The second put the upper
groups' and the lower group's channels on source followers of vtune. It met the osc bench's rows and cut the pushing
(design note on supply pushing), and with the fixes in the design note on the varactor followers in the transistor
loop it is the oscillator's design.

Cause
-----

The varactor's C-V curve is steepest where its gate stands about 0.40 to 0.42 V above vtune (0.30 V at
fast_hot_low, 0.49 V at slow_cold; small-signal C-V of one finger at vtune = Vmid, scratch deck, schematic). With its
gate on the tank at vdd, the upper group's steep region lay near vdd - 0.42 V, just above Vmid = vdd/2. A bias
referenced to vss comes from a source at vdd, which needs about 0.1 V across it to stay a source, and the osc bench
measures the pushing from 30 mV below the corner's supply. At the 1.14 V corners the bias can therefore reach only
about 1.0 V, which puts the upper group's steep region about 0.2 V lower than before, below Vmid at tt and far below
it at ff. The lock region then sits on the falling upper flank of every group.

With vcoref's top output at 0.84, 0.93 and 0.76 V at tt, ss and ff, the osc bench gave the figures below, with the
design of the time in parentheses (osc bench, schematic).

==========================  ==============  ==============  ===============
Figure                      tt              ss              ff
==========================  ==============  ==============  ===============
pushing_mhz_per_v           -41.8 (-326.5)  -70.7 (-316.1)  -107.6 (-405.6)
overlap_min_pct             -5.9 (45.7)     6.1 (27.7)      -11.9 (59.9)
kv_lock_mhz_per_v_6g2       202 (420)       309 (391)       124 (442)
kv_curvature_pct            66.5 (5.2)      32.6 (5.7)      103.1 (4.4)
==========================  ==============  ==============  ===============

Longer varactors have a lower threshold (about 70 mV lower at l = 0.5 um), but their Q falls to 4 near the steep
region at 6 GHz, which the start-up gain cannot afford. A PMOS varactor with its gate on vtune gains about 50 mV.
A group whose channel side is coupled to the opposite tank node sees the differential swing and has a bell twice as
wide, but its centre does not move.

Second design
-------------

The channels move down instead of the gates moving up. A source follower of vtune with a 34 uA sink puts the
channels of the upper group and the upper slice about 0.45 V below vtune, and a wide follower in weak inversion with
9 uA puts those of the lower group about 0.25 V below it. Their biases then sit at 0.61 to 0.78 V at tt, well clear
of vdd, and the followers' Vgs track the varactors' threshold, so vcoref itself only has to hold still. Below about
0.5 V of vtune the first follower's sink leaves saturation, where the upper groups are fully on and tune little
anyway. A scratch run of band 3 at tt with ideal biases of 0.80, 0.92, 0.70 and 0.62 V and the first follower alone
gave 75 mV slopes of 522, 526, 513, 509 and 477 MHz/V between 0.375 and 0.75 V (scratch oscillator deck,
schematic). The second follower was added because the lower group's 0.92 V came too close to vdd at ss.

The slices are switched by PMOS pass devices from vslice and NMOS pull-downs on band2, so they are on in bands 0
to 3 as before. The upper slice first took 0.68 V, which raised the step from band 3 to band 4 and left 20.5 %
of overlap at ss. On vslice (0.61 V) with three fingers a side it left 23.8 %, and the lower group's 17 fingers
bring it to 28.0 %.
