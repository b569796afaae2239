Tuning fit at tt and -40 C
==========================

The temperature sweep fits the model at tt with the temperature set to each value. At -40 C the model bench's tuning
run of band 7 at Vmid stops at 2.856 ns with "Timestep too small", trouble with node vtune, so the fit writes no
parameter file and the sweep has no result at that temperature (model bench at tt and -40 C, ``signoff sim ... --at
temp=-40``, schematic with the extracted prescaler). The same deck stops at the same time point when it is run
again, so the failure is not random. The fit at ff, which also runs at -40 C, and the fits at tt and 0, 27, 85 and
125 C pass.

The deck integrates with the trapezoidal rule at a fixed largest step of 3 ps. A copy of the run with a 2.5 ps step
(scratch) completes the same band 7 point and gives 6.544 GHz at a mean vtune of 0.594 V. With Gear integration at 3
ps it completes as well, but gives 6.517 GHz, 27 MHz lower, because Gear damps the tank. The step was chosen to
match the loop bench's 3.2 ps, so that both lower the oscillator frequency by about the same 0.1 %.

The model bench now repeats a tuning run that stops with "Timestep too small" once at 2.5 ps, and its log says
so. The 3 ps step stays for every other run, so the figures at the CI corners do not change. With the repeat, the
fit at tt and -40 C runs through and the temperature sweep has its -40 C result (``make sweep``, page of the model sweeps):
band 3, code 14 and 2.264 MHz for N = 31, and band 5, code 20 and 2.439 MHz for N = 32, over the 2.4 MHz of the
bandwidth rows, with the varactors on vdd. With the varactors biased from vcoref the same sweep gives band 5, code
11 and 2.060 MHz for N = 32 at -40 C.
