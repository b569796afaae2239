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

At ff with N = 32 the fitted curves put band 6 at 402.20 counts and band 5 at 397.35 (6.4352 and 6.3576 GHz at
Vmid), so band 6 is nearer by 0.45 of a count, yet the logic in the model kept band 5 and code 17, and the check
stopped the model bench (model bench, ff, schematic). The whole counts of the two bands can be 402 and 398, a tie
that the logic settles with the lower band. A search that counts whole edges over a 2 us gate cannot tell two bands
apart by less than one count (16 MHz at N = 32). The fit now names, beside the nearest band, the close-call band
whose mean count lies within one count of the nearest band's distance, with that band's own expected code, and the
model's check accepts either band with its own code. Both bands lock: band 5 holds 6.4 GHz at about 0.74 V and band 6
at about 0.55 V, inside 0.35 to 0.91 V.
