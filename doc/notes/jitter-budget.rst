Jitter budget and reference spur
================================

The model bench estimates the output jitter from 10 kHz to 100 MHz as a noise budget, source by source, and the
reference spur from the pump's current in lock. Both are estimates from simulated sensitivities and device noise.
No transient noise run stands behind them, because ngspice has no periodic noise analysis and a transient noise run
of the whole loop is far beyond the CPU that CI allows.

Every source is measured on the real cells at the corner of the run, and the linear loop of each N shapes it. That
loop is the one whose bandwidth and phase margin the bench prints: the band and code that the logic chose in the
model run, the local Kv at the lock voltage, the pump current at that code and the lock voltage, the fitted filter,
the varactor load at the lock voltage and the 2.5 ns sampling delay. You get the whole budget of every corner with ``make budget``.

Loop shaping
------------

With G(f) the open-loop gain, each source reaches the output phase through one of three transfers. The one-sided
output S_phi is integrated over 10 kHz to 100 MHz on a grid of 100 points a decade, and the jitter is the square root
of that integral over 2 pi f_out.

================================  ==============================  =========================================
Where the source enters           Units of its PSD                Transfer to the output phase
================================  ==============================  =========================================
Detector input (``input``)        rad^2/Hz of reference phase     abs(N G / (1 + G))^2
Oscillator (``oscillator``)       rad^2/Hz of open-loop phase     abs(1 / (1 + G))^2
vtune (``vtune``)                 V^2/Hz                          (Kv / f)^2 abs(1 / (1 + G))^2
================================  ==============================  =========================================

Sources
-------

.. list-table::
   :header-rows: 1
   :widths: 30 12 58

   * - Budget row
     - Enters
     - Measurement (run folder of the model bench)
   * - reference -150 dBc/Hz assumed
     - input
     - Assumed floor of the user's reference
   * - refbuf, ref driver, counters, fb driver, detector
     - input
     - Charge noise of each clock edge (``noise_edges1`` to ``noise_edges3``)
   * - pump, pump DAC, bias, pump code inputs
     - input
     - Pump output current in lock, by device (``noise_pump_n31``, ``noise_pump_n32``)
   * - R1, R3, vforce, filter capacitors and select
     - vtune
     - Noise of vtune by device, the pump open (``noise_filter_n31``, ``noise_filter_n32``)
   * - oscillator pair, coil, tail, bias, varactor, bank
     - oscillator
     - Open-loop phase noise by source from the impulse sensitivity (``vco_noise_n31_*``, ``vco_noise_n32_*``)
   * - oscillator tail and bias, their slow current
     - oscillator
     - Tail current's spectrum through the measured df/dI and through vtune on the real filter (same runs)
   * - supply pushing
     - oscillator
     - Measured pushing times the assumed supply noise
   * - varactor bias
     - oscillator
     - Frequency noise of the varactors' bias nodes, weighted by the measured sensitivities (``vco_noise_n31_bias``,
       ``vco_noise_n31_push_r4`` to ``_r9``, ``vco_noise_n31_bias_sum``, and the same for N = 32)

Pump, DAC and bias
   In lock the pump drives vctrl only during the reset pulse, with up and dn both on, so its noise is the source
   current less the sink current during that pulse. The bench takes that difference between edges, where the replica
   node carries it: the replica node's voltage noise from .noise at the lock voltage and the lock code, times
   j 2 pi f times the node's capacitance from an AC run. The design note on the pump's reset-state operating point
   explains why the reset state itself cannot be simulated. The bias and the DAC set both currents, so their noise
   is counted here, through the pump's current, and split by device into the rows ``bias`` and ``pump DAC``. Below
   the replica loop's crossover the sink follows the source and their noise cancels.

   The current flows into the filter during the reset pulse only. The budget takes the time-averaged PSD of the
   current gated by a rectangle of the measured reset width each reference period, to its 100th harmonic (20 GHz):
   white noise counts times the on fraction t_reset / T_ref (0.031 at tt) and noise that is slow against 200 MHz
   times its square. It then refers the current to reference phase as S_i (2 pi / Icp)^2.

