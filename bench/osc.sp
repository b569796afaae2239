Ormeld oscillator bench: band range, overlap, gain and vtune load

.param sel=0 b0=0 b1=0 b2=0
.param vt={sel == 0 ? 0.35 : (sel == 1 ? vdd/2 : vdd-0.35)}

* supply, control voltage and band bits
Vdd vdd 0 {vdd}
Vtune_drive vtune_drive 0 dc {vt} ac 1
Rtune vtune_drive vtune 1k
Vband0 band0_drive 0 {b0*vdd}
Vband1 band1_drive 0 {b1*vdd}
Vband2 band2_drive 0 {b2*vdd}
Rband0 band0_drive band0 1k
Rband1 band1_drive band1 1k
Rband2 band2_drive band2 1k

* oscillator and buffers as in the top level
Xvco vtune band0 band1 band2 tank_p tank_n vdd 0 vco
Xcoil tank_p tank_n vdd 0 coil
Xbufpre tank_p tank_n pre_p pre_n vdd 0 vcobuf
Xbufout tank_p tank_n obuf_p obuf_n vdd 0 vcobuf
Xout obuf_p obuf_n out_p out_n vdd 0 outbuf

* wire loads of the top level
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

* loop filter loaded by the measured varactor capacitance
Ifilter 0 filter_in dc 0 ac 1
Rfilter_leak filter_in 0 1g
Xfilter filter_in filter_out 0 lpf
Cvaractor filter_out 0 500f

* kick the tank by 20 mV so that every run starts the same way
.ic v(tank_p)={vdd+0.01} v(tank_n)={vdd-0.01}

.options method=trap

.control
set num_threads=1
let f_band = vector(24)*0
let v_band = vector(24)*0
let amp_run = vector(24)*0
let peak_run = vector(24)*0
let cap_run = vector(24)*0
let failed = 0

* sweep band code and control voltage
foreach code 0 1 2 3 4 5 6 7
  let bit0 = $code % 2
  let bit1 = floor($code/2) % 2
  let bit2 = floor($code/4)
  alterparam b0 = $&bit0
  alterparam b1 = $&bit1
  alterparam b2 = $&bit2
  foreach point 0 1 2
    alterparam sel = $point
    reset
    tran 3p 6n
    let vd = v(tank_p)-v(tank_n)
    let period12 = -1
    let amp = -1
    meas tran period12 trig vd val=0 rise=20 targ vd val=0 rise=32
    meas tran amp max vd from=4n to=6n
    meas tran tank_max max v(tank_p) from=4n to=6n
    let f_run = 12/period12/1e9
    let vt_run = v(vtune_drive)[0]
    let peak = tank_max - v(vdd)[0]
    setplot const
    let index = 3*$code + $point
    if tran.period12 <= 0 | tran.amp <= 0
      let failed = 1
    end
    let f_band[index] = tran.f_run
    let v_band[index] = tran.vt_run
    let amp_run[index] = tran.amp
    let peak_run[index] = tran.peak
    destroy all

    * measure the small-signal load on vtune at the bias point
    ac lin 1 1e6 1e6
    let cap = -imag(i(vtune_drive))/(2*pi*1e6)*1e15
    setplot const
    let cap_run[index] = ac.cap
    destroy all
  end
end

* reduce to figures
setplot const
if vecmin(f_band) <= 0 | vecmin(cap_run) <= 0
  let failed = 1
end
if failed > 0
  echo osc bench: a frequency measurement failed, no figures printed
else
  let f_lo = vector(8)*0
  let f_hi = vector(8)*0
  let width = vector(8)*0
  let overlap = vector(7)*0
  foreach band 0 1 2 3 4 5 6 7
    let f_lo[$band] = f_band[3*$band]
    let f_hi[$band] = f_band[3*$band+2]
    let width[$band] = f_hi[$band] - f_lo[$band]
    let f_mid = f_band[3*$band+1]
    let kv = 1e3*width[$band]/(v_band[3*$band+2]-v_band[3*$band])
    let lo = f_lo[$band]
    let hi = f_hi[$band]
    echo f_lo_ghz_b$band = $&lo
    echo f_mid_ghz_b$band = $&f_mid
    echo f_hi_ghz_b$band = $&hi
    echo kv_mhz_per_v_b$band = $&kv
  end
  let band = 0
  while band < 7
    let narrow = width[band]
    if width[band+1] < narrow
      let narrow = width[band+1]
    end
    let overlap[band] = 100*(f_hi[band] - f_lo[band+1])/narrow
    let band = band + 1
  end
  let f_low = vecmin(f_lo)
  let f_high = vecmax(f_hi)
  let overlap_min = vecmin(overlap)
  let amp_min = vecmin(amp_run)
  let amp_max = vecmax(amp_run)
  let peak_max = vecmax(peak_run)
  let cap_max = vecmax(cap_run)
  echo f_low_ghz = $&f_low
  echo f_high_ghz = $&f_high
  echo overlap_min_pct = $&overlap_min
  echo amp_diff_min_v = $&amp_min
  echo amp_diff_max_v = $&amp_max
  echo tank_peak_above_vdd_v = $&peak_max
  echo vtune_cap_ff = $&cap_max

  * write the filter response for the margin script
  let c_load = cap_max*1e-15
  alter cvaractor = $&c_load
  ac dec 40 1e5 1e8
  let zr = real(v(filter_out))
  let zi = imag(v(filter_out))
  set wr_singlescale
  set wr_vecnames
  option numdgt=10
  wrdata lpf_ac.dat zr zi
end
.endc

.end
