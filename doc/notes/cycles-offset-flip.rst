Offset flipped within one run of the cycles bench
=================================================

One version of the cycles bench ran ten reference cycles per N and moved the reference by twice the offset after
the fifth cycle, so that fb first lagged by 60 ps and then led by 60 ps. Every pump step had the right sign, but the
five lagging cycles had raised vctrl by 11.5 mV, and the oscillator was still 4.5 MHz above lock when the sign
changed. The leading offset therefore grew from 72.0 to 76.6 ps before the pump pulled the frequency down, and it
ended the five cycles at 74.9 ps, larger than it began (cycles bench, tt, N = 31, schematic). That is the expected
response of a type-II loop, whose integrator remembers the first half, and not a fault of the pump.

The bench now runs each sign separately from the same lock state, five reference cycles each, so both offsets start
from a loop at rest. At the same corner and N the lagging offset went from 60.2 to 52.5 ps and the leading one from
59.7 to 52.7 ps.
