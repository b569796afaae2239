Kv curvature over the lock region
=================================

The calibration measures the secant of the tuning curve over the gain step around Vmid, while the loop runs at the
local Kv wherever it locks, up to 0.15 V either side of Vmid. The bandwidth budget allows 6 % between the two. The
osc bench therefore takes five points from Vmid - 0.15 V to Vmid + 0.15 V in the bands nearest 6.2 and 6.4 GHz and
prints, as kv_curvature_pct, the largest difference between a 75 mV slope and the secant over the whole region.

The first cut had one varactor group with its gates at 0.88 vdd. A sweep of band 3 in 50 mV steps at tt (scratch
deck, schematic) gave a bell-shaped Kv that peaked at 543 MHz/V near 0.54 V and fell to 417 MHz/V at 0.75 V, so the
local Kv differed from the secant by -20 % to +8 % (12 % on 75 mV slopes). The bell is set by the large swing on the
varactor gates and is too narrow to flatten by moving its bias alone. Its centre cannot rise above about 0.69 V at tt
in any case, because the gate bias cannot exceed vdd.

The attempts below are sweeps of one band in 50 mV steps at tt, ss and ff (scratch decks, schematic). Their figures
are the local slope of a spline through the points against the secant, which reads higher than the bench's 75 mV
slopes.

#. An upper group with its gates on the tank and a lower group biased at 0.55 vdd, whose falling tail fills the
   upper group's rising flank. This was flat within 2 % at tt, but -12 % to +10 % at ss and -4 % to +6 % at ff,
   because at ss the upper group's peak moves into the lock region and its upper flank falls.
#. Part of the upper group in an isolated p-well with its bulk on vtune, which removes the body effect and moves
   that part's centre up to about 0.76 V at tt. This gave -4 % to +5 % at tt, -8 % to +7 % at ss and -7 % to +11 % at
   ff, no better than the first attempt, and the p-well would need an isolation box whose junctions the runs did not
   include. Three groups spaced 0.13 V apart gave a hump of -20 % to +10 % and were dropped too.
#. The first attempt with the varactor scaled to the planned Kv and a larger bank. The swing then differed by 20 %
   from band 0 to band 7, and the slope over the upper half of the lock region exceeded that over the lower half by
   12 % in band 7 and 29 % in band 0 at tt. The slope depends strongly on the swing, because the swing sets the
   width of each group's bell.
#. The current design. The tail current is stepped with the bank so the swing is the same in every band, the lower
   main group takes its bias from a PMOS diode one Vsg below vdd, which falls at ss and rises at ff against a divider,
   and the slice for bands 0 to 3 has an upper part at 0.9 vdd and a lower part at 0.4 vdd. The same sweeps of
   bands 3 and 5, with a capacitor in place of the prescaler, give -7 % to +6 % at tt, -10 % to +9 % at ss and
   -5 % to +11 % at ff.

The osc bench gives the curvature of the current design below (schematic).

======  ====================  ==========================  ===========================
Corner  kv_curvature_pct      Secant, band nearest 6.2    Secant, band nearest 6.4
======  ====================  ==========================  ===========================
tt      5.1 %                 419 MHz/V (band 3)          361 MHz/V (band 5)
ss      5.6 %                 391 MHz/V (band 3)          342 MHz/V (band 5)
ff      3.8 %                 441 MHz/V (band 3)          397 MHz/V (band 6)
======  ====================  ==========================  ===========================

The table comes from the osc bench before the prescaler was made faster. With the faster prescaler behind vcobuf
the same bench gives 5.2, 5.6 and 4.4 % at tt, ss and ff (osc bench, schematic); its secants were not printed.

On the bench's 75 mV slopes every corner stays within the 6 % budgeted. On the finer sweeps ss and ff reach 10 % at
the edges of the lock region, where Kv falls across the region at ss and rises at ff. The model uses the
local Kv at the lock voltage, so the remaining share of the bandwidth error is carried by its own budget item.
Note that the slope also depends on the swing, so any change of the tail current or the bank must be followed by a
new osc bench run.

Varactors biased from vcoref
----------------------------

With every group coupled through cap_cmim and biased from vcoref, and the upper and lower groups on the followers of
vtune (design note on supply pushing), the lower group has 17 fingers a side, the upper group 10 and each slice 3.
The osc bench gives the curvature below (schematic, runs osc5 at the CI corners and osc5_x at the crossings, with
the kicks and leaks of vcoref and 4.2 kOhm feeds on every group).

=============  ====================  =======================================
Corner         kv_curvature_pct      Secant, bands nearest 6.2 and 6.4 GHz
=============  ====================  =======================================
tt             5.8 %                 468 and 444 MHz/V (bands 3 and 5)
ss             4.3 %                 398 and 376 MHz/V (bands 3 and 5)
ff             1.9 %                 500 and 471 MHz/V (bands 3 and 5)
slow_cold      24.9 %                511 and 489 MHz/V (bands 3 and 5)
fast_hot_low   3.2 %                 306 and 347 MHz/V (bands 4 and 7)
ss_fast_rc     4.0 %                 341 and 314 MHz/V (bands 2 and 4)
ff_slow_rc     30.8 %                441 and 482 MHz/V (bands 4 and 6)
sf             3.8 %                 444 and 422 MHz/V (bands 2 and 4)
fs             8.4 %                 472 and 446 MHz/V (bands 3 and 5)
=============  ====================  =======================================

The hot crossings improve most, because the followers and the varactors share their threshold's drift while vcoref
holds still. At the cold crossings the tail gives 1.9 and 2.6 mA, the swing falls to 60 to 80 % of its value at ss,
and every group's bell narrows, which the amplitude loop of the second version is to hold (RV-13). At the CI
corners the secants are up to 20 % above those of the design with the varactors on vdd, so the calibration chooses
lower pump codes.
