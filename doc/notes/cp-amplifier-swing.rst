Replica amplifier latched at the top of the control range
=========================================================

The first replica amplifier was a self-biased complementary pair. At vctrl = 0.85 V (tt, DC operating point of the
pump with the DAC at code 12) it held the replica node at 0.75 V, because its PMOS half was off and the NMOS half
cannot drive vbnc below its own tail node. It was replaced by an NMOS and a PMOS five-transistor half whose outputs
sum at vbnc. The NMOS half still latches when vbnc sits below its tail, about vctrl minus 0.4 V, so the sink devices
were narrowed to 32 um and 8 um to lift vbnc to about 0.55 V. The replica then follows vctrl within 20 mV from 0.35 V
to vdd - 0.35 V at tt, ss and ff, except at ss with code 31, where it sits 53 mV high at vctrl = 0.35 V.

The same limit returned after the loop was recompensated and the calibration moved to code 14. At ff with code 0 and
vctrl = 0.91 V, vbnc sits at 0.45 V, the NMOS half's output device was in triode, and the replica fell 42 mV below
vctrl (DC operating point of the pump bench, ff, schematic). The static offset at that point was 35 ps in the pump
bench, and -8.5 ps with the amplifier described next. Each half now mirrors both of its input currents to vbnc
through a PMOS and an NMOS mirror, so the output swings from rail to rail whatever the input common mode, and the
sink keeps its width. The replica then sits within 5.4 mV of vctrl at tt and 3.6 mV at ff over codes 0, 14 and 31
and the whole control range, and 1.7 to 11.7 mV high at ss, most at code 31 and vctrl = 0.35 V, where vbnc reaches
0.87 V (DC operating point of the pump bench, schematic). At code 0, where an offset costs most charge, it stays
within 3.4 mV at every corner.
