Supply sensitivity of the accumulation varactor's reference
===========================================================

The reference for the accumulation varactor's gates (note on the accumulation varactor against supply pushing) is a
beta multiplier in weak inversion whose PTAT current feeds an NMOS diode and a resistor divider. Its output moves
the frequency by Kv per volt, so its sensitivity to vdd is pushing at about 400 MHz/V for each V/V.

The first cut moved by 0.06 to 0.10 V/V over the corners and crossings (scratch operating points of the reference
alone at vdd and vdd ±30 mV, schematic), for two reasons.

#. Its start-up device was a long PMOS from vdd into the core node with its gate on vss. It stayed on, so a current
   that follows vdd flowed in the core for good. A detector on the core node now holds a small NMOS on the mirror's
   gate off once the multiplier runs, and the detector's own pull-up current returns to vss outside the core. This
   brought the output to 0.04 to 0.08 V/V.
#. The degenerated device's drain follows vdd, and drain-induced barrier lowering changes the small difference of
   gate voltages that sets the current. At 5 um length its current still rose by 24 % per volt at tt. A cascode on
   that device, with its gate on a stack of two NMOS diodes fed from the mirror, holds the drain. The core and
   mirror devices were widened to 16 um, so that the PMOS side leaves the cascode headroom at ss_fast_rc, where it
   had moved by 0.067 V/V.

With the wider core, the first detector could no longer sink its pull-up current at slow_cold, the start-up device
came back on, and the output moved by 0.14 V/V there. A detector four times wider and a pull-up twice as long fixed
it.

The output now moves by 0.0035 to 0.0064 V/V at every corner and crossing, at most 3 MHz/V of pushing. The
reference was not committed, because the varactor it biases was not.
