Pump noise in the reset state has no operating point
=====================================================

The pump's noise in lock was first taken from a .noise run in the state it has during the reset pulse, with up and
dn both high, vctrl held at the lock voltage through a zero-volt probe and a bench CCVS as the output. In that state
both dummy switches are off, so nothing but capacitance and gate leakage is left on the replica node. The replica
amplifier's loop is open at DC, and the operating point put vbnc at 5 uV, the sink off and the whole up current of
137.7 uA into the probe (scratch run, tt, code 11, schematic). In the chip the amplifier's output sits on 8 pF and
holds its idle level over the 150 ps pulse, so that state has no DC solution of its own.

Holding vbnc at its idle level (0.5917 V) gave an operating point with 19 nA in the probe, but it also removed the
replica loop. The loop holds the sink at the source's current below its crossover, so the DAC's and the bias's noise,
which both currents carry, cancels between them. With vbnc held, their flicker counted in full, 0.74 nA/sqrt(Hz) at
1 kHz.

The bench now measures the pump between edges, where the operating point is the chip's own. The source less the sink
current flows into the replica node then, and into vctrl during the reset pulse, while the amplifier's output holds.
That current is the replica node's voltage noise times j 2 pi f times the node's capacitance, which an AC run of a
bench current injected into the node gives as 2.15 pF (from its admittance between 0.3 and 3 GHz). Above the replica
loop's crossover the two ways agree, with 40 and 37 pA/sqrt(Hz) at 10 MHz and 7.2 and 6.2 pA/sqrt(Hz) at 1 GHz (this
way first). Below it the replica loop takes the DAC's and the bias's noise out, so at 1 MHz this way gives 2.3
pA/sqrt(Hz) against 57 with vbnc held (scratch runs, tt, code 11, schematic).
