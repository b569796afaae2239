Oscillator phase noise
======================

The free-running oscillator's phase noise is estimated by source from simulated sensitivities and device noise,
because ngspice has no periodic noise analysis and its devices are silent in a transient. Every figure below is such
an estimate. The model follows Hajimiri and Lee, "A General Theory of Phase Noise in Electrical Oscillators" (IEEE
JSSC, 1998), in its sections on the impulse sensitivity function (ISF) and on cyclostationary noise sources. You get
the estimate from ``ormeld.vco_noise.measure(sim, band, vctrl, vdd)``, which runs the decks below on the model
bench's ``Simulator`` and returns, for each source, the open-loop phase PSD as ``white / f**2 + flicker / f**3``
(rad^2/Hz, one-sided, at offset f from the carrier), together with the carrier, the supply pushing and the ISF's
figures.

Decks
-----

.. list-table::
   :header-rows: 1

   * - Deck
     - Runs
     - Result
   * - ``bench/noise_vco_isf.sp``, steps
     - Four runs of 5 ns: vdd - 30 mV, vdd + 30 mV, vdd, and vdd with the tail device 5 % wider
     - Supply pushing, the frequency change per ampere of tail current, the period for the kicks
   * - ``bench/noise_vco_isf.sp``, kicks
     - Two runs of 41 ns, one with 24 charge kicks into tank_p and its reference with the kick source at zero gain
     - The ISF of tank_p, the carrier and q_max
   * - ``bench/noise_vco_device.sp``
     - Four noise analyses at each of 24 points of the last period of the reference run
     - Every device's noise current into the tank at the carrier, and its flicker at 10 kHz to 10 MHz

The oscillator deck is the tuning fit's set-up (oscillator, coil, both tank buffers, the output buffer into 100 fF
per side and the prescaler as load) with one change: vtune is held by a bench source at the control voltage instead
of being fed through the loop filter, as the note on kicks through the loop filter explains. The pushing is
therefore taken at fixed vtune, as the osc bench takes it after its correction for vtune. The carrier comes out
about 0.06 % below 6.2 GHz. The fitted curve includes the ripple that the varactors drive into C3, and the held
vtune has none.

Conventions
-----------

.. list-table::
   :header-rows: 1

   * - Quantity
     - Definition
   * - x
     - Phase of tank_p - tank_n, 0 at its rising zero crossing
   * - Gamma(x)
     - Phase advance per charge into tank_p, times q_max; tank_n has Gamma(x + pi) by symmetry
   * - q_max
     - C_diff V_diff, with V_diff the differential peak and C_diff = 1 / (w0^2 x 1 nH), the coil's inductance
   * - Gamma_eff(x)
     - Gamma(x) h_p(x) + Gamma(x + pi) h_n(x), where h_p and h_n are the parts of a device's noise current that
       reach the two tank nodes at the frozen bias of point x
   * - S_phi(f)
     - <Gamma_eff^2> S_i / (q_max^2 (2 pi f)^2) for white noise, and mean(Gamma_eff)^2 S_i(f) / (q_max^2 (2 pi f)^2)
       for flicker; L(f) = S_phi(f) / 2

An ideal tank driven at one node has Gamma(x) = cos(x) / 2 in these terms, and the kicks gave 0.50 cos(x) with
small harmonics at every corner.

Impulse sensitivity
-------------------

Twenty kicks of 1 % of q_max, each a 12 ps trapezoid from a bench current source, enter tank_p ten periods apart,
and their phases step through the cycle by golden-ratio fractions of a period. Four kicks of -2 % follow as a
linearity check. The phase step of a kick is the kicked run's edge timing against the reference's over the last
three periods before the next kick, less that before the kick. Gamma is fitted with five harmonics. The bench fails
when a check kick differs from the fit by more than 10 % of the fit's peak, when the phase still moves by more than
5 % of the largest step within the last window of a slot, and when the kicks leave a gap of more than 90 degrees in
the cycle.

Device noise
------------

The device deck holds tank_p and tank_n at the voltages of each point through zero-volt probes, with vtune, vdd and
the band bits held as well, and contains only the oscillator and the coil, so that every noise source in it belongs
to them. Bench CCVSs turn the probe currents into output voltages. At the carrier, the output weighs each probe by
Gamma of its node at that point, so each device's contribution is Gamma_eff^2 S_i and its mean over the cycle gives
the white coefficient. At 10 kHz to 10 MHz, the outputs of each probe alone and of their sum give each device's
flicker coefficient into each node and the sign between them.

