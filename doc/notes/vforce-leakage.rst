Forcing switch leaked into vctrl and was slow at the tap
========================================================

The first vforce switches leaked 0.73 to 1.25 uA into vctrl at ff and 125 C with forcing off, which is about 50 ps
of static error at 120 uA of pump current. With forcing off, each device next to vctrl sat at VGS = 0 with up to 0.9
V across it.

The switch is now a T split by polarity, a PMOS pair and an NMOS pair, and each pair parks its middle node at the
far rail when off. A T placed between the Vmid tap and Rcal measured 210 ohm at tt, because at half the supply both
polarities sit near threshold once the body effect is counted (scratch op run of vforce alone, tt, 150 uA into
vctrl, schematic). The pairs were therefore moved into the divider's supply legs, where their gates see the full
supply. The string then floats at vctrl when forcing is off, and the inner devices see VSG = vctrl - vdd and VGS =
-vctrl.

The table gives the forced voltages and Rcal_eff over R1 from the same scratch run, with 150 uA into and out of
vctrl, and the resistance of each leg's pair at the divider current.

=========  ========  ===============  =============  ===============
Corner     Vmid      Rcal_eff / R1    PMOS leg       NMOS leg
=========  ========  ===============  =============  ===============
tt         0.598 V   0.1241           40 ohm         31 ohm
ss         0.568 V   0.1247           53 ohm         41 ohm
ff         0.629 V   0.1237           28 ohm         26 ohm
=========  ========  ===============  =============  ===============

The off leakage into vctrl was taken in a scratch op run of vforce alone, forcing off and vctrl held at 0.35 V to
vdd - 0.35 V in steps of 0.1 V (schematic). It is largest at vctrl = 0.35 V and falls towards the top.

=========================  ===================
Case                       Largest leakage
=========================  ===================
ff, 1.26 V, 125 C          10.6 nA
ff, 1.14 V, 125 C          9.2 nA
ss, 1.14 V, 125 C          7.6 nA
ff, 1.26 V, -40 C          0.10 nA
tt, 1.2 V, 27 C            0.04 nA
=========================  ===================
