* Ormeld fit: loop filter admittances
.include setup.spice

* drive each port in turn with the other held at AC ground
Vctrl vctrl 0 dc {vdd/2} ac 1
Vtune vtune 0 dc {vdd/2} ac 0
Xlpf vctrl vtune 0 lpf

* wire loads of the top level
Cw_vctrl vctrl 0 10f
Cw_vtune vtune 0 8f

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=12

ac dec 10 1e3 1e9
let freq = real(frequency)
let y11_re = real(-i(vctrl))
let y11_im = imag(-i(vctrl))
let y21_re = real(-i(vtune))
let y21_im = imag(-i(vtune))
wrdata filter_ctrl.dat freq y11_re y11_im y21_re y21_im
destroy all

alter vctrl ac = 0
alter vtune ac = 1
ac dec 10 1e3 1e9
let freq = real(frequency)
let y22_re = real(-i(vtune))
let y22_im = imag(-i(vtune))
wrdata filter_tune.dat freq y22_re y22_im
echo filter_done = 1
.endc
.end
