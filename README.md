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

RESULTS_TABLE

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
