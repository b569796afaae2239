* Behavioural oscillator and divider for settling benches

* The oscillator's phase is kept as its offset from N x 200 MHz, in oscillator
* cycles, so that a long run keeps ps accuracy within the solver's tolerance.
.subckt osc_divider vtune band0 band1 band2 fb vdd vss
+ n=31 f_band0=5.93e9 band_step=0.11e9 kv=390e6 v_mid=0.6 kv_curve=0 ref_hz=200e6

* band code from the logic levels
Bband band vss v = (v(band0) > v(vdd)/2) + 2*(v(band1) > v(vdd)/2) + 4*(v(band2) > v(vdd)/2)

* integrate the frequency offset
* The source is off in the operating point, where the phase would have no DC solution.
Cphase phase vss 1n
Rphase phase vss 1e15
Bphase vss phase i = (time > 0)*1n*(f_band0 + band_step*v(band) + kv*(v(vtune)-v_mid)
+ + kv_curve*(v(vtune)-v_mid)*(v(vtune)-v_mid) - n*ref_hz)

* square up the divided phase
Bfb fb_ideal vss v = v(vdd)/2*(1 + tanh(8*sin(2*pi*(ref_hz*time + v(phase)/n))))
Rfb fb_ideal fb 2k
Cfb fb vss 5f
.ends osc_divider
