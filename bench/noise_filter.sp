* Ormeld budget: filter noise on vtune in lock
.include setup.spice
.include params.spice

* supply and the select held off through a logic cell's output resistance
Vdd vdd 0 {vdd}
Vforce force_l 0 0
Rforce force_l force 1k

* filter and forcing as in the top level, the pump open
Xvforce force vctrl vdd 0 vforce
Xlpf vctrl vtune 0 lpf

* varactors and C3 at the lock point, a bench capacitor of the measured load
Cvaractor vtune 0 {c_load}

* set the DC level of vctrl, a bench inductor that is open at every offset of the budget
* A resistor would take the forcing cell's leakage and move vctrl by volts.
Ldc vctrl lock 1e6
Vlock lock 0 dc {v_lock} ac 1

* wire loads of the top level
Cw_vctrl vctrl 0 10f
Cw_vtune vtune 0 8f

.control
set num_threads=1
set filetype=ascii
op
echo vtune_v = $&v(vtune)

* noise of vtune by device
noise v(vtune) vlock dec 10 1e3 1e9 1
setplot previous
write filter_noise.raw
echo filter_noise_done = 1
.endc
.end
