Prescaler held at its balanced point with slow transistors and fast passives
============================================================================

At ss with bcs resistors and capacitors (1.14 V, 125 C), the divider bench counted 3 wrong periods of 3 for N = 30
at 5.4 GHz, and every other case divided (divider bench at the crossing ss_fast_rc, schematic with the extracted
prescaler). pre_out never rose. At N = 30 the counters hold mc low, so nothing moves the prescaler off the balanced
point that its operating point gives it, and the divider bench, unlike the prescaler bench, sets no start offset on
the first flop.

Below about 6 GHz the balanced point is a second stable state at this crossing. Scratch copies of the same case
started latch 2 with 20 mV between a_p and a_n. At 5.4, 5.6 and 5.8 GHz the offset decayed to the 40 mV of clock
feedthrough and the prescaler never divided. At 6.0, 6.2 and 7.2 GHz it passed 0.3 V after 1.5, 0.8 and 0.4 ns, and
every fb period after the first was 30 input cycles (scratch divider decks at the crossing, mc low, schematic with
the extracted prescaler). Started like the prescaler bench, with 1.1 V and 0.6 V on the same nets, it divided at 5.4
GHz with every period right, so once dividing the prescaler keeps dividing. At ss with wcs passives, the CI corner,
the 20 mV start grew at 5.4, 6.2 and 7.2 GHz. The rppd loads are 18 % lower at bcs than at wcs, which lowers the
latches' gain where the ss devices at 125 C already have the least gm.

The oscillator's lowest frequency at this crossing is 6.05 GHz (osc bench), and the band search starts in band 4, at
6.37 GHz or more, so in the loop the prescaler never runs below 6 GHz at this crossing. The margin is small. The
case stays in as a listed miss of the crossing. The cure is more latch gain at the slow corner (larger loads or a
stronger hold pair), which changes the drawn block and every CI figure that it feeds.

With the divider bench at the tank's lowest swing the case spread to most of the band at this crossing and at
fast_hot_low. The hold pairs are now wider and the series pairs of latches 1 and 3 narrower, as the note Prescaler
latch gain at the tank's lowest swing describes.
