PFD reset pulse too long
========================

The first detector gave a reset pulse of 449 ps and a delay of 116 ps from ref to up, in a scratch run of the
detector alone with 15 fF on each output (tt, schematic). The reset stacks had long gates and the firing stacks
were 2 um wide, while each firing stack also drives the upb load through the pass gate. Widening the firing stacks
to 6 um, the release devices to 6 um and the reset stacks to 1.5 um at minimum length brought the pulse to 158 ps
and the delay to 73 ps in the same run.

The pump's steering switches turned out heavier than 10 fF, about 35 fF on up and upb and 20 fF on dn and dnb.
With those loads the pulse grew to 185 ps and upb lagged up by 15 ps. Firing stacks and release devices of 8 um,
output inverters of 3 and 6 um and pass gates of 1.2 and 2.4 um give 166 ps with the pump loads and 147 ps with
15 fF loads, with upb and dnb within 9 ps of up and dn (tt, schematic).
