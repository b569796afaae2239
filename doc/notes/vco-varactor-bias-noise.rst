Noise of the varactor bias
==========================

Every varactor group takes its DC levels from the followers' outputs ``shift`` and ``shift_low`` on its channels
and from vcoref's outputs on its gates. Noise on those nodes moves the frequency directly, by the frequency's
sensitivity to each node, so it is frequency noise that the impulse sensitivity of the held tank does not see. The
budget left it out until the row ``varactor bias`` was added (design note on the jitter budget, section Varactor
bias). That row was the largest item at tt and the second at ss and ff in the runs below. With the tail's gates behind
their bias filter it is the largest at every CI corner (166, 175 and 136 fs at tt, ss and ff in the CI run), and no
allocation of the plan's jitter budget covers it. Every figure below is an estimate from simulated sensitivities and device noise (model bench runs
``bias_tt``, ``bias_ss`` and ``bias_ff``, schematic with the prescaler's extracted layout).

=======  =====================  ==============================  ===================================
Corner   Item, N = 31 / 32      Jitter with / without the item   Three largest items at the worse N
=======  =====================  ==============================  ===================================
tt       166.8 / 149.7 fs       0.2986 / 0.2477 ps at N = 31    varactor bias 167 fs, R3 133 fs,
                                0.2871 / 0.2450 ps at N = 32    R1 116 fs (N = 31)
ss       175.7 / 162.7 fs       0.3775 / 0.3341 ps at N = 31    oscillator bias 271 fs, varactor
                                0.4118 / 0.3784 ps at N = 32    bias 163 fs, pump 128 fs (N = 32)
ff       142.9 / 134.5 fs       0.4010 / 0.3746 ps at N = 31    oscillator bias 355 fs, varactor
                                0.4324 / 0.4110 ps at N = 32    bias 135 fs, R3 109 fs (N = 32)
=======  =====================  ==============================  ===================================

At tt the jitter was 0.2986 ps in these runs, 1.4 fs under the 0.3 ps that the plan sets for every CI corner. With
the tail's bias filter the CI run gives 0.297, 0.329 and 0.261 ps at tt, ss and ff, so only ss stays over it.

Sensitivities and node noise
----------------------------

The lock points are band 3 for N = 31 and band 5 for N = 32 at every CI corner. The frequency rises with the
channels' level and falls with the gates', and the sensitivities to ``shift`` and ``shift_low`` add up to about Kv
over the followers' gain. In band 5 band2 is high and the slices' gates sit at 0 V, so they hardly tune.

=======  ====  =======  =========  =====  =======  ==========  ==============
Corner   N     shift    shift_low  ref    low_ref  slice_bias  slice_low_bias
=======  ====  =======  =========  =====  =======  ==========  ==============
tt       31    +179     +378       -84    -342     -63         -1.8
tt       32    +122     +403       -98    -364     +1.3        +0.8
ss       31    +193     +282       -103   -255     -57         -1.9
ss       32    +114     +337       -92    -303     +1.9        +2.1
ff       31    +186     +387       -91    -351     -66         -0.6
ff       32    +180     +378       -150   -348     -1.0        -0.7
=======  ====  =======  =========  =====  =======  ==========  ==============

Sensitivities in MHz/V. The noise of the nodes with vtune held, at 100 kHz, 1 MHz and 10 MHz in nV/sqrt(Hz), at
N = 31:

=======  ================  ================  ===============  ================  ================  ===============
Corner   shift             shift_low         ref              var_p (a gate)    slice_bias        sink_bias
=======  ================  ================  ===============  ================  ================  ===============
tt       47.9, 12.4, 8.4   22.5, 9.4, 8.8    130, 7.9, 2.1    131, 11.3, 8.2    98, 33.6, 21.2    28.2, 4.1, 2.1
ss       55.5, 15.5, 10.8  27.5, 12.8, 12.1  130, 8.1, 3.0    130, 12.7, 10.0   100, 39.3, 23.3   34.0, 5.1, 2.5
ff       43.9, 10.7, 7.0   18.4, 7.0, 6.5    130, 8.2, 1.5    130, 10.6, 6.9    95, 21.9, 18.3    23.4, 3.3, 1.8
=======  ================  ================  ===============  ================  ================  ===============

The gates see more than vcoref's filtered outputs above 1 MHz, because each sits behind its own 4.2 kOhm feed
(8.3 nV/sqrt(Hz) of thermal noise). In band 3 the slices' gates also carry the channel noise of the pass devices,
which carry no DC current and present about 38 kOhm each at a Vsg of 0.6 V (impedance runs of the bias deck).

