Prescaler too slow at ss for 7.2 GHz
====================================

At ss the first prescaler did not divide a 7.2 GHz input. The first latch pair settled at about
0.1 V of differential swing and the converter output stayed flat, so fb had no edges and both
7.2 GHz cases of the divider bench counted 6 errors (divider bench, ss, schematic). Driven at the
tank's own swing of 0.35 V a side, it divided correctly up to about 6.43 GHz for N = 32 and gave
33 at 6.48 GHz, so the calibration at ss also failed inside the oscillator's band (divider bench
deck at ss, 0.35 V a side, schematic).

Three attempts on that design did not fix it (scratch transients at ss, 7.2 GHz, schematic):

1. Weaker hold pairs in latches 1 and 2 raised the swing only from 0.10 V to 0.13 V.
2. 130 ohm tails raised it to 0.22 V.
3. 10 um clock pairs on top of that divided, with 0.36 V of swing, but lost the divide-by-3 mode.
   The wide b device in latch 1 still outweighed the a pair with b low, the swallow state lasted
   four input cycles, and the bench gave 32 and 34 for N = 31 and 32 at 5.4 GHz.

The fourth attempt is a new prescaler, which divides correctly at every corner. Its latches have no
tail, so the clock devices sit directly on vss and take their current from a replica bias. The NOR
in latch 1 is a series pair against two parallel devices, so every state is decided by a full input
swing and no current ratio. The modulus control moved to latch 3 (m2 = a and mcr), and latch 5
holds mc while a is high. The notes Prescaler latches and the clock swing, Prescaler converter
without a defined level, Counters at the prescaler rate at ss and Swallow window arrives too late
describe the failures met on the way.

Results
-------

All figures are from the schematic, with the buffer driven at 0.35 V a side at every corner (divider
bench at tt, ss and ff). The sweep above 7.2 GHz stops at 8.6 GHz, and the power limit of 9 mW
applies at tt.

.. list-table::
   :header-rows: 1

   * - Run
     - tt
     - ss
     - ff
   * - Divider bench, wrong periods, locked cases (errors)
     - 0
     - 0
     - 0
   * - Divider bench, wrong periods, N = 30 and 33 (errors_selftest)
     - 0
     - 0
     - 0
   * - Divider bench, wrong periods, 6.5 to 6.9 GHz (errors_band_top)
     - 0
     - 0
     - 0
   * - Divider bench, highest divided frequency (f_max_ghz)
     - 8.6 GHz or more
     - 7.2 GHz
     - 8.6 GHz or more
   * - Divider bench, prescaler power at 6.2 GHz (prescaler_power_mw)
     - 7.5 mW
     - 5.5 mW
     - 9.9 mW

Margin for extraction
---------------------

The margin at ss is shown on the prescaler and on the whole divider separately, because the
counters, which are not drawn, limit the divider above 7.2 GHz.

- The prescaler alone, with mc held and its output loaded by the counters, divides at ss in both
  moduli from 5.0 to 8.6 GHz, 19 % above 7.2 GHz, and fails at 9.2 GHz (scratch prescaler deck at
  ss, schematic).
- The divider bench at ss, with every wire capacitor inside the prescaler doubled, counts no wrong
  period in any case from 5.4 to 7.2 GHz for N = 30 to 33 (scratch copy of the divider bench at
  ss, schematic).
- The whole divider fails at 7.6 GHz for N = 33 at ss, where the counters' first stage runs at
  3.8 GHz and q0 sometimes comes after two prescaler periods.
