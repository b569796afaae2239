Pump current at the lock voltage
================================

The fit measured each code's up and down currents with vctrl held at Vmid, and the model used them at any lock
voltage, although the loop locks up to about 0.17 V from Vmid and the pump's source loses current towards the top of
the control range (design note on the pump current at the top of the control range). The fit now measures both
currents against vctrl, and the model takes them where the loop locks.

Fit
---

The pump run of the model bench (bench/fit_pump.sp) sweeps the holding source from vdd/2 - 0.3 V to vdd/2 + 0.3 V
in 0.1 V steps at every code, once with cal_up for the source and once with cal_dn for the sink. Each sweep is one DC
analysis, so the six points beside the first converge from their neighbour and the run takes 27.7 s of CPU against
25.0 s for the Vmid currents alone (scratch runs of both decks on the tt corner's cells, one after the other). The
bench writes the table into the model's parameter file beside the Vmid currents, which the calibration step, the
detector runs and the clock-edge noise runs still use, because those runs hold vctrl at Vmid.

=============================  ===========================================================================
Name                           Meaning
=============================  ===========================================================================
``icp_n``                      Number of held voltages, 7
``icp_v{K}``                   Held vctrl of point K, vdd/2 - 0.3 V + K x 0.1 V
``icp_up_c{C}_i{K}``           Source current with cal_up at code C and point K
``icp_dn_c{C}_i{K}``           Sink current with cal_dn at code C and point K
=============================  ===========================================================================

The tuning curves are measured from 0.35 V to vdd - 0.35 V, so every lock voltage lies within vdd/2 +- 0.25 V at
vdd = 1.2 V and within vdd/2 +- 0.3 V up to vdd = 1.3 V. The table therefore holds every lock voltage the bench can
find, and a lock voltage outside it stops the bench. A forced V- or V+ beyond the table, which only a wrong forcing
resistance gives, takes the current at the nearer end, as the loop model does. With the planted fault of a one-unit
Rcal the forcing reaches 0.191 and 1.003 V at tt, and the bench still reports its figures, 1.126 MHz at N = 31 against
the 1.6 MHz of bandwidth_n31 (run fault_model_tt).

Model
-----

The loop model's pump interpolates each code's line linearly at vctrl, separately for source and sink, at every
change of drive and at every ref edge. Beyond the table it holds the end currents, which only an acquisition from a
discharged filter or a rail meets. The forcing takes the source's current at V+ and the sink's at V- for its
resistances, so the gain step still settles exactly on the measured V- and V+. In the bench's loop analysis the
lock point's current is the mean of source and sink at the chosen code and at v_lock, and the bandwidth, the phase
margin, the pump's item of the jitter budget and both spur figures take it. The model sweep (``make sweep``) takes
the current the same way at each lock voltage that it tries.

The bench prints the lock voltage's distance from the forced Vmid (``v_lock_from_mid_n31_mv``, positive above it),
the current at lock (``icp_n31_ua``) and the current at Vmid at the same code (``icp_mid_n31_ua``), and likewise
for N = 32.

Figures
-------

Model bench at the CI corners, schematic with the extracted prescaler (runs model_tt, model_ss and model_ff). The
bandwidth before is that of the same bench with the Vmid current, from run base_model_tt at tt and from the CI run
in the README at ss and ff.

=======  ===  =========  ====  ===============  ===========  ================  ==========
Corner   N    v_lock     Code  Icp at lock,     Icp at Vmid  Bandwidth before  Bandwidth
              from Vmid        uA               uA           MHz               MHz
=======  ===  =========  ====  ===============  ===========  ================  ==========
tt       31   -3.1 mV    10    140.58           140.58       2.0718            2.0718
tt       32   +4.0 mV    14    167.47           167.47       2.0378            2.0378
ss       31   +31.0 mV   8     137.04           137.05       2.085             2.0847
ss       32   -2.7 mV    10    151.90           151.90       1.960             1.9602
ff       31   +45.5 mV   11    149.70           149.71       2.103             2.1027
ff       32   +106.2 mV  14    169.99           170.00       1.983             1.9827
=======  ===  =========  ====  ===============  ===========  ================  ==========

The jitter estimates (0.349, 0.467 and 0.559 ps at tt, ss and ff) and the reference spur estimates (-108.75,
-103.10 and -110.18 dBc) did not move either. Nor did the loop bench at tt, whose model run now takes the table:
the model differs from the transistor loop by 0.41 % in overshoot and 5.50 % in settling time, as before (run
loop_tt). In the settle bench the model differs from its run by 1.63, 3.68 and 1.82 % in overshoot and by 2.96,
1.95 and 1.23 % in settling time at tt, ss and ff, against 2.97 % at tt and the same elsewhere before (run
settle).

At the crossings the lock voltage lies further from Vmid, up to +165.9 mV at ss_fast_rc for N = 32, but the current
moves by at most 0.1 % (model bench at the crossings, runs model_crossings and model_crossings_sf_fs). The bandwidth
before is that of the crossings' results.

============  ===================  =================  =======================  ================  =================
Crossing      v_lock from Vmid,    Code, N = 31 / 32  Icp at lock, N = 31 /    Bandwidth         Bandwidth
              N = 31 / 32                             32, uA (at Vmid)         before, MHz       after, MHz
============  ===================  =================  =======================  ================  =================
slow_cold     +91.3 / +87.7 mV     12 / 16            94.28 / 110.63 (same)    1.970 / 2.231     1.9700 / 2.2306
fast_hot_low  +93.3 / -14.4 mV     5 / 4              178.75 / 167.01          1.998 / 2.264     1.9976 / 2.2635
                                                      (178.78 / 167.01)
ss_fast_rc    +12.4 / +165.9 mV    11 / 10            187.31 / 178.84          2.033 / 1.666     2.0327 / 1.6645
                                                      (187.31 / 179.01)
ff_slow_rc    -6.6 / +23.0 mV      14 / 13            144.69 / 138.95 (same)   1.922 / 2.011     1.9220 / 2.0108
sf            +80.6 / +121.6 mV    10 / 15            136.97 / 169.72 (same)   1.960 / 2.007     1.9605 / 2.0068
fs            +101.2 / +127.5 mV   10 / 14            143.22 / 170.52 (same)   2.192 / 2.208     2.1916 / 2.2078
============  ===================  =================  =======================  ================  =================

The jitter and spur estimates at the crossings agree with the crossings' results within 0.001 ps and 0.1 dB, with
1.748 ps at fast_hot_low and 1.5145 ps at ss_fast_rc still over the 1.5 ps of the jitter row.

The regulated cascode holds source and sink within 0.01 % over these lock voltages at the codes that the
calibration chose at the CI corners (8 to 14), and within 0.1 % at the crossings (4 to 16), so the table changes
almost nothing today. It shows where that ends: at ss and code 31 the source gives 245.3 uA and the sink 243.5 uA
at Vmid + 0.2 V against 277.1 and 276.8 uA at Vmid, and the model now carries such a loss into any loop that locks
there.
