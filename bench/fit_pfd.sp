* Ormeld fit: detector timing, static offset and monitor thresholds
.include setup.spice
.include params.spice
.include sources.spice

* supply
Vdd vdd 0 {vdd}

* reference into the input buffer through 50 ohm
Rref ref_source ref_in 50
Xrefbuf ref_in ref_pre clk_logic vdd 0 refbuf
Xrefdrv ref_pre ref vdd 0 clkdrv
Cclk clk_logic 0 20f

* feedback through a copy of the counters' output stage
* The source is the stage's input, so it carries the inverse of fb.
.subckt fb_stage in out vdd vss
XMn out in vss vss sg13_lv_nmos w=1u l=0.13u
XMp out in vdd vdd sg13_lv_pmos w=2u l=0.13u
.ends fb_stage
Xfbstage fb_source fb_pre vdd 0 fb_stage
Xfbdrv fb_pre fb vdd 0 clkdrv
Ccnt_gates fb_pre 0 1.5f ; last counter stage, 1.1 um of gate

* logic outputs, each through the output resistance of a logic cell
Vcode0 code0_l 0 {c0*vdd}
Vcode1 code1_l 0 {c1*vdd}
Vcode2 code2_l 0 {c2*vdd}
Vcode3 code3_l 0 {c3*vdd}
Vcode4 code4_l 0 {c4*vdd}
Vpfd_en pfd_en_l 0 {vdd}
Vlow low_l 0 0
Rcode0 code0_l code0 1k
Rcode1 code1_l code1 1k
Rcode2 code2_l code2 1k
Rcode3 code3_l code3 1k
Rcode4 code4_l code4 1k
Rpfd_en pfd_en_l pfd_en 1k
Rforce low_l force 1k
Rcal_up low_l cal_up 1k
Rcal_dn low_l cal_dn 1k
Rgate low_l gate 1k
Rclear clear_source clear 1k

* detector, pump and monitor as in the top level
Xpfd ref fb pfd_en up upb dn dnb vdd 0 pfd
Xbias vbn vdd 0 bias
Xcpdac code0 code1 code2 code3 code4 vbn icp vdd 0 cpdac
Xcp up upb dn dnb cal_up cal_dn code4 icp vctrl vdd 0 cp
Xvforce force vctrl vdd 0 vforce
Xlpf vctrl vtune 0 lpf
Xmon ref up dn fb gate clear flag_up flag_dn cnt_clk cnt_q0 cnt_q1 vdd 0 monitor

* hold vctrl at Vmid and take the pump charge from the holding source
Vhold vctrl 0 {vdd/2}

* wire loads of the top level and the logic inputs
Cw_ref ref 0 10f
Cw_fb fb 0 10f
Cw_ref_pre ref_pre 0 4f
Cw_fb_pre fb_pre 0 4f
Cw_up up 0 6f
Cw_dn dn 0 6f
Cw_upb upb 0 4f
Cw_dnb dnb 0 4f
Cw_vbn vbn 0 8f
Cw_icp icp 0 6f
Cw_vtune vtune 0 8f
Cflag_up flag_up 0 5f
Cflag_dn flag_dn 0 5f
Ccnt_clk cnt_clk 0 5f
Ccnt_q0 cnt_q0 0 5f
Ccnt_q1 cnt_q1 0 5f

* start the detector idle
.ic v(up)=0 v(dn)=0 v(upb)={vdd} v(dnb)={vdd}

* guide the operating point as the pump bench does
* Without these the operating point at slow_cold finds no solution by gmin or source stepping.
.nodeset v(xpfd.upb_core)={vdd} v(xpfd.dnb_core)={vdd} v(xcp.replica)={vdd/2} v(xcp.vbnc)={vdd/2}

.options method=trap
.tran {step_s} {stop_s} 0 {step_s}
.control
set num_threads=1
run
set wr_singlescale
set wr_vecnames
option numdgt=12
wrdata pfd.dat v(ref) v(fb) v(up) v(dn) v(flag_up) v(flag_dn) i(vhold)
echo pfd_done = 1
.endc
.end
