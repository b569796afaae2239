Tank buffer power and drive
===========================

Each tank buffer drew 2.49 mW at tt against its budget of 2.4 mW (operating point of the buffer alone with its inputs
at vdd, schematic). Its reference resistor is now 21 um long instead of 19 um, which sets 0.12 mA of reference and
1.9 mA of tail current, and the buffer draws 2.37 mW. The output buffer draws 5.84 mW against 7.2 mW in the same run.

The tank now swings about 0.3 V a side instead of 0.45 V, and with the old 8 um input pair and 182 ohm loads the
prescaler's drive fell from 0.75 V to 0.63 V peak to peak at ss in band 7 (scratch oscillator deck with the
prescaler, schematic). The input pair is now 12 um and the loads 214 ohm, which brings the drive back to 0.75 V at ss
and 0.88 V at tt. The output swing at 6.4 GHz is 893 mV at tt, 619 mV at ss and 1154 mV at ff (outbuf bench,
schematic).
