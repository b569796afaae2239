Reference edges half a nanosecond late in the model
===================================================

The first preset run of the loop model (plan case, N = 31) put every second rising ref edge 0.5 ns late, and the
first comparisons read about -1000 ps. Verilator 5.046 truncates ``$realtime`` to whole time units when it is
multiplied by a real constant, so ``$realtime * 1e-9`` at 3.5 ns gave 3 ns, and every delay computed from it came
out long. A division or a copy into a real variable first keeps the fraction. Each model file now copies
``$realtime`` into a real before scaling it. The ref edges then fell on the 5 ns grid and the first comparison read
the preset -200 ps exactly.
