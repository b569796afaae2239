Varactor bias referenced to vss
===============================

The supply pushing comes from the varactors' gate bias, which follows vdd (design note on supply pushing). A bias
referenced to vss removes it, but it cannot rise high enough to keep the varactors' steep region over the lock
region. The design below was built and simulated, missed the range and Kv figures badly, and was not committed. The
oscillator stays as it was, and the pushing stays open (pending v2_varactor_bias).

Design tried
------------

Every group was coupled to the tank through cap_cmim: the upper group through 0.6 pF, six times the group, and the
others through their existing couplers. A new block, vcoref, gave three outputs referenced to vss. A weak-inversion
beta multiplier of 7 uA fed a PMOS source and a stack of two NMOS diodes with a resistor between them. The top of
the stack biased the upper group and the upper slice, the middle the lower group, and the foot the lower slice. Each
output went through 100 kOhm and 10 pF of gate oxide, which puts the reference's own noise below 200 kHz. The slices
were switched by a PMOS pass device from the top output (an NMOS pass device for the lower slice) and an NMOS
pull-down on band2, so they were on in bands 0 to 3 as before.

Two faults of the reference were found and fixed on the way (scratch DC decks at every corner and crossing,
schematic).

#. A start-up resistor from the mirror node to vss, as in the tail's multiplier, carried a current that follows
   vdd, and the output moved by 0.6 V/V of vdd. Small leaks from vdd into the core and into the output node
   replaced it.
#. The multiplier's current still rose by 0.45 % per 100 mV of vdd, because drain-induced barrier lowering in the
   degenerated device, whose drain follows vdd, changes the small Vgs difference that sets the current. A cascode
   on that device, with its gate on the stack, brought the output's sensitivity to 0.04 to 0.08 V/V at tt, ff and
   the cold crossings. It is 0.20 V/V at ss and 0.44 V/V at ss_fast_rc, where the output sits closest to vdd.

The tail's own beta multiplier has the same fault: its reference current moves from 214.8 to 225.1 uA between
1.17 and 1.23 V at tt (scratch operating points, schematic), so the tail current and the swing follow vdd.

Why it fails
------------

The varactor's C-V curve is steepest where its gate stands about 0.40 to 0.42 V above vtune (0.30 V at
fast_hot_low, 0.49 V at slow_cold; small-signal C-V of one finger at vtune = Vmid, scratch deck, schematic). With its
gate on the tank at vdd, the upper group's steep region lies near vdd - 0.42 V, which is just above Vmid = vdd/2 at
every corner. A reference referenced to vss has to come from a source at vdd, and that source needs about 0.1 V
across it to stay a source. The osc bench measures the pushing from 30 mV below the corner's supply, so at the
1.14 V corners the reference can reach about 1.0 V. The upper group's steep region then lies about 0.2 V lower than
before, below Vmid at tt and far below it at ff, and the lock region sits on the falling upper flank of every
group. Raising the reference further puts its source in triode, and the reference follows vdd again.

Scratch runs of band 3 at tt with ideal bias sources in place of the reference show this (scratch oscillator decks,
schematic, 75 mV slopes). The biases are given for the upper group, the lower group, the upper slice and the lower
slice.

==========================================  ====================================  ========================
Gate biases                                 Kv over Vmid +- 0.15 V (MHz/V)        Pushing (MHz/V)
==========================================  ====================================  ========================
1.2, 0.67, 1.08 and 0.48 V, fixed           334 to 409                            +56
1.0, 0.47, 0.88 and 0.28 V, fixed           414, 393, 328 and 238                 +3
1.0, 0.6, 0.9 and 0.4 V, fixed              454, 401, 335 and 244                 +4
==========================================  ====================================  ========================

The first row holds the old bias levels with the supply stepped around them. Its +56 MHz/V is what the tank's own
capacitance and the swing, which follows the tail current and so vdd, give with the varactors held. The supply
itself does not allow the first row's 1.2 V.

With vcoref in place the reference's top output was 0.84 V at tt, 0.93 V at ss and 0.76 V at ff, and the osc bench
gave the figures below, with the design as it stands in parentheses (osc bench, schematic).

==========================  ==============  ==============  ==============
Figure                      tt              ss              ff
==========================  ==============  ==============  ==============
pushing_mhz_per_v           -41.8 (-326.5)  -70.7 (-316.1)  -107.6 (-405.6)
overlap_min_pct             -5.9 (45.7)     6.1 (27.7)      -11.9 (59.9)
kv_lock_mhz_per_v_6g2       202 (420)       309 (391)       124 (442)
kv_curvature_pct            66.5 (5.2)      32.6 (5.7)      103.1 (4.4)
f_low_ghz                   6.009 (5.886)   5.924 (5.861)   6.055 (5.869)
f_high_ghz                  6.733 (6.685)   6.734 (6.689)   6.697 (6.637)
tank_peak_above_vdd_v       0.306 (0.310)   0.309 (0.315)   0.326 (0.332)
vtune_cap_ff                416 (511)       441 (494)       388 (606)
==========================  ==============  ==============  ==============

The pushing fell by a factor of 3.8 to 7.8, but adjacent bands no longer overlapped, Kv at the lock fell to
half at tt and to a third at ff, and the curvature rose to 33 to 103 %. The ff corner is worst because its reference
is lowest while its Vmid is highest.

What a fix needs
----------------

The steep region has to sit about 0.4 V above vtune's lock region, which puts some varactor gate at or above vdd
while the rest of the loop stays below it. A bias referenced to vss can still work where the control variable is not
the gate against vtune alone, or with a lock region centred below vdd/2, which changes the pump and the calibration.

One such group was tried in a scratch run of band 3 at tt, with ideal bias sources as in the table above (1.0, 0.6,
0.9 and 0.4 V). The upper group's channel side was coupled through 0.6 pF to the opposite tank node and took its DC
from vtune through 21 kOhm, so the group sees the differential swing and its C-V bell is twice as wide. Its 75 mV
slopes over Vmid +- 0.15 V fell from 792 to 568 MHz/V, against 454 to 244 MHz/V with the group on vtune alone, and the
pushing was +32 MHz/V. The band's centre fell from 6.30 to 5.96 GHz, because the channel's junctions now load the
tank, and the resistor adds a pole and its own noise in the tuning path. It is flatter but still misses the Kv
curvature of the design as it stands, so it needs the groups resized and the loop's dynamics checked before it is
built. The reference block, its scratch decks and the runs are kept out of the repository.
