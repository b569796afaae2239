# Ormeld

Ormeld is an integer-N charge-pump PLL for IHP SG13G2 1.2 V CMOS. It multiplies a 200 MHz reference to 6.2 GHz
(N = 31) or 6.4 GHz (N = 32) to clock a high-speed ADC. An NMOS cross-coupled LC oscillator with eight capacitor
bands is locked by a third-order type-II loop with a 2 MHz bandwidth. At start-up the logic picks the band by counting
the feedback clock, then measures the oscillator's gain through the real pump and filter and sets the pump current so
that the loop gain, and with it the bandwidth, is the same in every band and at every corner. A phase monitor beside
the detector flags phase errors for the lock detector and the built-in self-test.

Every analog block is a hand-written ngspice subcircuit in `ip/`, simulated on the kit's devices with junction areas
and estimated wire loads. The prescaler, which runs at the oscillator's full rate, is also drawn (`layout/prescaler.py`),
and every bench simulates it from its extracted layout. The logic is synthesisable SystemVerilog in `rtl/`, and a
real-number model of the analog blocks in `model/` runs around it. The model bench also estimates the jitter source
by source and the reference spur from simulated device noise and the pump's current in lock, and the logic goes
through the kit's stock OpenROAD flow (`flow/`).

## Block diagram

```
 ref_in -> refbuf -> clkdrv -ref-> pfd -up/dn-> cp -> lpf -vtune-> vco == vcobuf ==+==> outbuf ==> out_p, out_n
             | clk_logic           ^ fb          ^  ^     ^ vforce  ^ band           |
             v                     |             |  +-- cpdac <- bias               +==> prescaler 2/3 -> counters -+
           logic <- flags, count - monitor <- fb |                                                                  |
             |                     +-- clkdrv <------------------------------------------------------------- fb <---+
             +---- band, code, s1 s0, force, cal_dn, cal_up, pfd_en, gate, clear ---> analog blocks
```

| Block | Function |
|---|---|
| refbuf | Reference input buffer, and the divide-by-2 that clocks the logic |
| clkdrv | The final stage that drives ref or fb into the detector, one cell each with the same load; the monitor takes each behind its own input buffer |
| pfd | Dynamic flip-flop phase-frequency detector with weak keepers and a single-stage reset |
| cp | Cascoded current-steering pump with a regulated cascode on the up source and a replica amplifier; a second up switch pair joins from code 16; cal_dn and cal_up hold the sink or the source on for the gain step |
| cpdac, bias | Pump current Iu x (10 + code) from a weak-inversion beta multiplier set by the filter's resistor unit |
| lpf | Passive filter: R1 = 7 kohm, C1 = 60 pF, C2 = 1.5 pF, R3 = 8 kohm; C3 = 0.25 pF sits in the oscillator |
| vforce | One select, force, ties vctrl to Vmid = vdd/2 through Rcal; T-switches split by polarity in the divider's supply legs |
| vco, coil | NMOS LC oscillator, 3-bit bank with switched varactor slices and a tail current stepped with the bank, its gates behind a 200 kohm, 10 pF filter from the bias, C3 as the varactors' RF ground, coil as a pi model with Q = 10; every varactor group is coupled through cap_cmim with its gates biased from vcoref and its channels on source followers of vtune, so that no varactor sees vdd |
| vcoref | Varactor bias reference: a weak-inversion beta multiplier degenerated with rsil, a rppd ladder and 100 kHz filters, started by kicks that a detector switches off |
| vcobuf, outbuf | CML buffers to the prescaler and to the 100 fF output load |
| prescaler, counters | CML 2/3 prescaler, drawn and simulated from its extracted layout, and TSPC counters, N = 30 + 2 s1 + s0 |
| monitor | Phase monitor with sticky flags, and the gated divide-by-4 of fb for the counter |

## Pins

| Pin | Direction | Description |
|---|---|---|
| vdd, vss | supply | 1.2 V +-5 % |
| ref_in | input | 200 MHz CMOS reference |
| rst_n | input | Asynchronous reset of the logic, active low |
| reg_addr[3:0], reg_wdata[7:0], reg_we | input | Register bus, synchronous to clk_logic |
| reg_rdata[7:0] | output | Register read data |
| clk_logic | output | 100 MHz logic clock (reference divided by 2, toggling on the falling reference edge), for the bus master |
| out_p, out_n | output | CML clock to the ADC, 6.2 or 6.4 GHz, 100 fF per side |
| lock | output | Lock flag |

The logic (`rtl/ormeld_logic.sv`) drives the analog blocks and reads them through these internal nets.

