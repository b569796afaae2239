Reference edge too slow at the slow corner
==========================================

The first reference buffer had a 6 um output pull-up and gave a 64 ps rise (20 to 80 %) at the detector in a
scratch run with the real detector, 15 fF of monitor and wire and a 50 ohm source with 100 ps edges (ss,
schematic). The detector's firing stacks make most of that load. A 1.5 um input stage and an 8 um output pull-up
gave 48 ps rise and 49 ps fall in the same run. After the detector's firing stacks grew from 6 to 8 um for the
pump's switches, the same run gives 54 ps rise and 53 ps fall.

The reference buffer's output stage has since moved into clkdrv, the detector driver that ref and fb share, and
refbuf ends in a 1 um and 2 um inverter like the counters' last stage.