Filter
   .noise of vtune through the real lpf and vforce (select off), with a bench capacitor of the measured varactor load
   on vtune and the pump open. A bench inductor of 1 MH sets vctrl's DC level and is open at every offset of the
   budget.

Clock edges
   Fourteen edges carry the rising ref and fb edges to up and dn: both stages of refbuf and of each clock driver, the
   detector's firing stage and its output inverter on each side, and the counters' q0 stage, q0b inverter, p1 stage
   and fb_pre inverter. For each edge the node is held at vdd/2 through a zero-volt probe, the stage's inputs are
   held at their final levels and the next stage's output at its old one. The operating point gives the stage's
   current I, .noise of the probe current gives its white and flicker noise, and the node's admittance gives its
   capacitance C. The noise charge gathered over the time t = C vdd / (2 I) that the node takes to reach the
   threshold moves the crossing by that charge over I, so an edge's white timing noise is sigma^2 = S_i t / (2 I^2),
   sampled once a reference period. Flicker moves every edge alike, as S_i(f) (t / I)^2. Taking the inputs as fully
   switched gives each stage its largest current, which reads low for a stage whose input is still moving when its
   output crosses. The monitor's input buffers are missing from the load of ref, fb, up and dn, and the prescaler's
   own edges, at the oscillator's rate, are not counted.

Oscillator
   The oscillator's measurement takes the impulse sensitivity from charge kicks into the tank and weighs each
   device's noise over the cycle, in each N's own band at its lock voltage. vtune's mean is held by a bench source
   through 500 ohm, because through the filter a kick's phase step had not settled after 13 ns (design note on kicks
   through the loop filter), while C3 and the varactors keep vtune's second harmonic as in the loop. The filter's own
   noise on vtune is a row of its own. The measurement also gives the supply pushing.
   The design note on scaling the oscillator noise from one N explains why both bands are measured.

Tail current
   The tail device and the bias network that feeds it (the sources ``tail`` and ``bias``) move the frequency through
   the tail current, which frozen points of the cycle cannot show (design note on tail flicker). For each of their
   devices the device deck takes the PSD of its current into both tank nodes from 10 kHz to 100 MHz, five points a
   decade, at each of the 24 points of the cycle, and the mean of its amplitude over the points. That spectrum, white
   floor and flicker alike, reaches the frequency by two paths, and since one current drives both, they add with
   their signs before the magnitude is squared:

   =================  ==============================================  ==========================================
   Path               Frequency change per ampere of tail current     Measured from
   =================  ==============================================  ==========================================
   vtune held         df/dI                                           The tail device 5 % wider, vtune held
   through vtune      -Kv Z(f) j 2 pi f dQ/dI                         The holding source's charge in the same
                                                                      two runs
   =================  ==============================================  ==========================================

   dQ/dI is the charge that the varactors take from vtune per ampere of tail current, the source's current
   integrated from the start of each run and averaged over its last 2.5 ns. Z(f) is vtune's impedance to ground with
   the pump open: C3 and the varactor load, and through R3 the rest of the fitted filter. At low offsets j 2 pi f Z
   is one over the filter's whole capacitance, so this path is tiny there, and above R3's pole, near 28 MHz, it is
   one over C3 and the varactors. The measured dQ/dI is negative at every corner: a wider swing gives charge back to
   vtune, as the rise of vtune at start-up in the design note on the second harmonic on vtune also shows, so vtune
   rises and the path opposes the negative df/dI.

   The bench prints four items of the tail current at each N, each summed over both sources: ``tail_white`` and
   ``tail_flicker``, the white and flicker parts with vtune held, where the flicker part is the fitted flicker / f
   held under the spectrum and the white part the rest; ``tail_vtune``, the path through vtune alone; and
   ``tail_total``, both paths together. The rows ``oscillator tail`` and ``oscillator bias`` hold both paths as well
   as the white noise at the carrier through the impulse sensitivity.