The sum gives each of a group's two gates half its feed node's sensitivity, which symmetry demands once the gates
have settled. In the oscillator runs they have not quite: the tank starts with a kick of 0.15 V a side, so over the
window of 2.5 to 5 ns the upper group's gates still sit 26 to 32 mV below and above their feed and the lower group's
48 to 59 mV (tt, N = 31). Scratch runs that moved one upper gate by 10 mV through its feed gave -0.50 MHz for var_p
and -0.33 MHz for var_n, -0.84 MHz for both, against -0.42 MHz each from half of ``ref``'s sensitivity. The two
offsets are equal and opposite, so the sum is what the frequency follows. The six sensitivities moved by at most
2 % between the windows of 2.5 to 4.2 ns and 3.3 to 5 ns of the same runs, and the carrier of the kicks' reference
run drifts by only 0.4 MHz from 2.5 to 30 ns as the gates settle (``bias_tt``).

Devices that set it
-------------------

Over the budget's offsets, with the loop's shaping, the devices group as below (same runs, each device's part of
the sum weighted by the row's output phase noise).

=======  =========  ===================  ===========  ================  ===============  ========================
Corner   vcoref     Lower follower and   Gate feeds   Upper follower    Slice switches   Offsets: 0.1 to 1 MHz,
                    its sink                          and its sink      (band 3 only)    1 to 10 MHz
=======  =========  ===================  ===========  ================  ===============  ========================
tt       54 / 55 %  24 / 32 %            8 / 10 %     6 / 3 %           8 / 0 %          46 %, 41 %
ss       50 / 49 %  24 / 39 %            7 / 9 %      12 / 3 %          8 / 0 %          43 %, 43 %
ff       62 / 66 %  18 / 18 %            8 / 9 %      6 / 6 %           5 / 0 %          51 %, 36 %
=======  =========  ===================  ===========  ================  ===============  ========================

Shares at N = 31 / 32, and where the item's variance lies at N = 31. The largest single device is vcoref's
``XMmirror_a`` (19 % at tt). vcoref's mirror sets the current of the ladder and the core, so its flicker moves
``ref``, ``low_ref`` and ``slice_ref`` together, where their sensitivities add to -460 to -490 MHz/V at tt, and the
100 kHz filters on vcoref's outputs still pass it between 100 kHz and 1 MHz. Above the loop's 2.1 MHz the lower
follower and its sink lead. ``XMfollow_low`` runs in weak inversion at 9 uA, so ``shift_low`` carries
8.8 nV/sqrt(Hz) at 10 MHz, close to R3's 11.5 nV/sqrt(Hz) on vtune, at a sensitivity near Kv.

What would lower it
-------------------

Scratch .noise runs of the sum at tt, with copies of the cells changed as listed and the sensitivities of
``bias_tt`` held, give the item below through the loop's shaping of ``bias_tt`` (estimates; ip/ is not changed).

=========================================================================  ==================  ================
Change                                                                     N = 31              N = 32
=========================================================================  ==================  ================
As drawn                                                                   166.8 fs            149.7 fs
vcoref's four filter resistors 4 times longer (800 um, a 25 kHz corner)    135.9 fs            120.8 fs
Lower follower 80 um wide and its sink at m = 4, four times the current    145.3 fs            125.7 fs
vcoref's mirror pair and ladder source at twice the width and length       144.5 fs            133.7 fs
Slice feed capacitors 10 times larger                                      162.3 fs            149.7 fs
The filters and the lower follower together                                112.3 fs            92.9 fs
All four                                                                   96.5 fs             85.8 fs
=========================================================================  ==================  ================

The longer filter resistors hold the MOS capacitors' gate leakage, and the follower at four times its current moves
``shift_low`` by its Vgs, so each change needs the osc bench's rows again before it goes in. The sensitivities
themselves are the varactors' tuning and stay near Kv, so the item falls only as the bias network's noise falls
against R3's on vtune. The nearest allocation of the plan's jitter budget, that of the oscillator devices, is 60 fs.

A lower follower of four 20 um by 1 um fingers on four sinks of 64 um by 8 um, four times the current at the same
Vgs, was run in the oscillator itself at tt (osc bench and model bench, runs in a scratch clone). It cut the item to
145.6 and 131.2 fs and the jitter to 0.290 ps, but its gates added 186 fF to vtune (310 against 124 fF,
vtune_cap_ff), which cost the loop 1.1 degrees of phase margin, while vcoref's ``XMmirror_a`` alone still gave 23 to
26 % of the item. It was not kept; the item's cure lies in vcoref's flicker first (pending varactor_bias_noise).
