* Ormeld analog top level

.subckt ormeld vdd vss ref_in out_p out_n clk_logic
+ band0 band1 band2 code0 code1 code2 code3 code4 s0 s1
+ force cal_up cal_dn pfd_en gate clear
+ flag_up flag_dn cnt_clk cnt_q0 cnt_q1

* reference and phase detector
* ref and fb leave through the same driver cell with equal loads, so their edges match at the detector.
Xrefbuf ref_in ref_pre clk_logic vdd vss refbuf
Xrefdrv ref_pre ref vdd vss clkdrv
Xfbdrv fb_pre fb vdd vss clkdrv
Xpfd ref fb pfd_en up upb dn dnb vdd vss pfd

* pump, bias and filter
Xbias vbn vdd vss bias
Xcpdac code0 code1 code2 code3 code4 vbn icp vdd vss cpdac
Xcp up upb dn dnb cal_up cal_dn code4 icp vctrl vdd vss cp
Xvforce force vctrl vdd vss vforce
Xlpf vctrl vtune vss lpf

* oscillator and buffers
Xvco vtune band0 band1 band2 tank_p tank_n vdd vss vco
Xcoil tank_p tank_n vdd vss coil
Xbufpre tank_p tank_n pre_p pre_n vdd vss vcobuf
Xbufout tank_p tank_n obuf_p obuf_n vdd vss vcobuf
Xout obuf_p obuf_n out_p out_n vdd vss outbuf

* feedback divider
Xpre pre_p pre_n mc pre_out vdd vss prescaler
Xcnt pre_out s0 s1 mc fb_pre vdd vss counters

* phase monitor and counter clock
Xmon ref up dn fb gate clear flag_up flag_dn cnt_clk cnt_q0 cnt_q1 vdd vss monitor

* wire loads, estimated from a 150 um by 120 um floor plan at 0.2 fF/um
Cw_ref ref vss 10f
Cw_fb fb vss 10f
Cw_ref_pre ref_pre vss 4f
Cw_fb_pre fb_pre vss 4f
Cw_up up vss 6f
Cw_dn dn vss 6f
Cw_upb upb vss 4f
Cw_dnb dnb vss 4f
Cw_vbn vbn vss 8f
Cw_icp icp vss 6f
Cw_vctrl vctrl vss 10f
Cw_vtune vtune vss 8f
Cw_tank_p tank_p vss 6f
Cw_tank_n tank_n vss 6f
Cw_pre_p pre_p vss 8f
Cw_pre_n pre_n vss 8f
Cw_obuf_p obuf_p vss 10f
Cw_obuf_n obuf_n vss 10f
Cw_pre_out pre_out vss 6f
Cw_mc mc vss 6f
.ends ormeld
