Expected band from whole counts
===============================

The fit first took the expected band from whole counts of the fitted curves at Vmid. At ff with N = 31, bands 0
and 1 give 397.36 and 402.98 counts over the 2 us gate, so whole counts put band 1 nearer the target of 400 (402
against 397), while the logic in the model kept band 0 and the model's band check stopped the run (model bench,
ff, schematic). A gate that opens at a random phase of fb counts the whole count or one more, so its mean is the
fractional count.

The fit now compares fractional counts, for the band and for the gain step's code. The band search of the logic
can still go either way when two bands lie within a fraction of a count of the same distance from the target, so
the bench also takes whole tuning curves in every band within two counts of the band the search keeps.
