* Ormeld settling run, behavioural oscillator and divider, logic in d_cosim
.include setup.spice
.include params.spice
.include cosim.spice
.include initial.spice

* supply and reference
VDD vdd 0 {vdd}
Vref ref_source 0 pulse(0 {vdd} {ref_delay} 100p 100p 2.4n 5n)
Rref ref_source ref_in 50

* every block on transistors but the oscillator path
Xdut vdd 0 ref_in clk_logic
+ band0 band1 band2 code0 code1 code2 code3 code4 s0 s1
+ force cal_up cal_dn pfd_en gate clear
+ flag_up flag_dn cnt_clk cnt_q0 cnt_q1 ormeld_settle

.save v(xdut.ref) v(xdut.fb) v(xdut.vctrl) v(xdut.vtune) v(flag_up) v(flag_dn) v(lock)
+ v(pfd_en) v(pfd_en_logic) v(force) v(band0) v(band1) v(band2)
+ v(code0) v(code1) v(code2) v(code3) v(code4) i(vdd)
.options method=trap
.tran {step} {stop} 0 {max_step}
.control
set num_threads=1
run
set wr_singlescale
set wr_vecnames
option numdgt=12
wrdata waves.dat v(xdut.ref) v(xdut.fb) v(xdut.vctrl) v(xdut.vtune) v(flag_up) v(flag_dn) v(lock)
+ v(pfd_en) v(pfd_en_logic) v(force) v(band0) v(band1) v(band2)
+ v(code0) v(code1) v(code2) v(code3) v(code4) i(vdd)
rusage totiter
.endc
.end
