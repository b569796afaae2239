Tail current's white floor left out of the budget
=================================================

The budget took the slow current of the tail device and of its bias network through the measured df/dI, but only
as the flicker coefficient of a fit to four points from 10 kHz to 10 MHz. The fit's white level, the floor that
the tail current keeps above its flicker corner, was dropped, and so was anything above 10 MHz. Through df/dI that
floor is frequency noise like the flicker, so the oscillator's bias row read low wherever df/dI is large. At ff and
N = 32 (band 5, -44 MHz per mA) the floor gives 228 fs against 388 fs from the flicker, and the bias network's
current into the tank is still about 260 pA/sqrt(Hz) at 10 MHz at tt (model bench, estimate).

The device deck now takes the current of every tail and bias device into both tank nodes from 10 kHz to 100 MHz,
five points a decade, and the budget carries that spectrum whole through df/dI, interpolated but never extended
beyond its ends. The flicker fits of the other sources keep their four points, so their rows do not move. The
same current also reaches vtune through the varactors' charge, and that path now sits beside df/dI with its sign,
as the design note on the jitter budget describes.

With vtune held outright as before, the whole spectrum took the jitter from 0.353 / 0.311 to 0.353 / 0.315 ps at tt,
from 0.428 / 0.442 to 0.443 / 0.473 ps at ss and from 0.504 / 0.515 to 0.540 / 0.565 ps at ff (N = 31 / 32, model
bench runs ``base_tt`` and ``held_tt`` to ``held_ff`` against the figures of the design note on the jitter budget
before this change, estimates). Keeping the second harmonic on vtune then lowered df/dI (design note on the second
harmonic on vtune), which gave the final figures of the jitter budget.
