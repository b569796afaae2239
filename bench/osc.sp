Ormeld oscillator bench

.param b0=0 b1=0 b2=0 vt=0.6 dv=0

* supplies, the oscillator and its coil on their own source to read their current
Vdd vdd 0 {vdd+dv}
Vdd_vco vdd_vco 0 {vdd+dv}

* control voltage through the loop filter
* The high source resistance stands for the pump, so vctrl is held by C1 and C2 and vtune reaches the
* varactors through R3 as in the loop. It is no higher because the varactors' gate leakage, about 1 nA, flows
* through it.
Vctrl_drive vctrl_drive 0 {vt}
Rctrl vctrl_drive vctrl 1meg
Xfilter vctrl vtune 0 lpf
Ipump 0 vctrl dc 0 ac 0
Iprobe 0 vtune dc 0 ac 0

* band bits from the logic's supply
Vband0 band0_drive 0 {b0*(vdd+dv)}
Vband1 band1_drive 0 {b1*(vdd+dv)}
Vband2 band2_drive 0 {b2*(vdd+dv)}
Rband0 band0_drive band0 1k
Rband1 band1_drive band1 1k
Rband2 band2_drive band2 1k

* oscillator and buffers as in the top level
Xvco vtune band0 band1 band2 tank_p tank_n vdd_vco 0 vco
Xcoil tank_p tank_n vdd_vco 0 coil
Xbufpre tank_p tank_n pre_p pre_n vdd 0 vcobuf
Xbufout tank_p tank_n obuf_p obuf_n vdd 0 vcobuf
Xout obuf_p obuf_n out_p out_n vdd 0 outbuf

* wire loads of the top level
Cw_vctrl vctrl 0 10f
Cw_vtune vtune 0 8f
Cw_tank_p tank_p 0 6f
Cw_tank_n tank_n 0 6f
Cw_pre_p pre_p 0 8f
Cw_pre_n pre_n 0 8f
Cw_obuf_p obuf_p 0 10f
Cw_obuf_n obuf_n 0 10f

* prescaler as the first buffer's load, held in divide by 2
Vmc mc_drive 0 0
Rmc mc_drive mc 1k
Xpre pre_p pre_n mc pre_out vdd 0 prescaler
Cpre_out pre_out 0 10f

* output pads
Cout_p out_p 0 100f
Cout_n out_n 0 100f

* kick the tank by 20 mV so that every run starts the same way
.ic v(tank_p)={vdd+dv+0.01} v(tank_n)={vdd+dv-0.01}

.options method=trap

.control
set num_threads=1

* read the corner's supply
op
let supply_here = v(vdd)
setplot const
let supply = op.supply_here
let vmid = supply/2
destroy all

* plan the base sweep: three points in each band over the control range
let nbase = 24
let nall = 34
let run_band = vector(nall)*0
let run_volts = vector(nall)*0
let run_dv = vector(nall)*0
let code = 0
while code < 8
  let run_band[3*code] = code
  let run_band[3*code+1] = code
  let run_band[3*code+2] = code
  let run_volts[3*code] = 0.35
  let run_volts[3*code+1] = vmid
  let run_volts[3*code+2] = supply - 0.35
  let code = code + 1
end

let f_run = vector(nall)*0
let vt_run = vector(nall)*0
let amp_run = vector(nall)*0
let peak_run = vector(nall)*0
let ripple_run = vector(nall)*0
let ivco_run = vector(nall)*0
let cap_run = vector(nall)*0
let failed = 0
let probed = 0
let lock_low = -1
let lock_high = -1
let nrun = nbase

