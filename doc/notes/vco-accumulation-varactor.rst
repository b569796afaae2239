Accumulation varactor against supply pushing
============================================

The kit's accumulation varactor, sg13_hv_svaricap, was tried in place of the oscillator's NMOS inversion varactors to
remove the supply pushing at its cause. The design below was simulated at the CI corners and the four crossings and
was not committed. It cuts the pushing by a factor of 2.3 to 6.2, and to within the plan's ±60 MHz/V once the tail
current stops following vdd. But the kit's model stops every transient above 52.5 °C (note on the accumulation
varactor's hot transient), and its wells load vtune with three times today's capacitance and 29 nA of leakage at
125 °C (note on the accumulation varactor's well). The oscillator stays as it is, and the pushing stays open (pending
v2_varactor_bias).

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
tank node through 2.4 pF of cap_cmim (40 by 40 um) and biased through 10 kOhm of rppd from a reference block, vcoref.
The upper and lower NMOS groups, the slices, their bias network and the 98 fF fixed capacitor were removed. The bank,
the tail with its steps and C3 were left as they are.

The reference is a beta multiplier in weak inversion whose PTAT current feeds an NMOS diode and a resistor divider, so
its output is a share of a diode drop plus a PTAT drop. The degenerated device has a cascode biased by two diode
drops, and the start-up device turns off once the multiplier runs (note on the supply sensitivity of the accumulation
varactor's reference). The output passes through 104 kOhm and 5.4 pF. The table gives its DC figures (scratch operating
points of vcoref alone at vdd and vdd ±30 mV, schematic).

=============  ==========  ==============  ===============
Corner         Output      Sensitivity     Supply current
=============  ==========  ==============  ===============
tt             0.277 V     0.0043 V/V      7.9 uA
ss             0.307 V     0.0057 V/V      9.6 uA
ff             0.250 V     0.0037 V/V      7.0 uA
slow_cold      0.293 V     0.0059 V/V      5.5 uA
fast_hot_low   0.271 V     0.0059 V/V      12.6 uA
ss_fast_rc     0.327 V     0.0064 V/V      12.3 uA
ff_slow_rc     0.242 V     0.0035 V/V      5.6 uA
=============  ==========  ==============  ===============

At Kv per volt of bias, the reference adds at most 3 MHz/V of pushing. Its level follows the process by the diode's
share, lowest at ff, where the lock region sits highest.

The osc bench gave the figures below (osc bench runs b, schematic, with the design as it stands from run base at tt
in parentheses). The kit's model stops the hot runs, so the figures at ss, fast_hot_low and ss_fast_rc come from a
scratch copy of the model whose well diode has vj raised from 0.1 V to 0.336 V, the value of the kit's deep n-well
junction. They are not from the kit and are given only to judge the design.

==========================  ==============  ========  ========  =========  ==========  ============  ==========
Figure                      tt              ss        ff        slow_cold  ff_slow_rc  fast_hot_low  ss_fast_rc
==========================  ==============  ========  ========  =========  ==========  ============  ==========
pushing_mhz_per_v           -52.7 (-326.5)  -58.2     -123.8    +119.2     +38.8       -247.8        -244.3
f_low_ghz                   5.831 (5.886)   5.809     5.820     5.756      5.680       5.707         5.913
f_high_ghz                  6.575 (6.685)   6.578     6.516     6.560      6.505       6.326         6.554
overlap_min_pct             52.7 (45.7)     33.7      62.8      47.7       58.0        44.7          41.3
kv_lock_mhz_per_v_6g2       375 (420)       335       367       442        433         319           285
kv_lock_mhz_per_v_6g4       408 (362)       365       415       482        474         332           317
kv_curvature_pct            8.2 (5.2)       4.0       14.7      7.9        16.9        2.1           4.8
kv_spread_pct               13.7 (7.6)      14.0      13.0      14.5       14.4        12.2          12.4
tank_peak_above_vdd_v       0.328 (0.310)   0.333     0.348     0.204      0.274       0.401         0.407
vtune_ripple_mv             8.9 (17.3)      8.4       9.9       4.5        6.9         11.8          11.5
vtune_cap_ff                1512 (511)      1540      1461      1466       1482        1540          1522
filter_pm_min_deg           49.6 (60.8)     46.9      51.6      48.2       48.0        50.6          50.8
==========================  ==============  ========  ========  =========  ==========  ============  ==========

The overlap is met everywhere and the ripple on vtune halves. The range misses at fast_hot_low (6.326 GHz against
6.4), and the tank peak exceeds 0.4 V at the two hot crossings, where the swing grows. Kv at the lock in the band
nearest 6.2 GHz spans 285 to 442 MHz/V, against 391 to 442 at today's CI corners, and rises with the band by the f
cubed law (kv_spread_pct), because the design had no slices. The curvature is 2 to 5 % at the hot corners and 8 to
17 % at tt and the cold ones, where the swing is smaller and the reference sits lowest against the lock region.

Pushing and the tail current
----------------------------

With the gate bias fixed, the pushing that remains comes mostly from the swing. The tail's beta multiplier draws
more current as vdd rises, the swing grows, and the varactor's capacitance averaged over the cycle changes with it.
The sign depends on where the bias sits on the curve and on the swing, so the pushing is negative at most corners and
positive at the cold crossings. To separate the two parts, the design was run with an ideal bias of 0.30 V behind
100 kOhm and 10 pF in place of vcoref, once with today's tail (runs a4) and once with the multiplier's PMOS mirror on
a fixed supply at the corner's nominal vdd (runs d1, the hot ones with the model copy). Both are scratch changes,
osc bench, schematic.

=============  ====================  ==========================  ====================
Corner         Ideal bias (a4)       Ideal bias, tail held (d1)  vcoref (b)
=============  ====================  ==========================  ====================
tt             -47.3                 +19.9                       -52.7
ff             -115.5                +7.7                        -123.8
slow_cold      +122.4                +40.9                       +119.2
ff_slow_rc     +46.1                 not run                     +38.8
ss             not run               +28.5                       -58.2
fast_hot_low   not run               +35.6                       -247.8
ss_fast_rc     not run               +1.2                        -244.3
=============  ====================  ==========================  ====================

With a tail current that does not follow vdd, as the plan's amplitude loop gives, the pushing is within ±60 MHz/V at
every corner run. With today's tail it misses at ff, slow_cold and the two hot crossings, where the tail current
moves the most with vdd. The bias level moves the pushing and the curvature too, as the sweep below shows (osc bench
runs a1 to a5, ideal bias, schematic). Each row is a separate design.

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
Design tried (b)    2.19 to 2.35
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
   tt to between 46.9° and 51.6°, so the loop filter would have to be sized afresh with the varactor as most of
   C3.
#. The wells' leakage of 29 nA at 125 °C is a static phase error of about 1.2 ps at 120 uA of pump current.

A tail current that does not follow vdd (the amplitude loop) and slices against the f cubed law are needed as well.
At ff the curvature falls from 14.6 to 7.3 % as the bias rises from 0.25 to 0.35 V (runs a2 to a4), while the hot
corners stay within 5 % at 0.27 to 0.33 V (runs b), so the reference's level should rise at ff rather than fall as
the diode's share makes it do. The reference block was kept
out of the repository with the design.

The osc bench takes 2.0 CPU minutes at tt with the 56 units, against 1.5 for the design as it stands (runs a4 and
base).
