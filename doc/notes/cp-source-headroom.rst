Pump current lost at the top of the control range
=================================================

The model took the pump current at Vmid, but the loop locks up to about 0.17 V away from it (it now takes the
current at the lock voltage, design note on the pump current at the lock voltage). The pump bench now
prints the spread of the up current (cal_up on) and the down current (cal_dn on) over Vmid +- 0.2 V against their
values at Vmid, at codes 0, 14 and 31 (icp_flat_pct, through py/pump_flatness.py). On the first pump the
spread is 9.0, 15.6 and 1.9 % at tt, ss and ff, and 3.5, 17.7, 16.5, 1.3, 7.2 and 10.2 % at slow_cold,
fast_hot_low, ss_fast_rc, ff_slow_rc, sf and fs, each the down current at code 31 and Vmid + 0.2 V (pump bench,
nominal runs, schematic). At ss and code 14 it is 8.9 %. The plan asks for 3 %. Attempts 1 to 5 below missed it
or raised the transistor loop's overshoot. Attempt 6 meets it at every corner and crossing, and the row
pump_flatness now holds icp_flat_pct at 3 %.

Cause. The 4 um up switch does not act as a switch. With its gate at 0 V it needs about 0.94 V of source-gate
voltage to carry 222 uA at ss and 125 C, so it sits in saturation as a cascode and holds pout near 0.94 V whatever
vctrl is. That leaves 0.20 V of the 1.14 V supply for the self-cascoded source: 0.16 V across the upper device and
0.04 V across the lower one, which is then in triode (scratch DC sweep of cpdac, bias and cp at ss, code 31). Once
vctrl rises past about 0.6 V, the switch enters triode too and the current falls with every millivolt. The down
current follows the up current through the replica loop.

Attempt 1: a wider switch, source and sink (scratch runs, then commit 01c0464, withdrawn)
------------------------------------------------------------------------------------------

The up switch and its dummy 16 um, four times as wide; the source and the input diode three times as wide; the
down sink and its copy 1.5 times; the up and down switch drivers doubled; the amplifier's tails three times as wide;
the replica loop's zero lower, with three rppd units and 16 pF for four and 8 pF. On the pump alone this met the plan:

- The spread was at most 1.39 % at the CI corners (1.79 % over the 30 mismatch samples) and 0.77 to 2.25 % at the
  six crossings (pump bench).
- Narrower steps failed it: the switch alone at 8, 12 and 16 um left 6 to 11 % at ss and code 31 (scratch DC
  sweeps); the source only twice as wide left 3.6 % at ss_fast_rc; the sink unchanged left 7.1 % at fast_hot_low.
- The wider drivers load the detector's up output, so they had to be matched on the down side: with only the up
  drivers doubled the nominal static offset rose to 29 to 31 ps, and with them quadrupled to 50 ps.
