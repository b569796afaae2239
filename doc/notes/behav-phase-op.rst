Behavioural oscillator had no operating point
=============================================

The first behavioural oscillator integrated its frequency offset as a current into a capacitor with a 1e15 ohm leak.
In the operating point that leak turned any offset into a huge phase voltage, and the whole-loop deck with the
behavioural oscillator and divider stopped with "timestep too small" before the transient began (scratch run of the
loop bench, tt, schematic). The integrating source is now off while time is zero, so the phase starts at zero or at
its initial condition, and the same run went through.