| Net | From | To | Description |
|---|---|---|---|
| band[2:0] | logic | vco | Capacitor band, 0 is the lowest frequency |
| code[4:0] | logic | cpdac, cp (code[4]) | Pump code, Icp = Iu x (10 + code) |
| s1, s0 | logic | counters | Swallow count, N = 30 + 2 s1 + s0 |
| force | logic | vforce | Forces vctrl to vdd/2 through Rcal |
| cal_dn, cal_up | logic | cp | Hold the down sink or the up source on while forced |
| pfd_en | logic | pfd | Enables the detector |
| gate, clear | logic | monitor | Count gate, and clear of the sticky flags and the Johnson counter |
| flag_up, flag_dn | monitor | logic | Sticky phase flags, reference or feedback leading by more than the threshold |
| cnt_clk, cnt_q0, cnt_q1 | monitor | logic | Gated fb divided by 4, and the Johnson state |

| N | s1 | s0 | Use |
|---|---|---|---|
| 30 | 0 | 0 | Self-test, N - 1 at 6.2 GHz |
| 31 | 0 | 1 | 6.2 GHz (CTRL.n_sel = 0) |
| 32 | 1 | 0 | 6.4 GHz (CTRL.n_sel = 1) |
| 33 | 1 | 1 | Self-test, N + 1 at 6.4 GHz |

## Registers

| Address | Register | Bits |
|---|---|---|
| 0 | CTRL | 0 enable, 1 n_sel (0: N = 31, 1: N = 32), 2 auto_relock, 3 selftest_start (clears itself), 4 override |
| 1 | STATUS (read only) | 0 lock, 1 no_band, 2 cal_fail, 3 loss_of_lock, 4 selftest_pass, 5 selftest_fail, 6 busy |
| 2 | BAND | [2:0] band found by the search, or the override value |
| 3 | CODE | [4:0] code found by the calibration, or the override value |
| 4 | COUNT_LO | [7:0] of the last count |
| 5 | COUNT_HI | [15:8] of the last count |

## Start-up

The varactor reference settles within about 17 us of the supply reaching its level (design note on the start-up of
the varactor reference), so hold rst_n low, or leave enable clear, for 20 us after power-up.

Writing CTRL with enable set and override clear starts the sequence: vctrl is forced to Vmid with the detector off,
a binary search from band 4 keeps the band whose fb count over a 2 us gate is nearest the target, the gain step
counts fb for 30 us with cal_dn on and then with cal_up on, the code follows from the count difference, and the loop
acquires from Vmid. Band and code are set for the temperature at which the sequence runs, and the logic does not
retrim them while the loop is locked, so the loop's rows hold near that temperature. After the die temperature has
moved, run the sequence again by writing CTRL with enable clear and then with enable set (a write with enable set to
a locked loop restarts nothing). With auto_relock set, a loss of lock restarts the sequence, but lock falls only on
phase flags, not on a drift of bandwidth (design note on the control logic, Lock and loss of lock). The background
retrim that would follow the drift is later work (pending v2_retrim). Lock needs 64 flag-free reference cycles from
the last flag, and a flag in each of four windows of 64 drops it. With override set the logic takes BAND and CODE as
written and closes the loop at once. The design note on the control logic gives each phase's length.

The band that the search keeps sits at these frequencies with vctrl forced to Vmid (model bench, schematic; Vmid is
0.598 V at tt, 0.568 V at ss and 0.629 V at ff).

| Band | tt | ss | ff |
|---|---|---|---|
| 0 | 5.993 GHz | 5.937 GHz | 6.003 GHz |
| 1 | 6.067 | 6.017 | 6.069 |
| 2 | 6.143 | 6.101 | 6.137 |
| 3 | 6.223 | 6.188 | 6.208 |
| 4 | 6.331 | 6.307 | 6.306 |
| 5 | 6.418 | 6.404 | 6.383 |
| 6 | 6.507 | 6.504 | 6.461 |
| 7 | 6.602 | 6.609 | 6.543 |

The pump current against the code, as the mean of source and sink measured through cpdac and cp at each code with
vctrl at Vmid (model bench, schematic):

| Code | 0 | 4 | 8 | 10 | 12 | 14 | 16 | 20 | 24 | 28 | 31 |
|---|---|---|---|---|---|---|---|---|---|---|---|
| tt, uA | 72.3 | 99.8 | 127.1 | 140.6 | 154.0 | 167.5 | 180.8 | 207.4 | 233.8 | 259.9 | 279.3 |
| ss, uA | 77.0 | 107.1 | 137.0 | 151.9 | 166.5 | 180.8 | 194.7 | 220.4 | 243.5 | 264.4 | 279.0 |
| ff, uA | 73.9 | 101.8 | 129.3 | 142.9 | 156.5 | 170.0 | 183.5 | 210.2 | 236.7 | 263.1 | 282.7 |

The logic's choices when the model runs it from reset (model bench, schematic):

