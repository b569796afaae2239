Design review
=============

The plan was given, with the specification, to reviewers who had no part in it. They worked concrete cases through
it by hand and reported only faults they could show (DR-1 to DR-8). A second reading of the plan and the
specification added three cases on the phase monitor and the calibration path (SR-1 to SR-3). A review of the first
transistor loop added twelve more (RV-1 to RV-12). The tables keep each fault, its fix, and the test or run that now
covers it. Where the covering part is not built yet, the row says so, and the part stands in the pending list of the
sign-off configuration.

Every figure below comes from the schematic, with junction areas and estimated wire loads, and names its bench and
corner. The figures of RV-1 come from the prescaler's extracted layout; the others were taken before the prescaler
was drawn, with its schematic and estimated wire loads. The benches are those of ``signoff/ormeld.toml``; the figures are from ``signoff sim`` runs of the same
benches at each corner.

Review of the plan
------------------

.. list-table::
   :header-rows: 1
   :widths: 6 34 10 30 20

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR-1
     - With R1 = R3 = 8 kohm, C1 = 48 pF, C2 = 2 pF and C3 = 1 pF, C3 loads C2 and the upper poles fall to 6.2 and 34 MHz. The margin is 57 degrees at typical and drops to 47 to 53 degrees at ss with the sampling delay and the varactor on vtune.
     - serious
     - R1 = 7 kohm, C1 = 60 pF, C2 = 1.5 pF, R3 = 8 kohm, C3 = 0.25 pF plus the varactor, sized on the exact third-order loop with a 2.5 ns sampling delay. The count target of the calibration comes from the same exact loop.
     - ``tests/test_loop.py`` works the old values by hand (1.85 MHz, 57.6 degrees, poles at 6.2 and 34 MHz). The model bench's phase-margin rows, with the local Kv at the lock voltage and the code that the logic chose: 62.86 and 63.34 degrees at tt, 62.09 and 62.63 at ss, 62.80 and 63.26 at ff (N = 31 and 32). The osc bench's margin of the built filter at a 2.4 MHz crossover: 60.8, 59.4 and 60.4 degrees.
   * - DR-2
     - A 0.8 us transistor run cannot show lock with a 256-cycle lock qualifier, and a run that can takes over 30 minutes a corner.
     - serious
     - Lock needs 64 flag-free cycles from the last flag. An override mode closes the loop from preset codes. The whole transistor loop runs at typical only. Every corner uses a settling run with one behavioural block from vtune to fb plus ten cycles on transistors.
     - The loop bench at tt raises the logic's lock output in override (lock_typical_flag). The settle bench raises it at every corner (lock_detect), and the cycles bench runs ten cycles on transistors at every corner (lock_count, lock_correction). Figures in the table of the transistor loop below.
   * - DR-3
     - A strong-inversion bias spreads Icp x R1 by 1.9 to 1 and Kv by 2 to 1, so at ff with N = 32 the code computes to 42 and clamps.
     - serious
     - Weak-inversion beta multiplier whose PTAT current is set by the filter's rppd unit, a DAC of Iu x (10 + code), and varactor slices switched with the bank.
     - The model bench runs the real logic from reset and asserts its band and code against the fitted curves. Codes 11 and 15 at tt, 10 and 13 at ss, 12 and 17 at ff (N = 31 and 32), CAL_FAIL low in all six.
   * - DR-4
     - Each gated count can be off by one period and the switch adds to Rcal, so the bandwidth error passed 20 %.
     - moderate
     - 30 us gain windows, a rounded code, a switch under 100 ohm and a Kv curvature within 6 %.
     - ``tests/test_calibration.py`` checks the code arithmetic on known answers, rounding, both orders of the counts and both clamps; the logic bench's code_arithmetic case checks the logic's division against it. The Kv curvature stays open (pending row vco_kv_curvature). The model sweep over the gate phase at ff (``make sweep``, 256 start-ups for each N) gives a count difference of 104 to 106 and codes 12 or 13 for N = 31, bandwidth 2.032 to 2.113 MHz (+-2.0 %), and codes 15 to 17 for N = 32, 1.975 to 2.093 MHz (+-2.9 %), with no failing run.
   * - DR-5
     - cnt_clk reaches 58 MHz and aliases when the 100 MHz logic clock samples it.
     - moderate
     - The counter runs in its own cnt_clk domain while the gate is open and is read after the gate closes.
     - The logic bench's counter_201 and counter_232 cases (fb of 201 and 232 MHz against a known edge count, two successive gates). The monitor bench's count row at every corner, 0 errors.
   * - DR-6
     - At ss the bank steps grow by 10 % and the control range shrinks to 0.44 V, so 35 % overlap falls to 19 %.
     - moderate
     - 45 % nominal overlap.
     - The osc bench's band_overlap row over 0.35 V to vdd - 0.35 V: 45.7, 27.7 and 59.9 % at tt, ss and ff.
   * - DR-7
     - A write to n_sel while locked leaves lock high on a wrong frequency.
     - moderate
     - The write drops lock, disables the PFD, forces vctrl and reruns search and calibration.
     - The logic bench's n_sel_write case: lock falls within one logic cycle of the write and returns within 100 us.
   * - DR-8
     - The self-test passes with a dead monitor.
     - moderate
     - The self-test runs two cycles at N + 1 and two at N - 1, which must raise each flag.
     - The logic bench's selftest_dead_monitor case (flag_up stuck low) must end in a self-test fail, and does.