let k = 0
while k < nrun
  let band = run_band[k]
  let bit0 = band % 2
  let bit1 = floor(band/2) % 2
  let bit2 = floor(band/4)
  let volts = run_volts[k]
  let shift = run_dv[k]
  alterparam b0 = $&bit0
  alterparam b1 = $&bit1
  alterparam b2 = $&bit2
  alterparam vt = $&volts
  alterparam dv = $&shift
  reset

  * run the oscillator
  tran 3p 3.4n
  let vd = v(tank_p)-v(tank_n)
  let period = -1
  let amp = -1
  let top_p = -1
  let top_n = -1
  let vt_avg = -1
  let ripple = -1
  let ivco = 1
  meas tran period trig vd val=0 rise=10 targ vd val=0 rise=18
  meas tran amp max vd from=2.4n to=3.4n
  meas tran top_p max v(tank_p) from=2.4n to=3.4n
  meas tran top_n max v(tank_n) from=2.4n to=3.4n
  meas tran vt_avg avg v(vtune) from=1.6n to=3.4n
  meas tran ripple pp v(vtune) from=2.9n to=3.4n
  meas tran ivco avg i(vdd_vco) from=2.4n to=3.4n
  let top = top_p
  if top_n > top_p
    let top = top_n
  end
  let f_here = 8/period/1e9
  let peak_here = top - v(vdd)[0]
  setplot const
  if tran.period <= 0 | tran.amp <= 0 | tran.top <= 0 | tran.vt_avg <= 0 | tran.ripple < 0 | tran.ivco >= 0
    let failed = 1
  end
  let f_run[k] = tran.f_here
  let vt_run[k] = tran.vt_avg
  let amp_run[k] = tran.amp
  let peak_run[k] = tran.peak_here
  let ripple_run[k] = tran.ripple
  let ivco_run[k] = -tran.ivco
  destroy all

  * probe the load on vtune at 300 MHz, where C2 holds vctrl and R3 takes almost no current
  * The load is largest at the low end of the control range, so only those points are probed. Reset first,
  * because an operating point started from the last time step of the oscillator can settle on a false solution.
  if k < nbase & k % 3 eq 0
    reset
    alter iprobe acmag=1
    ac lin 1 300meg 300meg
    let c_pin = imag(1/v(vtune))/(2*pi*300e6)
    let c_three = @c.xvco.xc3.c1[capacitance]
    let c_load = (c_pin - c_three)*1e15
    setplot const
    let cap_run[k] = ac.c_load
    let probed = probed + 1
    if ac.c_load <= 0
      let failed = 1
    end
    destroy all
    alter iprobe acmag=0
  end

  * after the base sweep, add the lock regions of the bands nearest 6.2 and 6.4 GHz and the pushing runs
  if k eq nbase - 1
    let best_low = 1e9
    let best_high = 1e9
    let code = 0
    while code < 8
      let f_mid = f_run[3*code+1]
      if abs(f_mid - 6.2) < best_low
        let best_low = abs(f_mid - 6.2)
        let lock_low = code
      end
      if abs(f_mid - 6.4) < best_high
        let best_high = abs(f_mid - 6.4)
        let lock_high = code
      end
      let code = code + 1
    end
    let j = 0
    while j < 4
      let offset = -0.15 + 0.075*(j + floor(j/2))
      let run_band[nbase+j] = lock_low
      let run_volts[nbase+j] = vmid + offset
      let run_band[nbase+4+j] = lock_high
      let run_volts[nbase+4+j] = vmid + offset
      let j = j + 1
    end
    let run_band[nbase+8] = lock_low
    let run_volts[nbase+8] = vmid
    let run_dv[nbase+8] = -0.03
    let run_band[nbase+9] = lock_low
    let run_volts[nbase+9] = vmid
    let run_dv[nbase+9] = 0.03
    let nrun = nall
  end
  let k = k + 1
end

* reduce to figures
if vecmin(f_run) <= 0 | probed < 8
  let failed = 1
end
if failed > 0
  echo osc bench: a measurement failed, no figures printed
