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

A gate bias referenced to vss for every group cut the pushing to -42, -71 and -108 MHz/V at tt, ss and ff, but such
a bias cannot rise close enough to vdd to keep the varactors' steep region over the lock region, and the bands lost
their overlap. The design note on the varactor bias referenced to vss gives the attempt and its figures.