Second reading
--------------

.. list-table::
   :header-rows: 1
   :widths: 6 34 10 30 20

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - SR-1
     - When fb stops while locked, up stays high and no dn edge comes, so neither flag rises and lock stays asserted with no output clock. In override a dead oscillator even gains lock.
     - serious
     - The monitor also sets flag_up when up is still high at the next reference edge.
     - The monitor bench's stopped-fb row of the project's own, met at tt, ss and ff. The logic bench's override_stopped_fb case: fb stopped while locked in override drops lock and restarts the sequence.
   * - SR-2
     - The V1 tap's own source resistance adds to Rcal. With a 3 kohm divider the step is 42 % high and the pump ends 30 % low, while a model that trusts Icp x Rcal reports 2.0 MHz.
     - serious
     - Rcal_eff (Rcal, tap resistance and switch) is one designed fraction of R1 in the same rppd units. The benches measure the forced voltages and the pump current through the real blocks at every corner.
     - The pump bench's calibration-step row of the project's own, 0.20, 1.43 and 0.42 % at tt, ss and ff. The model bench measures V-, V+ and the pump current at every code through the real blocks (forcing resistance 867, 955 and 777 ohm at tt, ss and ff) and never uses Icp x Rcal. The fault vforce_rcal_one_unit, Rcal built from one unit, is caught by cal_step (163.5 % at tt in a scratch pump run on the patched copy).
   * - SR-3
     - A Johnson counter left frozen between gates starts the next count at up to 3, so a difference of 55 reads 58 and the bandwidth error passes 20 %.
     - moderate
     - clear resets the Johnson counter and the coarse counter before each gate opens.
     - The monitor bench's two successive counts at each fb rate, the first not a multiple of four, at every corner. The logic bench's counter cases, two successive gates whose first count is not a multiple of four. The fault logic_counter_sync_clear, a coarse counter cleared on cnt_clk, is caught by the logic bench.

