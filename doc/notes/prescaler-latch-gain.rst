Prescaler latch gain at the tank's lowest swing
===============================================

The divider bench drives the buffer with 0.165 V a side, 0.33 V differential peak, the lowest tank swing over the
CI corners and the crossings (the osc bench's amp_diff_min_v at slow_cold, Crossings of the ranges). It drove
0.35 V a side before. With the varactors biased from vcoref through 4.2 kOhm feeds the lowest swing is 0.316 V at
slow_cold (osc bench, run osc5_x), 7 mV a side under the drive (pending divider_drive_margin). At 0.16 V a side every divider case still divides at the four crossings, slow_cold
among them, and at tt and ff, but at ss N = 33 at 7.2 GHz gives 3 wrong periods (divider bench, runs div_x and
div_ci). The tank swings 0.28 V a side at ss, so that case pairs the slow corner's speed with the cold crossing's
swing, and the drive stays at 0.165 V. At this drive the first version's latches stayed at their balanced state over much of
the band at the two crossings with bcs resistors at 125 C, so the hold pairs of latches 1 to 4 are now 8 um wide
instead of 6.2 um. The series pairs of latches 1 and 3 (a_n with b_n, and a_p with mcr_p) are 8.4 um instead of
10.4 um, which gives back the divide-by-3 speed at ss that the stronger hold pairs cost. The loads, the clock
devices, the bias and the drawing's floorplan are unchanged.

First version at the lowest swing
---------------------------------

The first version divided every case at tt, ss, ff, slow_cold and ff_slow_rc at 0.165 V a side, but 7.6 GHz at N =
33 counted 2 wrong periods at ss, where it had divided at 0.35 V. At fast_hot_low it missed divider_ratio with 12
wrong periods and divider_selftest with 6, and at ss_fast_rc divider_ratio with 12, divider_selftest with 9 and
divider_band_top with 4. The failing cases were 5.4 GHz for every N and 6.2 and 6.4 GHz for N = 31 and 32 at both
crossings, and also 6.5 GHz for N = 31 and 32 and 7.2 GHz for N = 30 at ss_fast_rc (``signoff sim`` runs of the
divider bench on commit 2170198, schematic with the extracted prescaler). At 0.35 V a side only N = 30 at 5.4 GHz
had failed, at ss_fast_rc (note on the prescaler's balanced state).

The lower drive shrinks the clock at the latches. At ss_fast_rc and 5.4 GHz the clock between ck_p and ck_n swung 0.37 V
peak to peak at 0.165 V a side against 0.57 V at 0.35 V, and at ss and 7.2 GHz 0.34 V against 0.52 V (scratch runs
of the extracted prescaler alone). The prescaler alone at ss_fast_rc, held at divide-by-2 at 5.4 GHz, kept latch
2's outputs within 45 mV of each other after a small start pulse.

Sizing
------

Each step below resized parts of the latches in the extracted netlist itself (devices with their junctions, or
resistor lengths), which keeps the drawn wiring, and ran the divider bench's deck cut to the named cases at the
named corner (scratch divider decks). The table gives the wrong periods of each case.

.. list-table::
   :header-rows: 1

   * - Change, in latches 1 to 4 unless named
     - ss_fast_rc, 5.4 GHz, N = 30 and 33
     - ss, 7.2 GHz, N = 33 and 31
   * - None (first version)
     - 3, 3
     - 0, 0
   * - Hold pairs 6.8 um
     - 3, 3
     - not run
   * - Hold pairs 7.0 um
     - 3, 2
     - 3, 0
   * - Hold pairs 7.4 um
     - 0, 3
     - 3, 3
   * - Hold pairs 8.0 um
     - 0, 0
     - 3, 3
   * - Hold pairs 8.0 um in latches 1 and 2
     - 0, 0
     - 3, 3
   * - Hold pairs 8.5 um in latches 1 and 3
     - 3, 3
     - 3, 0
   * - Hold pairs 8.5 um in latches 2 and 4
     - 3, 3
     - 3, 3
   * - Loads 6.7 um long instead of 6.3 um
     - 3, 3
     - not run
   * - Loads 6.6 um, bias resistor 12 um instead of 15.1 um
     - 3, 3
     - 0, 0
   * - Bias resistor 17 um
     - 3, 3
     - 0, 0
   * - Hold pairs 8.0 um, bias resistor 13 um
     - 0, 0
     - 3, 3
   * - Hold pairs 7.4 um, bias resistor 12 um
     - 3, 3
     - 3, 3
   * - Hold pairs 8.0 um, series pairs 8.5 um
     - 0, 0
     - 0, 0

Hold pairs of 8.0 um also divided every failing case of the first version at fast_hot_low and ss_fast_rc, but at ss
they lost divide-by-3 at 7.2 GHz: N = 30 still divided, and the prescaler alone with mc held high counted 3 wrong
periods of 8. The series pairs set that speed. At 13 um they made it worse (7 wrong periods of 8), and at 8.5 um the
prescaler alone divided by 3 at 7.2 GHz again, because a and b carry less gate load and the series node is smaller.
Longer loads, or a shorter or longer bias resistor, did not leave the balanced state at ss_fast_rc without losing
7.2 GHz at ss. Random searches of the prescaler alone on the schematic over the hold pairs, loads, bias, slave data
pairs and master input devices (about 90 sizes, 0.165 V a side) mapped the same boundary before the series pairs
were tried.

The drawn block takes 8.4 um series pairs, so that their fingers (2.1 um) keep the series node's strap on the 5 nm
grid, as the note on layout slips describes.

Results
-------

Divider bench at 0.165 V a side, schematic with the extracted prescaler (``signoff sim`` runs on commit 1889b25,
one corner at a time, ``signoff/ormeld.toml`` at tt, ss and ff and ``bench/crossings/ormeld.toml`` at the
crossings). Every row is met at every corner and crossing. The power row is judged at tt only.

.. list-table::
   :header-rows: 1

   * - Corner or crossing
     - divider_ratio, divider_selftest, divider_band_top (wrong periods)
     - Prescaler power at 6.2 GHz
     - Highest frequency at N = 33 (no row)
   * - tt
     - 0, 0, 0
     - 7.53 mW
     - 8.6 GHz
   * - ss
     - 0, 0, 0
     - 5.51 mW
     - 7.2 GHz
   * - ff
     - 0, 0, 0
     - 9.89 mW
     - 8.6 GHz
   * - slow_cold
     - 0, 0, 0
     - 5.38 mW
     - 7.2 GHz
   * - fast_hot_low
     - 0, 0, 0
     - 7.44 mW
     - 8.6 GHz
   * - ss_fast_rc
     - 0, 0, 0
     - 6.20 mW
     - 7.2 GHz
   * - ff_slow_rc
     - 0, 0, 0
     - 8.68 mW
     - 8.6 GHz

At ss, slow_cold and ss_fast_rc, 7.6 GHz at N = 33 counts 2 wrong periods, so the whole divider keeps no margin
over 7.2 GHz there, as the first version did at ss at this drive. The oscillator's highest frequency is 6.69 GHz at
ss and 6.67 and 6.77 GHz at the two crossings.

Prescaler bench, extracted prescaler alone, driven at 0.165 V a side like the divider bench since commit a1f7eef
(``signoff run signoff/prescaler.toml`` at tt, ss and ff, which passed with DRC, LVS and the planted fault, and
``signoff sim bench/crossings/prescaler.toml`` at the crossings). The same bench at 0.35 V a side was run on commit
1889b25, and the first version's figures at 0.35 V come from the README and Crossings of the ranges.

.. list-table::
   :header-rows: 1

   * - Corner or crossing
     - prescaler_divides (errors)
     - Highest dividing frequency at 0.165 V
     - The same at 0.35 V
     - First version at 0.35 V
     - Power at 7.2 GHz divided by 3, 0.165 V
   * - tt
     - 0
     - 8.4 GHz
     - 8.8 GHz
     - 9.6 GHz
     - 7.94 mW
   * - ss
     - 0
     - 7.2 GHz
     - 7.6 GHz
     - 8.0 GHz
     - 5.70 mW
   * - ff
     - 0
     - 9.6 GHz
     - 10.0 GHz
     - 11.2 GHz
     - 10.51 mW
   * - slow_cold
     - 0
     - 7.6 GHz
     - 8.0 GHz
     - 8.4 GHz
     - 5.64 mW
   * - fast_hot_low
     - 0
     - 8.4 GHz
     - 9.2 GHz
     - 9.6 GHz
     - 7.76 mW
   * - ss_fast_rc
     - 0
     - 8.4 GHz
     - 8.4 GHz
     - 8.8 GHz
     - 6.46 mW
   * - ff_slow_rc
     - 0
     - 8.4 GHz
     - 8.8 GHz
     - 10.0 GHz
     - 9.17 mW

At ss the prescaler alone divides 7.2 GHz and not 7.6 GHz at the lowest swing, so like the whole divider it keeps
no margin over 7.2 GHz there.

Cost
----

At 0.35 V a side the new latches cost the prescaler alone 4 to 12 % of its highest dividing frequency. At 0.165 V
a side the whole divider's sweep at N = 33 now stops at 7.2 GHz at slow_cold, where the first version reached
7.6 GHz. The prescaler's power at 6.2 GHz rises by 0.09 mW at tt at the same drive (7.53 against 7.44 mW). The cell
keeps its outline (64.75 x 43.80 um), and its wiring capacitance grows from 207.2 to 209.3 fF.

Each divider run took 2.8 to 3.8 minutes and each prescaler run at most 2.1 minutes, from start to end of its
single-threaded ngspice run, about as before. The benches of the whole loop (loop, settle, cycles and the model's
fit) were not run on this prescaler.
