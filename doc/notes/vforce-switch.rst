Forcing switch above 100 ohm at the V1 tap
==========================================

The first vforce switches were a 20 um NMOS and a 40 um PMOS. At the V1 tap, about 0.42 V at ss, the PMOS is
nearly off and the NMOS sees its source 0.42 V above the substrate, so the switch came to 157 ohm at ss and the
effective Rcal to R1 ratio spread from 0.250 to 0.262 over the corners (DC operating point of vforce and lpf,
150 uA into vctrl). The 80 um enable device at the top of the divider also cost 17 mV at the Vmid tap when it was
20 um wide. With a 120 um NMOS the switch is 25 to 85 ohm and the ratio is 0.2463 to 0.2532 at ff and ss.
