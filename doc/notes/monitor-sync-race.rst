Gated counter clock cut short at the fast corner
================================================

The monitor bench gave four count errors at ff (schematic), every count one to two above the number of feedback
edges, while tt and ss counted right. The first synchroniser flop was clocked on the rising fb edge, like the clock
gate behind it. When the gate closed, the flop's output changed so soon after the edge that it discharged the
clock gate's first stage while the gated clock was still falling, and the Johnson stages saw a half-swing pulse at
0.5 V. Clocking the first flop on the falling fb edge lets its output settle while the clock gate is still open,
and the bench then counted right at tt, ss and ff. The bench's gate edges moved to a quarter period after a
rising fb edge, clear of both fb edges.
