Crossings of the ranges
=======================

The CI corners pair slow transistors with the low supply, 125 C and slow passives (ss), and fast transistors with
the high supply, -40 C and fast passives (ff). The specification's ranges, a 1.2 V +-5 % supply and -40 to 125 C,
allow other combinations as well. Each block's shortest bench is therefore run once at the crossings below, outside
CI, and every row that the bench prints at the CI corners is read against its limit there. The benches, cells and
limits are exactly those of CI, and only the corner changes.

.. list-table::
   :header-rows: 1

   * - Crossing
     - Transistors
     - Supply
     - Temperature
     - Resistors, capacitors and HBT
     - Benches
   * - slow_cold
     - ss
     - 1.14 V
     - -40 C
     - wcs
     - osc, outbuf, monitor, divider, prescaler, pump, model
   * - fast_hot_low
     - ff
     - 1.14 V
     - 125 C
     - bcs
     - the same
   * - ss_fast_rc
     - ss
     - 1.14 V
     - 125 C
     - bcs
     - the same
   * - ff_slow_rc
     - ff
     - 1.26 V
     - -40 C
     - wcs
     - the same
   * - sf
     - sf
     - 1.2 V
     - 27 C
     - typical
     - pump, model
   * - fs
     - fs
     - 1.2 V
     - 27 C
     - typical
     - pump, model

ss_fast_rc and ff_slow_rc keep the supply and temperature of the CI corner whose transistors they take. The IP
contains no HBT, so the hbt library simply follows the passives. The loop, settle and cycles benches are not run
here, because they are the longest.

Running the crossings
---------------------

``make crossings`` runs every bench at its crossings, one ``signoff sim`` at a time on two cores, into
``build/crossings/BENCH`` (set ``CROSSINGS_OUT`` to move it). It takes about 200 CPU minutes and 2 hours of wall
time. It keeps going after a bench whose ``signoff sim`` exits non-zero, as it does for a missed row, and at the end
names those benches and fails. While the miss below stands, the model bench at fast_hot_low is
named.

The crossings are corners in ``bench/crossings/corners.toml``. ``bench/crossings/ormeld.toml`` adds them to
``signoff/ormeld.toml`` by include, and ``bench/crossings/prescaler.toml`` adds them to ``signoff/prescaler.toml``,
so the benches and the locked limits are read from the CI configurations and never copied. The files stay out of
``signoff/`` because CI runs every configuration there. The CI corners remain defined, so ``--corner`` must name the
crossings. To run one bench at one crossing, for example:

.. code-block:: sh

   signoff sim bench/crossings/ormeld.toml osc --corner slow_cold -j 2 --out build/crossings/osc

The pump bench runs with ``--samples 0``, which leaves out the 30 mismatch samples of static_phase_error, while its
nominal run still prints every other figure. The model bench runs up to four simulations of its own at a time, so
it gets one ``signoff sim`` for each crossing, with ``-j 1``, into ``build/crossings/model_CROSSING``. The results
below were made when it ran two at a time, with each band's tuning points in one simulation. At tt the bench gave
the same figures both ways (scratch runs of the model bench); the crossings were not run again.

Results
-------

