CI over its 75 minutes with the model bench under a fault
=========================================================

A clean CI run took 79.3 minutes against the 75 that the plan allows. The IP's spec check took 3619 s, with the whole
loop on its critical path, and its faults 1040 s. signoff gives each fault's run an equal share of the cores, seven
cores between three faults, so the run of vforce_rcal_one_unit had two. That fault is caught by bandwidth_n31, so its
run repeats the model bench at every corner, tt and ss side by side and then ff. The model bench took about eight
minutes of wall time a corner, because it ran at most two simulations at a time and its longest steps were single
decks of several runs: eight oscillator runs at Vmid and six tuning points a band, four supply and tail steps, and
the reference and kicked runs of the impulse sensitivity.

The model bench now runs up to four simulations at a time, and each tuning point and each oscillator noise run is a
simulation of its own. A semaphore in the bench's simulator holds the count, so a thread that waits for a result
holds no core. Every tuning point already started from a fresh circuit, so a point run alone gives the same figures.
The detector's two runs, which take longest and need nothing from the pump, start first, and the model is compiled
while the blocks are measured. The bench took 4.6 to 5.2 minutes of wall time at tt beside other simulations,
against 8.2 before, with every figure unchanged (model bench, tt, schematic with the extracted prescaler). Its CPU
is about the same, 14 to 17 minutes, because the same simulations run.

The loop bench's preset no longer waits for the detector's runs, which only the model comparison needs, and it takes
four simulations at a time. Its closed-loop run started 301 s after the bench began, against 359 s, with the same
preset and reference shift (loop bench, tt, scratch runs beside other simulations). The settle bench keeps two.

The next clean CI run took 32.1 minutes, with a spec check of 1626 s and faults of 244 s, every figure as before,
but on a machine about 2.3 times as fast: the same loop, pump, osc and cycles simulations took 2.1 to 2.5 times less
CPU there. Scaled by that factor it would take about 74 minutes on the machine of the 79.3-minute run, so the limit
holds there with little margin.
