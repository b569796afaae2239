Supply sensitivity of the varactor reference
============================================

Every volt by which vcoref's outputs follow vdd comes back as Kv times that fraction of pushing, about 25 MHz/V for
0.05 V/V. vcoref is a beta multiplier in weak inversion, degenerated with rsil, that feeds a rppd ladder. The faults
below were found on scratch DC decks of vcoref alone at every corner and crossing, with the supply stepped by
+-30 mV (schematic).

Start-up
--------

A start-up resistor from the mirror node to vss, as in the tail's multiplier, carries a current that follows vdd,
because the mirror node sits one Vsg below vdd. It doubled the output's sensitivity, 0.22 against 0.11 V/V at tt.
Small PMOS leaks from vdd into the core node and into the cascode's gate stack started the loop instead, and their
tens of nA change little with vdd, but they could not lift the multiplier out of its zero state in the loop bench's
operating point. Kicks that a detector on the mirror switches off now stand beside them (design note on the start-up
of the varactor reference); once the multiplier runs the kicks carry nothing.

Drain voltages in weak inversion
--------------------------------

The multiplier's current is set by the small Vgs difference between XMref and XMdeg, about 60 mV. In weak inversion
drain-induced barrier lowering shifts a device's current with its drain voltage, and XMdeg's drain, the mirror node,
follows vdd. An NMOS cascode on XMdeg, a PMOS cascode that holds XMmirror_b's drain 0.2 V below vdd, and 8 um long
devices for XMref and XMdeg bring the output's sensitivity to 0.059, 0.090 and 0.053 V/V at tt, ss and ff. At the
1.14 V crossings the cascode is close to leaving saturation, and the sensitivity is 0.24 V/V at ss_fast_rc and
0.15 V/V at slow_cold.

Ladder made of threshold drops
------------------------------

The first reference stacked two NMOS diodes and a rppd drop on the multiplier's current. The drop is proportional
to temperature and the diodes follow the process, so the top output rose from 0.88 V at tt to 1.02 V at ss_fast_rc,
into its source's headroom, and followed vdd there by 0.61 V/V. Degenerating the multiplier with rsil, whose
resistance rises with temperature about as fast as the Vgs difference does, makes every ladder drop nearly flat over
temperature. The followers in the oscillator do the threshold tracking, so the ladder needs no diode.

With the kicks and the leaks the ladder moves by 0.061, 0.091 and 0.057 V/V at tt, ss and ff, and by 0.151, 0.100,
0.251 and 0.046 V/V at slow_cold, fast_hot_low, ss_fast_rc and ff_slow_rc (scratch operating points at vdd +- 30 mV,
schematic). The 0.24 V/V at ss_fast_rc is the cascode near the edge of saturation at 1.14 V.
