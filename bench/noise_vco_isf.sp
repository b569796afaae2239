* Ormeld oscillator noise: charge kicks, supply and tail steps
.include setup.spice
.include params.spice
.include kicks.spice

* supply, tuning voltage and band bits
* The varactors' mean charge follows the swing, so a kick with the loop filter in place moves vtune and the phase
* drifts on for more than 10 ns through R3, which no slot of a few nanoseconds can measure. vtune's mean is therefore
* held at the control voltage through 500 ohm, which settles it within a nanosecond, while C3 and the varactors,
* about 20 ohm at 12.4 GHz, carry the second harmonic as in the loop. The budget takes the slow path through R3.
Vdd vdd 0 {supply}
Vtune vtune_source 0 {vc}
Rtune vtune_source vtune 500
Vband0 band0_l 0 {b0*supply}
Vband1 band1_l 0 {b1*supply}
Vband2 band2_l 0 {b2*supply}
Rband0 band0_l band0 1k
Rband1 band1_l band1 1k
Rband2 band2_l band2 1k

* oscillator, coil and buffers as in the top level
Xvco vtune band0 band1 band2 tank_p tank_n vdd 0 vco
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

* charge kicks into tank_p, a bench current source of 1 A/V driven by the kick wave
* The kick wave is present in every run and only the gain changes, so that a run without kicks keeps the
* same breakpoints and time steps as the kicked one and serves as its phase reference.
Gkick 0 tank_p kick_wave 0 {kick_gain}

* bench DC currents into the varactors' bias nodes, in the runs that measure the frequency's sensitivity to them
.include inject.spice

* start the tank near its final swing
.ic v(tank_p)={supply+start} v(tank_n)={supply-start}

.options method=trap

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=12

* widen the tail device for the tail step
let tail_here = tail_factor * @n.xvco.xmtail.nsg13_lv_nmos[mult]
alter @n.xvco.xmtail.nsg13_lv_nmos[mult] = $&tail_here

* run the oscillator and keep the tank and the supply current
tran $&step_s $&stop_s 0 $&step_s
let tank = v(tank_p) - v(tank_n)
wrdata run.dat tank v(tank_p) v(tank_n) v(vtune) i(vdd) i(vtune)
wrdata bias.dat v(xvco.shift) v(xvco.shift_low) v(xvco.ref) v(xvco.low_ref) v(xvco.slice_bias) v(xvco.slice_low_bias)
echo run_done = 1
.endc
.end
