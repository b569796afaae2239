Oscillator noise scaled from one N
==================================

To save CPU, the first budget measured the oscillator once, in N = 31's band at its lock voltage, and scaled every
source to N = 32 by (32/31)^4. That factor holds for a tank of the same amplitude and impulse sensitivity, because
S_phi goes as 1/q_max^2 with q_max = C V and C = 1/(w0^2 L). The measurement in N = 32's own band (band 5 at 0.602 V)
shows that it holds for the white parts only (model bench and a scratch run of the same oscillator measurement, tt,
schematic):

===========  ========================  ========================
Source       White, scaled / measured  Flicker, scaled / measured
===========  ========================  ========================
pair         5.69 / 5.46               5.0 / 59
coil         4.48 / 4.17               (none)
tail         2.55 / 2.44               1.3e4 / 1.1e5
bias         0.451 / 0.384             2.4e6 / 1.9e7
===========  ========================  ========================

The white coefficients (rad^2 Hz) are within 4 to 17 % and on the safe side, but the flicker coefficients of the
pair, the tail and its bias (rad^2 Hz^2) are 8 to 12 times larger in band 5. A wider tail moves the frequency by 1.18 MHz there against 0.375 MHz in
band 3, so the tail current's flicker reaches the phase three times more strongly. The supply pushing differs as well,
-277 MHz/V in band 5 against -333 MHz/V in band 3.

The bench now measures the oscillator in each N's own band at its own lock voltage. That costs 2.5 to 3.7 CPU minutes
more a corner.
