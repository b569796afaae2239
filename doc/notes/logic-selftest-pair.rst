Length of the self-test pair
============================

The self-test holds the swallow bits at N + 1 for one logic cycle, which is two reference cycles. The bits change
at a logic clock edge, and both edges of the logic clock are reference edges, so in lock they change within a few
hundred picoseconds of an fb rising edge. How many fb cycles run at N + 1 therefore depends on where in the fb cycle
the counters take the swallow bits.

The model takes them at the fb rising edge. With fb leading the reference in lock, the edge that opens the window
comes just before the change, and only one cycle runs at N + 1. The lag then peaks at 161 ps instead of about
310 ps, and the self-test fails on a good monitor at the thresholds of the slow corner (180 and 190 ps). Scratch runs
of the logic bench case ``selftest_ss`` with the static offset of the parameter file set to -5 and -20 ps both
failed with no flag_up, while 0 and +20 ps passed (model, tt parameters with ss thresholds). The same edge effect
can stretch the N - 1 pair to three cycles when fb lags, which is why the model does not reproduce the failing case
of the review that removed the wait between the pairs: a self-test with no quiet wait still saw flag_dn in the
model. The planted logic fault therefore aims at the counter clear instead.

The logic cannot move its edges away from the reference edges. The pair is exactly two cycles only if the counters
use the swallow bits at least a few hundred picoseconds after the fb rising edge and before the next one, and the
model must take them at that point too. Until the counters' timing is confirmed and the model follows it, the
self-test at the slow corner is not shown to pass with fb leading.