Varactor bias
   The varactors take their DC levels from six nodes, listed below. A slow voltage on any of them moves the
   varactors' mean capacitance and so the frequency. This is frequency modulation, which kicks into the held tank
   do not show, so the budget takes it as a row of its own, in three steps at each N's band and lock voltage.

   ==================  ==============================================================
   Node                Carries
   ==================  ==============================================================
   ``shift``           Channels of the upper group and the upper slice (follower)
   ``shift_low``       Channels of the lower group (follower)
   ``ref``             Gates of the upper group, each through its own 4.2 kOhm feed
   ``low_ref``         Gates of the lower group, each through its own feed
   ``slice_bias``      Gates of the upper slice, from ``slice_ref`` or 0 V by band2
   ``slice_low_bias``  Gates of the lower slice, whose channels sit on vtune
   ==================  ==============================================================

   1. The bias deck (``noise_vco_bias.sp``) holds vtune at the lock voltage and both tank nodes at vdd. It takes the
      six nodes' DC impedance matrix from AC runs at 1 Hz, and the noise of every node from .noise.
   2. Six oscillator runs beside the supply and tail steps each drive bench DC currents into the six nodes, chosen
      from that matrix so that one node moves by 10 mV and the others stay. The node means and the frequency after
      2.5 ns, against the run without currents, give a 6 by 6 system whose solution is the sensitivity (Hz/V) to
      each node. Whatever one run still moves on the other nodes is taken as measured.
   3. A second call of the bias deck forms the sum of the gates and channels, each weighted by its node's
      sensitivity, in a bench behavioural source (1 V for 1 GHz), and takes that sum's .noise by device from 10 kHz
      to 100 MHz, ten points a decade. A group's two gates each take half of their node's sensitivity, so that the
      feed resistors' own noise, which the two gates do not share, counts as well.

   The one .noise run of the sum keeps the correlation between the nodes, since vcoref's core sets both followers'
   sinks through ``sink_bias`` and its ladder feeds every gate. ``sink_bias`` and ``slice_ref`` move the frequency
   only through the six nodes, so their noise reaches the sum that way. The row is S_f / f^2, with S_f the sum's
   one-sided PSD in Hz^2/Hz, behind the oscillator's transfer. The bench prints it as ``varactor_bias_n31_fs`` and
   ``varactor_bias_n32_fs`` and logs the jitter without it. The oscillator's noise log lists the sensitivities,
   every node's density at 100 kHz, 1 MHz and 10 MHz, and the devices with the largest share of the sum at 1 and
   10 MHz.

Assumptions
-----------

==========================  ==========================  =================================================
Assumption                  Value                       Reason
==========================  ==========================  =================================================
Reference phase noise       -150 dBc/Hz, flat           The reference is the user's; the plan's budget
                                                        assumes this floor
Supply noise                30 nV/sqrt(Hz), white from  The level that the review of the varactor bias
                            10 kHz to 100 MHz           takes
Pump gate                   Rectangle of the measured   The pump's switching edges, tens of picoseconds,
                            reset width, 100 harmonics  leave little of a rectangle's spectrum above 20 GHz
Edge stages                 Inputs fully switched       A simple estimate of each edge
Tail current's path         Static df/dI and dQ/dI      The amplitude follows the tail within a few
                                                        periods, far faster than the budget's offsets
Ripple on vdd               10 mV peak at 200 MHz       The user's supply; the second spur figure only
Pushing at 200 MHz          The static pushing          Measured from steps of +-30 mV
==========================  ==========================  =================================================

Results
-------

With the varactors biased from vcoref and the tail's gates behind their bias filter, the CI run of those sources
gives 0.297 / 0.277 ps at tt, 0.329 / 0.313 ps at ss and 0.261 / 0.256 ps at ff for N = 31 / 32. The supply
pushing's item has gone, the filter has taken the oscillator bias out of the three largest items (design note on the
oscillator's bias noise at the hot crossings), and the varactor bias item (design note on the noise of the varactor
bias) is the largest at every corner: 166, 175 and 136 fs. The table below is from the varactors on vdd.

Model bench runs (``signoff sim signoff/ormeld.toml model --corner C``, run folders ``final_tt``, ``final_ss`` and
``final_ff``), schematic with junction areas and estimated wire loads and the prescaler's extracted layout, with the
varactors on vdd. Every jitter figure is an estimate from the noise budget.

