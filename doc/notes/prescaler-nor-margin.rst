Prescaler NOR input with too little margin
==========================================

The master latch of the first flop must form NOT (a OR b AND mc). A majority
input (a and b pairs plus a fixed device on one side) decided every state with only
a third of the tail current, so the divide-by-3 mode at 7.2 GHz needed 0.3 V per
side, and a pseudo-differential input against the common mode of b lost gain in
the divide-by-2 mode. The b device is now three times as wide as the a pair and is
switched in by mc, so the divide-by-2 path stays fully differential and only the
state a = 0, b = 1 decides on a current ratio. At tt this divides from 5.4 to
7.2 GHz in both modes with 0.125 V per side through 400 ohm (scratch runs of the
prescaler alone, schematic). The slow corner still fails at 7.2 GHz.
