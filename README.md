# Ormeld

Ormeld is an integer-N charge-pump PLL for IHP SG13G2 1.2 V CMOS. It multiplies a 200 MHz reference to 6.2 GHz
(N = 31) or 6.4 GHz (N = 32) to clock a high-speed ADC. An NMOS cross-coupled LC oscillator with eight capacitor
bands is locked by a third-order type-II loop with a 2 MHz bandwidth. At start-up the logic picks the band by counting
the feedback clock, then measures the oscillator's gain through the real pump and filter and sets the pump current so
that the loop gain, and with it the bandwidth, is the same in every band and at every corner. A phase monitor beside
the detector flags phase errors for the lock detector and the built-in self-test.

Every analog block is a hand-written ngspice subcircuit in `ip/`, simulated on the kit's devices with junction areas
and estimated wire loads. The logic, the real-number model, the noise budget and the prescaler's layout are not
built yet; `signoff/pending` lists them.

## Block diagram

```
 ref_in -> refbuf -ref-> pfd -up/dn-> cp -> lpf -vtune-> vco == vcobuf ==+==> outbuf ==> out_p, out_n
             | clk_logic  ^ fb        ^  ^     ^ vforce   ^ band          |
             v            |           |  +-- cpdac <- bias               +==> prescaler 2/3 -> counters -+
           logic <- flags, count - monitor <------------------------------------------------ fb <------+
             +---- band, code, s, force, cal_up, pfd_en, gate, clear ---> analog blocks
```

| Block | Function |
|---|---|
| refbuf | Reference input buffer, and the divide-by-2 that clocks the logic |
| pfd | Dynamic flip-flop phase-frequency detector with a single-stage reset |
| cp | Cascoded current-steering pump with a make-before-break switch drive and a rail-to-rail replica amplifier |
| cpdac, bias | Pump current Iu x (12 + code) from a weak-inversion beta multiplier set by the filter's resistor unit |
| lpf | Third-order passive filter: R1 = 7 kohm, C1 = 60 pF, C2 = 1.5 pF, R3 = 8 kohm, C3 = 0.25 pF |
| vforce | Forces vctrl to Vmid or V1 through Rcal for the band search and the gain measurement |
| vco, coil | NMOS LC oscillator, 3-bit bank with switched varactor slices, coil as a pi model with Q = 10 |
| vcobuf, outbuf | CML buffers to the prescaler and to the 100 fF output load |
| prescaler, counters | CML 2/3 prescaler and TSPC counters, N = 30 + 2 s1 + s0 |
| monitor | Phase monitor with sticky flags, and the gated divide-by-4 of fb for the counter |

## Results

Every figure below comes from the schematic, with junction areas and estimated wire loads. Each names its bench;
the benches are the decks that `signoff run` runs, at tt (1.2 V, 27 C), ss (1.14 V, 125 C, slow resistors and
capacitors) and ff (1.26 V, -40 C, fast resistors and capacitors).

| Figure | Limit | tt | ss | ff | Bench |
|---|---|---|---|---|---|
| Lowest frequency over all bands | 5.4 to 6.2 GHz | 5.91 | 5.76 | 6.05 | osc |
| Highest frequency over all bands | 6.4 to 7.2 GHz | 6.80 | 6.62 | 6.93 | osc |
| Least overlap of adjacent bands | at least 20 % | 45.8 | 29.2 | 55.7 | osc |
| Varactor load on vtune | | 572 fF | 541 fF | 605 fF | osc |
| Margin of the built filter at a 2.4 MHz crossover, with that load and 2.5 ns of delay | at least 55 deg (model row) | 60.1 | 58.8 | 60.6 | osc |
| Static phase error, worst of 30 mismatch samples | at most 50 ps | 32.2 | 45.7 | 31.5 | pump |
| Calibration step against Icp x R1 x design ratio | at most 5 % (own row) | 0.46 | 3.11 | 1.35 | pump |
| Monitor threshold, reference and feedback leading | 50 to 250 ps | 130, 130 | 180, 190 | 90, 100 | monitor |
| Monitor false flags, missed flags, count errors, stopped fb missed | 0 | 0 | 0 | 0 | monitor |
| Wrong divider periods at 5.4 to 7.2 GHz, N = 31 and 32 | 0 | 0 | 12 | 0 | divider |
| Output swing at 6.4 GHz into 100 fF per side | at least 400 mV | 907 | 624 | 1172 | outbuf |
| Whole loop: phase error at the first comparison | at least 150 ps | 205 | | | loop |
| Whole loop: largest phase error over the last 20 cycles | at most 50 ps | 34.1 | | | loop |
| Whole loop: power from the 1.2 V supply, locked, output buffer included | at most 36 mW | 21.3 mW | | | loop |

The divider misses at ss because the prescaler stops dividing a 7.2 GHz input there; 5.4 to 6.4 GHz divide
correctly. The bandwidth, phase margin, spur, jitter and lock-time rows need the fitted model, and the lock flag needs
the logic; none of these is built yet.

In the loop bench the calibration runs on the transistors first. At Vmid the band search visits bands 4, 2 and 1
(6.374, 6.206 and 6.117 GHz) and keeps band 2. Forcing V1 = 0.448 V and then V1 + Icp x Rcal = 0.719 V gives 6.1266
and 6.2618 GHz, a count difference of 131 for a 30 us gate against a target of 98, so the pump code is 6. The loop
then starts from that band and code with vctrl preset to 0.586 V and the reference 205 ps ahead, and settles to a
static offset of -33 ps (feedback leading) after 1.2 us. The loop bench took 57.8 CPU minutes.

![Phase error of the whole loop](doc/plots/lock_transient.png)

![Tuning curves at tt](doc/plots/tuning_tt.png)

The plots are drawn by `make plots` from the last `signoff run` (py/plot_lock.py and py/plot_tuning.py).

## Commands

Both commands set up what they need on a fresh machine (Python packages from `requirements.txt`).

| Job | Command |
|---|---|
| Main job: the whole loop on transistors at one corner | `make loop CORNER=tt N=31` |
| Tests: the Python tests, then `signoff run` on every configuration in `signoff/` | `make test` |

`make bench BLOCK=vco CORNER=ff` runs the bench of one block (osc, pump, divider, monitor or outbuf, or a block name
such as vco, cp or prescaler). CORNER is tt, ss or ff, and N is 31 or 32.

## Sign-off

The project needs the `signoff` command, which is installed on the build machine and is not part of this repository.
`signoff run signoff/ormeld.toml` runs every bench at every corner and judges each figure against the locked limits in
`signoff/ormeld.limits.toml`. The last line of its output is the verdict, and only SIGNOFF PASS is signed off.
SIGNOFF OPEN means that everything that failed stands in `signoff/pending`, with its reason.

## Repository

| Folder | Contents |
|---|---|
| ip/ | One subcircuit per block, and the top level `ormeld.spice` |
| bench/ | ngspice decks of the benches, and the behavioural oscillator and divider in `bench/behav/` |
| py/ | Measurements, the code arithmetic of the calibration, the loop analysis and the loop bench |
| signoff/ | The configuration, the copied limits and the pending list |
| doc/ | The design review and the design notes |
| tests/ | Tests of the Python code |