| Corner | N = 31: band, code, CAL_FAIL | N = 32: band, code, CAL_FAIL | Lock time, worse N |
|---|---|---|---|
| tt | 3, 8, 0 | 5, 10, 0 | 74.72 us |
| ss | 3, 8, 0 | 5, 9, 0 | 74.77 us |
| ff | 3, 8, 0 | 5, 10, 0 | 74.67 us |

The logic keeps the band that the fitted curves put nearest the target at every corner. In a near tie the model's
check accepts either neighbour (design note on the expected band).

## Results

Every figure below comes from the schematic, with junction areas and estimated wire loads, and with the prescaler's
extracted layout in place of its schematic, except those of the model bench, which come from the real-number model
fitted to those blocks at that corner, those of the logic bench (RTL) and those of the flow bench (the logic's routed
layout in the stock flow). The jitter and spur figures are estimates from simulated device noise. Each names its bench. The benches are those that `signoff run` runs, at tt
(1.2 V, 27 C), ss (1.14 V, 125 C, slow resistors and capacitors) and ff (1.26 V, -40 C, fast resistors and
capacitors). The figures are from the CI run (`.ci/run` on a clean clone) of these sources, which ended with SIGNOFF
PASS for both configurations.

| Row | Limit | tt | ss | ff | Bench |
|---|---|---|---|---|---|
| lock_typical: largest phase error over the last 20 cycles, whole loop | at most 50 ps | 33.73 | run at tt only | run at tt only | loop |
| lock_typical_start: phase error at the first comparison | at least 150 ps | 216.27 | | | loop |
| lock_typical_flag: the logic's lock output | 1 | 1 | | | loop |
| model_typical_overshoot | at most 20 % | 1.78 | | | loop |
| model_typical_settling | at most 20 % | 0.43 | | | loop |
| power: 1.2 V supply, locked, output buffer included | at most 36 mW | 22.71 mW | | | loop |
| lock_corners: largest phase error over the last 20 cycles | at most 50 ps | 1.39 | 7.48 | 2.02 | settle |
| lock_corners_start | at least 150 ps | 199.96 | 183.58 | 206.24 | settle |
| lock_detect | 1 | 1 | 1 | 1 | settle |
| model_overshoot | at most 20 % | 1.29 | 4.06 | 0.77 | settle |
| model_settling | at most 20 % | 3.58 | 0.47 | 3.61 | settle |
| lock_count: cycles whose count differs from N | 0 | 0 | 0 | 0 | cycles |
| lock_correction: cycles that correct the wrong way | 0 | 0 | 0 | 0 | cycles |
| logic_bench: failed checks | 0 | 0 | | | logic (no corner) |
| logic_cases | at least 6 | 17 | | | logic (no corner) |
| logic_reset: outputs unknown after reset | 0 | 0 | | | logic (no corner) |
| slack_setup_slow, slack_hold_slow | at least 0 ns | 1.628 / 0.288 | | | flow (no corner) |
| slack_setup_fast, slack_hold_fast | at least 0 ns | 3.191 / 0.122 | | | flow (no corner) |
| route_violations | 0 | 0 | | | flow (no corner) |
| bandwidth_n31 | 1.6 to 2.4 MHz | 2.114 | 2.086 | 2.211 | model |
| bandwidth_n32 | 1.6 to 2.4 MHz | 2.167 | 2.037 | 2.147 | model |
| phase_margin_n31 | at least 55 deg | 66.56 | 66.07 | 66.35 | model |
| phase_margin_n32 | at least 55 deg | 66.50 | 66.22 | 66.36 | model |
| reference_spur | at most -40 dBc | -99.6 | -95.4 | -101.9 | model |
| jitter, an estimate from the noise budget (stretch 1.1) | at most 1.5 ps rms | 0.297 | 0.329 | 0.261 | model |
| lock_time | at most 100 us | 74.81 | 74.81 | 74.61 | model |
| static_phase_error, worst of 30 mismatch samples | at most 50 ps | 27.7 | 28.0 | 32.0 | pump |
| range_low: lowest frequency over all bands | 5.4 to 6.2 GHz | 5.897 | 5.863 | 5.896 | osc |
| range_high: highest frequency over all bands | 6.4 to 7.2 GHz | 6.715 | 6.700 | 6.678 | osc |
| band_overlap: least overlap of adjacent bands | at least 20 % | 50.8 | 28.9 | 61.9 | osc |
| monitor_threshold_up | 50 to 250 ps | 140 | 190 | 100 | monitor |
| monitor_threshold_dn | 50 to 250 ps | 120 | 180 | 90 | monitor |
| monitor_quiet, monitor_flags, monitor_count | 0 | 0 | 0 | 0 | monitor |
| divider_ratio: wrong periods, 5.4 to 7.2 GHz, N = 31 and 32 | 0 | 0 | 0 | 0 | divider |
| output_swing at 6.4 GHz into 100 fF per side | at least 400 mV | 896 | 613 | 1134 | outbuf |

