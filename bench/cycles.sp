* Ormeld reference cycles on transistors, started in lock
.include setup.spice
.include params.spice
.include initial.spice
.include reference.spice
.include save.spice

* supply and reference source impedance
* The bench writes the reference source itself into reference.spice, one pulse for each placed edge.
VDD vdd 0 {vdd}
Rref ref_source ref_in 50

* logic outputs, each through the output resistance of a logic cell
Vband0 band0_l 0 {band0*vdd}
Vband1 band1_l 0 {band1*vdd}
Vband2 band2_l 0 {band2*vdd}
Vcode0 code0_l 0 {code0*vdd}
Vcode1 code1_l 0 {code1*vdd}
Vcode2 code2_l 0 {code2*vdd}
Vcode3 code3_l 0 {code3*vdd}
Vcode4 code4_l 0 {code4*vdd}
Vs0 s0_l 0 {s0*vdd}
Vs1 s1_l 0 {s1*vdd}
Vforce force_l 0 0
Vcal_up cal_up_l 0 0
Vcal_dn cal_dn_l 0 0
Vpfd_en pfd_en_l 0 pwl(0 0 {enable_time} 0 {enable_time+50p} {pfd_en*vdd})
Vgate gate_l 0 0
Vclear clear_l 0 0
Rband0 band0_l band0 1k
Rband1 band1_l band1 1k
Rband2 band2_l band2 1k
Rcode0 code0_l code0 1k
Rcode1 code1_l code1 1k
Rcode2 code2_l code2 1k
Rcode3 code3_l code3 1k
Rcode4 code4_l code4 1k
Rs0 s0_l s0 1k
Rs1 s1_l s1 1k
Rforce force_l force 1k
Rcal_up cal_up_l cal_up 1k
Rcal_dn cal_dn_l cal_dn 1k
Rpfd_en pfd_en_l pfd_en 1k
Rgate gate_l gate 1k
Rclear clear_l clear 1k

Xdut vdd 0 ref_in out_p out_n clk_logic
+ band0 band1 band2 code0 code1 code2 code3 code4 s0 s1
+ force cal_up cal_dn pfd_en gate clear
+ flag_up flag_dn cnt_clk cnt_q0 cnt_q1 ormeld

* loads of the outputs
Cout_p out_p 0 100f
Cout_n out_n 0 100f
Cclk clk_logic 0 20f
Cflag_up flag_up 0 5f
Cflag_dn flag_dn 0 5f
Ccnt_clk cnt_clk 0 5f
Ccnt_q0 cnt_q0 0 5f
Ccnt_q1 cnt_q1 0 5f

.options method=trap
.tran {step} {stop} {start} {step}
.control
set num_threads=1
run
set wr_singlescale
set wr_vecnames
option numdgt=12
wrdata waves.dat all
rusage totiter
.endc
.end
