Static offset taken outside its bracket
=======================================

The first static run of the model bench placed fb at 0 and 25 ps either side of ref at the sources. fb reaches the
detector 38 ps sooner than ref at tt (32 ps at ff and 49 ps at ss), because ref passes the 50 ohm source and the
input buffer, so the offsets at the detector were -63 to -13 ps. The line through the pump charge crossed zero at
-3.3 ps, an extrapolation (model bench, tt, schematic). With the sources moved by 40 ps the offsets lie within 20 ps
of zero and the same run gives -6.7 ps.

The pump charge also alternates by 0.17 fC between cycles at one offset, which is 1.0 ps of ref timing. The
divide-by-2 in refbuf loads ref_pre differently on alternate cycles. The bench takes two cycles at each offset and
fits the line through the offsets it measured, so the alternation averages out.

The first monitor run read the flags of its first cycle before the first clear, and both flags still held their
power-up state, so the bench reported a flag of the wrong sign. That read is now skipped.