Review of the first transistor loop
-----------------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 34 10 30 20

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - RV-1
     - At ss the prescaler miscounts just above 6.4 GHz, so with N = 32 the gain step at V2 gives a negative count difference and CAL_FAIL with code 31.
     - serious
     - A faster CML prescaler (7.5 mW at tt, 5.5 at ss, 9.9 at ff), first with a wire capacitor on every internal net, then drawn (layout/prescaler.py) and simulated from its extracted layout in every bench. The divider bench runs N = 30 to 33 and each corner's highest band, and the prescaler bench of signoff/prescaler.toml runs the prescaler alone.
     - On the extracted prescaler: the divider bench at every corner, divider_ratio, divider_selftest (N = 30 and 33) and divider_band_top, 0 wrong periods at tt, ss and ff, highest divided frequency at N = 33 8.6, 7.2 and 8.6 GHz, as on the schematic. The prescaler alone divides to 9.6, 8.0 and 11.2 GHz at tt, ss and ff, against 10.8, 8.8 and 12.4 on the schematic with estimated wire loads, so 7.2 GHz keeps 0.4 to 0.8 GHz of margin at ss (the lower figure on Magic's unmerged netlist). The model bench at ss for N = 32: band 5, code 13, CAL_FAIL low.
   * - RV-2
     - fb reached the PFD with edges three times slower than ref, which moved the zero of the net pump charge by -14 to -28 ps.
     - serious
     - ref and fb leave through the same final-stage cell (clkdrv) with the same load; the monitor and the counter take fb behind their own buffer. The pump and monitor benches drive the PFD through refbuf and the counters' output stage.
     - static_phase_error with 30 samples at every corner: worst 33.0, 38.3 and 29.5 ps at tt, ss and ff. Detector rise times 36, 49 and 26 ps for ref and fb alike. The loop bench's final mean error at tt, 15.65 ps, against the pump bench's nominal 14.5 ps.
   * - RV-3
     - The transistor loop started last in CI, which took 80 to 90 minutes.
     - serious
     - The locked limits list the longest benches first; the loop, settle and model benches measure only what their own model run needs; the loop bench stops 86 reference cycles after its first comparison.
     - The last CI run (``.ci/run`` on a clean clone) took 28.7 minutes of wall time, with the loop bench at 22.6 CPU minutes at tt, on a machine about 2.3 times as fast as that of the runs before, where the loop bench took 55.3 to 59.9 and CI 79.3 minutes; scaled by that factor, the last run would take about 66 minutes there (README, CPU section). The README's CPU table gives every bench's CPU minutes in that run.
   * - RV-4
     - The calibration measures a secant of Kv, while the loop runs at the local Kv.
     - serious
     - The model bench takes seven points a band, from 0.35 V to vdd - 0.35 V, in each band the search can keep, and its bandwidth and phase-margin rows use the local Kv at the lock voltage with the code that the logic chose.
     - bandwidth_n31 and bandwidth_n32 at every corner: 2.034 and 1.984 MHz at tt, 2.099 and 2.006 at ss, 2.031 and 2.041 at ff; local Kv 429 and 365, 403 and 351, 449 and 382 MHz/V. With the varactors biased from vcoref the model sweep of bandwidth over the lock voltage (``make sweep``) spreads it by up to +-7.6 % over Vmid +- 0.15 V, the widest at tt for N = 32, over the plan's +-6 % for curvature (pending vco_kv_curvature), and from -40 to 125 C at tt the bandwidth stays within 2.016 to 2.196 MHz (2.439 MHz at -40 C with the varactors on vdd).
   * - RV-5
     - vforce's tap switches leaked 0.73 to 1.25 uA into vctrl at ff and 125 C with forcing off.
     - serious
     - The T-switch is split by polarity and sits in the divider's supply legs, so both devices next to vctrl are reverse-biased when off.
     - The pump bench's vforce_leakage row of the project's own: 0.021, 5.59 and 0.051 nA at tt, ss and ff. A scratch op run of vforce alone at ff and 125 C gives 10.6 nA at 1.26 V and 9.2 nA at 1.14 V. At the fast and hot crossing (ff, 1.14 V, 125 C, bcs passives) the pump bench gives 6.67 nA (``make crossings``, page on the crossings).
   * - RV-6
     - The tank swung 0.48 to 0.51 V above vdd.
     - serious
     - A tail current stepped with the bank (2.0 to 2.4 mA) that holds the swing equal in every band.
     - The osc bench's tank_peak row of the project's own: 0.310, 0.315 and 0.333 V above vdd at tt, ss and ff. The start-up gain at ss is 2.31 to 2.58 over the bands (AC runs of the tank), at least the 2 that the fix asks and short of the plan's 3 (pending vco_startup_ss).
   * - RV-7
     - Supply noise reaches the oscillator through the varactor bias, and no budget item covered it.
     - moderate
     - The osc bench measures the pushing, for the jitter budget.
     - The osc bench prints the pushing: -327, -317 and -406 MHz/V at tt, ss and ff. The model bench measures it again for the jitter budget and carries it, times an assumed 30 nV/sqrt(Hz) on vdd, as a source of its own: 263, 228 and 286 fs at tt, ss and ff at the worse N, the largest or second largest source at every corner (estimate from the noise budget).
   * - RV-8
     - At ff the gain step ran from 0.47 to 0.66 V while the loop locks from about 0.50 to 0.76 V, so the bandwidth could fall under 1.6 MHz from curvature.
     - serious
     - vforce forces Vmid through a halved Rcal, cp holds its sink on with cal_dn and its source on with cal_up, and the logic counts with cal_dn and then with cal_up, so the step is centred on Vmid.
     - The pump bench's cal_step row (V+ - V- against 2 Icp Rcal): 0.20, 1.43 and 0.42 %; V-, Vmid and V+ at tt 0.462, 0.598 and 0.733 V. The model bench at ff: 2.031 and 2.041 MHz. The loop and settle benches preset the band and code that this calibration gives.
   * - RV-9
     - Two N - 1 cycles that followed the N + 1 pair at once only cancelled its lag, so flag_dn never rose and the self-test failed on every good monitor.
     - moderate
     - 64 quiet cycles between the pairs and after them.
     - The logic bench's selftest_tt, selftest_ss, selftest_ss_lead and selftest_ff cases, with the model's monitor at each corner's measured thresholds, all pass.
   * - RV-10
     - A settle run with the buffers on transistors would take about 59 CPU minutes a corner, and CI would reach about 105 minutes.
     - serious
     - The settle run puts one behavioural block from vtune to fb in place of the oscillator, its buffers, the prescaler and the counters, fitted to that corner's oscillator; each pump sample is shorter.
     - The settle bench took 6.4 to 7.6 CPU minutes a corner in the last CI run (16.2 to 17.5 on the slower machine of the runs before, against about 15); the pump bench about 30 to 40 CPU seconds a sample with all 30 kept. CI took 28.7 minutes of wall time.
   * - RV-11
     - The calibration picked code 6 of 31 at tt, six codes from the lower clamp.
     - moderate
     - A DAC of Iu x (10 + code) calibrated at code 14, and a varactor brought nearer the plan's Kv.
     - The model bench prints the code and its distance from the nearer clamp: 10 and 14 at tt, 8 and 10 at ss, 11 and 14 at ff, all at least 4. At the crossings the model bench's codes are 12 and 16 (slow and cold), 5 and 4 (fast and hot at 1.14 V), 11 and 10 (ss with fast passives) and 14 and 13 (ff with slow passives), at least 4 codes from a clamp, CAL_FAIL low (model bench at the crossings on the pump with the regulated cascode).
   * - RV-12
     - vtune carried 34 mV of the second harmonic, with only C3 as RF ground.
     - moderate
     - C3 (0.25 pF) now sits inside the oscillator at the varactors' vtune terminal as its RF ground, and the filter cell keeps R3 only with its wire; the osc bench feeds vtune through R3.
     - The osc bench prints the second-harmonic ripple on vtune: 17.3, 15.6 and 21.1 mV at tt, ss and ff. The budget's oscillator item holds vtune with a bench source, because through the real filter a kick's phase step had not settled after 13 ns, so the item with the real filter on vtune that the fix asks for is not run (pending vco_noise_vtune_filter).

Review of the whole range
-------------------------

A review of the crossings and of the noise budget found where the first version does not hold over the whole range
of the specification (RV-13 to RV-22), and a reading of the second version's first plan added five more (SV-1 to
SV-5). The plan of the second version carries their fixes; the rows below say which are built.

