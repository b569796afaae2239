Start-up of the varactor reference
==================================

vcoref is a beta multiplier in weak inversion. With the varactors biased from it, a multiplier left in its zero
state leaves every varactor gate at 0 V and the followers' sinks without current.

Leaks were not enough
---------------------

The first reference started from two PMOS leaks of a few tens of nA into the core and into the cascode's gate stack,
chosen because such a leak hardly follows vdd. In the loop bench the operating point of the whole top level, with the
bench's initial conditions on the tank and the filter, failed gmin and source stepping, and the transient operating
point left the ladder at 0.40 V instead of 0.78 V (design note on the varactor followers in the transistor loop).

Kick switched off by a detector
-------------------------------

A start-up device that conducts only while the multiplier is off makes the zero state no solution of the operating
point. Three cuts were run on scratch decks of vcoref alone at the CI corners and the crossings, each with an
operating point at the corner's supply and a transient from a supply ramp of 1 us (schematic).

#. A 64 um by 1 um NMOS detector on the core, whose pull-up turns on an NMOS that pulls the mirror down. The core's
   Vgs is only 0.12 to 0.25 V, because XMref and XMdeg run deep in weak inversion, so the wide detector's own
   leakage at 0 V held the pull-up low and the multiplier stayed off at tt. With a 4 um detector the kick came on,
   but it starved the core behind the PMOS cascode, whose gate is biased from the core, and the ladder went to the
   rail with the kick on at tt, ff, slow_cold and ff_slow_rc.
#. The detector moved to the mirror, whose Vsg is 0.52 to 0.67 V in operation, and the kick into the core. The
   cascode's gate stack then stayed at 0.14 V, since it too takes its current from the mirror, and the multiplier
   stopped half way at tt.
#. A second kick into the cascode's gate stack. The ladder starts at every corner and crossing.

The detector is a 4 um by 1 um PMOS with its gate on the mirror, its pull-down a 0.15 um by 80 um NMOS, and the
kicks 0.3 um by 1 um PMOS devices from vdd. In operation the detector holds the kicks' gates within 4 mV of vdd, so
they carry nothing, and the pull-down's current returns to vss outside the multiplier.

With the kicks alone the operating point of the whole top level in the cycles bench's first run at ff failed gmin
and source stepping and went on to ngspice's transient operating point, which had not finished after 17 minutes.
Node sets on every node of vcoref did not help. With the leaks of the first reference kept beside the kicks, source
stepping completes in the same deck (scratch operating points of the cycles bench's deck at ff, schematic), so both
are in the design. The leaks add a few mV to the ladder.

=============  ==============  =====================  ============================
Corner         Ladder (V)      Sensitivity (V/V)      95 % after the supply ramp
=============  ==============  =====================  ============================
tt             0.780           0.061                  15.5 us
ss             0.785           0.091                  17.2 us
ff             0.831           0.057                  13.3 us
slow_cold      0.699           0.151                  16.2 us
fast_hot_low   0.906           0.100                  11.0 us
ss_fast_rc     0.919           0.251                  14.9 us
ff_slow_rc     0.698           0.046                  15.7 us
=============  ==============  =====================  ============================

The sensitivity is the ladder's change between vdd - 30 mV and vdd + 30 mV. The approach after the kick is slow,
because the multiplier's currents are small against the gate area on the core and the mirror, and a detector that
held the kick on longer (a 1 um by 2 um PMOS against a 0.15 um by 40 um pull-down) saved only 1 us. The reference
therefore needs about 20 us after the supply reaches its level, and rst_n must be held that long (README, Start-up).
