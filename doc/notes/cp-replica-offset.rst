Replica offset moved charge at the ends of the control range
============================================================

With the make-before-break drive the pump still missed at code 0 and vctrl = 0.85 V, with 63 ps in the pump bench at
tt (schematic). At that point the replica sat 55 mV below vctrl (DC operating point of the same bench, detector
disabled), because the output device of the NMOS input half was in triode. Both steering switches are in triode when
on, so while they overlap the current splits by drain voltage, and the up side delivered less charge to vctrl than to
the replica. The sink was narrowed to lift vbnc, the switches were cut to 4 um so that the drop across them is large
against the offset, and the amplifier inputs were made narrow and its loads long. The same bench then gave 7.0 ps at
tt, 20 ps at ss and 22 ps at ff, worst over codes and the control range. The remaining errors are at ss with code 31
and vctrl = 0.35 V, where the replica sits 42 mV high, and at ff with code 0 and vctrl = vdd - 0.35 V, 33 mV low.
