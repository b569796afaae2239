Prescaler clock pairs without headroom
======================================

The first prescaler took the buffer output straight onto the clock pairs of the
latches. With the clock near vdd - 0.2 V and the data pairs above them, the clock
pairs were left with about 0.1 V across them, both halves stayed on, and the
latches settled at a small balanced state instead of dividing. The clock is now
coupled in through cap_cmim and biased at about 0.8 V from a replica branch, which
puts the clock pairs in saturation. The failure and the fix were seen in scratch
transient runs of the prescaler alone at tt, 7.2 GHz, 0.125 V per side through
400 ohm (schematic).