.. list-table::
   :header-rows: 1
   :widths: 8 11 11 52 18

   * - Corner
     - N = 31
     - N = 32
     - Largest sources at the worse N, with their share of the variance
     - Bench CPU (noise runs)
   * - tt
     - 0.351 ps
     - 0.310 ps
     - supply pushing 263 fs (56 %), R3 121 fs (12 %), R1 106 fs (9 %)
     - 5.5 min (2.4)
   * - ss
     - 0.435 ps
     - 0.460 ps
     - oscillator bias 316 fs (47 %), supply pushing 224 fs (24 %), R3 118 fs (7 %)
     - 6.3 min (2.8)
   * - ff
     - 0.531 ps
     - 0.561 ps
     - oscillator bias 447 fs (64 %), supply pushing 285 fs (26 %), R3 88 fs (2 %)
     - 6.8 min (2.7)

The tail current's items, summed over the tail and its bias, at N = 31 / 32 (same runs, estimates):

=======  ===================  ===================  ===================  ====================
Corner   White, vtune held    Flicker, vtune held  Through vtune alone  Both paths
=======  ===================  ===================  ===================  ====================
tt       5.8 / 42.6 fs        9.9 / 73.6 fs        6.5 / 4.3 fs         11.3 / 83.9 fs
ss       105.5 / 153.7 fs     186.7 / 278.3 fs     6.8 / 4.7 fs         212.4 / 316.6 fs
ff       188.5 / 227.9 fs     315.9 / 387.5 fs     6.2 / 4.0 fs         366.1 / 448.4 fs
=======  ===================  ===================  ===================  ====================

Every corner meets the 1.5 ps limit and the 1.1 ps stretch goal, and ff at N = 32 is the worst case, 0.061 ps over
the plan's design target of 0.5 ps. The measured pushing is -332 and -277 MHz/V at tt (N = 31 and 32), -332 and
-288 at ss and -419 and -372 at ff, so the assumed supply noise gives 214 to 328 fs at every corner. At ss and ff
the oscillator's bias row, the tail current's spectrum carried into phase by the tail's effect on the frequency,
takes the lead: a 120 to 127 uA wider tail moves the frequency by 0.12 and 0.96 MHz at tt, 2.1 and 3.3 MHz at ss
and 4.2 and 5.6 MHz at ff. The white floor of the tail current gives about a quarter of that row's variance. The path
through vtune opposes df/dI and changes the row by under 2 %. R1 and R3 give 160 fs together at tt. The edges of
the reference and feedback paths give 8 to 65 fs a block, the counters the most, where the p1 stage drives its node
with 91 uA at tt and 58 uA at ss. At 10 kHz the edges' flicker sets the floor of the output phase noise.

Against the budget that took the tail's flicker alone with vtune held outright (0.353 / 0.311, 0.428 / 0.442 and
0.504 / 0.515 ps), the whole spectrum raises the estimate at ss and ff, and keeping the second harmonic on vtune
lowers df/dI, most at tt in band 3 (design note on the second harmonic on vtune). With the whole spectrum and vtune
held outright the bench gave 0.353 / 0.315, 0.443 / 0.473 and 0.540 / 0.565 ps (run folders ``held_tt`` to
``held_ff``).

The noise runs took 2.4 to 2.8 CPU minutes a corner, 2.2 to 2.7 of them the oscillator's two measurements, and the
whole bench 5.5 to 6.8, on a faster machine than that of the earlier figures of 13.5 to 15.0 minutes. The device
deck's sum over 10 kHz to 100 MHz at five points a decade takes it from 2.6 to 2.8 and 3.2 CPU seconds at tt, and
the bench at tt took 5.5 CPU minutes before and after the change (run folders ``base_tt`` and ``final_tt``).

The row ``varactor bias`` came with the oscillator whose varactors are biased from vcoref and whose channels sit on
followers of vtune. On that oscillator it gives 166.8 / 149.7 fs at tt, 175.7 / 162.7 fs at ss and 142.9 / 134.5 fs
at ff (N = 31 / 32), and takes the jitter from 0.2477 to 0.2986 ps at tt, from 0.3784 to 0.4118 ps at ss and from
0.4110 to 0.4324 ps at ff at the worse N (model bench runs ``bias_tt``, ``bias_ss`` and ``bias_ff``, estimates). Its
sensitivities, node densities and devices are in the design note on the noise of the varactor bias. The bias deck's
two calls and the six extra oscillator runs of each N take 1.1 to 1.3 CPU minutes a corner, and the bench at tt
took 10.5 CPU minutes before the row and 10.1 and 11.2 in two runs after it on the same, shared machine (run
folders ``base_tt``, ``bias_tt`` and ``model_tt``).

