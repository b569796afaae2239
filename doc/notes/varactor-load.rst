Varactor load on vtune
======================

The filter was sized for 0.15 to 0.3 pF of varactor on vtune. The first cut measured 572 fF at tt, 541 fF at ss and
605 fF at ff, because both varactor halves load vtune in parallel at the loop's frequencies, and the built filter's
margin at a 2.4 MHz crossover fell to 60.1 degrees at tt (osc bench, schematic, with the 2.5 ns sampling delay).

C3 now sits inside the oscillator as the varactors' RF ground, so the oscillator's own load on vtune includes it. The
osc bench injects a current into vtune at 300 MHz, where C2 holds vctrl and R3 carries almost nothing, and subtracts
the capacitance of C3 at the corner. It probes the low end of the control range in each band, where the load is
largest, and prints the worst as vtune_cap_ff. It then writes the response from pump current to vtune through the
real filter and oscillator at that point, and the margin script reads it. The figures below are the osc bench runs
(schematic).

======  ============  ===================================
Corner  Load (fF)     Margin at a 2.4 MHz crossover (deg)
======  ============  ===================================
tt      511           60.8
ss      494           59.4
ff      606           60.4
======  ============  ===================================

The load at tt, 0.51 pF, is the varactor load that the calibration's count target uses. The varactors' gate leakage,
about 1 nA at tt, is the only DC current on vtune, far too small to move the static phase error.

An injection at 100 MHz reads about 24 fF high, because R3 then carries a reactive current through C2. At 300 MHz the
reading was within 1 % of an exact one at 1 MHz through a 0 V source in series with the pin (scratch deck, tt,
schematic).
