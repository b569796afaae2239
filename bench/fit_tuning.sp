* Ormeld fit: tuning curve and varactor load of one band
.include setup.spice
.include params.spice

* supply, control voltage and band bits
Vdd vdd 0 {vdd}
Vctrl vctrl 0 dc {vc} ac 1
Vband0 band0_l 0 {b0*vdd}
Vband1 band1_l 0 {b1*vdd}
Vband2 band2_l 0 {b2*vdd}
Rband0 band0_l band0 1k
Rband1 band1_l band1 1k
Rband2 band2_l band2 1k

* filter from vctrl to the varactors, with a zero-volt probe at the oscillator pin
Xlpf vctrl vtune 0 lpf
Vprobe vtune vtune_pin 0

* oscillator, coil and buffers as in the top level
Xvco vtune_pin band0 band1 band2 tank_p tank_n vdd 0 vco
Xcoil tank_p tank_n vdd 0 coil
Xbufpre tank_p tank_n pre_p pre_n vdd 0 vcobuf
Xbufout tank_p tank_n obuf_p obuf_n vdd 0 vcobuf
Xout obuf_p obuf_n out_p out_n vdd 0 outbuf

* prescaler as the first buffer's load, held in divide by 2
Vmc mc_l 0 0
Rmc mc_l mc 1k
Xpre pre_p pre_n mc pre_out vdd 0 prescaler
Cpre_out pre_out 0 10f

* wire loads of the top level and the output pads
Cw_vctrl vctrl 0 10f
Cw_vtune vtune 0 8f
Cw_tank_p tank_p 0 6f
Cw_tank_n tank_n 0 6f
Cw_pre_p pre_p 0 8f
Cw_pre_n pre_n 0 8f
Cw_obuf_p obuf_p 0 10f
Cw_obuf_n obuf_n 0 10f
Cw_pre_out pre_out 0 6f
Cw_mc mc 0 6f
Cout_p out_p 0 100f
Cout_n out_n 0 100f

* start the tank near its final swing, so that the amplitude settles early
.ic v(tank_p)={vdd+kick} v(tank_n)={vdd-kick}

.options method=trap

.control
set num_threads=1
let k = 0
foreach volts $points

  * start every point from a fresh circuit
  * A point run after another one starts from that run's state, and its frequency moved by 0.8 MHz.
  alterparam vc = $volts
  reset

  * measure the small-signal load of the varactors at the bias point
  ac lin 1 1e6 1e6
  let load_f = imag(i(vprobe) / v(vtune_pin)) / (2 * pi * 1e6)
  echo c_load_p$&k = $&load_f
  destroy all

  * run the oscillator and keep the tank and vtune waveforms
  tran $&step_s $&stop_s 0 $&step_s
  let tank = v(tank_p) - v(tank_n)
  set wr_singlescale
  set wr_vecnames
  option numdgt=12
  wrdata point{$&k}.dat tank v(vtune)
  echo vctrl_p$&k = $volts
  destroy all
  let k = k + 1
end
echo points_done = $&k
.endc
.end