.. image:: ../plots/phase_noise.png
   :alt: Output phase noise by source at ff, N = 32

The plot shows L(f) = S_phi / 2 at ff for N = 32 by source, the seven largest drawn alone (model bench run
``final_ff``, estimate).

Reference spur
--------------

The bench's static detector run already drives the real refbuf, detector, pump, DAC, bias, forcing cell (off) and
filter with vctrl held, and records the holding source's current over ten cycles at fb offsets of about -20, 0 and
+20 ps from ref. The bench averages the cycles at each offset, interpolates linearly between the two offsets either
side of the zero-charge offset, and takes the harmonics of that period's current. The current at the lock code is
that at the calibration code (14) times the ratio of the pump's current at the lock code and lock voltage to its
current at code 14 and Vmid, where the detector run holds vctrl. The filter's transimpedance from vctrl
current to vtune, with the fitted filter and the varactor load at the lock voltage, turns each line into a ripple
of peak V_m on vtune, and the sideband at 200 MHz is 20 log10(Kv V_1 / (2 f_ref)) (narrow-band FM).

=======  ============================  ===================  ===================
Corner   Pump current at 200 MHz       Ripple on vtune,     Spur, N = 31 / 32
         (code 14)                     N = 31 / 32
=======  ============================  ===================  ===================
tt       0.061 uA                      3.95 / 4.89 uV       -107.5 / -107.0 dBc
ss       0.151 uA                      7.85 / 8.97 uV       -102.0 / -102.1 dBc
ff       0.028 uA                      2.36 / 2.99 uV       -111.5 / -110.9 dBc
=======  ============================  ===================  ===================

The worst spur, -102.0 dBc at ss, lies 62 dB under the -40 dBc limit. At the zero-charge offset the up and dn
pulses nearly cancel, so the second and third harmonics of the current (0.12 and 0.18 uA at tt) exceed the first,
but the filter takes them down by a further 12 and 19 dB.

Supply ripple
   The bench prints a second spur figure, ``spur_supply_dbc``, with 10 mV peak of 200 MHz ripple on vdd, the user's
   input, through the pushing that the oscillator's noise runs measure at each N's lock point. The supply moves the
   frequency by the pushing times the ripple, and the pump by Kv V_1, on the same line at 200 MHz, so the two add as
   phasors. The ripple's phase against the reference is the user's and not known, and at one phase the two add in
   full, whatever the pushing's sign, so the bench adds the magnitudes and the figure is the worst over that phase.
   At the opposite phase the pump's part would come off the supply's. The pushing is taken from steps of +-30 mV,
   so the figure assumes that the pushing at 200 MHz is the static one.

   =======  ====================  ===========================  ===========================
   Corner   Pushing, N = 31 / 32  Supply alone, N = 31 / 32    With the pump, N = 31 / 32
   =======  ====================  ===========================  ===========================
   tt       -332 / -277 MHz/V     -41.6 / -43.2 dBc            -41.6 / -43.2 dBc
   ss       -332 / -288 MHz/V     -41.6 / -42.9 dBc            -41.6 / -42.9 dBc
   ff       -419 / -372 MHz/V     -39.6 / -40.6 dBc            -39.6 / -40.6 dBc
   =======  ====================  ===========================  ===========================

   The pump's deviation is 1 to 3 kHz against 2.8 to 4.2 MHz from the supply, so the supply sets the figure. It
   misses the plan's -60 dBc by 18 to 20 dB at every corner, and at ff it lies 0.4 dB over -40 dBc. The cure is
   the varactor bias of the second version, which brings the pushing to the plan's +-60 MHz/V (model bench runs
   ``final_tt`` to ``final_ff``, estimate).

The static run steps by at most 10 ps. The same run at a 2 ps step gave a fundamental of 0.0622 uA against 0.0613 uA
and a spur 0.1 dB higher (scratch run of the bench's pfd_static deck, tt, schematic), so the 10 ps step was kept.
