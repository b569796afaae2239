Accumulation varactor against supply pushing
============================================

The kit's accumulation varactor, sg13_hv_svaricap, was tried in place of the oscillator's NMOS inversion varactors to
remove the supply pushing at its cause. The design below was simulated at every corner and crossing that the kit's
model allows and was not committed. It cuts the pushing at tt and ff, but the kit's model stops every transient above
52.5 °C (note on the accumulation varactor's hot transient), and its wells load vtune with three times today's
capacitance and 29 nA of leakage at 125 °C (note on the accumulation varactor's well). The oscillator stays as it
is, and the pushing stays open (pending v2_varactor_bias).

The device
----------

The varactor is two n+ poly gates (G1, G2) over one n-well (W), with the well's junction to the substrate (bn)
inside the model. Its flat-band voltage is near 0 V, so its steep region lies where the gates stand 0.15 to 0.25 V
below the well, and its capacitance falls as the well rises. With the wells on vtune and the gates biased from a
low reference referenced to vss, the steep region falls on the lock region, and Kv keeps its sign.

The table gives the C-V of one unit (l 0.5 um, w 3.74 um, Nx 1) with both gates at 0.3 V and the well swept from 0
to 1.2 V in 50 mV steps (small-signal scratch deck at 10 MHz and 6 GHz, one unit, schematic). The capacitance is
that of both gates together, the slope is the steepest over the sweep and Q is read at 6 GHz at that point.

=============  ==================  ===============  ===============  ======  ========================
Case           Steepest at Vgw     Slope (fF/V)     C range (fF)     Q       Substrate leak at 0.6 V
=============  ==================  ===============  ===============  ======  ========================
tt, 27 °C      -0.15 V             -10.0            18.8 to 10.8     24      0.6 pA
tt, -40 °C     -0.15 V             -11.0            19.2 to 10.8     24      0.6 pA
tt, 125 °C     -0.15 V             -9.0             18.4 to 10.9     25      0.52 nA
ss, 125 °C     -0.25 V             -8.0             17.9 to 10.8     27      0.52 nA
ss, -40 °C     -0.15 V             -10.0            18.6 to 10.7     25      0.6 pA
ff, -40 °C     -0.25 V             -12.0            19.8 to 10.9     25      0.6 pA
ff, 125 °C     -0.20 V             -10.0            19.0 to 10.9     26      0.52 nA
=============  ==================  ===============  ===============  ======  ========================

Three properties of the model set the unit's shape.

#. Q falls with the length (44, 24 and 17 at l 0.3, 0.5 and 0.8 um, tt) and steeply with Nx, because the model's
   well resistance grows in proportion to Nx. Nx 2 at l 0.8 um gave a Q of 7, so every unit has Nx 1.
#. m= on the kit's subcircuit left the capacitance of one unit unchanged and changed its Q (one-unit AC run), so
   each unit is an instance of its own.
#. The capacitance changes by only 1.7 to 1 over the whole sweep, so the plan's Kv takes many units, and their
   wells load vtune with three times today's capacitance.

Design tried
------------

Fifty-six units had G1 on node var_p, G2 on var_n and their wells on vtune. Each of var_p and var_n was coupled to its
tank node through 2.4 pF of cap_cmim (40 by 40 um) and biased at 0.30 V through 10 kOhm of rppd. The bias came from
an ideal source behind 100 kOhm and 10 pF in a scratch stand-in for a reference block, so the figures below leave out
the reference's own supply sensitivity. The upper and lower NMOS groups, the slices, their bias network and the
98 fF fixed capacitor were removed. The bank, the tail with its steps and C3 were left as they are.

The osc bench gave the figures below (osc bench runs a4, schematic, with the design as it stands from run base at tt
in parentheses). The hot corners come from the runs with a corrected copy of the model, described further down.

==========================  ================  ==========  ==========  ==========
Figure                      tt                ff          slow_cold   ff_slow_rc
==========================  ================  ==========  ==========  ==========
pushing_mhz_per_v           -47.3 (-326.5)    -115.5      +122.4      +46.1
f_low_ghz                   5.824 (5.886)     5.803       5.754       5.659
f_high_ghz                  6.567 (6.685)     6.502       6.557       6.488
overlap_min_pct             53.2 (45.7)       64.3        47.9        60.2
kv_lock_mhz_per_v_6g2       379 (420)         385         443         461
kv_lock_mhz_per_v_6g4       412 (362)         435         483         504
kv_curvature_pct            6.5 (5.2)         11.2        7.1         12.9
kv_spread_pct               13.7 (7.6)        13.0        14.5        14.3
tank_peak_above_vdd_v       0.327 (0.310)     0.347       0.203       0.273
vtune_ripple_mv             8.9 (17.3)        10.2        4.5         7.2
vtune_cap_ff                1520 (511)        1480        1468        1506
filter_pm_min_deg           49.4 (60.8)       51.2        48.1        47.6
==========================  ================  ==========  ==========  ==========

The range, the overlap and the tank peak are met, and the ripple on vtune halves. Kv rises with the band by the f
cubed law (kv_spread_pct), because the design had no slices. The curvature exceeds today's at tt and ff and reaches
12.9 % at ff_slow_rc, where the lock region sits highest on the C-V curve.

Pushing and the tail current
----------------------------

With the gate bias fixed, the pushing that remains comes mostly from the swing. The tail's beta multiplier draws more current as
vdd rises, the swing grows, and the varactor's capacitance averaged over the cycle changes with it. The sign depends
on where the bias sits on the curve and on the swing, so the pushing is negative at tt and ff and positive at the
cold crossings. To separate the two parts, the same runs were repeated with the multiplier's PMOS mirror on a fixed
supply at the corner's nominal vdd (osc bench runs d1, schematic, scratch change of the mirror's supply only).

=============  =======================  ===========================
Corner         pushing_mhz_per_v        With the tail's reference held
=============  =======================  ===========================
tt             -47.3                    +19.9
ff             -115.5                   +7.7
slow_cold      +122.4                   +40.9
=============  =======================  ===========================

With a tail current that does not follow vdd, as the plan's amplitude loop gives, the pushing is within ±60 MHz/V at
each corner run. With today's tail it misses at ff and slow_cold. The bias level moves the pushing too, as the
sweep below shows (osc bench runs a1 to a5, schematic). Each row is a separate design.

=================================  =============  =============  ============  ===============  ===============
Units and bias                     Pushing, tt    Pushing, ff    Kv 6g2, tt    Curvature, tt    vtune_cap, tt
=================================  =============  =============  ============  ===============  ===============
64 units, l 0.5 um, 0.30 V (a1)    -12.4          -69.3          419           6.4 %            1715 fF
56 units, l 0.5 um, 0.35 V (a2)    -38.8          -96.1          383           2.6 %            1536 fF
56 units, l 0.5 um, 0.25 V (a3)    -55.0          -122.4         369           10.0 %           1503 fF
56 units, l 0.5 um, 0.30 V (a4)    -47.3          -115.5         379           6.5 %            1520 fF
36 units, l 0.8 um, 0.30 V (a5)    -32.7          not run        387           6.7 %            1294 fF
=================================  =============  =============  ============  ===============  ===============

The longer unit lowers the load on vtune by 15 % for the same Kv, at a Q of 17 instead of 24.

Hot corners with a corrected model
----------------------------------

The kit's model cannot run the osc bench at ss, fast_hot_low or ss_fast_rc. To see whether the design would hold
there once the model is corrected, the same decks were run with a scratch copy of the varactor's model in which the
well diode's vj is raised from 0.1 V to 0.336 V, the value of the kit's deep n-well junction. These figures are not
from the kit and are given only to judge the design (osc bench decks of runs a4, rerun with the copied model,
schematic).

==========================  ==========  ==============  ==============
Figure                      ss          fast_hot_low    ss_fast_rc
==========================  ==========  ==============  ==============
pushing_mhz_per_v           +28.5       +35.6           +1.2
f_low_ghz                   5.810       5.700           5.919
f_high_ghz                  6.580       6.317           6.562
overlap_min_pct             33.7        44.8            41.4
kv_lock_mhz_per_v_6g2       335         319             287
kv_curvature_pct            3.6         3.1             3.4
tank_peak_above_vdd_v       0.333       0.400           0.408
vtune_cap_ff                1538        1549            1515
filter_pm_min_deg           46.8        50.3            50.7
==========================  ==========  ==============  ==============

At the hot crossings the swing grows, so the tank peak reaches the 0.4 V limit and range_high misses at fast_hot_low.
Kv falls to 287 to 335 MHz/V, which spreads the lock-band Kv over the corners from 287 to 461 MHz/V, against 391 to
442 today.

Start-up at ss
--------------

The start-up gain needs only the operating point and AC runs, which the kit's model handles at 125 °C. A scratch deck
took the differential admittance between tank_p and tank_n with the coil, both buffers and the prescaler in place,
once with the pair crossed and once with its gates on vdd, and read the gain at the crossed tank's resonance. It
reads lower than the runs of the note on start-up at the slow corner, so both designs were run in it (scratch decks,
ss, bands 0, 3, 4 and 7 at 0.35, 0.57 and 0.79 V, schematic).

==================  ===============
Design              Start-up gain
==================  ===============
As it stands        2.08 to 2.24
Design tried (a4)   2.19 to 2.35
==================  ===============

The accumulation varactor costs no start-up gain. The held tank's loss conductance is 6 to 7 % lower than today's
at the same points.

What a fix needs
----------------

The C-V curve of this device suits a bias referenced to vss, and the pushing with a fixed tail current meets the
plan. Three things stand in the way.

#. The kit's model must run a transient above 52.5 °C with its well reverse biased, which takes a corrected model
   of the well diode from the kit.
#. The wells' capacitance, 1.3 to 1.5 pF on vtune for the plan's Kv, takes the filter's phase margin from 60.8° at
   tt to between 46.8° and 51.2°, so the loop filter would have to be sized afresh with the varactor as most of
   C3.
#. The wells' leakage of 29 nA at 125 °C is a static phase error of about 1.2 ps at 120 uA of pump current.

A tail current that does not follow vdd (the amplitude loop) and slices against the f cubed law are needed as well.
The reference block was not built. Its output moves the frequency by Kv per volt, so it needs a sensitivity to vdd
under 0.05 V/V to add less than 20 MHz/V of pushing. It also needs to hold about 0.30 V from -40 to 125 °C, because
the steep region moves by less than 0.1 V over that range.

The osc bench takes 2.0 CPU minutes at tt with the 56 units, against 1.5 for the design as it stands.
