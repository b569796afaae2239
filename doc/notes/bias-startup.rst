Bias start-up
=============

The beta multiplier is kicked out of its zero-current state by a 0.1 uA pull-up. A scratch transient of bias, cpdac
at code 14 and the pump's input diode, with every node starting at 0 V and the supply ramped from 0 to its corner
value over 1 us, shows how long it takes (scratch start-up run, schematic). The table gives the time at which the
pump current first reaches 95 % of its final value and the time after which it stays within 1 %.

=========================  ==============  =========  =========
Corner                     Final current   95 %       Within 1 %
=========================  ==============  =========  =========
tt, 1.2 V, 27 C            158 uA          0.89 us    1.04 us
ss, 1.14 V, 125 C          168 uA          0.90 us    1.04 us
ff, 1.26 V, -40 C          158 uA          0.88 us    1.04 us
ss, 1.14 V, -40 C          99 uA           0.90 us    1.05 us
ff, 1.14 V, 125 C          234 uA          0.89 us    1.03 us
=========================  ==============  =========  =========

The current follows the supply ramp and settles 50 ns after it ends, well inside the 2 us allowed for the start.
