Replica loop rang at 40 MHz
===========================

The first pump bench started each run from the DC operating point and measured the third reference cycle, so it
never showed that the replica loop was unstable. Twenty cycles at a fixed skew (scratch transient of the pump bench,
tt, code 14, vctrl = 0.6 V, schematic) gave a net charge that swung between -11 and +6 fC from cycle to cycle, and
the replica node rang between 0.44 and 0.75 V with a period of five cycles. A 5 fC kick into the replica node with
the detector disabled grew instead of decaying. The loop gain, broken at the amplifier's replica input (scratch AC
run, tt), crossed unity at 42 MHz with -183 degrees of phase.

Both the amplifier output and the replica node are integrators, and with one rppd unit and 0.5 pF the zero of Rz and
Cc sat at 180 MHz, above the crossover. Rz is now four units, Cc 8 pF and Cr 2 pF. The loop gain also spans a wide
range, because the amplifier's tails follow Icp and one or both input halves conduct depending on vctrl, so the
output mirrors are a quarter of the diodes. Over codes 0, 14 and 31, the control range and tt, ss and ff, the
crossover then lies between 0.3 and 28 MHz with at least 49 degrees of margin (same scratch AC run). With cal_dn
held on, the margin is at least 56 degrees. Sixty cycles at a fixed skew settle within 0.1 fC after the first cycle
(scratch transients of the pump bench, ss, code 0 at both ends of the control range and code 31 at the top).