Rows of the project's own, beside the specification's:

| Row | Limit | tt | ss | ff | Bench |
|---|---|---|---|---|---|
| tank_peak: tank above vdd | at most 0.4 V | 0.304 | 0.305 | 0.327 | osc |
| supply_pushing: frequency per volt of vdd at Vmid, band nearest 6.2 GHz | -60 to 60 MHz/V | +17.5 | -1.1 | -40.0 | osc |
| cal_step: V+ - V- against 2 Icp Rcal | at most 5 % | 0.02 | 0.40 | 0.29 | pump |
| vforce_leakage: off leakage into vctrl | at most 100 nA | 0.021 | 5.59 | 0.051 | pump |
| pump_flatness: Icp over Vmid +- 0.2 V, codes 0, 14 and 31 | at most 3 % | 0.06 | 0.61 | 0.05 | pump |
| monitor_stopped_fb: stopped fb missed | 0 | 0 | 0 | 0 | monitor |
| divider_selftest: wrong periods at N = 30 and 33 | 0 | 0 | 0 | 0 | divider |
| divider_band_top: wrong periods in the corner's highest band | 0 | 0 | 0 | 0 | divider |
| prescaler_power | at most 9 mW at tt | 7.53 mW | | | divider |

The row of the drawn prescaler's own configuration, `signoff/prescaler.toml`, on its extracted netlist:

| Row | Limit | tt | ss | ff | Bench |
|---|---|---|---|---|---|
| prescaler_divides: wrong periods of the prescaler alone, divide-by-2 and divide-by-3 at 5.4 and 7.2 GHz | 0 | 0 | 0 | 0 | prescaler |

Other figures the benches print: the swing spreads by 5.2, 4.1 and 6.1 % over bands and the control range at tt,
ss and ff, and the band step at Vmid is 74 to 108, 81 to 119 and 66 to 98 MHz (osc; the plan's +-5 % and 60 MHz wait
for the amplitude loop and the sixteen bands), the second-harmonic ripple on vtune is 3.8, 3.6 and 5.2 mV (osc), the detector's reset pulse 150 to 157, 210 to 222 and 112 to 117 ps over the mismatch samples (pump; the
plan's 120 to 180 ps is missed at ss and ff, pending pfd_reset_pulse), the lock voltage's distance from Vmid -52 and
-44 mV at tt, +26 and -13 mV at ss and -22 and +29 mV at ff for N = 31 and 32 (model), and the divider's highest
divided frequency 8.6, 7.2 and 8.6 GHz (divider).

### Model against transistors

The loop bench (tt) and the settle bench (every corner) each run the model from the same start as their own
transistor run. The model takes that bench's own measurements at that corner (pump currents at every code against
vctrl, detector timing and static offset, monitor thresholds, filter, and the preset band's tuning curve), the same
preset voltages on vctrl, on the filter's zero node and on vtune, so that it starts with the same frequency error,
and the phase error that the transistor run saw at its first comparison. In the loop bench the model's curve is moved by the frequency
offset that the whole loop showed at the preset vtune while its detector was held off. The model's comparisons are
cut to the duration of the transistor run, counted from the first comparison.

Each response is judged against its own final value, the mean of its last 20 comparisons, so that neither the static
offset of a run nor a frequency error at the start counts as overshoot. The initial deviation is the first error less
the final value.

| Figure | Definition |
|---|---|
| overshoot_pct | Largest excursion past the final value, away from the start, in percent of the initial deviation, 0 when the response never crosses its final value |
| settling_ns | Time from the first comparison until the error stays within 20 % of the initial deviation from the final value, interpolated linearly between comparisons |
| overshoot_error_pct | Difference of the two overshoots in percentage points, as a magnitude |
| settling_error_pct | Difference of the two settling times in percent of the model's, as a magnitude |

The band is 20 % because the loop run ends 0.43 us after its first comparison, while the zero of the type-II loop
leaves a tail that takes about 0.96 us to fall within 2 % of the final value (settle bench, tt). The responses
overshoot by 11 to 16 % at the three corners, so the settling time marks where the main transient enters the band,
which measures the loop's speed, and the overshoot measures its damping. With a 10 % band the settling time falls in
the slow tail, where a few picoseconds of offset move it by tens of nanoseconds. A run whose error leaves the band
within its last 20 comparisons, or that starts at its final value, fails instead of giving a figure.

| Run | Overshoot, transistors | Overshoot, model | Settling, transistors | Settling, model | overshoot_error_pct | settling_error_pct |
|---|---|---|---|---|---|---|
| loop, tt | 6.96 % | 5.13 % | 94.9 ns | 95.0 ns | 1.83 | 0.17 |
| settle, tt | 13.63 % | 12.40 % | 91.7 ns | 94.8 ns | 1.23 | 3.34 |
| settle, ss | 15.56 % | 10.78 % | 100.2 ns | 97.3 ns | 4.78 | 2.95 |
| settle, ff | 14.74 % | 14.56 % | 90.8 ns | 95.3 ns | 0.18 | 4.78 |

