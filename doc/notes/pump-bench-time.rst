Pump mismatch sample took 2.5 CPU minutes
=========================================

A pump mismatch sample took about 2.5 CPU minutes in the first CI runs, so the 90 samples of the three corners took
225 CPU minutes. The bench ran two 13 ns transients at a 10 ps maximum step for each code and control voltage, and
each operating point went through about 1000 iterations of gmin stepping, as the note on the stalled operating point
describes.

Each code and control voltage now takes one 15 ns transient. The fb source runs 40 ps slower than ref, so the second
and third edges arrive about 20 ps early and 20 ps late and give both points of the interpolation, while the first
edge brings the replica loop from its DC state into its cycle. The maximum step is 100 ps with trtol = 1, so the
time step still follows the edges. The idle monitor is represented by its input stages, which are its only load on
the detector. The zero moved by at most 0.25 ps against a 10 ps maximum step (scratch runs of the pump bench, tt,
code 14), and by at most 2 ps against 60 cycles at a fixed skew (scratch runs, ss, code 0, both ends of the control
range, schematic). The grid is unchanged: codes 0, 14 and 31 at 0.35 V, vdd / 2 and vdd - 0.35 V.

The 30-sample runs now take 1337, 1353 and 1580 CPU seconds at tt, ss and ff for 31 runs each (pump bench with 30
samples, schematic), 43 to 51 s a sample on a machine shared with other simulations.