- The wider input diode runs at a lower gate voltage, so the amplifier's tails, which mirror it at a fixed size,
  starved, and the replica loop's margin fell to 35 degrees at ss_fast_rc at code 0. With the tails scaled and the
  zero lower, the crossover spanned 0.18 to 25 MHz with at least 49.6 degrees over 63 cases (seven corners and
  crossings, codes 0, 14 and 31, vctrl at 0.35 V, Vmid and vdd - 0.35 V; AC runs with the loop broken at the
  amplifier's replica input), against 46.3 degrees for the pump as it stands.
- The nominal static offset was 19.6, 18.9 and 21.0 ps at tt, ss and ff, and the worst of the mismatch samples
  40.7 ps at ss, against 38.3.

The clean CI run of that commit failed, and the attempt was withdrawn:

- The transistor loop overshot more than before at every corner, while the model did not: 19.8, 22.8 and 19.9 %
  at tt, ss and ff in the settle bench against 14.8, 16.0 and 16.4 % before, and 10.5 % in the loop bench against
  6.4 %. At ss the excursion left the 20 % band, so the settling time was 327 ns against the model's 101 ns, and
  model_settling failed at 222 %. The loop's final error rose from 20.15 to 31.4 ps.
- The cycles bench's first run at ff found no operating point: gmin and source stepping failed and ngspice's
  transient operating point ran past the bench's 40 minutes. A nodeset of the replica node at vctrl let source
  stepping finish (scratch run of that deck).
- The ripple on vtune at 200 MHz grew from 3.9 to 46 uV at tt and the spur estimate from -107 to -85.6 dBc (model
  bench, tt), and the pump's noise in the jitter budget from 102 to 125 fs.

Two scratch variants separate the causes (settle bench at tt and ss, pump bench nominal):

- The same pump with the switches and drivers of the pump as it stands: the overshoot was 16.4 and 17.3 % at tt and
  ss against the model's 13.8 and 11.9 %, 1.3 to 1.6 points over the pump as it stands, and the spread 3.1 and
  13.6 %.
- With 8 um switches and drivers 1.4 times as wide: 18.1 and 21.1 % against 13.7 and 12.1 %, settling 297 ns at ss,
  and a spread of 4.5 % at ss.

So the switch width sets the extra overshoot. A wider switch passes more charge for a given difference between the
replica node and vctrl, and the pout node that it shares is larger; while vctrl moves during acquisition the replica
node lags it, and that charge acts on the loop like a delayed correction that the model does not hold. The next
attempt has to keep the switch narrow and find the headroom elsewhere, or make the replica node track vctrl through
the acquisition: a replica loop whose crossover stays well above the PLL's 2 MHz at the lowest codes, where it
sits at 2.4 to 3.1 MHz at ss (same AC runs), or the switches moved to the source side of a cascode that the replica
holds.

Limit of the 4 um switches
--------------------------

At code 31 and the 1.14 V, 125 C corners the DAC asks for more current than a 4 um up switch can pass at
Vmid + 0.2 V, whatever the source above it. The table gives the DAC's current at code 31 with its output held at
0.5 V, and the current of the switch alone with its gate at 0 V, its source 80 mV below vdd and its drain at
Vmid + 0.2 V (scratch DC runs, schematic).

.. list-table::
   :header-rows: 1

   * - Corner
     - DAC at code 31
     - 4 um up switch
   * - tt
     - 266 uA
     - 422 uA
   * - ss
     - 290 uA
     - 275 uA
   * - ff
     - 255 uA
     - 669 uA
   * - slow_cold
     - 170 uA
     - 300 uA
   * - fast_hot_low
     - 399 uA
     - 441 uA
   * - ss_fast_rc
     - 345 uA
     - 275 uA
   * - ff_slow_rc
     - 214 uA
     - 669 uA
   * - sf
     - 260 uA
     - 476 uA
   * - fs
     - 269 uA
     - 381 uA

The pump as it stands hides part of this, because its self-cascoded source already loses about 20 % at Vmid
(222 uA at ss and code 31, against 278 uA from the DAC at the same icp). A source that copies the DAC one to one
makes the current at Vmid larger, and the fall towards Vmid + 0.2 V steeper. On the down side the sink, not the
switch, is the limit: at fast_hot_low, code 31 and vctrl = 0.37 V its gate reaches 1.07 V and it passes only 377 uA
of the 430 uA asked for (scratch DC sweep with a 6 um up switch, so that the up side is not the limit). With its
device at vss twice as wide, the 4 um down switch passes the whole current there (attempt 5).

Reference runs
--------------

The attempts below are compared with these runs of the pump as it stands, made beside them (pump and settle
benches, nominal runs, schematic). The overshoot is that of the phase-step response in the settle bench, on
transistors and in the model fitted at the same corner.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
   * - icp_flat_pct
     - 9.0 %
     - 15.6 %
     - 1.9 %
   * - static_error_ps
     - 14.5 ps
     - 19.0 ps
     - 18.7 ps
   * - Overshoot, transistors against model
     - 14.91 against 13.59 %
     - 16.28 against 11.82 %
     - 15.75 against 15.54 %
   * - Final error (final_error_ps)
     - 7.70 ps
     - 8.58 ps
     - 5.64 ps

At the crossings static_error_ps is 16.5, 11.2, 17.1, 23.2, 13.0 and 15.3 ps at slow_cold, fast_hot_low, ss_fast_rc,
ff_slow_rc, sf and fs (Crossings of the ranges, pump and calibration path). The replica loop's worst margin is 46.3
degrees, at ss_fast_rc, code 0 and Vmid, over seven corners and crossings (tt, ss, ff and the four crossings other
than sf and fs), codes 0, 14 and 31 and vctrl at 0.35 V, Vmid and vdd - 0.35 V (scratch AC runs with the loop broken
at the amplifier's replica input).

Attempt 2: a regulated cascode on the up source (scratch runs, not committed)
------------------------------------------------------------------------------

The switches, the sink and the drivers stay as they are. The input and source devices at vdd are three times as
wide (96 um, 0.11 V across them at 290 uA and ss), and the source's 128 um cascode is no longer tied to icp. Its
gate is driven by a small amplifier that holds psrc at pin: two 4 um PMOS common-gate stages sense pin and psrc
with equal sinks from nbias, an NMOS stage drives the gate against a load from icp, and 0.5 pF of Miller
capacitance sets its crossover at 1.2 to 21 MHz with at least 42 degrees of margin (scratch AC runs with the loop
broken at the cascode's gate, tt, ss and ff, codes 0, 14 and 31, Vmid and Vmid +- 0.2 V). The cascode's gate can
fall to about 10 mV, so the source holds its current with about 0.1 V across it. At ss, code 31 and Vmid + 0.2 V
the gate is at that limit and the regulation has no gain left. The wider input lifts icp by 0.15 V, so the
amplifier tails became self-cascoded copies of the input at Icp / 24, close to the Icp / 19 to / 23 of the single
2u/1u devices before. pout carries the same devices as before.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
   * - icp_flat_pct
     - 0.30 %
     - 12.6 %
     - 0.03 %
   * - static_error_ps
     - 12.7 ps
     - 17.2 ps
     - 16.8 ps
   * - Overshoot, transistors against model
     - 15.11 against 13.46 %
     - 18.21 against 11.85 %
     - not run

Codes 0 and 14 stay within 1.11 % at every corner and crossing (scratch DC sweeps), so only code 31 misses, at
ss, fast_hot_low (16.5 %) and ss_fast_rc (16.8 %), as the switch's limit predicts. The overshoot at ss rose by
1.9 points. The replica loop had lost its damping: the source's output resistance, about 20 kOhm at 125 C, had
damped the replica node, and without it the margin at code 0 and vdd - 0.35 V fell to 32.9 degrees at ss_fast_rc
against 65.4. At fast_hot_low, code 31 and vctrl = 0.35 V the replica loop has no gain left, because the sink's
gate is at its limit.

Attempt 3: attempt 2 with a damped replica loop (scratch runs, not committed)
-----------------------------------------------------------------------------

Rz has five rppd units and Cc 12 pF, in place of four and 8 pF. The zero moves from 2.9 to 1.6 MHz, and the
crossover at the lowest codes rises a little (5.3 against 5.0 MHz at tt and 3.4 against 3.1 MHz at ss, code 0
and Vmid). The worst margin is 43.5 degrees, at ff, code 31 and Vmid (49.3 before), and at the low codes it is
higher than before (63.0 against 51.4 degrees at ss, code 0 and Vmid). The DC figures are those of attempt 2.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
   * - icp_flat_pct
     - 0.30 %
     - 12.6 %
     - 0.03 %
   * - static_error_ps
     - 12.7 ps
     - 17.2 ps
     - 16.9 ps
   * - Overshoot, transistors against model
     - 14.72 against 13.46 %
     - 15.39 against 11.84 %
     - 15.35 against 15.24 %
   * - Final error
     - 5.85 ps
     - 10.77 ps
     - 4.01 ps

The overshoot is lower than the reference at every CI corner. At the crossings the spread is 0.06, 16.5, 16.8,
0.02, 0.29 and 0.30 %, and static_error_ps rose to 38.9 ps at fast_hot_low (code 31, vctrl = 0.35 V), where the
replica loop has no gain (pump bench at the six crossings).

Attempt 4: 6 um steering switches (scratch runs, not committed)
---------------------------------------------------------------

To pass the code-31 current, attempt 3 got 6 um up, down and copy switches with the drivers unchanged, the sink
and its copy 1.5 times as wide, and Rz of four units with 15 pF (worst replica margin 43.2 degrees, at ff, code 31
and Vmid). This meets the plan on DC: the spread is 0.06, 0.62 and 0.03 % at tt, ss and ff, and 0.04, 2.39, 1.48,
0.04, 0.05 and 0.06 % at the six crossings (pump bench), the worst being the down current at fast_hot_low and
code 31.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
   * - icp_flat_pct
     - 0.06 %
     - 0.62 %
     - 0.03 %
   * - static_error_ps
     - 21.2 ps
     - 14.3 ps
     - 25.2 ps
   * - Overshoot, transistors against model
     - 16.29 against 13.46 %
     - 16.17 against 11.84 %
     - 16.33 against 15.24 %
   * - Final error
     - 2.63 ps
     - 9.07 ps
     - 0.94 ps

The overshoot rose by 1.4 points at tt and 0.6 at ff against the reference and stayed level at ss, and it rose by
1.6, 0.8 and 1.0 points at tt, ss and ff against attempt 3. The nominal static error rose at code 0 and vctrl = 0.35
V, to 21.2 and 25.2 ps at tt and ff and to 21.4, 30.5, 18.9 and 23.7 ps at slow_cold, ff_slow_rc, sf and fs, because
the wider switches with the same drivers pass more edge charge at the bottom of the range. A variant with the sink's
drain-side device back at 22 um and its device at vss twice as wide, so that nout is no larger, and Rz of three
units with 20 pF and Cr of 1.5 pF (worst margin 48.3 degrees) gave 16.46 % at tt against 13.46 %. The extra
overshoot therefore comes with the switch width, as in attempt 1, and not with the sink.

Attempt 5: attempt 3 with a stronger sink
-----------------------------------------

The switches stay at 4 um. The sink's device at vss and that of its copy are twice as wide (11 um), so that the
replica loop keeps its gain at fast_hot_low, code 31 and vctrl = 0.35 V (the sink's gate at 0.80 V there). The
higher loop gain needs Rz of three units with 20 pF and Cr of 1.5 pF, which give a worst margin of 48.1 degrees, at
ff, code 31 and Vmid, with the crossover at the lowest codes about where it was (5.1 MHz at tt and 3.2 MHz at ss,
code 0 and Vmid).

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
   * - icp_flat_pct
     - 0.06 %
     - 12.0 %
     - 0.05 %
   * - static_error_ps
     - 13.4 ps
     - 15.4 ps
     - 17.4 ps
   * - Overshoot, transistors against model
     - 15.23 against 13.46 %
     - 15.48 against 11.84 %
     - 16.46 against 15.24 %
   * - Final error
     - 5.30 ps
     - 9.25 ps
     - 3.64 ps

At the crossings the spread is 0.04, 16.9, 16.6, 0.05, 0.06 and 0.18 %, and static_error_ps is 12.8, 8.9, 15.1,
21.3, 12.0 and 15.1 ps, at or below the reference everywhere (pump bench at the six crossings). Codes 0 and 14 stay
within 0.59 % (scratch DC sweeps). The overshoot is lower than the reference at ss, but 0.3 and 0.7 points higher at
tt and ff, and above attempt 3 at all three corners. With Cr kept at 2 pF (worst margin 47.8 degrees) the overshoot
was 15.33 % at tt and 16.04 % at ff, so the stronger sink adds it, not the smaller Cr.

Attempt 6: a second up pair from code 16 (the pump now)
-------------------------------------------------------

Attempt 5 stays as it is, and a second pair of 4 um up switches, main and dummy, sits beside the first on pout. Its
gates take gate_main and gate_dummy through 1 um pass gates while code[4] is high and are held at vdd otherwise, so
codes 16 to 31 see 8 um and the calibrated codes, 4 to 16 (10, 8 and 11 at tt, ss and ff), see the 4 um pair that
the loop was tuned on, except code 16 at slow_cold for N = 32, where no settle run was made. Each device of the pair
has two fingers around a middle diffusion at vctrl or replica, which puts less junction on pout. The pump takes
code[4] as a new port, and the top level and every deck that instantiates it pass it on. The pass gates delay the
second pair's edges by 13 to 31 ps at tt, ss and ff and code 31 (scratch transients of the pump bench), the same for
main and dummy, so the second pair still makes before it breaks.

The down side keeps its 4 um pair. A first version had a second down pair and a second copy switch as well, each
gated the same way. Without the second copy switch the down current at code 31 sat 5 to 9 % above the up current
and spread by up to 6.1 % (scratch DC sweeps at ss, fast_hot_low and ss_fast_rc), so the copy has to follow the
down switches. With the up pair alone the down current spreads by at most 1.4 % in the pump bench, because the
sink's wide device at vss already lets 4 um pass code 31. The first version spread by at most 1.02 %, but its 22
devices made every pump run about 12 % longer (three nominal runs at tt beside three of attempt 5), against 10
devices now.

The figures below come from the pump bench (runs pump8 and, with the row's mismatch samples, pump8_mc) and the
settle bench (run settle7), against runs of attempt 5 made beside them (pump_cpu_base and pump_cross_base of the
pump bench, settle_base of the settle bench), schematic, nominal runs.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
   * - icp_flat_pct
     - 0.06 % (0.06)
     - 0.61 % (12.03)
     - 0.05 % (0.05)
   * - static_error_ps
     - 14.9 ps (13.4)
     - 14.7 ps (15.4)
     - 18.8 ps (17.4)
   * - Overshoot, transistors against model
     - 15.40 against 13.46 % (15.10)
     - 15.86 against 11.84 % (15.52)
     - 17.18 against 15.24 % (17.07)
   * - Settling time, transistors against model
     - 92.7 against 95.6 ns (92.7)
     - 94.3 against 96.7 ns (94.8)
     - 91.7 against 92.8 ns (91.6)
   * - Final error
     - 3.88 ps (5.30)
     - 7.91 ps (9.45)
     - 2.89 ps (3.88)

The figures of attempt 5 are in parentheses. At the crossings the spread is 0.04, 1.40, 0.82, 0.05, 0.06 and
0.07 % at slow_cold, fast_hot_low, ss_fast_rc, ff_slow_rc, sf and fs (16.89 and 16.55 % at fast_hot_low and
ss_fast_rc before), the worst being the down current at fast_hot_low and code 31. Scratch DC sweeps of codes 0, 14,
16, 23 and 31 at ss, fast_hot_low and ss_fast_rc stay within 1.43 %, so the codes between the bench's three hold
too. static_error_ps at the crossings is 13.4, 8.3, 13.8, 22.7, 13.4 and 17.6 ps against 12.8, 8.9, 15.1, 21.3,
12.0 and 15.1 ps.

At the calibrated codes the idle pair and its pass gates only add load. The overshoot rose by 0.30, 0.34 and 0.11
points at tt, ss and ff, the settling time moved by at most 0.5 ns, and the final error fell. The same runs on the
first version gave 15.40, 15.41 and 16.22 %, and with single-finger devices 15.21, 15.48 and 16.85 %, so these small
parasitics move the overshoot by up to 0.9 points either way. At codes 0 and 14 the static offset moves towards
the up side by -0.2 to 2.7 ps over the corners and crossings, most at vctrl = 0.35 V, so the worst static error rises
at tt, ff, slow_cold, ff_slow_rc, sf and fs and falls at ss, fast_hot_low and ss_fast_rc, where the down side set
it. At code 31 the offset moves by up to 7.1 ps (slow_cold) and stays within 8.2 ps. Over the row's 30 mismatch
samples the worst static error is 27.75, 27.96 and 32.01 ps at tt, ss and ff, against 25.62, 28.06 and 27.90 ps in
run pump5 and the row's 50 ps, and icp_flat_pct stays within 1.63 %.

The replica loop's worst margin is 47.2 degrees, at ff, code 31 and Vmid, against 48.1 (scratch AC runs with the
loop broken at the amplifier's replica input, seven corners and crossings, codes 0, 14, 16 and 31, vctrl at 0.35
V, Vmid and vdd - 0.35 V). At codes 0 and 14 the crossover and the margin stay within 1 % and 0.2 degrees. At codes
16 and 31 at the hot corners the crossover rises, for example from 1.3 to 6.9 MHz at ss, code 31 and Vmid, because
the 4 um pair no longer starves the loop.

The ten devices made a nominal pump run about 10 % longer at tt (37.4 against 33.9 s, means of three runs side by
side). Every operating point of the pump bench failed its plain Newton start and was found by gmin stepping, in all
102 runs checked (attempt 5's nominal runs and mismatch samples at tt, ss and ff, and attempt 6 at the nine corners
and crossings), so the bench now skips that start (noopiter). That brings the run back to 34.0 s and moves the
bench's figures by at most 0.004 ps.

Outcome
-------

Attempt 6 is the pump now. It holds the pump current within 1.4 % over Vmid +- 0.2 V at codes 0, 14 and 31, both
polarities, at every corner and crossing, and within 1.43 % at the codes between (scratch DC sweeps at the three hot
1.14 V corners). At the codes where the loop locks it leaves the overshoot within 0.34 points and the settling time
within 0.5 ns of attempt 5's, and a pump bench run takes no more time than before (tt, nominal runs).

Attempt 5 held codes 0 and 14 within 0.59 % at every corner and crossing, where the first pump lost up to 8.9 % at
code 14, and lowered the static phase error: over the 30 mismatch samples the worst was 28.06 ps at ss against
38.3 ps before (pump bench at tt, ss and ff with mismatch, schematic, run pump5). Code 31 at ss, fast_hot_low and
ss_fast_rc was beyond what the 4 um switches can pass, and switches wide enough for code 31 at every code raised the
overshoot at the codes at which the loop locks, which the second pair avoids.