else
  let f_lo = vector(8)*0
  let f_hi = vector(8)*0
  let width = vector(8)*0
  let kv = vector(8)*0
  let overlap = vector(7)*0
  let code = 0
  while code < 8
    let f_lo[code] = f_run[3*code]
    let f_hi[code] = f_run[3*code+2]
    let width[code] = f_hi[code] - f_lo[code]
    let kv[code] = 1e3*width[code]/(vt_run[3*code+2] - vt_run[3*code])
    let code = code + 1
  end
  foreach index 0 1 2 3 4 5 6 7
    let lo = f_run[3*$index]
    let mid = f_run[3*$index+1]
    let hi = f_run[3*$index+2]
    let gain = kv[$index]
    echo f_lo_ghz_b$index = $&lo
    echo f_mid_ghz_b$index = $&mid
    echo f_hi_ghz_b$index = $&hi
    echo kv_mhz_per_v_b$index = $&gain
  end
  let code = 0
  while code < 7
    let narrow = width[code]
    if width[code+1] < narrow
      let narrow = width[code+1]
    end
    let overlap[code] = 100*(f_hi[code] - f_lo[code+1])/narrow
    let code = code + 1
  end

  * curvature over Vmid +- 0.15 V: 75 mV slopes against the secant of the lock region
  let curvature = 0
  let lock_kv = vector(2)*0
  let side = 0
  while side < 2
    let first = nbase + 4*side
    let band = run_band[first]
    let volts = vector(5)*0
    let freq = vector(5)*0
    let volts[0] = vt_run[first]
    let volts[1] = vt_run[first+1]
    let volts[2] = vt_run[3*band+1]
    let volts[3] = vt_run[first+2]
    let volts[4] = vt_run[first+3]
    let freq[0] = f_run[first]
    let freq[1] = f_run[first+1]
    let freq[2] = f_run[3*band+1]
    let freq[3] = f_run[first+2]
    let freq[4] = f_run[first+3]
    let secant = (freq[4] - freq[0])/(volts[4] - volts[0])
    let lock_kv[side] = 1e3*secant
    let j = 0
    while j < 4
      let slope = (freq[j+1] - freq[j])/(volts[j+1] - volts[j])
      if 100*abs(slope/secant - 1) > curvature
        let curvature = 100*abs(slope/secant - 1)
      end
      let j = j + 1
    end
    let side = side + 1
  end
  let kv_low_band = lock_kv[0]
  let kv_high_band = lock_kv[1]
  let band_low = lock_low
  let band_high = lock_high

  * pushing at Vmid in the band nearest 6.2 GHz, less the small change of vtune between the two runs
  let local_kv = (f_run[nbase+2] - f_run[nbase+1])/(vt_run[nbase+2] - vt_run[nbase+1])
  let df = f_run[nbase+9] - f_run[nbase+8]
  let dvt = vt_run[nbase+9] - vt_run[nbase+8]
  let pushing = 1e3*(df - local_kv*dvt)/0.06

  * band step at Vmid, and the swing's spread over bands and the control range
  let band_step = vector(7)*0
  let code = 0
  while code < 7
    let band_step[code] = f_run[3*code+4] - f_run[3*code+1]
    let code = code + 1
  end
  let band_step_max = 1e3*vecmax(band_step)
  let band_step_min = 1e3*vecmin(band_step)

  let f_low = vecmin(f_lo)
  let f_high = vecmax(f_hi)
  let overlap_min = vecmin(overlap)
  let kv_spread = 100*(vecmax(kv) - vecmin(kv))/(vecmax(kv) + vecmin(kv))
  let amp_min = vecmin(amp_run)
  let amp_max = vecmax(amp_run)
  let peak_max = vecmax(peak_run)
  let ripple_max = 1e3*vecmax(ripple_run)/2
  let current_max = 1e3*vecmax(ivco_run)
  let cap_max = vecmax(cap_run)
  echo f_low_ghz = $&f_low
  echo f_high_ghz = $&f_high
  echo overlap_min_pct = $&overlap_min
  echo kv_spread_pct = $&kv_spread
  echo lock_band_6g2 = $&band_low
  echo lock_band_6g4 = $&band_high
  echo kv_lock_mhz_per_v_6g2 = $&kv_low_band
  echo kv_lock_mhz_per_v_6g4 = $&kv_high_band
  echo kv_curvature_pct = $&curvature
  echo pushing_mhz_per_v = $&pushing
  echo amp_diff_min_v = $&amp_min
  echo amp_diff_max_v = $&amp_max
  let swing_spread = 100*(amp_max - amp_min)/(amp_max + amp_min)
  echo swing_spread_pct = $&swing_spread
  echo band_step_min_mhz = $&band_step_min
  echo band_step_max_mhz = $&band_step_max
  echo tank_peak_above_vdd_v = $&peak_max
  echo vtune_ripple_mv = $&ripple_max
  echo vco_current_ma = $&current_max
  echo vtune_cap_ff = $&cap_max

  * write the filter response for the margin script, with the largest varactor load on vtune
  let worst = 0
  let k = 0
  while k < nall
    if cap_run[k] > cap_run[worst]
      let worst = k
    end
    let k = k + 1
  end
  let band = run_band[worst]
  let bit0 = band % 2
  let bit1 = floor(band/2) % 2
  let bit2 = floor(band/4)
  let volts = run_volts[worst]
  let shift = run_dv[worst]
  alterparam b0 = $&bit0
  alterparam b1 = $&bit1
  alterparam b2 = $&bit2
  alterparam vt = $&volts
  alterparam dv = $&shift
  reset
  alter ipump acmag=1
  ac dec 40 1e5 1e8
  let zr = real(v(vtune))
  let zi = imag(v(vtune))
  set wr_singlescale
  set wr_vecnames
  option numdgt=10
  wrdata lpf_ac.dat zr zi
end
.endc

.end
