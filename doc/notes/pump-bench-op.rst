Pump bench operating point stalled
==================================

Each operating point of the pump bench took about 1.7 s of CPU and almost 1000 Newton iterations, because the direct
solution failed and ngspice fell back to gmin stepping (pump bench, tt, schematic). Two kinds of node had no DC
solution of their own. The detector's released nodes (upb_core, dnb_core) float while the clocks are low, and gmin
stepping parked them at the inverter threshold with up and dn at half the supply. The reference divider's TSPC nodes
float in either clock phase.

The detector now has a weak keeper on each released node (0.3 um by 0.5 um, gated by up and dn). The same keeper
holds dnb_core for as long as fb stays stopped, which a self-test with a dead oscillator needs. The bench takes
every operating point from a 2 ps transient, so that its .ic lines hold the divider's nodes. An operating point of
the whole bench then takes about 50 iterations.