.. list-table::
   :header-rows: 1
   :widths: 6 34 10 30 20

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - RV-13
     - The tail current follows the bias, so at tt and -40 C the local Kv spans 237 to 476 MHz/V over Vmid +- 0.15 V and the calibrated bandwidth lands between 1.26 and 2.42 MHz.
     - serious
     - An amplitude loop that holds the swing within +-5 %.
     - The amplitude loop is designed as a block of its own and held the swing at 0.221 V a side within +-3.2 % over the corners and crossings in scratch osc bench runs inside a copy of the oscillator (design note on the oscillator amplitude loop); the oscillator does not take it yet, because its varactors, its settling time and the benches are not ready for it (pending v2_amplitude_loop).
   * - RV-14
     - At the fast and hot crossing the pair has 24 mV of drain-source voltage, the bias noise goes straight into frequency, and the budget drops the tail's white floor (about 1.85 ps in all).
     - serious
     - Tail gates behind at least 10 pF, 100 mV of margin on the pair, the whole tail spectrum in the budget.
     - The budget carries the tail current's whole spectrum and prints its white and flicker parts (design note on the tail current's white floor). The oscillator's tail gates sit behind 200 kohm and 10 pF of cap_cmim, and the estimate is at most 0.443 ps over the crossings of the ranges (model bench, Crossings of the ranges; design note on the oscillator's bias noise at the hot crossings). The 100 mV on the pair rests on the amplitude loop, which the oscillator does not take yet (pending v2_amplitude_loop).
   * - RV-15
     - The oscillator's amplitude reaches vtune through the real filter, and no budget item covers it.
     - moderate
     - A vtune item from a tail-current step through the real filter, summed with the held-vtune item.
     - The budget takes the varactors' charge per ampere of tail current through the real filter, summed with df/dI with its sign, and the noise runs keep vtune's second harmonic; the other sources' path through vtune is not built (pending vco_noise_vtune_filter).
   * - RV-16
     - The supply pushes the frequency by -327 MHz/V at tt and -572 MHz/V at fast_hot_low, and the spur leaves out the supply.
     - serious
     - Varactors coupled through cap_cmim and biased from the amplitude loop's reference; the spur printed with a stated ripple on vdd.
     - Every varactor group is coupled through cap_cmim with its gates biased from vcoref and its channels on followers of vtune (design notes on supply pushing and on the varactor followers in the transistor loop); the osc bench's row supply_pushing holds it within +-60 MHz/V at tt, ss and ff, and the crossings meet it except fast_hot_low and ss_fast_rc, where the tail sets it (pending pushing_hot_crossings). The spur is printed with 10 mV of 200 MHz ripple on vdd beside the pump's (spur_supply_dbc), and the budget carries the varactor bias's own noise (design note on the noise of the varactor bias).
   * - RV-17
     - The pump's up source loses current at the top of the control range (8.9 % at ss and code 14, 15.0 % at code 31, at Vmid + 0.2 V), and the model takes Icp at Vmid.
     - serious
     - A pump whose current holds within 3 % over Vmid +- 0.2 V; the fit's Icp against vctrl and the model's Icp at the lock voltage.
     - The up source has a regulated cascode, and a second up switch pair joins from code 16: icp_flat_pct is 0.06, 0.61 and 0.05 % at tt, ss and ff and at most 1.40 % at the crossings (fast_hot_low), held at 3 % by the row pump_flatness (pump bench, design note on the pump current at the top of the control range). The fit measures both currents at every code over vdd/2 +- 0.3 V, and the model and its loop analysis take them at the lock voltage (model bench, design note on the pump current at the lock voltage).
   * - RV-18
     - The self-test's N +- 1 pair lasts one logic cycle, and its timing is in no constraint.
     - serious
     - The pair held for two logic cycles; swallow and pfd_en constrained against the clk port.
     - Not built yet (pending v2_selftest_pair).
   * - RV-19
     - With the reference stopped, lock stays high while the pump sinks vctrl to the rail.
     - serious
     - A reference-loss flag in the monitor that clears lock without clk_logic.
     - Not built yet (pending v2_reference_loss).
   * - RV-20
     - rst_n is released without a synchroniser, and the logic draws 2.65 mW against 1.2.
     - moderate
     - A reset synchroniser, clock gating after lock, COUNT_HI held.
     - Not built yet (pending logic_reset_release, logic_power).
   * - RV-21
     - The divider is judged at 0.35 V a side while the tank gives 0.12 to 0.17 V at slow_cold, and stops at N = 30 and 5.4 GHz at ss_fast_rc.
     - moderate
     - The amplitude loop's swing, the divider bench at the lowest swing, more latch gain.
     - The divider bench drives the buffer at the tank's lowest swing, 0.165 V a side, and with wider hold pairs
       the prescaler divides every case at every corner and crossing (design note on the prescaler's latch gain).
       The amplitude loop is not built (pending v2_amplitude_loop).
   * - RV-22
     - The make targets lose runs and trust stale or partial files.
     - moderate
     - signoff in the foreground, plots from a complete report only, the fit depending on its sources, progress and durations.
     - Not built yet (pending v2_make_targets).
   * - SV-1
     - A gain step centred on a predicted lock voltage is off by 35 to 50 mV and its points leave the pump's range.
     - serious
     - The gain step stays on Vmid; a fourth bank bit keeps the lock near Vmid.
     - Not built yet (pending v2_sixteen_bands).
   * - SV-2
     - With eight bands the lock voltage reaches about 0.17 V from Vmid.
     - serious
     - Sixteen bands of at most 60 MHz and 4 us search counts.
     - Not built yet (pending v2_sixteen_bands).
   * - SV-3
     - The bandwidth budget summed to 21.8 % linear against +-10 %.
     - serious
     - The symmetric gain step on Vmid, 25 us counts, a DAC step of at most 2 %, items summed as root of squares.
     - The pump current holds within 3 % over Vmid +- 0.2 V (row pump_flatness); the rest is not built yet (pending v2_dac_step, v2_sixteen_bands).
   * - SV-4
     - Splitting the filter's capacitors cannot hold the pushing at the fast and hot crossing.
     - serious
     - The varactors' bias from the amplitude loop's reference; the filter stays on vss.
     - The varactors are biased from vcoref, which is also to be the amplitude loop's reference, and the filter keeps its capacitors on vss; osc bench row supply_pushing, and the oscillator runs in Crossings of the ranges (pending pushing_hot_crossings for the tail's share at the hot crossings).
   * - SV-5
     - A reference-loss flag on the second fb edge fires at an ordinary start.
     - serious
     - The flag takes a third fb edge while dn stays high.
     - Not built yet (pending v2_reference_loss).

