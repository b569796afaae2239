Prescaler layout slips found by DRC and LVS
===========================================

The drawing of the prescaler went through these failures before `signoff run signoff/prescaler.toml --only
drc,lvs,pex` passed. Each was found by the kit's DRC deck or by LVS on a scratch GDS.

- ck_p and ck_n were shorted. With latches 1 and 2 over the clock channel and 3 and 4 under it, a clock stub
  of the upper row and one of the lower row crossed the channel at the same x on Metal4. The crossing of each
  row now sits 0.6 um to opposite sides of its device.
- a_n was shorted to m2_n. The stub from latch 3's N spine to its Metal4 track started at the P side's lower
  end and overlapped the incoming a_n line. Each side's spine now starts at its own end.
- Latch 3's contacts were illegal. Man3 (3.15 um fingers) and Mrn3 (1.5 um) were abutted, and their contact
  rows merged into bars. The two parallel devices of unequal width are now placed apart.
- The sources of Mb1 and Mrn3 and the series nodes x1 and x3 were open, because each device had a strap of
  its own. One strap now spans each side.
- The gate of the converter's mirror device Mln was not joined to that of Mlp. They are joined on Metal1.
- Isolated Metal2 landing pads broke the minimum area rule (0.144 um2). They are now 0.4 um pads or part of a
  strap.
- With the series pairs of latches 1 and 3 at 8.5 um, the fingers were 2.125 um tall, and the strap of the series
  node, which runs halfway up them, fell off the 5 nm grid on Metal1, Via1 and Metal2. The devices are 8.4 um, with
  2.1 um fingers.

The first clean drawing had 4 to 6 fF between the p and n lines of each latch output, from Metal4 tracks at
0.6 um pitch. The tracks now run at 1.0 um pitch, the crossings of a_p and b_p are moved off their twin
spines, the two input capacitors stand 1.4 um apart, and each clock device has one gate contact instead of
a Metal1 bar over all its gates, which took 1.3 fF off each clock net.
