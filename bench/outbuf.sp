Ormeld output buffer bench: swing at 6.4 GHz into the pads

.param b0=0 b1=0 b2=1 vt=0.6

* supply, control voltage and band bits
Vdd vdd 0 {vdd}
Vtune_drive vtune_drive 0 {vt}
Rtune vtune_drive vtune 1k
Vband0 band0_drive 0 {b0*vdd}
Vband1 band1_drive 0 {b1*vdd}
Vband2 band2_drive 0 {b2*vdd}
Rband0 band0_drive band0 1k
Rband1 band1_drive band1 1k
Rband2 band2_drive band2 1k

* oscillator, buffer and output stage
Xvco vtune band0 band1 band2 tank_p tank_n vdd 0 vco
Xcoil tank_p tank_n vdd 0 coil
Xbufout tank_p tank_n obuf_p obuf_n vdd 0 vcobuf
Xout obuf_p obuf_n out_p out_n vdd 0 outbuf

* the prescaler and its buffer load the tank
Xbufpre tank_p tank_n pre_p pre_n vdd 0 vcobuf
Vmc mc_drive 0 0
Rmc mc_drive mc 1k
Xpre pre_p pre_n mc pre_out vdd 0 prescaler
Cpre_out pre_out 0 10f
Cw_pre_p pre_p 0 8f
Cw_pre_n pre_n 0 8f

* wire loads of the top level and the pads
Cw_tank_p tank_p 0 6f
Cw_tank_n tank_n 0 6f
Cw_obuf_p obuf_p 0 10f
Cw_obuf_n obuf_n 0 10f
Cout_p out_p 0 100f
Cout_n out_n 0 100f

* kick the tank by 20 mV
.ic v(tank_p)={vdd+0.01} v(tank_n)={vdd-0.01}

.options method=trap

.control
set num_threads=1
let best_f = 0
let best_swing = 0
let failed = 0

* step bands 4 to 6 and the control voltage, and keep the run nearest 6.4 GHz
foreach code 4 5 6
foreach volts 0.45 0.6 0.75
  let bit0 = $code % 2
  let bit1 = floor($code/2) % 2
  alterparam b0 = $&bit0
  alterparam b1 = $&bit1
  alterparam vt = $volts
  reset
  tran 3p 6n
  let vd = v(tank_p)-v(tank_n)
  let vout = v(out_p)-v(out_n)
  let period12 = -1
  let out_max = -1
  let out_min = 1
  meas tran period12 trig vd val=0 rise=20 targ vd val=0 rise=32
  meas tran out_max max vout from=4n to=6n
  meas tran out_min min vout from=4n to=6n
  let f_run = 12/period12/1e9
  let swing_run = 1e3*(out_max - out_min)
  let bad = (period12 <= 0) | (out_max <= 0) | (out_min >= 0)
  setplot const
  if tran.bad
    let failed = 1
  else
    echo band $code at $volts V: $&tran.f_run GHz, $&tran.swing_run mV
    if abs(tran.f_run - 6.4) < abs(best_f - 6.4)
      let best_f = tran.f_run
      let best_swing = tran.swing_run
    end
  end
  destroy all
end
end

if failed
  echo outbuf bench: a measurement failed, no figures printed
else
  echo f_ghz = $&best_f
  echo swing_mvpp = $&best_swing
end
.endc

.end
