Pair margin at the fast and hot crossing
========================================

The review asks for 100 mV between the tank's trough and the tail node, the drain-source voltage of the pair device
that conducts at the opposite crest. The osc bench measures it as the least value over the last nanosecond of each
run of the lower tank node less the tail node.

With the amplitude loop holding the swing, the margin is set by the swing and by the pair's gate-source voltage,
which is lowest at fast_hot_low (ff, 125 C, 1.14 V). Scratch transients at fast_hot_low in band 7 with the tail gate
set by the loop's integrator (schematic) gave the following.

====================================  ===============  ===========  ===========
Pair                                  Swing a side     Margin       Frequency
====================================  ===============  ===========  ===========
288 um, 0.13 um (current)             0.287 V          49 mV        6.47 GHz
288 um, 0.13 um (current)             0.220 V          111 mV       6.50 GHz
144 um, 0.13 um                       0.283 V          81 mV        7.60 GHz
208 um, 0.18 um (same gate area)      0.283 V          52 mV        6.77 GHz
====================================  ===============  ===========  ===========

A narrower pair raises the gate-source voltage by about 30 mV, and a longer one does not raise it at all. The
narrower pair also takes about a quarter of the tank's capacitance with it, which would have to come back as fixed
capacitance, and the start-up gain at slow_cold falls with it. The pair therefore stays as it is, and the swing is
set to 0.221 V a side, which keeps 101 mV at fast_hot_low (osc bench, run osc_j_fast_hot_low).

The first version swung 0.27 to 0.30 V a side at tt, and the varactor groups were shaped at that swing. At 0.221 V
their bells narrow. The local Kv then departs from the secant by 19 to 34 % over the corners and crossings
(kv_curvature_pct), against 5.2 % at tt before, and the frequency rises with the tail current by 51 to 73 MHz/mA,
where it moved by -3 MHz/mA at tt at the old swing (osc bench, runs osc_j_<corner>). The varactors' bias from the
oscillator's reference has to be set for the new swing.
