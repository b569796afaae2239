Pump bench read Icp from the edge charge
========================================

The first pump bench took Icp from the slope of the net pump current against the phase offset. The edge charge of the
steering switches changes with the offset too, so it read 239 uA at code 12 where the pump carried 158 uA, and the
calibration ratio came out 34 % off (pump bench, tt, schematic). The bench now measures both currents at DC with
vctrl held at 0.6 V and the detector disabled, the up current with cal_up on and the down current from the idle
balance of the replica branch. It also presets each measured value before the meas, because its earlier check for
a failed meas printed a warning in every run and the sign-off rejected all 30 samples at tt.
