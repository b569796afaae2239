Supply pushing of the oscillator
================================

Both varactor groups take their gate bias from vdd. The upper group sits on the tank, whose DC level is vdd, and the
lower group sits one PMOS Vsg below vdd. A step of vdd therefore moves every gate by the same step against a fixed
vtune, and the frequency falls by about Kv times the step. The tank's own capacitance follows vdd too, but much less.

The osc bench measures the pushing at Vmid in the band nearest 6.2 GHz from two runs at vdd - 30 mV and vdd + 30 mV,
with vctrl held, and removes the few millivolts by which vtune differs between the two runs using the local Kv. It
prints the result as pushing_mhz_per_v (osc bench, schematic).

======  ==================  ======================
Corner  pushing_mhz_per_v   Local Kv at Vmid
======  ==================  ======================
tt      -329                419 MHz/V (band 3)
ss      -317                391 MHz/V (band 3)
ff      -407                441 MHz/V (band 3)
======  ==================  ======================

The jitter budget takes this figure times the supply noise as an item of its own. Inside the loop bandwidth the loop
removes it, so only supply noise above about 2 MHz counts.

Varactors biased from vcoref
----------------------------

A gate bias referenced to vss cannot reach the level that the varactors' steep region needs (design note on the
varactor bias referenced to vss). The oscillator therefore couples every group through cap_cmim, biases the gates
from vcoref (a beta multiplier in weak inversion degenerated with rsil, feeding a rppd ladder at 0.78, 0.67 and
0.61 V at tt), and puts the channels of the upper group and the upper slice on a source follower about 0.45 V below
vtune and those of the lower group on a second follower about 0.25 V below it. The osc bench gives the pushing
below, with the varactors on vdd in the last column (osc bench, schematic, runs of the CI corners and the crossings).

=============  ==================  ====================
Corner         pushing_mhz_per_v   Varactors on vdd
=============  ==================  ====================
tt             +14.0               -326.5
ss             -5.2                -316.1
ff             -43.1               -405.6
slow_cold      +56.4               -404
fast_hot_low   -247.8              -572
ss_fast_rc     -256.8              -512
ff_slow_rc     +58.4               -153
sf             +21.2               not run
fs             -6.3                not run
=============  ==================  ====================

At ff and the hot crossings the rest comes mostly from the tail, whose beta multiplier's current rises by 4.7 %
between 1.17 and 1.23 V at tt. With ideal sources in place of vcoref's outputs, in the first design with 42 kOhm
feeds on the upper group, band 3 at ff still moved by -41 MHz/V and band 4 at fast_hot_low by -235 MHz/V (scratch
oscillator decks, schematic). The amplitude loop of the second version, which sets the tail from a reference, is to
remove that part (pending pushing_hot_crossings). The first design failed the clean CI run, and its fixes are in the
design note on the varactor followers in the transistor loop.
