Oscillator drift after the start of the cycles bench
===================================================

The first cycles bench started the tank from a small kick with only the filter preset to the lock voltage. Over
the next 20 ns the tank frequency fell by about 16 MHz, although no pump current flowed. Two effects add up. When
the swing builds, the varactors give up channel charge into vtune, which stood about 30 mV above vctrl and then
relaxed through R3 into C2 and through R1 into C1 with time constants near 6 and 10 ns. The varactor gates,
AC-coupled to the tank and biased through 4 kohm, also moved by about 15 mV when the swing built and took several
ns to return. In the first version (cycles bench, tt, schematic, 20 ns of settling before the lock voltage was
measured) the drift still left the oscillator about 0.75 MHz low during the cycles. The lagging offset shrank by only
2.5 ps over five cycles and the leading one by 7.3 ps. A later version that carried the vtune offset of the settling
run into the lock state left the oscillator 6 MHz low, and the lagging offset grew from 60.6 to 75.3 ps, so each
N gave a sign error there.

Changing the band inside a run gave a third slow term. A bank switch turns on only when its 5 kohm bias resistors
have pulled its floating nodes down, and the varactor slice of bands 0 to 3 rebiased over about 5 ns, so the first
chained search run measured band 2 at 6.414 GHz instead of 6.217 GHz.

The bench now restarts each run from the state of every node of the run before it, taken at an instant where the
coil voltage is near zero. There the operating point, which treats the coil as a short, keeps the tank nodes and
still gives the coil its own current, so a restarted run repeats the tank and feedback edges of the run it came
from to within a picosecond. Every run after the band search stays in the band of its search run. The filter nodes
are set to the control voltage, and vtune keeps only its ripple over the oscillator period, so no charge is left to
move through R1 or R3. The lock voltage comes from a run of 7 ns at the first estimate and one of 9.5 ns at the
second, whose frequency is taken around the instant that the cycles start from. A third run is made when the
result lies more than 15 mV from the second, because a large step of vtune restarts the settling of the varactor
gates. With these changes both offsets at N = 31 shrank by 7 to 8 ps over five cycles (cycles bench, tt,
schematic).

With the varactors on followers of vtune the frequency settles to 2 % of a step of vtune in about 8 ns (design note
on the varactor followers in the transistor loop). The approach run is therefore 10 ns long with its frequency taken
from 6 ns, and the later runs are 15 ns long with their state taken ahead of the first feedback edge that comes at
least 8 ns after the start.