The figures below come from the commands that ``make crossings`` runs, on the sources of commit 7d8a784 and the
working changes that add the noise budget to the model bench, except where a section names later runs. The pump's
and the model bench's figures come from runs on the pump with the regulated cascode and the prescaler with more
latch gain: the pump bench and the model bench at five crossings on the sources of commits 94778ca to cd6b60f, which
differ only in a refactor of the model bench's spur code, and the model bench at slow_cold again on commit c4f1c71,
after the node-set fix (design note on the detector fit's operating point at slow_cold). They are simulated on the schematic with junction
areas and estimated wire loads, with the prescaler's extracted layout wherever a bench contains the prescaler. The
prescaler bench simulates the extracted layout alone, and the model bench's loop figures come from the real-number
model fitted to the blocks at that crossing. The divider's and the prescaler's figures come from later runs, on the prescaler
with more latch gain, and their sections name the commit. The other benches were not run again on that prescaler.

Oscillator
~~~~~~~~~~

Command, schematic with the extracted prescaler:
``signoff sim bench/crossings/ormeld.toml osc --corner slow_cold,fast_hot_low,ss_fast_rc,ff_slow_rc,sf,fs -j 2``
(run osc5_x of the oscillator with its varactors biased from vcoref)

.. list-table::
   :header-rows: 1

   * - Row (figure)
     - Limit
     - slow_cold
     - fast_hot_low
     - ss_fast_rc
     - ff_slow_rc
     - sf
     - fs
   * - range_low (f_low_ghz)
     - 5.4 to 6.2 GHz
     - 5.802
     - 5.807
     - 6.021
     - 5.713
     - 5.925
     - 5.864
   * - range_high (f_high_ghz)
     - 6.4 to 7.2 GHz
     - 6.673
     - 6.497
     - 6.738
     - 6.589
     - 6.747
     - 6.678
   * - band_overlap (overlap_min_pct)
     - at least 20 %
     - 48.1
     - 29.8
     - 27.3
     - 54.8
     - 49.8
     - 51.6
   * - tank_peak (tank_peak_above_vdd_v)
     - at most 0.4 V
     - 0.180
     - 0.381
     - 0.382
     - 0.246
     - 0.309
     - 0.298
   * - supply_pushing (pushing_mhz_per_v)
     - -60 to 60 MHz/V
     - +49.6
     - -248.7
     - -258.9
     - +54.5
     - +18.5
     - -8.8

Every row is met except the supply pushing at the two hot crossings. There the tail current, whose beta
multiplier follows vdd, moves the frequency by itself, and the amplitude loop is to remove it (pending
pushing_hot_crossings). At fast_hot_low the highest frequency is 97 MHz above 6.4 GHz and 6.4 GHz needs band 7.
At ss_fast_rc and fast_hot_low the tank reaches 0.38 V above vdd. The figures that have no row are given for
reference.

.. list-table::
   :header-rows: 1

   * - Figure
     - slow_cold
     - fast_hot_low
     - ss_fast_rc
     - ff_slow_rc
     - sf
     - fs
   * - Bands for 6.2 and 6.4 GHz (lock_band_6g2, lock_band_6g4)
     - 3, 5
     - 4, 7
     - 2, 4
     - 4, 6
     - 2, 4
     - 3, 5
   * - Differential tank peak (amp_diff_min_v to amp_diff_max_v)
     - 0.316 to 0.354 V
     - 0.662 to 0.719 V
     - 0.684 to 0.727 V
     - 0.429 to 0.484 V
     - 0.540 to 0.598 V
     - 0.519 to 0.575 V
   * - Oscillator current in band 0 (vco_current_ma)
     - 1.90 mA
     - 4.71 mA
     - 4.10 mA
     - 2.59 mA
     - 3.09 mA
     - 3.05 mA
   * - Kv curvature (kv_curvature_pct)
     - 24.9 %
     - 3.2 %
     - 4.0 %
     - 30.8 %
     - 3.8 %
     - 8.4 %
   * - Second-harmonic ripple on vtune (vtune_ripple_mv)
     - 1.1 mV
     - 6.6 mV
     - 6.4 mV
     - 1.9 mV
     - 3.5 mV
     - 3.9 mV
   * - Margin of the built filter, worst crossover (filter_pm_min_deg)
     - 65.1 deg
     - 65.2 deg
     - 65.3 deg
     - 65.1 deg
     - 66.0 deg
     - 66.0 deg

The oscillator's tail current follows the bias, so it falls to 1.90 mA at slow_cold and the tank swings about 58 %
of its swing at ss. Its differential peak of 0.316 V is the lowest of any corner or crossing, 3 % under the design
with the varactors on vdd because of the upper group's 4.2 kOhm feeds. The divider bench still drives the buffer at
0.165 V a side, 7 mV above half that swing (pending divider_drive_margin). The Kv curvature misses the plan's 6 %
at slow_cold, ff_slow_rc and fs (pending vco_kv_curvature). The model bench takes the local Kv at the lock voltage.

Output buffer
~~~~~~~~~~~~~

Command, schematic with the extracted prescaler, on the oscillator with its varactors biased from vcoref (run
outbuf_x):
``signoff sim bench/crossings/ormeld.toml outbuf --corner slow_cold,fast_hot_low,ss_fast_rc,ff_slow_rc,sf,fs -j 6``

.. list-table::
   :header-rows: 1

   * - Row (figure)
     - Limit
     - slow_cold
     - fast_hot_low
     - ss_fast_rc
     - ff_slow_rc
     - sf
     - fs
   * - output_swing (swing_mvpp)
     - at least 400 mV
     - 629
     - 735
     - 585
     - 1101
     - 840
     - 912

Phase monitor
~~~~~~~~~~~~~

Command, schematic:
``signoff sim bench/crossings/ormeld.toml monitor --corner slow_cold,fast_hot_low,ss_fast_rc,ff_slow_rc -j 2``

.. list-table::
   :header-rows: 1

   * - Row (figure)
     - Limit
     - slow_cold
     - fast_hot_low
     - ss_fast_rc
     - ff_slow_rc
   * - monitor_threshold_up (threshold_up_ps)
     - 50 to 250 ps
     - 180
     - 130
     - 190
     - 100
   * - monitor_threshold_dn (threshold_dn_ps)
     - 50 to 250 ps
     - 170
     - 110
     - 180
     - 90
   * - monitor_quiet (false_flags)
     - 0
     - 0
     - 0
     - 0
     - 0
   * - monitor_flags (missed_flags)
     - 0
     - 0
     - 0
     - 0
     - 0
   * - monitor_count (count_errors)
     - 0
     - 0
     - 0
     - 0
     - 0
   * - monitor_stopped_fb (stopped_fb_missed)
     - 0
     - 0
     - 0
     - 0
     - 0

Divider
~~~~~~~

Command, schematic with the extracted prescaler:
``signoff sim bench/crossings/ormeld.toml divider --corner slow_cold,fast_hot_low,ss_fast_rc,ff_slow_rc -j 2``

The divider bench drives the buffer at the tank's lowest swing, 0.165 V a side, at every corner and crossing, and
the prescaler has the latch gain of the note Prescaler latch gain at the tank's lowest swing. These figures come
from runs of that bench on commit 1889b25, one crossing at a time.

.. list-table::
   :header-rows: 1

   * - Row (figure)
     - Limit
     - slow_cold
     - fast_hot_low
     - ss_fast_rc
     - ff_slow_rc
   * - divider_ratio (errors)
     - 0
     - 0
     - 0
     - 0
     - 0
   * - divider_selftest (errors_selftest)
     - 0
     - 0
     - 0
     - 0
     - 0
   * - divider_band_top (errors_band_top)
     - 0
     - 0
     - 0
     - 0
     - 0
   * - prescaler_power (prescaler_power_mw), judged at tt only
     - at most 9 mW at tt
     - 5.38
     - 7.44
     - 6.20
     - 8.68
   * - Highest frequency at N = 33 (f_max_ghz), no row
     -
     - 7.2
     - 8.6
     - 7.2
     - 8.6

Every row is met. At slow_cold and ss_fast_rc, as at ss, 7.6 GHz at N = 33 counts 2 wrong periods, so the top of
the band has no margin over 7.2 GHz there.

Prescaler
~~~~~~~~~

Command, extracted layout:
``signoff sim bench/crossings/prescaler.toml prescaler --corner slow_cold,fast_hot_low,ss_fast_rc,ff_slow_rc -j 2``

The prescaler bench drives the buffer at 0.165 V a side, as the divider bench does. These figures come from runs on
commit a1f7eef, one crossing at a time.

.. list-table::
   :header-rows: 1

   * - Row (figure)
     - Limit
     - slow_cold
     - fast_hot_low
     - ss_fast_rc
     - ff_slow_rc
   * - prescaler_divides (errors)
     - 0
     - 0
     - 0
     - 0
     - 0
   * - Highest dividing frequency (f_max_ghz), no row
     -
     - 7.6 GHz
     - 8.4 GHz
     - 8.4 GHz
     - 8.4 GHz
   * - Power at 7.2 GHz divided by 3 (power_mw), no row
     -
     - 5.64 mW
     - 7.76 mW
     - 6.46 mW
     - 9.17 mW

Pump and calibration path
~~~~~~~~~~~~~~~~~~~~~~~~~

Command, schematic:
``signoff sim bench/crossings/ormeld.toml pump --samples 0 --corner slow_cold,fast_hot_low,ss_fast_rc,ff_slow_rc,sf,fs -j 2``

.. list-table::
   :header-rows: 1

   * - Row (figure)
     - Limit
     - slow_cold
     - fast_hot_low
     - ss_fast_rc
     - ff_slow_rc
     - sf
     - fs
   * - cal_step (cal_ratio_error_pct)
     - at most 5 %
     - 0.04
     - 0.36
     - 0.85
     - 0.60
     - 0.09
     - 0.11
   * - vforce_leakage (vforce_leak_na)
     - at most 100 nA
     - 0.003
     - 6.67
     - 5.59
     - 0.051
     - 0.045
     - 0.016
   * - static_phase_error, nominal run only (static_error_ps), without the row's 30 mismatch samples
     - at most 50 ps
     - 13.4
     - 8.3
     - 13.8
     - 22.7
     - 13.4
     - 17.6
   * - Detector reset pulse (pfd_reset_min_ps to pfd_reset_ps), no row
     -
     - 203 to 205
     - 148 to 150
     - 215 to 220
     - 114 to 115
     - 153 to 155
     - 155 to 157
   * - Pump current at code 14 (icp_ua), no row
     -
     - 102.5 uA
     - 282.1 uA
     - 211.0 uA
     - 144.7 uA
     - 163.2 uA
     - 170.5 uA
   * - pump_flatness: spread of the pump current over Vmid +- 0.2 V, codes 0, 14 and 31, both polarities (icp_flat_pct)
     - at most 3 %
     - 0.04
     - 1.40
     - 0.82
     - 0.05
     - 0.06
     - 0.07

vforce's leakage into vctrl is 6.67 nA at fast_hot_low, against the 100 nA that the design review asks for at
that crossing. The reset pulse stays outside the plan's 120 to 180 ps at slow_cold, ss_fast_rc and ff_slow_rc, as
it does at ss and ff (pfd_reset_pulse in the pending list). The pump current at code 14 spreads 2.8 to 1 over the
crossings, which is what the calibration takes up. The pump current holds within 1.4 % over Vmid +- 0.2 V at every
crossing, with the regulated cascode on the up source and the second up switch pair that joins from code 16 (design
note on the pump current at the top of the control range). The static error and the spread come from run pump8 of
the pump bench on that pump, the other figures of this table from the runs named above.

Calibration and loop
~~~~~~~~~~~~~~~~~~~~

Commands, model fitted to the schematic benches with the extracted prescaler at each crossing, on the oscillator
with its varactors biased from vcoref:
``signoff sim bench/crossings/ormeld.toml model --corner slow_cold,fast_hot_low -j 2`` (run model_x, before the
pump's second up switch pair) and
``signoff sim bench/crossings/ormeld.toml model --corner ss_fast_rc,ff_slow_rc,sf,fs -j 1`` (run model_x2, with it).

.. list-table::
   :header-rows: 1

   * - Row (figure)
     - Limit
     - slow_cold
     - fast_hot_low
     - ss_fast_rc
     - ff_slow_rc
     - sf
     - fs
   * - bandwidth_n31 (bw_n31_mhz)
     - 1.6 to 2.4 MHz
     - 1.796
     - 2.237
     - 2.005
     - 2.109
     - 2.058
     - 2.080
   * - bandwidth_n32 (bw_n32_mhz)
     - 1.6 to 2.4 MHz
     - 1.843
     - 2.206
     - 2.103
     - 2.032
     - 2.026
     - 2.099
   * - phase_margin_n31 (pm_n31_deg)
     - at least 55 deg
     - 66.94
     - 66.37
     - 66.23
     - 66.18
     - 66.67
     - 66.63
   * - phase_margin_n32 (pm_n32_deg)
     - at least 55 deg
     - 66.86
     - 66.32
     - 66.32
     - 66.41
     - 66.72
     - 66.62
   * - lock_time (lock_time_us)
     - at most 100 us
     - 74.48
     - 74.52
     - 74.47
     - 74.78
     - 74.77
     - 74.73
   * - reference_spur (spur_dbc), estimate
     - at most -40 dBc
     - -121.7
     - -97.0
     - -89.7
     - -110.3
     - -100.1
     - -99.3
   * - Spur with 10 mV of 200 MHz ripple on vdd (spur_supply_dbc), estimate, no row
     - the plan's -60 dBc
     - -53.4
     - -43.7
     - -44.4
     - -55.2
     - -70.7
     - -70.8
   * - jitter (jitter_ps), estimate
     - at most 1.5 ps rms
     - 0.592
     - 1.464
     - 1.019
     - 0.322
     - 0.297
     - 0.371
   * - jitter_stretch (jitter_ps), gates nothing
     - at most 1.1 ps rms
     - 0.592
     - 1.464, missed
     - 1.019
     - 0.322
     - 0.297
     - 0.371
   * - Varactor bias item, N = 31 and 32 (varactor_bias_n31_fs, _n32_fs), estimate
     -
     - 221, 184 fs
     - 106, 119 fs
     - 126, 122 fs
     - 157, 168 fs
     - 169, 153 fs
     - 179, 155 fs
   * - Band and code, N = 31 (band_n31, code_n31)
     -
     - 3, 14
     - 4, 9
     - 2, 11
     - 4, 10
     - 2, 9
     - 3, 7
   * - Band and code, N = 32 (band_n32, code_n32)
     -
     - 5, 17
     - 7, 7
     - 4, 14
     - 6, 9
     - 4, 11
     - 5, 9
   * - Codes off the nearer clamp, N = 31 and 32 (code_clearance_n31, _n32)
     - more than 0
     - 14, 14
     - 9, 7
     - 11, 14
     - 10, 9
     - 9, 11
     - 7, 9
   * - CAL_FAIL, N = 31 and 32 (cal_fail_n31, _n32)
     - 0
     - 0, 0
     - 0, 0
     - 0, 0
     - 0, 0
     - 0, 0
     - 0, 0
   * - Lock voltage from Vmid, N = 31 and 32 (v_lock_from_mid_n31_mv, _n32)
     -
     - +86.3, +70.9 mV
     - +75.9, -50.8 mV
     - -69.9, -12.1 mV
     - +2.3, +25.0 mV
     - +60.8, +88.2 mV
     - +13.6, +29.8 mV
   * - Pump current at lock, N = 31 and 32 (icp_n31_ua, icp_n32_ua)
     -
     - 102.5, 114.7 uA
     - 225.5, 202.2 uA
     - 187.3, 210.9 uA
     - 121.6, 115.8 uA
     - 130.4, 143.5 uA
     - 122.6, 136.4 uA
   * - Local Kv at lock, N = 31 and 32 (kv_local_n31_mhz_per_v, _n32)
     -
     - 462, 438 MHz/V
     - 307, 348 MHz/V
     - 329, 318 MHz/V
     - 461, 481 MHz/V
     - 451, 416 MHz/V
     - 486, 455 MHz/V

Every row is met at every crossing. The calibrated code stays between 7 and 17 and CAL_FAIL stays low, so the
calibration takes up the spread of the pump current (102 to 226 uA at lock) and of the local Kv (307 to 486 MHz/V).
The bandwidth spans 1.80 to 2.24 MHz for both N, -10.2 to +11.8 % from 2.0 MHz, against the plan's +-10 %. The lock voltage
sits up to 88 mV from Vmid. With eight bands the plan's 0.1 V holds here, but it rests on the sixteen bands
(pending v2_sixteen_bands). The logic keeps a band that the fit expects or its neighbour in the near ties (design
note on the expected band) at every crossing.

The spur and jitter figures, like every figure of the noise budget, are estimates from simulated sensitivities and
device noise. The oscillator's bias network still gives 95 % of the jitter at fast_hot_low (1.464 ps) and 91 % at
ss_fast_rc (1.019 ps). With the varactors off vdd the supply pushing's item is gone from those crossings, and at
ss_fast_rc the calibration now chooses a bandwidth of 2.10 MHz instead of 1.67 MHz at N = 32, which suppresses more
of the oscillator's noise. The jitter_stretch row, which gates nothing, is missed at fast_hot_low. The supply spur
takes the user's 10 mV of 200 MHz ripple on vdd through the measured pushing and misses the plan's -60 dBc at
slow_cold, fast_hot_low, ss_fast_rc and ff_slow_rc, where the tail current follows vdd (pending spur_supply_target).
The design note on the oscillator's bias noise at the hot crossings gives the earlier runs.

The model bench at slow_cold first stopped in the detector's fit, whose operating point found no solution with the
regulated cascode. The pump bench's node sets, now in that deck too, fixed it (design note on the detector fit's
operating point at slow_cold).

Misses
------

.. list-table::
   :header-rows: 1

   * - Row
     - Crossing
     - Figure
     - Reason
   * - supply_pushing
     - fast_hot_low, ss_fast_rc
     - -248.7 and -258.9 MHz/V against +-60 MHz/V
     - The varactors no longer see vdd, but the tail current, whose beta multiplier follows vdd, moves the frequency
       by itself at the hot crossings, where df/dI is largest. The cure is the amplitude loop, which sets the tail
       from vcoref (pending pushing_hot_crossings).
   * - jitter_stretch, which gates nothing
     - fast_hot_low
     - 1.464 ps rms against 1.1 ps, an estimate from simulated sensitivities and device noise
     - The oscillator's bias network gives 95 % of it, as in the design note on the oscillator's bias noise at the
       hot crossings. The jitter row's 1.5 ps is met.

Neither crossing is a CI corner, so neither miss can become a CI row at the existing corners, and both stay listed
here. With the varactors on vdd the jitter row itself was missed at fast_hot_low (1.748 ps) and ss_fast_rc
(1.514 ps).

CPU
---

CPU minutes of each run. The decks' figures are the time from the start to the end of each single-threaded
ngspice run, and the model bench prints its own.

.. list-table::
   :header-rows: 1

   * - Bench
     - slow_cold
     - fast_hot_low
     - ss_fast_rc
     - ff_slow_rc
     - sf
     - fs
   * - osc, varactors biased from vcoref (run osc5_x)
     - 2.1
     - 2.1
     - 2.8
     - 3.3
     - 2.8
     - 2.7
   * - outbuf, varactors biased from vcoref (run outbuf_x)
     - 0.8
     - 0.8
     - 0.8
     - 0.8
     - 0.8
     - 0.8
   * - monitor
     - 7.3
     - 7.2
     - 7.0
     - 6.5
     -
     -
   * - divider
     - 8.8
     - 8.8
     - 7.4
     - 8.2
     -
     -
   * - prescaler (bench/crossings/prescaler.toml)
     - 4.4
     - 2.9
     - 3.0
     - 4.3
     -
     -
   * - pump, nominal run only, regulated cascode
     - 0.8
     - 0.5
     - 0.5
     - 0.8
     - 0.8
     - 0.7
   * - model, with its noise budget, varactors biased from vcoref (runs model_x and model_x2)
     - 10.9
     - 9.9
     - 11.3
     - 11.2
     - 13.4
     - 11.1

The monitor and divider runs come from the slower machine of the earlier CI runs, the pump runs of the regulated
cascode from a machine about 2.3 times as fast, and the osc, outbuf and model runs of the varactors biased from
vcoref from that faster machine while other runs shared it. The slow_cold model figure is that of
the run after the node-set fix.
