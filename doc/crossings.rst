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
   * - fast_hot_high
     - ff
     - 1.26 V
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
   * - tt_cold_low
     - tt
     - 1.14 V
     - -40 C
     - wcs
     - model (make range)
   * - tt_cold_high
     - tt
     - 1.26 V
     - -40 C
     - wcs
     - model (make range)
   * - tt_hot_low
     - tt
     - 1.14 V
     - 125 C
     - bcs
     - model (make range)
   * - tt_hot_high
     - tt
     - 1.26 V
     - 125 C
     - bcs
     - model (make range)
   * - slow_cold_high
     - ss
     - 1.26 V
     - -40 C
     - wcs
     - model (make range)
   * - slow_hot_high
     - ss
     - 1.26 V
     - 125 C
     - bcs
     - model (make range)
   * - fast_cold_low
     - ff
     - 1.14 V
     - -40 C
     - wcs
     - model (make range)

ss_fast_rc and ff_slow_rc keep the supply and temperature of the CI corner whose transistors they take. With the CI
corners, the crossings down to fast_cold_low take tt, ss and ff transistors at every corner of the supply and
temperature ranges; the model bench alone runs at the last seven, for its jitter estimate. Hot crossings take the
bcs passives, whose lower rppd raises the tail current, and cold ones wcs. The IP
contains no HBT, so the hbt library simply follows the passives. The loop, settle and cycles benches are not run
here, because they are the longest.

Running the crossings
---------------------

``make crossings`` runs every bench at its crossings, one ``signoff sim`` at a time on two cores, into
``build/crossings/BENCH`` (set ``CROSSINGS_OUT`` to move it). It takes about 225 CPU minutes and 2 hours of wall
time. It keeps going after a bench whose ``signoff sim`` exits non-zero, as it does for a missed row, and at the end
names those benches and fails. While the misses below stand, it names the osc bench, and the divider bench, whose
prescaler_power row belongs to tt but is judged at fast_hot_high too. ``make range`` runs the model bench at the
seven crossings that only it takes, one ``signoff sim`` at a time, into ``build/crossings/model_CROSSING`` (about
70 CPU minutes). It names tt_cold_high while the bandwidth misses there. The runs below were started four at a time
by hand with the same commands.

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

