Phase error rows one comparison out of step
===========================================

The first ``phase_error.csv`` of a preset run (plan case, N = 31) gave its first row the time 0 and every later row
the time of the comparison before it. The runner woke on the detector's count of comparisons before the pump model
had written the time and error of that comparison. The pump model now writes both and only then updates the count
it exports, so a bench that waits on ``comparisons`` reads a matching pair. The first row then read 116 ns and
-200 ps, the preset error.
