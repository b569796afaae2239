Prescaler too slow at ss for 7.2 GHz
====================================

At ss the prescaler does not divide a 7.2 GHz input. The first latch pair settles
at about 0.1 V of differential swing and the converter output stays flat, so fb has
no edges and both 7.2 GHz cases of the divider bench count 6 errors (divider bench,
ss, schematic). The clock reaches the latches with only 0.14 V per side at ss, and
the 165 ohm tails carry 0.45 mA instead of 0.6 mA. Weaker hold pairs in latches 1 and
2 raised the swing to 0.13 V. Adding 130 ohm tails raised it to 0.22 V, and 10 um clock
pairs on top of that made the prescaler divide, with 0.36 V of swing (scratch
transients, ss, 7.2 GHz, schematic). That last version lost the divide-by-3 mode,
though. Its swallow state lasted four input cycles instead of three, because the wide
b device in latch 1 still conducts enough with b low to outweigh the a pair. The bench
then gave 32 and 34 for N = 31 and 32 at 5.4 GHz and failed in every case at ss (divider
bench, ss, schematic). Smaller load resistors lowered the latch gain below one and
stopped the division altogether. None of these changes is kept. A NOR in latch 1 that
does not rely on a current ratio is the next step.