The figures below come from the commands that ``make crossings`` and ``make range`` run, on the schematic with
junction areas and estimated wire loads, with the prescaler's extracted layout wherever a bench contains the
prescaler. The prescaler bench simulates the extracted layout alone, and the model bench's loop figures come from
the real-number model fitted to the blocks at each crossing. The osc, outbuf and model benches, which contain the
oscillator, ran at every crossing on commit 1500820, with the tail's bias filter (run filter_x), except the model
bench at tt_cold_low, which ran on commit 7ce6c56, with the fix of the oscillator's impulse-sensitivity window that
it needed (design note on the oscillator's bias noise at the hot crossings). The monitor, divider, prescaler and
pump benches, whose blocks did not change, ran at fast_hot_high in run filter_x; their other crossings come from
the earlier runs that each section names.

The osc bench ran again at every crossing on commit 78b603d, which adds a 2 fF wire estimate on the node between the
tail's bias and its filter (run wire_x). No figure in the tables below moved at the precision given, and the
largest change was 0.01 points of Kv curvature at slow_cold. The outbuf and model benches were not run again on that
commit.

Oscillator
~~~~~~~~~~

Command, schematic with the extracted prescaler:
``signoff sim bench/crossings/ormeld.toml osc --corner slow_cold,fast_hot_low,fast_hot_high,ss_fast_rc,ff_slow_rc,sf,fs -j 2``
(run filter_x, with the tail's bias filter)

.. list-table::
   :header-rows: 1

   * - Row (figure)
     - Limit
     - slow_cold
     - fast_hot_low
     - fast_hot_high
     - ss_fast_rc
     - ff_slow_rc
     - sf
     - fs
   * - range_low (f_low_ghz)
     - 5.4 to 6.2 GHz
     - 5.803
     - 5.809
     - 5.783
     - 6.024
     - 5.716
     - 5.928
     - 5.867
   * - range_high (f_high_ghz)
     - 6.4 to 7.2 GHz
     - 6.673
     - 6.500
     - 6.510
     - 6.741
     - 6.591
     - 6.749
     - 6.681
   * - band_overlap (overlap_min_pct)
     - at least 20 %
     - 48.2
     - 29.9
     - 44.6
     - 27.4
     - 54.9
     - 49.9
     - 51.7
   * - tank_peak (tank_peak_above_vdd_v)
     - at most 0.4 V
     - 0.180
     - 0.381
     - 0.414, missed
     - 0.383
     - 0.248
     - 0.310
     - 0.299
   * - supply_pushing (pushing_mhz_per_v)
     - -60 to 60 MHz/V
     - +53.2
     - -249.6, missed
     - -220.5, missed
     - -253.7, missed
     - +58.6
     - +24.8
     - -2.5

Every row is met except the supply pushing at the three hot crossings and the tank peak at fast_hot_high. There
the tail current, whose beta multiplier follows vdd and temperature, is largest (5.14 mA in band 0 at
fast_hot_high): it moves the frequency by itself and lifts the tank 0.414 V above vdd, against the row's 0.4 V
(pending pushing_hot_crossings and crossing_tank_peak). The amplitude loop is to remove both. At fast_hot_low
the highest frequency is 100 MHz above 6.4 GHz and 6.4 GHz needs band 7. The figures that have no row are given
for reference.

.. list-table::
   :header-rows: 1

   * - Figure
     - slow_cold
     - fast_hot_low
     - fast_hot_high
     - ss_fast_rc
     - ff_slow_rc
     - sf
     - fs
   * - Bands for 6.2 and 6.4 GHz (lock_band_6g2, lock_band_6g4)
     - 3, 5
     - 4, 7
     - 4, 7
     - 2, 4
     - 4, 6
     - 2, 4
     - 3, 5
   * - Differential tank peak (amp_diff_min_v to amp_diff_max_v)
     - 0.317 to 0.354 V
     - 0.662 to 0.718 V
     - 0.708 to 0.779 V
     - 0.684 to 0.727 V
     - 0.430 to 0.485 V
     - 0.541 to 0.600 V
     - 0.520 to 0.577 V
   * - Oscillator current in band 0 (vco_current_ma)
     - 1.90 mA
     - 4.71 mA
     - 5.14 mA
     - 4.10 mA
     - 2.59 mA
     - 3.08 mA
     - 3.05 mA
   * - Kv curvature (kv_curvature_pct)
     - 25.1 %
     - 3.3 %
     - 1.6 %
     - 4.0 %
     - 30.7 %
     - 3.8 %
     - 8.3 %
   * - Second-harmonic ripple on vtune (vtune_ripple_mv)
     - 1.1 mV
     - 6.7 mV
     - 7.3 mV
     - 6.5 mV
     - 2.0 mV
     - 3.5 mV
     - 4.0 mV
   * - Margin of the built filter, worst crossover (filter_pm_min_deg)
     - 65.1 deg
     - 65.2 deg
     - 65.2 deg
     - 65.3 deg
     - 65.1 deg
     - 66.0 deg
     - 66.0 deg


The oscillator's tail current follows the bias, so it falls to 1.90 mA at slow_cold and the tank swings about 58 %
of its swing at ss. Its differential peak of 0.317 V is the lowest of any corner or crossing. The divider bench
still drives the buffer at 0.165 V a side, 7 mV above half that swing (pending divider_drive_margin). The Kv
curvature misses the plan's 6 % at slow_cold, ff_slow_rc and fs (pending vco_kv_curvature). The model bench takes
the local Kv at the lock voltage.

Output buffer
~~~~~~~~~~~~~

Command, schematic with the extracted prescaler, with the tail's bias filter (run filter_x):
``signoff sim bench/crossings/ormeld.toml outbuf --corner slow_cold,fast_hot_low,fast_hot_high,ss_fast_rc,ff_slow_rc,sf,fs -j 2``

.. list-table::
   :header-rows: 1

   * - Row (figure)
     - Limit
     - slow_cold
     - fast_hot_low
     - fast_hot_high
     - ss_fast_rc
     - ff_slow_rc
     - sf
     - fs
   * - output_swing (swing_mvpp)
     - at least 400 mV
     - 631
     - 734
     - 900
     - 585
     - 1103
     - 842
     - 913


Phase monitor
~~~~~~~~~~~~~

Command, schematic:
``signoff sim bench/crossings/ormeld.toml monitor --corner slow_cold,fast_hot_low,fast_hot_high,ss_fast_rc,ff_slow_rc -j 2``
(fast_hot_high in run filter_x, the others in earlier runs)

.. list-table::
   :header-rows: 1


   * - Row (figure)
     - Limit
     - slow_cold
     - fast_hot_low
     - fast_hot_high
     - ss_fast_rc
     - ff_slow_rc
   * - monitor_threshold_up (threshold_up_ps)
     - 50 to 250 ps
     - 180
     - 130
     - 110
     - 190
     - 100
   * - monitor_threshold_dn (threshold_dn_ps)
     - 50 to 250 ps
     - 170
     - 110
     - 100
     - 180
     - 90
   * - monitor_quiet (false_flags)
     - 0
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
     - 0
   * - monitor_count (count_errors)
     - 0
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
     - 0

Divider
~~~~~~~

Command, schematic with the extracted prescaler:
``signoff sim bench/crossings/ormeld.toml divider --corner slow_cold,fast_hot_low,fast_hot_high,ss_fast_rc,ff_slow_rc -j 2``

The divider bench drives the buffer at the tank's lowest swing, 0.165 V a side, at every corner and crossing, and
the prescaler has the latch gain of the note Prescaler latch gain at the tank's lowest swing. These figures come
from runs of that bench on commit 1889b25, one crossing at a time, and at fast_hot_high from run filter_x.

.. list-table::
   :header-rows: 1

   * - Row (figure)
     - Limit
     - slow_cold
     - fast_hot_low
     - fast_hot_high
     - ss_fast_rc
     - ff_slow_rc
   * - divider_ratio (errors)
     - 0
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
     - 0
   * - divider_band_top (errors_band_top)
     - 0
     - 0
     - 0
     - 0
     - 0
     - 0
   * - prescaler_power (prescaler_power_mw), judged at tt only
     - at most 9 mW at tt
     - 5.38
     - 7.44
     - 9.72
     - 6.20
     - 8.68
   * - Highest frequency at N = 33 (f_max_ghz), no row
     -
     - 7.2
     - 8.6
     - 8.6
     - 7.2
     - 8.6

Every row is met. prescaler_power belongs to tt, and signoff sim also judges it at fast_hot_high, where the
prescaler draws 9.72 mW. At slow_cold and ss_fast_rc, as at ss, 7.6 GHz at N = 33 counts 2 wrong periods, so the top of
the band has no margin over 7.2 GHz there.

Prescaler
~~~~~~~~~

Command, extracted layout:
``signoff sim bench/crossings/prescaler.toml prescaler --corner slow_cold,fast_hot_low,fast_hot_high,ss_fast_rc,ff_slow_rc -j 2``

The prescaler bench drives the buffer at 0.165 V a side, as the divider bench does. These figures come from runs on
commit a1f7eef, one crossing at a time, and at fast_hot_high from run filter_x.

.. list-table::
   :header-rows: 1


   * - Row (figure)
     - Limit
     - slow_cold
     - fast_hot_low
     - fast_hot_high
     - ss_fast_rc
     - ff_slow_rc
   * - prescaler_divides (errors)
     - 0
     - 0
     - 0
     - 0
     - 0
     - 0
   * - Highest dividing frequency (f_max_ghz), no row
     -
     - 7.6 GHz
     - 8.4 GHz
     - 8.8 GHz
     - 8.4 GHz
     - 8.4 GHz
   * - Power at 7.2 GHz divided by 3 (power_mw), no row
     -
     - 5.64 mW
     - 7.76 mW
     - 10.20 mW
     - 6.46 mW
     - 9.17 mW

Pump and calibration path
~~~~~~~~~~~~~~~~~~~~~~~~~

Command, schematic:
``signoff sim bench/crossings/ormeld.toml pump --samples 0 --corner slow_cold,fast_hot_low,fast_hot_high,ss_fast_rc,ff_slow_rc,sf,fs -j 2``

.. list-table::
   :header-rows: 1

   * - Row (figure)
     - Limit
     - slow_cold
     - fast_hot_low
     - fast_hot_high
     - ss_fast_rc
     - ff_slow_rc
     - sf
     - fs
   * - cal_step (cal_ratio_error_pct)
     - at most 5 %
     - 0.04
     - 0.36
     - 0.09
     - 0.85
     - 0.60
     - 0.09
     - 0.11
   * - vforce_leakage (vforce_leak_na)
     - at most 100 nA
     - 0.003
     - 6.67
     - 7.68
     - 5.59
     - 0.051
     - 0.045
     - 0.016
   * - static_phase_error, nominal run only (static_error_ps), without the row's 30 mismatch samples
     - at most 50 ps
     - 13.4
     - 8.3
     - 10.4
     - 13.8
     - 22.7
     - 13.4
     - 17.6
   * - Detector reset pulse (pfd_reset_min_ps to pfd_reset_ps), no row
     -
     - 203 to 205
     - 148 to 150
     - 127 to 127
     - 215 to 220
     - 114 to 115
     - 153 to 155
     - 155 to 157
   * - Pump current at code 14 (icp_ua), no row
     -
     - 102.5 uA
     - 282.1 uA
     - 306.6 uA
     - 211.0 uA
     - 144.7 uA
     - 163.2 uA
     - 170.5 uA
   * - pump_flatness: spread of the pump current over Vmid +- 0.2 V, codes 0, 14 and 31, both polarities (icp_flat_pct)
     - at most 3 %
     - 0.04
     - 1.40
     - 0.72
     - 0.82
     - 0.05
     - 0.06
     - 0.07

vforce's leakage into vctrl is 7.68 nA at fast_hot_high and 6.67 nA at fast_hot_low, against the 100 nA that the design review asks for at
that crossing. The reset pulse stays outside the plan's 120 to 180 ps at slow_cold, ss_fast_rc and ff_slow_rc, as
it does at ss and ff (pfd_reset_pulse in the pending list). The pump current at code 14 spreads 3.0 to 1 over the
crossings, which is what the calibration takes up. The pump current holds within 1.4 % over Vmid +- 0.2 V at every
crossing, with the regulated cascode on the up source and the second up switch pair that joins from code 16 (design
note on the pump current at the top of the control range). The static error and the spread come from run pump8 of
the pump bench on that pump, the other figures of this table from the runs named above; at fast_hot_high every
figure comes from run filter_x.

Calibration and loop
~~~~~~~~~~~~~~~~~~~~

Command, model fitted to the schematic benches with the extracted prescaler at each crossing, with the tail's bias
filter (run filter_x), one crossing at a time:
``signoff sim bench/crossings/ormeld.toml model --corner fast_hot_high -j 1``

.. list-table::
   :header-rows: 1

   * - Row (figure)
     - Limit
     - slow_cold
     - fast_hot_low
     - fast_hot_high
     - ss_fast_rc
     - ff_slow_rc
     - sf
     - fs
   * - bandwidth_n31 (bw_n31_mhz)
     - 1.6 to 2.4 MHz
     - 1.809
     - 2.244
     - 2.087
     - 1.993
     - 2.124
     - 2.154
     - 2.078
   * - bandwidth_n32 (bw_n32_mhz)
     - 1.6 to 2.4 MHz
     - 1.790
     - 2.197
     - 2.183
     - 2.097
     - 2.047
     - 2.030
     - 2.100
   * - phase_margin_n31 (pm_n31_deg)
     - at least 55 deg
     - 66.92
     - 66.36
     - 66.37
     - 66.21
     - 66.13
     - 66.53
     - 66.64
   * - phase_margin_n32 (pm_n32_deg)
     - at least 55 deg
     - 66.96
     - 66.32
     - 66.36
     - 66.31
     - 66.36
     - 66.72
     - 66.62
   * - lock_time (lock_time_us)
     - at most 100 us
     - 74.33
     - 74.61
     - 74.58
     - 74.53
     - 74.67
     - 74.33
     - 74.77
   * - reference_spur (spur_dbc), estimate
     - at most -40 dBc
     - -111.8
     - -94.9
     - -96.9
     - -89.7
     - -110.2
     - -99.8
     - -99.3
   * - Spur with 10 mV of 200 MHz ripple on vdd (spur_supply_dbc), estimate, no row
     - the plan's -60 dBc
     - -53.3
     - -43.7
     - -44.8
     - -44.5
     - -54.9
     - -68.6
     - -74.7
   * - jitter (jitter_ps), estimate
     - at most 1.5 ps rms
     - 0.375
     - 0.412
     - 0.443
     - 0.366
     - 0.290
     - 0.287
     - 0.310
   * - jitter_stretch (jitter_ps), gates nothing
     - at most 1.1 ps rms
     - 0.375
     - 0.412
     - 0.443
     - 0.366
     - 0.290
     - 0.287
     - 0.310
   * - Tail device and bias network through df/dI at the worse N (tail_total_n31_fs, _n32_fs), estimate
     -
     - 109 fs (N = 31)
     - 283 fs (N = 31)
     - 338 fs (N = 31)
     - 187 fs (N = 31)
     - 33 fs (N = 32)
     - 5 fs (N = 31)
     - 33 fs (N = 31)
   * - Varactor bias item, N = 31 and 32 (varactor_bias_n31_fs, _n32_fs), estimate
     -
     - 218, 189 fs
     - 106, 120 fs
     - 110, 116 fs
     - 126, 122 fs
     - 157, 167 fs
     - 163, 152 fs
     - 179, 155 fs
   * - Band and code, N = 31 (band_n31, code_n31)
     -
     - 3, 14
     - 4, 9
     - 4, 7
     - 2, 11
     - 4, 10
     - 2, 10
     - 3, 7
   * - Band and code, N = 32 (band_n32, code_n32)
     -
     - 5, 16
     - 7, 7
     - 7, 6
     - 4, 14
     - 6, 9
     - 4, 11
     - 5, 9
   * - Codes off the nearer clamp, N = 31 and 32 (code_clearance_n31, _n32)
     - more than 0
     - 14, 15
     - 9, 7
     - 7, 6
     - 11, 14
     - 10, 9
     - 10, 11
     - 7, 9
   * - CAL_FAIL, N = 31 and 32 (cal_fail_n31, _n32)
     - 0
     - 0, 0
     - 0, 0
     - 0, 0
     - 0, 0
     - 0, 0
     - 0, 0
     - 0, 0
   * - Lock voltage from Vmid, N = 31 and 32 (v_lock_from_mid_n31_mv, _n32)
     -
     - +82.8, +67.7 mV
     - +66.5, -59.3 mV
     - +102.1, -47.5 mV
     - -76.6, -18.4 mV
     - -3.0, +20.5 mV
     - +55.7, +83.7 mV
     - +8.6, +25.2 mV
   * - Pump current at lock, N = 31 and 32 (icp_n31_ua, icp_n32_ua)
     -
     - 102.5, 110.6 uA
     - 225.5, 202.2 uA
     - 218.2, 205.5 uA
     - 187.3, 210.9 uA
     - 121.6, 115.8 uA
     - 137.0, 143.5 uA
     - 122.6, 136.4 uA
   * - Local Kv at lock, N = 31 and 32 (kv_local_n31_mhz_per_v, _n32)
     -
     - 465, 440 MHz/V
     - 308, 347 MHz/V
     - 295, 339 MHz/V
     - 327, 317 MHz/V
     - 465, 484 MHz/V
     - 451, 417 MHz/V
     - 485, 455 MHz/V


Every row is met at every crossing. The calibrated code stays between 6 and 16 and CAL_FAIL stays low, so the
calibration takes up the spread of the pump current (102 to 226 uA at lock) and of the local Kv (295 to 485 MHz/V).
The bandwidth spans 1.79 to 2.24 MHz for both N, -10.5 to +12.2 % from 2.0 MHz, against the plan's +-10 %. The
lock voltage sits up to 102 mV from Vmid. The plan's 0.1 V rests on the sixteen bands (pending v2_sixteen_bands).
The logic keeps a band that the fit expects or its neighbour in the near ties (design note on the expected band) at
every crossing.

The spur and jitter figures, like every figure of the noise budget, are estimates from simulated sensitivities and
device noise. The jitter is at most 0.443 ps, at fast_hot_high, with the tail's gates behind their bias filter
(design note on the oscillator's bias noise at the hot crossings). At the hot crossings the tail and its bias network, through df/dI,
are still among the two largest items, and at fast_hot_high most of theirs is the filter resistor's own noise. At
the others the varactor bias leads (pending varactor_bias_noise). The supply spur takes the user's 10 mV of 200 MHz ripple on vdd through the measured
pushing and misses the plan's -60 dBc at slow_cold, fast_hot_low, fast_hot_high, ss_fast_rc and ff_slow_rc, where
the tail current follows vdd (pending spur_supply_target).

The model bench at slow_cold first stopped in the detector's fit, whose operating point found no solution with the
regulated cascode. The pump bench's node sets, now in that deck too, fixed it (design note on the detector fit's
operating point at slow_cold).

The rest of the supply and temperature ranges
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Command, model fitted to the schematic benches with the extracted prescaler at each crossing, with the tail's bias
filter (run filter_x; tt_cold_low on commit 7ce6c56): ``make range``

.. list-table::
   :header-rows: 1

   * - Row (figure)
     - Limit
     - tt_cold_low
     - tt_cold_high
     - tt_hot_low
     - tt_hot_high
     - slow_cold_high
     - slow_hot_high
     - fast_cold_low
   * - bandwidth_n31 (bw_n31_mhz)
     - 1.6 to 2.4 MHz
     - 2.179
     - 1.488, missed
     - 2.164
     - 2.143
     - 2.050
     - 2.074
     - 1.885
   * - bandwidth_n32 (bw_n32_mhz)
     - 1.6 to 2.4 MHz
     - 2.072
     - 1.581, missed
     - 2.218
     - 2.094
     - 2.168
     - 2.075
     - 1.792
   * - phase_margin_n31 (pm_n31_deg)
     - at least 55 deg
     - 65.92
     - 67.15
     - 66.34
     - 66.37
     - 66.35
     - 66.30
     - 66.77
   * - phase_margin_n32 (pm_n32_deg)
     - at least 55 deg
     - 66.27
     - 67.18
     - 66.37
     - 66.38
     - 65.98
     - 66.35
     - 66.95
   * - lock_time (lock_time_us)
     - at most 100 us
     - 74.73
     - 74.89
     - 74.36
     - 74.42
     - 74.89
     - 74.61
     - 74.80
   * - reference_spur (spur_dbc), estimate
     - at most -40 dBc
     - -109.4
     - -114.7
     - -92.1
     - -94.2
     - -112.5
     - -91.2
     - -110.6
   * - Spur with 10 mV of 200 MHz ripple on vdd (spur_supply_dbc), estimate, no row
     - the plan's -60 dBc
     - -52.0
     - -53.1
     - -43.9
     - -45.0
     - -52.0
     - -45.5
     - -52.1
   * - jitter (jitter_ps), estimate
     - at most 1.5 ps rms
     - 0.334
     - 0.310
     - 0.395
     - 0.417
     - 0.329
     - 0.378
     - 0.336
   * - jitter_stretch (jitter_ps), gates nothing
     - at most 1.1 ps rms
     - 0.334
     - 0.310
     - 0.395
     - 0.417
     - 0.329
     - 0.378
     - 0.336
   * - Tail device and bias network through df/dI at the worse N (tail_total_n31_fs, _n32_fs), estimate
     -
     - 49 fs (N = 32)
     - 52 fs (N = 31)
     - 230 fs (N = 31)
     - 304 fs (N = 32)
     - 70 fs (N = 31)
     - 253 fs (N = 32)
     - 100 fs (N = 32)
   * - Varactor bias item, N = 31 and 32 (varactor_bias_n31_fs, _n32_fs), estimate
     -
     - 158, 170 fs
     - 199, 179 fs
     - 124, 115 fs
     - 123, 115 fs
     - 187, 159 fs
     - 121, 116 fs
     - 175, 190 fs
   * - Band and code, N = 31 (band_n31, code_n31)
     -
     - 4, 13
     - 3, 10
     - 3, 8
     - 3, 7
     - 3, 13
     - 2, 10
     - 4, 10
   * - Band and code, N = 32 (band_n32, code_n32)
     -
     - 6, 11
     - 5, 12
     - 5, 11
     - 5, 9
     - 5, 16
     - 4, 12
     - 6, 9
   * - Codes off the nearer clamp, N = 31 and 32 (code_clearance_n31, _n32)
     - more than 0
     - 13, 11
     - 10, 12
     - 8, 11
     - 7, 9
     - 13, 15
     - 10, 12
     - 10, 9
   * - CAL_FAIL, N = 31 and 32 (cal_fail_n31, _n32)
     - 0
     - 0, 0
     - 0, 0
     - 0, 0
     - 0, 0
     - 0, 0
     - 0, 0
     - 0, 0
   * - Lock voltage from Vmid, N = 31 and 32 (v_lock_from_mid_n31_mv, _n32)
     -
     - -33.9, -11.5 mV
     - +124.1, +116.4 mV
     - +22.3, +73.8 mV
     - +42.0, +101.0 mV
     - +0.5, -18.4 mV
     - -56.3, +6.5 mV
     - +75.5, +101.2 mV
   * - Pump current at lock, N = 31 and 32 (icp_n31_ua, icp_n32_ua)
     -
     - 112.3, 103.0 uA
     - 109.7, 120.2 uA
     - 186.2, 216.1 uA
     - 191.9, 214.4 uA
     - 111.1, 125.0 uA
     - 198.0, 217.4 uA
     - 110.1, 104.9 uA
   * - Local Kv at lock, N = 31 and 32 (kv_local_n31_mhz_per_v, _n32)
     -
     - 517, 552 MHz/V
     - 353, 355 MHz/V
     - 359, 328 MHz/V
     - 345, 311 MHz/V
     - 490, 477 MHz/V
     - 323, 304 MHz/V
     - 452, 464 MHz/V


The jitter is at most 0.417 ps (tt_hot_high), so with the CI corners and the crossings above, the estimate meets
1.5 ps at every corner of the supply and temperature ranges with tt, ss and ff transistors. Every row is met except
the bandwidth at tt_cold_high, 1.488 MHz for N = 31 and 1.581 MHz for N = 32 against 1.6 MHz. There both N lock
over 110 mV above Vmid, where the cold Kv curve has fallen to 353 and 355 MHz/V; for N = 31 bands 3 and 4 are a
near tie there, and band 4 locks about 110 mV below Vmid, where the local Kv is higher and the bandwidth near
2.4 MHz. The sixteen bands, which keep the lock near Vmid, are the cure (pending crossing_bandwidth). The supply spur misses the plan's -60 dBc at all seven.

Misses
------

.. list-table::
   :header-rows: 1

   * - Row
     - Crossing
     - Figure
     - Reason
   * - supply_pushing
     - fast_hot_low, fast_hot_high, ss_fast_rc
     - -249.6, -220.5 and -253.7 MHz/V against +-60 MHz/V
     - The varactors no longer see vdd, but the tail current, whose beta multiplier follows vdd, moves the frequency
       by itself at the hot crossings, where df/dI is largest. The cure is the amplitude loop, which sets the tail
       from vcoref (pending pushing_hot_crossings).
   * - tank_peak
     - fast_hot_high
     - 0.414 V above vdd against 0.4 V
     - The tail current is largest there, 5.14 mA in band 0. The amplitude loop is the cure (pending
       crossing_tank_peak).
   * - bandwidth_n31, bandwidth_n32
     - tt_cold_high
     - 1.488 and 1.581 MHz against 1.6 to 2.4 MHz, from the model fitted to the schematic
     - Both N lock over 110 mV above Vmid on the cold Kv curve. The sixteen bands are the cure (pending
       crossing_bandwidth).

No crossing is a CI corner, so none of these misses can become a CI row at the existing corners, and all stay
listed here.

CPU
---

CPU minutes of each run. The decks' figures are the time from the start to the end of each single-threaded
ngspice run, and the model bench prints its own.

.. list-table::
   :header-rows: 1

   * - Bench
     - slow_cold
     - fast_hot_low
     - fast_hot_high
     - ss_fast_rc
     - ff_slow_rc
     - sf
     - fs
   * - osc (run filter_x)
     - 3.6
     - 3.3
     - 2.6
     - 2.6
     - 3.0
     - 2.6
     - 2.6
   * - outbuf (run filter_x)
     - 1.0
     - 1.0
     - 0.8
     - 0.9
     - 1.3
     - 0.7
     - 0.7
   * - monitor
     - 7.3
     - 7.2
     - 4.0
     - 7.0
     - 6.5
     -
     -
   * - divider
     - 8.8
     - 8.8
     - 4.8
     - 7.4
     - 8.2
     -
     -
   * - prescaler (bench/crossings/prescaler.toml)
     - 4.4
     - 2.9
     - 1.0
     - 3.0
     - 4.3
     -
     -
   * - pump, nominal run only, regulated cascode
     - 0.8
     - 0.5
     - 0.8
     - 0.5
     - 0.8
     - 0.8
     - 0.7
   * - model, with its noise budget (run filter_x)
     - 10.0
     - 9.0
     - 10.0
     - 9.6
     - 9.5
     - 10.2
     - 8.9

The model bench took 9.8, 11.0, 9.2, 9.6, 9.4, 9.0 and 10.5 CPU minutes at tt_cold_low, tt_cold_high, tt_hot_low,
tt_hot_high, slow_cold_high, slow_hot_high and fast_cold_low. The runs of filter_x shared the machine four at a
time. The monitor, divider and prescaler runs at the other crossings come from the slower machine of the earlier CI
runs, and the pump runs of the regulated cascode from a machine about 2.3 times as fast.
