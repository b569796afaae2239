CML to CMOS converter starved at ss
===================================

The first converter (NMOS pair, 3 um PMOS mirror, two inverters) gave no output
edges at ss although the latches divided. At 125 C and 1.14 V the mirror could
not source the pair current, so its output crossed the inverter threshold only
briefly and the first inverter never completed a swing at 3.6 GHz. Widening the
mirror to 8 um and lowering the tail resistor restored the output at ss up to
6.3 GHz (scratch runs of the prescaler alone, ss, schematic). The converter is
still the slowest part of the modulus path, at about 120 ps from the master latch
to the output at tt.
