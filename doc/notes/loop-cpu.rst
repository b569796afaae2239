Whole-loop bench over its CPU budget
====================================

The first whole-loop bench took 58 CPU minutes alone and 73 beside other runs, and the loop is the critical path of
CI. Its first form with the logic in d_cosim took 66.2 CPU minutes at tt (loop bench, tt, schematic), with 0.55 µs
of closed loop after 71 ns of reset and register writes.

The bench now takes only the runs that its preset and model need:

- The band, the code and the tuning curve come from the oscillator alone (search points at Vmid, both forced
  voltages and points either side of the lock voltage), not from whole-loop runs.
- The enable time comes from the behavioural deck, whose reference and logic paths are those of the whole loop, and
  fb's phase from 24 ns of the whole loop with the detector held off, continued at its measured period.
- Reset is released at the first clock edge, so the detector is enabled at 61 ns.
- The run stops 86 reference cycles after the first comparison. The lock flag rose 77.5 cycles after it at every
  corner of the settle bench and in the whole loop.
- ngspice's trtol is set back to 7, so the step stays at the 3.2 ps cap as in the loop without the logic.

The same bench then took 45.2 CPU minutes and 42.5 minutes of wall time at tt, on a machine with a load of 1 to 3
(loop bench, tt, schematic). The closed-loop run itself is 507 ns of the whole deck at 4.4 CPU seconds a
nanosecond, 83 % of the total, with 3.3 Newton iterations a time point at 4.2 ms each.

With the faster prescaler the bench took 49.2 CPU minutes at tt beside the settle, cycles and osc runs of the other
corners (loop bench, tt, schematic), with a final error of 19.78 ps from a start of 213.22 ps and overshoot and settling errors of 1.11 and 1.55 %.

With the prescaler's extracted layout (fingers merged by m) the bench took 65.1 CPU minutes at tt in a `make
signoff` run where the prescaler's own sign-off ran on three more cores for its first ten minutes, and 55.3 in the CI
run once the prescaler's sign-off was held to one core and the IP's to the other seven (loop bench, tt). Both gave a
final error of 20.15 ps from 213.17 ps, with overshoot and settling errors of 1.20 and 1.31 %. The extraction itself
costs the loop little: the last CI run on the schematic took 57.1.

The preset now goes ahead as soon as the band, the code and the tuning curve are known, without waiting for the
detector's runs, which only the model comparison needs, and it runs up to four block simulations at a time. The
closed-loop run of the whole loop began 58 s sooner in a scratch run at tt, with the same preset and reference shift
(loop bench, tt, beside other simulations). Before that change a whole run of the bench took 53.6 CPU minutes and
51.0 minutes of wall time at tt, with scratch runs of the model bench beside it for about a third of that time, and
its closed loop ran at 5.4 CPU seconds a nanosecond while it ran alone (loop bench, tt).
