Detector enabled while fb was high
==================================

The first settling run with the logic in d_cosim pumped vctrl from 0.60 V to the lower rail within 40 ns (scratch
run of the settle deck, tt, schematic, logic stand-in with the same ports). The logic raises pfd_en about 60 ps after
the reference falls, and fb had risen 1.3 ns before that and was still high. The dynamic detector fires as soon as
its foot is enabled with a clock high and the side armed, so a down pulse started at the enable and lasted until the
next reference edge. After that the detector paired each fb edge with the following reference edge and kept pumping
down.

The benches now find fb's phase with the detector held off and move the reference so that fb leads by 200 ps at the
first comparison. With fb high for 40 % of the period, this start leaves fb low at the enable with about 0.75 ns to
spare, where a 200 ps lag would leave 0.3 ns. The bench fails when either clock would be high at the enable or an fb
edge comes within 150 ps of it. In the product the logic's clock-to-output delay adds to the 60 ps.
