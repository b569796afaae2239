* Behavioural oscillator and divider for settling benches

* This block is bench-only. It stands in for the oscillator, its buffers, the
* prescaler and the counters, from vtune to fb_pre, so that the time step of a
* settling run follows the detector's edges and not the tank's. Its frequency
* is the polynomial k0 + k1 v + ... + k5 v^5 fitted to the measured tuning
* curve of the preset band, so it ignores the band bits, which only load their
* pins.
.subckt osc_divider vtune band0 band1 band2 s0 s1 fb_pre vdd vss
+ k0=6.2e9 k1=0 k2=0 k3=0 k4=0 k5=0 c_vtune=0.5p ref_hz=200e6

* varactor load on vtune
Cvtune vtune vss {c_vtune}

* gate loads of the band and swallow inputs
Cband0 band0 vss 2f
Cband1 band1 vss 2f
Cband2 band2 vss 2f
Cs0 s0 vss 2f
Cs1 s1 vss 2f

* divide ratio from the swallow bits
Bratio ratio vss v = 30 + (v(s0) > v(vdd)/2) + 2*(v(s1) > v(vdd)/2)

* integrate the feedback phase offset
* The phase is kept in feedback cycles as its offset from the reference, so that
* the solver's relative tolerance applies to a small number over a long run. The
* source is off while time is zero, where the phase has no DC solution.
Cphase phase vss 1n
Rphase phase vss 1e15
Bphase vss phase i = (time > 0)*1n*((k0 + v(vtune)*(k1 + v(vtune)*(k2 + v(vtune)*(k3
+ + v(vtune)*(k4 + v(vtune)*k5)))))/v(ratio) - ref_hz)

* square up the divided phase
* fb_pre rises where the total phase is a whole cycle and is high for 40 % of the
* period, as the counters' output is. The output resistance and load are those
* of the counters' last inverter.
Bfb fb_ideal vss v = v(vdd)/2*(1 + tanh(40*(cos(2*pi*(ref_hz*time + v(phase) - 0.2)) - cos(0.4*pi))))
Rfb fb_ideal fb_pre 2k
Cfb fb_pre vss 2f
.ends osc_divider
