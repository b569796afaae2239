Replica amplifier latched at the top of the control range
=========================================================

The first replica amplifier was a self-biased complementary pair. At vctrl = 0.85 V (tt, DC operating point of the
pump with the DAC at code 12) it held the replica node at 0.75 V, because its PMOS half was off and the NMOS half
cannot drive vbnc below its own tail node. It was replaced by an NMOS and a PMOS five-transistor half whose outputs
sum at vbnc. The NMOS half still latches when vbnc sits below its tail, about vctrl minus 0.4 V, so the sink devices
were narrowed to 32 um and 8 um to lift vbnc to about 0.55 V. The replica then follows vctrl within 20 mV from 0.35 V
to vdd - 0.35 V at tt, ss and ff, except at ss with code 31, where it sits 53 mV high at vctrl = 0.35 V.
