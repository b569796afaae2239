Varactor Q with many fingers
============================

The first varactor was one sg13_lv_nmos instance of 68 um in 34 fingers with rfmode=1, and the tank lost more to it
than to the coil. A small-signal run of that device alone at 6.3 GHz gave a Q of 2.5, against 14 for a 10 um
device with the same finger width. The kit's RF gate resistance is added once per instance and is not divided by the
finger count, so a wide single instance carries the gate resistance of a narrow one. The varactor is now a 2 um unit
repeated with m=, which gave a Q of 25 to 57 over the control range in the same run and one device evaluation.
