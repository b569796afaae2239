Length of the self-test pair
============================

The self-test holds the swallow bits at N + 1 for one logic cycle, which is two reference cycles. The model first
toggled clk_logic on the rising reference edge, so in lock the swallow bits changed within a few picoseconds of an
fb rising edge, where the model's divider loads them. With fb leading the reference, the edge that opened the window
came just before the change and only one cycle ran at N + 1. The lag then peaked at 161 ps instead of about 310 ps,
and the self-test failed on a good monitor at the thresholds of the slow corner (180 and 190 ps). Scratch runs of
the logic bench case ``selftest_ss`` with the static offset of the parameter file set to -5 and -20 ps both failed
with no flag_up, while 0 and +20 ps passed (model, tt parameters with ss thresholds).

refbuf divides the reference with a flop clocked by the inverted input, so the real clk_logic toggles on the falling
reference edge, half a period away from every fb rising edge in lock. The model's reference now does the same. The
swallow bits then change in the middle of an fb period and stay for exactly two periods, so every state of the slow
counter runs twice with the new bits, whatever the state in which they are used, and the pair adds exactly two
oscillator periods. The same scratch runs at -20, -5 and +20 ps then passed, and the logic bench keeps the -20 ps
case as ``selftest_ss_lead``.

This holds while the logic's outputs settle within half a reference period of the falling edge, which the logic's
flow constraints must keep.
