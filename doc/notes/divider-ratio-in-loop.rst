Divider gave N = 30 in the first whole loop
===========================================

The first whole-loop run at tt counted 4.84 ns between feedback edges with the oscillator at 6.20 GHz, so the divider
divided by 30 where the swallow counter was set for 31 (preview run of the loop bench, tt, schematic). The modulus
control reached the prescaler's first latch while it was tracking, so the swallow was lost at some input
frequencies, as the divider note on the mc timing describes. The loop bench now measures the ratio in its preview
run and stops with an error when it is not N, rather than running the whole loop on a wrong ratio.
