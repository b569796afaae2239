Tuning curve fit too stiff at ff
================================

The varactor's load falls from about 600 to 200 fF across the control range, and most of that fall lies between
0.55 and 0.75 V, so Kv rises and falls again across each band. A cubic through the seven points of a band missed
them by up to 1.2 MHz at ff (model bench, ff, bands 0, 1 and 3, schematic).

To choose the fit, band 0 at ff was run at 25 voltages from 0.35 to 0.91 V (scratch runs of the tuning deck, ff,
schematic), and the local Kv of the 25 points was compared with fits through every fourth point, as the bench takes
them. Between the second and the sixth of the seven points, the cubic's Kv was off by up to 4.1 %, a quartic's by
1.3 % and a monotone piecewise cubic through the points by 9.5 %. Over the whole range the quartic stays within
2.9 %. The fit now uses the quartic, and a band needs six points or more.