The loop bench presets band 3 and code 8 (the model bench's choice at tt for N = 31) with vctrl at 0.551 V, and
its first comparison finds fb 217 ps ahead of ref. The logic's lock output is high at the end of the run, and
the run ends with a mean error of 27.1 ps over its last 20 cycles, against the pump bench's nominal static error of
14.9 ps at tt, because the type-II tail has not settled within the run's 0.43 us. The model, whose static offset is
-3.7 ps, ends with a largest error of 44.1 ps over the same cycles. The settle bench starts each
corner from 176 to 215 ps with the band and code of the model bench (3 and 8 at tt, ss and ff).

![Phase error of the whole loop](doc/plots/lock_transient.png)

![Tuning curves at tt](doc/plots/tuning_tt.png)

The plots are drawn by `make plots` from the last `signoff run` and the GDS (py/plot_lock.py, py/plot_tuning.py and py/plot_layout.py).

### Jitter and reference spur

The model bench estimates the jitter from 10 kHz to 100 MHz as a budget, source by source. ngspice has no periodic
noise analysis and its devices are silent in transient, so every jitter and phase-noise figure here is an estimate
from simulated sensitivities and device noise, never a transient noise run. Each source is measured on the cells at
the bench's corner: the oscillator's devices through its impulse sensitivity (charge kicks into the tank) and .noise
over its cycle, the supply pushing, the pump with its DAC and bias at the lock point, R1 and R3 through the filter,
and the clock edges of refbuf, the drivers, the counters and the detector. Three inputs are assumed, because they
are the user's: a reference floor of -150 dBc/Hz, 30 nV/sqrt(Hz) of white noise on vdd, and for the second spur
figure 10 mV peak of 200 MHz ripple on vdd. The linear loop that the
model locks at each N (band, code, local Kv and pump current at the lock voltage, fitted filter, varactor load and
sampling delay) shapes every source. `make budget` prints the whole budget at each corner, and the design notes on the jitter budget and on
oscillator phase noise give the method and each source.

| Corner | Jitter, N = 31 / 32 | Three largest sources at the worse N | Spur, N = 31 / 32 | Spur with 10 mV on vdd, N = 31 / 32 |
|---|---|---|---|---|
| tt | 0.297 / 0.277 ps | varactor bias 166 fs, R3 133 fs, R1 115 fs | -100.2 / -99.6 dBc | -64.4 / -64.0 dBc |
| ss | 0.329 / 0.313 ps | varactor bias 175 fs, pump 137 fs, R3 136 fs | -95.4 / -95.4 dBc | -74.0 / -75.6 dBc |
| ff | 0.261 / 0.256 ps | varactor bias 136 fs, R3 116 fs, R1 102 fs | -102.0 / -101.9 dBc | -60.7 / -60.3 dBc |

The noise of the bias network that feeds the tail gives -147, -125 and -115 dBc/Hz at 1 MHz offset by itself at tt,
ss and ff (N = 31, vtune held). At ss and ff the frequency moves much further per mA of tail current than at tt, and
the tail's gates sit behind a 200 kohm, 10 pF filter whose pole at 58 to 89 kHz takes that noise down by 27 to
31 dB near the loop's bandwidth (design note on the oscillator's bias noise at the hot crossings). The varactor bias item is the noise of vcoref and of the varactors' followers, which moves the varactors at their
measured sensitivity to each bias node (design note on the noise of the varactor bias). The loop removes most of
the oscillator's noise, so the jitter stays under the plan's 0.5 ps design target and well inside 1.5 ps.

The spur comes from the pump's current over one reference period at the zero-charge offset (the model bench's
detector run, real refbuf, PFD, pump, DAC, bias and vforce), through the fitted filter's transimpedance to vtune
and the local Kv, as the narrow-band FM sideband at 200 MHz. The ripple at 200 MHz on vtune is 6.2 to 18.0 uV. The
second figure (spur_supply_dbc) adds your ripple on vdd through the measured pushing, at the ripple's phase where
the two add, and the supply sets it. It meets the plan's -60 dBc at tt, ss and ff, by 0.3 dB at ff, and misses it at
the crossings other than sf and fs, where the tail current follows vdd (pending spur_supply_target). If your supply
carries a different ripple at 200 MHz, scale the supply's part with it: 20 mV gives 6 dB more.

The oscillator's tail and bias reach the phase through the tail current's whole measured spectrum, white floor and
flicker, through df/dI with vtune's mean held and through the varactors' charge on the real filter, summed with its
sign. The bench prints the tail current's white and flicker parts, its path through vtune and their sum at each N
(tail_white, tail_flicker, tail_vtune and tail_total, in fs).

