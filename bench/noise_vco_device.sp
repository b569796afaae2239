* Ormeld oscillator noise: device noise at points of the cycle
.include setup.spice
.include params.spice

* supply, band bits and vtune held at the point's values
Vdd vdd 0 {supply}
Vtune vtune 0 {vt}
Vband0 band0 0 {b0*supply}
Vband1 band1 0 {b1*supply}
Vband2 band2 0 {b2*supply}

* tank nodes held at the point's voltages through zero-volt probes
Vhold_p hold_p 0 dc {vp} ac 1
Vprobe_p hold_p tank_p 0
Vhold_n hold_n 0 dc {vn}
Vprobe_n hold_n tank_n 0

* oscillator and coil, the only noise sources in this deck
Xvco vtune band0 band1 band2 tank_p tank_n vdd 0 vco
Xcoil tank_p tank_n vdd 0 coil

* bench CCVS outputs that turn the probe currents into voltages, 1 V/A
* out_w weighs each probe by the impulse sensitivity of its node at this point of the cycle.
Hp out_p 0 Vprobe_p 1
Hn out_n 0 Vprobe_n 1
Hs out_s 0 poly(2) Vprobe_p Vprobe_n 0 1 1
Hw out_w 0 poly(2) Vprobe_p Vprobe_n 0 {gp} {gn}

.control
set num_threads=1
set filetype=ascii
let k = 0
while k < points

  * hold the circuit at this point
  setplot const
  let vp_here = point_vp[k]
  let vn_here = point_vn[k]
  let vt_here = point_vt[k]
  let gp_here = point_gp[k]
  let gn_here = point_gn[k]
  alterparam vp = $&vp_here
  alterparam vn = $&vn_here
  alterparam vt = $&vt_here
  alterparam gp = $&gp_here
  alterparam gn = $&gn_here
  reset

  * weighted noise at the carrier, every device's contribution
  * Each analysis starts from an empty set of plots, so that its spectra are always plot noise1.
  destroy all
  noise v(out_w) vhold_p lin 1 $&carrier $&carrier 1
  setplot noise1
  write point{$&k}_w.raw
  destroy all

  * each probe at low offsets, for the flicker part and its sign
  foreach out p n
    noise v(out_$out) vhold_p dec 1 $&low_start $&low_stop 1
    setplot noise1
    write point{$&k}_{$out}.raw
    destroy all
  end

  * their sum over the whole budget, for the tail current's spectrum
  noise v(out_s) vhold_p dec $&tail_per_decade $&low_start $&tail_stop 1
  setplot noise1
  write point{$&k}_s.raw
  destroy all

  let k = k + 1
end
echo points_done = $&k
.endc
.end