Faults found in later runs
--------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 34 10 30 20

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - LR-1
     - At ff, 1.26 V and 125 C the tail's bias noise gave 1.627 ps of jitter.
     - moderate
     - A 200 kohm, 10 pF filter before the tail gates.
     - Model bench at the crossings: at most 0.443 ps.

The transistor loop
-------------------

The whole loop on transistors with the logic in d_cosim, and the settle and cycles benches (schematic, CI run of the
oscillator with its tail's bias filter):

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
     - Bench
   * - Phase error at the first comparison
     - 216.27 ps
     - run at tt only
     - run at tt only
     - loop
   * - Largest phase error over the last 20 cycles
     - 33.73 ps
     -
     -
     - loop
   * - Lock output of the logic
     - 1
     -
     -
     - loop
   * - Overshoot and settling against the model
     - 1.78 and 0.43 %
     -
     -
     - loop
   * - Power
     - 22.71 mW
     -
     -
     - loop
   * - Phase error at the first comparison
     - 199.96 ps
     - 183.58 ps
     - 206.24 ps
     - settle
   * - Largest phase error over the last 20 cycles
     - 1.39 ps
     - 7.48 ps
     - 2.02 ps
     - settle
   * - Lock output of the logic
     - 1
     - 1
     - 1
     - settle
   * - Overshoot and settling against the model
     - 1.29 and 3.58 %
     - 4.06 and 0.47 %
     - 0.77 and 3.61 %
     - settle
   * - Count errors and wrong-way corrections, N = 31 and 32, 60 ps of each sign
     - 0 and 0
     - 0 and 0
     - 0 and 0
     - cycles