![Phase noise by source, ff, N = 32](doc/plots/phase_noise.png)

### Logic flow

`make flow` takes the logic through the stock OpenROAD flow of ihp-sg13g2 (`flow/run.sh`, `flow/config.mk`,
`flow/constraint.sdc`) into build/flow. It times clk_logic at 100 MHz and cnt_clk at 60 MHz as asynchronous clocks
at the slow and fast library corners with a 5 % derate, and repairs at both. The flow bench runs it and reads the
flow's own reports. The page on the logic flow gives the constraints and port budgets.

| Figure | Value |
|---|---|
| Worst setup / hold slack, slow corner | 1.628 / 0.288 ns |
| Worst setup / hold slack, fast corner | 3.191 / 0.122 ns |
| Detailed-route violations | 0 |
| Standard-cell area | 32703 um2 (about 2100 cells, 277 registers) |
| Power, slow corner, the flow's default switching activity | 2.65 mW |

The analog blocks draw 22.73 mW in the locked transistor loop at tt (power row), so with the logic's 2.65 mW, a
figure from the slow corner, the IP draws about 25.4 mW against the 36 mW limit. The logic's share is over the
plan's 1.2 mW (pending logic_power).

### Crossings and sweeps

Each block's shortest bench was run once, outside CI, at the crossings of the specification's ranges: slow and
cold, fast and hot at 1.14 and at 1.26 V, slow transistors with fast resistors and capacitors and the reverse, and
sf and fs for the pump and the model (`make crossings`, about 225 CPU minutes). `make range` runs the model bench
at the seven other corners of the supply and temperature ranges with tt, ss and ff transistors (about 70 CPU
minutes). Every block works at every crossing. With the tail's gates behind their bias filter, the jitter estimate
is at most 0.443 ps (fast and hot at 1.26 V), so it meets 1.5 ps at every corner of the supply and temperature
ranges with tt, ss and ff transistors. The calibrated code stays 6 or more codes from a clamp with CAL_FAIL low.
The bandwidth spans 1.79 to 2.24 MHz for both N at the crossings of `make crossings` (-10.5 to +12.2 % from
2.0 MHz, against the plan's +-10 %), but misses 1.6 MHz with tt transistors at 1.26 V and -40 C (1.488 and
1.581 MHz, pending crossing_bandwidth). vforce leaks at most 7.68 nA, and with more latch gain the divider divides
every case at every crossing. The supply pushing misses the row of the project's own at the three hot crossings
(-220 to -254 MHz/V, pending pushing_hot_crossings), and fast and hot at 1.26 V the tank peaks 0.414 V above vdd
against the tank_peak row's 0.4 V (pending crossing_tank_peak). The page on the crossings gives every figure.

`make sweep` runs the model over what CI holds fixed and records every result, failures too, in the page of the
model sweeps, here on the oscillator with its tail's bias filter (model, fitted to the schematic benches at each
corner and temperature). The gate phase at ff moves the code for N = 31 between 8 and 9 in 56 of 256 start-ups, so
its bandwidth spans 2.107 to 2.211 MHz (+-2.4 %), and leaves N = 32 unchanged. Over Vmid +- 0.15 V of lock voltage
the bandwidth spreads by up to +-7.5 % (tt, N = 32). From -40 to 125 C at tt the codes run from 9 to 6 (N = 31) and
11 to 8 (N = 32) with no CAL_FAIL, and the bandwidth stays within 2.022 to 2.168 MHz. Each of these rows is a new
calibration at its temperature, a start-up run there from reset, not a loop started once while the temperature
moves. The lock time over the reference's phase at start is 74.0 to 74.9 us.

The datasheet (`make datasheet`) collects every figure of the last `make signoff` run with its limit, its corner and
its source, and includes the plots. It is generated and committed with the sources that made it.

### Prescaler layout

The prescaler is drawn by `layout/prescaler.py` from the kit's PCells. The two 600 fF input capacitors stand at the
left with the clock bias beside them. Latches 1 and 2 sit over a horizontal clock channel and latches 4 and 3 under
it, so every clock device faces one of the other phase, and ck_p and ck_n run as mirror-image Metal5 trunks along
the channel. Latch 5, the delay and the vhalf divider are at the right, and the output converter is in the top
right corner beside `out`. The cell is 64.75 x 43.80 um (2836 um2).

![Prescaler layout](doc/plots/prescaler_layout.png)

The benches simulate Magic's extraction (capacitance only) with the equal fingers of each transistor merged into one
device with m, which is the same circuit with a third of the devices (design note on extracted fingers). The
extraction holds 209.3 fF of wiring capacitance in all, against the 55.4 fF of wire loads that the schematic
estimated. About 39 fF of it lies on the resistor bodies, 15 fF on the input capacitors' bottom plates and 16 fF
between vdd and vss.

