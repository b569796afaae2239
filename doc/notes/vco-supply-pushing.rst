Supply pushing of the oscillator
================================

Every varactor group is coupled to the tank through cap_cmim, and its gates are biased from vcoref, a reference
referenced to vss. The channels of the upper group and the upper slice sit on the output of a source follower of
vtune, about 0.45 V below it, and those of the lower group on a second follower about 0.25 V below it. The lower
slice's channels stay on vtune. A step of vdd therefore moves no varactor gate and no channel, apart from what
vcoref and the followers let through.

======================  ==========================  ============================================
Node                    Level at tt                 Groups
======================  ==========================  ============================================
ref (vcoref vref)       0.78 V                      upper group
low_ref (vcoref vlow)   0.67 V                      lower group
slice_ref (vslice)      0.61 V                      both slices, through PMOS pass devices
shift                   vtune - 0.45 V              channels of the upper group and upper slice
shift_low               vtune - 0.25 V              channels of the lower group
======================  ==========================  ============================================

vcoref's ladder is a rppd chain fed from a beta multiplier degenerated with rsil. Its top level spans 0.69 to
0.92 V over the corners and crossings and moves by 0.04 to 0.09 V per volt of vdd, 0.15 V/V at slow_cold and
0.24 V/V at ss_fast_rc (scratch operating points of vcoref alone, schematic). The
followers track the varactors' threshold over process and temperature. A gate bias on vtune's own terms would need
to sit within 0.1 V of vdd at ss, which a source referenced to vss cannot reach (design note on the varactor bias
referenced to vss). vref is also the output that an amplitude loop can take as its reference.

The osc bench measures the pushing at Vmid in the band nearest 6.2 GHz from two runs at vdd - 30 mV and vdd + 30 mV,
with vctrl held, and removes the few millivolts by which vtune differs between the two runs using the local Kv. It
prints the result as pushing_mhz_per_v (osc bench, schematic).

=============  ==================  ==================================
Corner         pushing_mhz_per_v   Before the change (varactors on vdd)
=============  ==================  ==================================
tt             -3.6                -326.5
ss             -21.8               -316.1
ff             -65.2               -405.6
slow_cold      +46.0               -404
fast_hot_low   -257.2              -572
ss_fast_rc     -273.9              -512
ff_slow_rc     +46.7               -153
=============  ==================  ==================================

What remains comes mostly from the tail, whose beta multiplier's current rises by 4.7 % between 1.17 and 1.23 V at
tt (scratch operating points, schematic). The swing and, where the pair leaves saturation at the trough, its
capacitance follow it. With ideal sources in place of vcoref's outputs, at the levels vcoref gives there, band 3 at
ff still moves by -41 MHz/V and band 4 at fast_hot_low by -235 MHz/V (scratch oscillator decks, schematic), so
vcoref's own share is about -24 and -22 MHz/V. At fast_hot_low and ss_fast_rc the tail carries 4.1 to 4.7 mA and the
pair is in triode at the trough (RV-14), so there the tail's share dominates. The amplitude loop of the second
version, which sets the tail from vref, removes it.

The jitter budget takes the pushing times the supply noise as an item of its own. Inside the loop bandwidth the loop
removes it, so only supply noise above about 2 MHz counts. At tt the model bench now gives 0.263 and 0.276 ps at
N = 31 and 32, against 0.353 and 0.311 ps with the varactors on vdd, and the supply pushing item falls from 263 fs to
2 fs (model bench, estimate from the noise budget). The largest items at N = 32 are the oscillator bias (147 fs,
28 %), R3 (124 fs) and R1 (108 fs). The oscillator bias item reaches the frequency through the same sensitivity to
the tail current as the remaining pushing, -17 MHz/mA in band 5. The noise of vcoref and of the followers, which
moves the varactors at Kv, is not yet an item of the budget. With vtune held, a .noise run at tt gives about
9 nV/sqrt(Hz) on shift and shift_low from 3 to 10 MHz, and 51 and 23 nV/sqrt(Hz) at 100 kHz, while the thermal
noise of R3 is 11.5 nV/sqrt(Hz). Behind their filters vcoref's outputs stay under 3 nV/sqrt(Hz) above 3 MHz (scratch
deck, schematic, estimate). The calibration chooses codes 9 and 11 instead of 11 and 15, because the secants are
higher (design note on Kv curvature), and the bandwidths are 2.12 and 2.15 MHz.
