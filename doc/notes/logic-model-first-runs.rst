First logic bench runs around the model
=======================================

The first build of the logic bench stopped while the model read ``logic_nominal.params``, because the model's
reader refused the indexed curve names. The reader was rewritten in the model, and the bench then ran.

That run passed 15 of 16 cases and missed ``selftest_ff`` (N = 32 with the monitor thresholds of the fast corner),
where the self-test saw neither flag. A trace of the run showed the loop locked with fb 430 ps behind the reference
and no flag at all, so lock had been declared while the loop was still pulling in. The model then measured pulse
widths from a ``$realtime`` that Verilator had truncated to whole nanoseconds, so pulses shorter than about half a
nanosecond passed as quiet. Once the model copied the time into a real before scaling it, the same bench passed all
16 cases with no change to the logic. The locked phase error was then 0 ps, and the self-test's pair at N = 32 gave
156 and 311 ps of lag.
