Pump current lost at the top of the control range
=================================================

The model takes the pump current at Vmid, but the loop locks up to about 0.17 V away from it. The pump bench now
prints the spread of the up current (cal_up on) and the down current (cal_dn on) over Vmid +- 0.2 V against their
values at Vmid, at codes 0, 14 and 31 (icp_flat_pct, through py/pump_flatness.py). On the pump as it stands the
spread is 9.0, 15.6 and 1.9 % at tt, ss and ff, and 3.5, 17.7, 16.5, 1.3, 7.2 and 10.2 % at slow_cold,
fast_hot_low, ss_fast_rc, ff_slow_rc, sf and fs, each the down current at code 31 and Vmid + 0.2 V (pump bench,
nominal runs, schematic). At ss and code 14 it is 8.9 %. The plan asks for 3 %. It stays open (pending
v2_pump_flatness) with the attempts below, and no row holds it until a pump meets it.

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
