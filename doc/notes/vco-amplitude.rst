Tank swing above vdd
====================

The first cut swung 0.482 V above vdd at tt and 0.511 V at ff (osc bench, schematic), so the pair's drains reached
1.77 V at ff against the 0.4 V above vdd that the 1.2 V devices allow. Its 3.5 mA tail was sized for start-up in
band 0 at ss, which was the lossiest case by far, because the bank switches were on in that band and their resistance
rises at ss. Every other band and corner had less loss and swung further. The 96 um pair also ran at a high current
density, so cutting the tail would have cut the start-up gain almost as fast as the swing.

The pair is now 288 um wide, which raises its gm per mA, and the bank switches are three times wider. The tail carries
2.0 mA in band 7 and gains a step of current with each closed bank switch, up to 2.4 mA in band 0, so the swing is
nearly the same in every band. The start-up gain at ss stays above 2.3, as the note on start-up at the slow corner
shows.

The figures below are the osc bench runs at each corner (schematic), worst over bands and control voltage. The VCO
current is that of the oscillator and its coil together, in band 0, where it is largest.

======  =======================  ===================  ===========
Corner  Peak above vdd (V)       Differential peak    VCO current
======  =======================  ===================  ===========
tt      0.311                    0.54 to 0.60 V       3.04 mA
ss      0.315                    0.56 to 0.61 V       3.22 mA
ff      0.333                    0.56 to 0.63 V       3.24 mA
======  =======================  ===================  ===========