| Net | Extracted, p / n | Estimated before |
|---|---|---|
| ck | 17.2 / 17.1 fF | 8 fF |
| a | 11.5 / 11.3 fF | 4 fF |
| m1 | 10.5 / 10.0 fF | 3 fF |
| b | 7.0 / 7.1 fF | 3 fF |
| m2 | 7.1 / 7.2 fF | 2 fF |
| mcr | 5.7 / 6.2 fF | 2 fF |

Each figure is the sum of the extracted capacitors on that net in build/pex/prescaler.spice, to ground and to other
nets. About 7.5 fF of each clock net is the input capacitor's bottom plate.

The prescaler bench drives the prescaler alone through the real vcobuf, holds mc for divide-by-2 or divide-by-3,
loads it with the counters' input, and counts eight output periods at 5.4 and 7.2 GHz, then steps up by 0.4 GHz
while both ratios divide. The divider bench runs the whole divider with the counters.

| Figure | tt | ss | ff | Run |
|---|---|---|---|---|
| Highest dividing frequency, prescaler alone, schematic with the estimated wire loads | 10.8 GHz | 8.8 GHz | 12.4 GHz | prescaler bench on the schematic before the drawing (scratch) |
| Highest dividing frequency, prescaler alone, extracted | 9.6 GHz | 8.0 GHz | 11.2 GHz | prescaler bench, `signoff run signoff/prescaler.toml` |
| The same on Magic's netlist with unmerged fingers | 9.6 GHz | 7.6 GHz | 11.2 GHz | prescaler bench (scratch) |
| Power at 7.2 GHz divided by 3, schematic / extracted | 7.97 / 7.91 mW | 5.73 / 5.66 mW | 10.46 / 10.43 mW | prescaler bench |
| Highest frequency at N = 33, whole divider, schematic / extracted | 8.6 / 8.6 GHz | 7.2 / 7.2 GHz | 8.6 / 8.6 GHz | divider bench, the last CI run on the schematic and `make signoff` |
| prescaler_power at 6.2 GHz, schematic / extracted | 7.55 / 7.51 mW | | | divider bench, the same runs |

These figures are those of the first version's latches, driven at 0.35 V a side. The prescaler and divider benches
now drive 0.165 V a side, the tank's lowest swing, and the design note on the prescaler's latch gain gives the
extracted figures of the present latches.

The drawing costs 11 % of the prescaler's speed at tt, 10 % at ff, and 9 to 14 % at ss, where 7.2 GHz keeps a
margin of 0.4 to 0.8 GHz. At 8.0 GHz divided by 3 at ss, one period in eight is wrong on Magic's unmerged netlist and none on the
merged one, so the ss figure is given as 7.6 to 8.0 GHz where it matters. The whole divider's sweep at N = 33 (7.6,
8.0 and 8.6 GHz) gives the same figures as on the schematic: it reaches the top of the sweep at tt and ff, and its
first miss is at 7.6 GHz at ss.

### CPU

CPU minutes of each bench in the CI run of these sources (`.ci/run` on a clean clone, 38.7 minutes of wall time in
all, with no other run on the machine). Command benches print their own figure; the decks' figures are the time from
the start to the end of each single-threaded ngspice run. The IP's sign-off runs its benches side by side, so each
figure includes the slowdown of sharing the machine with the others.

| Bench | tt | ss | ff |
|---|---|---|---|
| loop (tt only) | 30.2 | | |
| settle | 9.2 | 8.5 | 9.4 |
| cycles | 8.9 | 8.2 | 9.3 |
| model, with the jitter budget | 12.0 | 10.4 | 11.2 |
| pump, 31 runs a corner | 24.0 | 18.0 | 22.9 |
| divider | 4.0 | 3.3 | 4.0 |
| monitor | 3.3 | 3.4 | 3.2 |
| osc | 2.2 | 2.0 | 2.1 |
| outbuf | 0.8 | 0.8 | 0.8 |
| prescaler (signoff/prescaler.toml) | 1.4 | 2.0 | 2.2 |
| flow (no corner) | 6.1 | | |

The logic bench took under a minute. The IP's spec check took 1881 s and its faults 401 s. The total is 224 CPU
minutes, against 213 in the CI run before the tail's bias filter. The osc and outbuf decks, which hold the filter,
took 0 to 14 % longer, at most 0.2 minutes a run, and the unchanged monitor and divider decks -2 to +10 % longer;
the loop, settle, cycles, model and pump benches -3 to +11 %. Against the CI run before the varactors were biased from
vcoref, the growth is the benches' own: the oscillator's followers and vcoref sit in every transistor bench, the
cycles bench's runs near lock are longer, and the model bench makes six oscillator runs for the varactor bias item,
so the loop, settle, cycles and model benches each exceed the plan's 10 % for any bench (pending bench_cpu_growth).
The pump bench grew by 11 % from its second up switch pair, although it skips the plain Newton start that failed in
every one of its operating points (pending pump_bench_cpu).

