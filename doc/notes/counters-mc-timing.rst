Swallow window arrives too late
===============================

The swallow window (mc) starts a fixed delay after a prescaler output edge, and the
prescaler used mc only while its first master latch tracked, between 1.5 and 2
input periods after its output rose. The path from the prescaler flop through the
converter, the first counter flop and the window gate took about 210 ps at tt and
470 ps at ss, so the window sat on the edge of the tracking phase. The divider
bench at tt gave N + 1 and N + 2 at 7.2 GHz through the buffer, and the whole loop
saw 30 instead of 31 at 6.2 GHz (divider bench, tt, schematic).

Shortening the path could not fix this, because the tracking phase moves with the
input period and the path delay moves with the corner. The prescaler now retimes
mc in a fifth latch that is open only while the first flop's output a is high. That
latch holds through the next input cycle, which is the only one in which the swallow
switch is used, so mc may arrive anywhere in the output period except within a few
picoseconds of the fall of a. The divider bench then divides correctly at 5.4, 6.2,
6.4 and 7.2 GHz for both N at tt and ff, and at 5.4 to 6.4 GHz at ss (divider
bench, tt, ss and ff, schematic).
