Design review
=============

The plan was given, with the specification, to reviewers who had no part in it. They worked concrete cases through it by hand and reported only faults they could show. A second reading of the plan and the specification added three cases on the phase monitor and the calibration path. The table keeps each fault, its fix, and the test or run that now covers it. Where the covering part is not built yet, the row says so, and the part stands in the pending list of the sign-off configuration.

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
     - ``tests/test_loop.py`` works the old values by hand (1.85 MHz, 57.6 degrees, poles at 6.2 and 34 MHz). The osc bench prints the margin of the built filter with the varactor load it measures: at a 2.4 MHz crossover 60.1, 58.8 and 60.6 degrees at tt, ss and ff (schematic). The model's phase-margin rows are pending.
   * - DR-2
     - A 0.8 us transistor run cannot show lock with a 256-cycle lock qualifier, and a run that can takes over 30 minutes a corner.
     - serious
     - Lock needs 64 flag-free cycles from the last flag. An override mode closes the loop from preset codes. The whole transistor loop runs at typical only, for 1.2 us. Every corner uses a settling run with behavioural oscillator and dividers plus ten cycles on transistors.
     - The loop bench prints its CPU minutes, 57.8 at tt (schematic), which is over the plan's 35. The lock flag (logic), the settle and the cycles benches are pending.
   * - DR-3
     - A strong-inversion bias spreads Icp x R1 by 1.9 to 1 and Kv by 2 to 1, so at ff with N = 32 the code computes to 42 and clamps.
     - serious
     - Weak-inversion beta multiplier whose PTAT current is set by the filter's rppd unit, a DAC of Iu x (12 + code), and varactor slices switched with the bank.
     - The loop bench prints the code it picked and cal_fail: code 6 and no failure at tt (schematic). The model's code checks at ss and ff are pending.
   * - DR-4
     - Each gated count can be off by one period and the switch adds to Rcal, so the bandwidth error passed 20 %.
     - moderate
     - 30 us gain windows, a rounded code, a switch under 100 ohm and a Kv curvature within 6 %.
     - ``tests/test_calibration.py`` checks the code arithmetic on known answers, rounding, both orders of the counts and both clamps. The gate-phase sweep of the model is pending.
   * - DR-5
     - cnt_clk reaches 58 MHz and aliases when the 100 MHz logic clock samples it.
     - moderate
     - The counter runs in its own cnt_clk domain while the gate is open and is read after the gate closes.
     - The monitor bench's count row at fb of 200 and 232 MHz. The logic cases are pending.
   * - DR-6
     - At ss the bank steps grow by 10 % and the control range shrinks to 0.44 V, so 35 % overlap falls to 19 %.
     - moderate
     - 45 % nominal overlap.
     - The osc bench's band_overlap row at every corner, over 0.35 V to vdd - 0.35 V: 29.2 % at ss (schematic).
   * - DR-7
     - A write to n_sel while locked leaves lock high on a wrong frequency.
     - moderate
     - The write drops lock, disables the PFD, forces vctrl and reruns search and calibration.
     - Pending with the logic.
   * - DR-8
     - The self-test passes with a dead monitor.
     - moderate
     - The self-test runs two cycles at N + 1 and two at N - 1, which must raise each flag.
     - Pending with the logic.
   * - SR-1
     - When fb stops while locked, up stays high and no dn edge comes, so neither flag rises and lock stays asserted with no output clock. In override a dead oscillator even gains lock.
     - serious
     - The monitor also sets flag_up when up is still high at the next reference edge.
     - The monitor bench's stopped-fb case, a row of the project's own, met at tt, ss and ff (schematic). The logic's locked and override cases with fb stopped are pending.
   * - SR-2
     - The V1 tap's own source resistance adds to Rcal. With a 3 kohm divider the step is 42 % high and the pump ends 30 % low, while a model that trusts Icp x Rcal reports 2.0 MHz.
     - serious
     - Rcal_eff (Rcal, tap resistance and switch) is one designed fraction of R1 in the same rppd units. The pump bench measures V1, V2 and the pump current through the real blocks at every corner.
     - The pump bench's calibration-step row of the project's own, 0.46, 3.11 and 1.35 % at tt, ss and ff (schematic), and the loop bench, which calibrates through the real blocks at tt. Feeding the measured V1, V2 and Icp to the model is pending.
   * - SR-3
     - A Johnson counter left frozen between gates starts the next count at up to 3, so a difference of 55 reads 58 and the bandwidth error passes 20 %.
     - moderate
     - clear resets the Johnson counter and the coarse counter before each gate opens.
     - The monitor bench runs two successive counts at each fb rate, the first not a multiple of four (13 then 22 edges), with no count error at tt, ss and ff (schematic). The coarse counter's reset is pending with the logic.