## Planted faults

`signoff run` applies each patch in `tests/faults/` to a copy of the project and requires that the named row or check
fails there while it passes here. Each patch's first lines say that it is a deliberate test bug.

| Fault | Slip | Caught by |
|---|---|---|
| vforce_rcal_one_unit | Rcal built from one rppd unit instead of nine in parallel | bandwidth_n31 (model bench) |
| prescaler_clock_crossing_open | the clock lines that cross the prescaler's clock channel stop on Metal4, short of the far trunk | LVS of signoff/prescaler.toml |
| outbuf_tail_multiplier | the output stage's tail given m=2 instead of m=24 | output_swing (outbuf bench) |
| logic_counter_sync_clear | the coarse feedback counter cleared on cnt_clk instead of at once | logic_bench (logic bench) |

## Commands

Both commands set up what they need on a fresh machine (Python packages from `requirements.txt`; .ci/run installs
the apt packages).

| Job | Command |
|---|---|
| Main job: the whole loop on transistors with the logic in d_cosim, at one corner and N, with its progress printed | `make loop CORNER=tt N=31` |
| Tests: the Python tests, then `signoff run` on every configuration in `signoff/` | `make test` |

| Target | What it does |
|---|---|
| `make bench BLOCK=vco CORNER=ff` | The bench of one block (osc, pump, divider, monitor, outbuf, model, settle, cycles or logic, or a block name such as vco, cp or prescaler) |
| `make fit CORNER=ss` | Measures the blocks at that corner and writes the model's parameters under build/fit/ |
| `make model CORNER=tt` | Runs the model around the real logic from reset for N = 31 and 32, with its assertions on lock, band and code |
| `make gds` | Draws the prescaler into build/gds/prescaler.gds |
| `make extract` | Extracts the prescaler with Magic through `signoff extract`, and merges its equal fingers into build/pex/prescaler.spice, the netlist that every bench simulates |
| `make layout-plot` | Draws doc/plots/prescaler_layout.png from the GDS |
| `make budget` | Runs the model bench at tt, ss and ff and prints each corner's jitter budget, source by source |
| `make flow` | Takes the logic through the stock OpenROAD flow into build/flow |
| `make datasheet` | Collects every figure of the last `make signoff` run, with its limit, corners and source, into doc/datasheet.rst (it runs `make signoff` first when there is no run) |
| `make sweep` | Runs the long model sweeps (gate phase at ff, lock voltage, temperature, reference phase at start) and records them, failures too, in doc/sweeps.rst |
| `make crossings` | Runs each block's shortest bench at the crossings of the ranges, outside CI, for the page on the crossings |
| `make range` | Runs the model bench at the other crossings of the supply and temperature ranges with tt, ss and ff transistors, outside CI, for the same page |
| `make plots` | Redraws the committed plots from the last sign-off run |

CORNER is tt, ss or ff, and N is 31 or 32.

## Sign-off

The project needs the `signoff` command, which is installed on the build machine and is not part of this repository.
`signoff run signoff/ormeld.toml` runs every bench at every corner and judges each figure against the locked limits in
`signoff/ormeld.limits.toml`. `signoff run signoff/prescaler.toml` checks the drawn prescaler alone: DRC with the
kit's deck, LVS against `ip/prescaler.spice`, and its one row in `signoff/prescaler.limits.toml` on the extracted
netlist at every corner. `make test` runs the two side by side and prints the prescaler's log after the IP's. The
last line of each is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that
failed stands in `signoff/pending`, with its reason.

## Repository

| Folder | Contents |
|---|---|
| ip/ | One subcircuit per block, and the top level `ormeld.spice` |
| layout/ | The prescaler's klayout.db script |
| flow/ | The logic's OpenROAD configuration, constraints, flow script and flow bench |
| rtl/ | The logic, one SystemVerilog module a file, top `ormeld_logic.sv` |
| model/ | The real-number models of the analog blocks and the model's top around the real logic |
| tb/ | The logic bench (Verilator) and the reset test (Icarus), and their runner |
| bench/ | The ngspice decks and scripts of the benches, the behavioural blocks in `bench/behav/` and the d_cosim wrapper in `bench/cosim/` |
| py/ | The measurement, fit, calibration and loop-analysis library that the bench scripts share, and the plot scripts |
| signoff/ | The configuration, the copied limits and the pending list |
| doc/ | The datasheet, the design review, the logic flow, the sweeps, the crossings, the design notes and the plots |
| tests/ | Tests of the Python code and the model; test inputs in tests/cases/, planted faults in tests/faults/ |
