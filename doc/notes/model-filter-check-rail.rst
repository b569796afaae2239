Filter check off by 0.75 % after the pulse
==========================================

The first block check drove the model's filter from rest with 100 uA for 500 ns. vtune matched the analytic
network to 1e-13 during the pulse, and settled 0.75 % low after it (0.796 V against 0.802 V). During the pulse vctrl
rose past vdd, and the model's rail clamp, which stands for the pump's loss of compliance, held it at 1.2 V when the
pulse ended and so discarded charge. The check's pulse is now 40 uA, which keeps vctrl inside the rails, and the
filter then matches the analytic network within 1e-13 over the whole run.
