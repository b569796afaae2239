Swallow window arrives too late
===============================

The swallow window (mc) starts a fixed delay after a prescaler output edge, while the prescaler
reads it at a fixed point of its own cycle, so the delay must fit in that cycle at every corner and
input frequency. In the first loop the prescaler read mc while its first master latch tracked. The
path through the converter, the first counter flop and the window gate took about 210 ps at tt and
470 ps at ss, the window sat on the edge of the tracking phase, and the divider bench at tt gave N
+ 1 and N + 2 at 7.2 GHz (divider bench, tt, schematic). A fifth latch that retimed mc while the
first flop's output was high fixed that at tt and ff.

The present prescaler takes mc in latch 3 (m2 = a and mcr), and latch 5 passes mc to mcr while a is
low and holds it while a is high. Latch 5 closes one buffer delay after a rises. Every edge of mc
must come after latch 5 has closed in one output period and before it closes in the next, so the
rise of mc limits the frequency at ss and its fall limits the hold margin at ff. The following
failures led to the present path.

1. With mc gated from q0b in a static gate, the window pulse at ss was about 250 ps wide at
   5.4 GHz and latch 5, then with 2.2 kohm loads, moved mcr only halfway. The swallow was lost and
   N = 31 gave 30 (scratch divider deck at ss, 5.4 GHz, schematic).
2. A separate TSPC flop for mc, fed from ax and gated by sel, left mc at about 0.85 V after its
   window, most likely because ax, which 0.5 um devices clear, was still high when the next
   evaluation began. Latch 5 read that as high and N = 31 gave 32 (scratch divider deck at tt,
   6.2 GHz, schematic).
3. mc is now a second output stage on ay with sel in series, so it rises two stages after pre_out
   like q0, and falls one stage after it. At ss and 7.2 GHz it still rose 217 ps after a, 60 ps
   before latch 5 closed, and latch 5 needed mc near the full supply against its own complement
   from an inverter. N = 31 gave 30 (scratch divider deck at ss, 7.2 GHz, schematic).

Latch 5 now compares mc with vdd/2 on 6 um devices, so it follows mc from the middle of its rise,
and it closes one CML buffer delay after a rises (29 ps at ss and 25 ps at ff). Its 5 um hold pair
pulls mcr_p down to about 0.55 V while latch 3 reads it, which cuts off the switch there. With
these changes mc still rises about 217 ps after a at ss and 7.2 GHz, but latch 5 now follows it in
time, and mc falls about 45 ps after a at ff and 5.4 GHz, 20 ps after latch 5 has closed. The
divider bench counts no wrong period at tt, ss and ff from 5.4 to 7.2 GHz for N = 30 to 33 (divider
bench, tt, ss and ff, schematic).
