PMOS retiming latch without gate drive
======================================

The first retiming latch for mc was built from PMOS devices with resistor loads to
ground, so that its output would reach 0 V and cut the swallow switch off hard. Its
clock pair is driven by the first flop's output, which swings between about 0.67 V
and 1.12 V. With the source near vdd the PMOS clock devices saw at most 0.53 V of
gate drive, and a 4 um device passed only about 22 uA, so the latch carried no
current and the swallow never happened. Every case of the divider bench gave 30
(divider bench, tt, schematic, and a DC check of one device at tt). The latch is now
NMOS with 2.2 kohm loads and a 330 ohm tail, and swings from 0.4 V to vdd at tt
(scratch transient at 7.2 GHz, tt, schematic).