The tail and the bias network move the tail current, which the pair commutates, and the mean of Gamma_eff over the
cycle is then a small remainder that frozen bias points cannot give reliably (see the note on tail flicker). Their
flicker is therefore taken through the measured change of frequency per ampere of tail current, times the mean
amplitude of their flicker current into both tank nodes. The other sources keep the mean of Gamma_eff.

.. list-table::
   :header-rows: 1

   * - Source
     - Devices
   * - pair
     - Cross-coupled pair
   * - tail
     - Tail device, the tail steps and their switches
   * - bias
     - Beta multiplier, its resistors and its capacitor
   * - varactor
     - Both varactor groups, the slices, their coupling capacitors, bias resistors and bias diode, and C3
   * - bank
     - Bank switches, bank and fixed capacitors, their bias resistors, the band inverters
   * - coil
     - Every element of the coil model

Results
-------

The figures below come from one schematic run of ``measure`` at each corner (prescaler from its extracted netlist),
on the model bench's set-up for that corner, at the band that the fit expects for N = 31 and at the control voltage
where that band's fitted curve reaches 6.2 GHz. They are estimates. L(f) is in dBc/Hz.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
   * - Band, control voltage
     - 3, 0.595 V
     - 3, 0.599 V
     - 3, 0.675 V
   * - Carrier with vtune held
     - 6.1966 GHz
     - 6.1972 GHz
     - 6.1960 GHz
   * - Gamma rms, Gamma dc
     - 0.357, -0.0002
     - 0.356, -0.0007
     - 0.360, -0.0013
   * - q_max
     - 376 fC
     - 387 fC
     - 396 fC
   * - Supply pushing
     - -333 MHz/V
     - -336 MHz/V
     - -424 MHz/V
   * - Frequency per tail current
     - -3.1 MHz/mA
     - -18.3 MHz/mA
     - -34.8 MHz/mA
   * - L(1 MHz): pair, tail, bias
     - -116.0, -119.5, -119.0
     - -115.1, -118.9, -103.6
     - -117.4, -117.2, -98.9
   * - L(1 MHz): coil, varactor, bank
     - -117.0, -124.8, -128.8
     - -116.1, -124.1, -127.0
     - -118.5, -125.9, -130.7
   * - L(1 MHz), all sources
     - -111.3
     - -102.9
     - -98.7
   * - L(10 MHz): pair, tail, bias
     - -136.0, -139.5, -145.2
     - -135.1, -139.5, -133.5
     - -137.4, -139.3, -128.8
   * - L(10 MHz): coil, varactor, bank
     - -137.0, -144.8, -148.8
     - -136.1, -144.1, -147.0
     - -138.5, -145.9, -150.7
   * - L(10 MHz), all sources
     - -132.0
     - -129.3
     - -127.5
   * - CPU: steps, kicks, device noise
     - 30, 126, 6 s
     - 34, 140, 5 s
     - 36, 117, 5 s

The white parts alone give -112.0, -111.3 and -113.1 dBc/Hz at 1 MHz, and the pair and the coil carry about three
quarters of that. The coil alone gives -117.0 dBc/Hz at tt, as its parallel resistance of about 415 ohm does in
closed form for this swing. At tt the total stays within a dB of the white part. At ss and ff the bias network's
flicker dominates up to beyond 10 MHz, because the frequency there moves six and eleven times as far per milliampere
of tail current as at tt. The bias network's flicker current is nearly the same at every corner. A run at ff with
10 ns per step and the frequency read from 5 ns on gave -33.4 MHz/mA, and a step of 2.5 % gave -30 MHz/mA, so the
figure is good to about 1 dB.

Limits of the estimate
----------------------

The transfer of each device's noise to the tank is that of the frozen bias point at the carrier, and it is used for
every harmonic of the ISF. The lower varactor group and the slices sit behind coupling capacitors, so in the device
deck their gates stay at their DC bias while the tank nodes are held; their noise is taken as stationary. The tank
buffers, the output buffer and the prescaler add no noise in these figures. The loop filter's own noise and the path
from the swing through the varactors' charge into vtune are left to the loop's noise analysis. The flicker of the
tail and bias sources assumes that their noise scales the tail current over the cycle as a wider tail device does.
