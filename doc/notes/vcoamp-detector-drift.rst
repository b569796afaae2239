Amplitude detector drift over the corners
=========================================

The amplitude loop compares the peak detector's output with a replica follower at vdd. The detectors conduct only
near the tank's crests, so their common source sits a few Ut below the level that a follower would take at the
crest itself, and that drop grows with temperature. The replica runs at a higher current density than the
detectors, which drops its output by about as much. The ratio of the two densities sets how well the drop cancels
over temperature and process.

The ratio was first chosen from 3.4 ns runs of the osc bench's deck, in which the detectors' gate bias has not
settled (design note on detector settling in the oscillator bench). Those runs pointed to a ratio of 4.2, which put
the swing within 0.215 to 0.236 V a side over the corners and crossings (osc bench, runs osc_f_<corner>). With the
error corrected for the settling, the same design held 0.194 to 0.198 V at tt, 0.176 to 0.181 V at ss, 0.203 to
0.209 V at ff and 0.195 to 0.198 V at slow_cold (osc bench, runs osc_h_<corner>), because the settled detectors lose
less at the hot corners than the unsettled ones.

Two 20 ns runs on either side of the zero of the detector's error (scratch copies of the bench's deck, band 3 at
Vmid, schematic) then gave the swing at a ratio of 3.0: 0.2325 V at ff, 0.2299 V at ss, 0.2288 V at fast_hot_low and
0.2245 V at slow_cold. The detector now runs at a ratio of 3.0, with the shift lowered by 3 % so that the pair keeps
its margin at fast_hot_low.

A detector twice as wide (3.4 ns runs, ratio 4.8) moved ss and ff by less than 1 %, so the drift does not come from
the detectors' inversion level.
