* Ormeld budget: current noise at the switching point of each clock edge
.include setup.spice
.include params.spice

* supply
Vdd vdd 0 {vdd}

* logic outputs, each through the output resistance of a logic cell
Vs0 s0_l 0 {s0*vdd}
Vs1 s1_l 0 {s1*vdd}
Vpfd_en pfd_en_l 0 {vdd}
Vlow low_l 0 0
Rs0 s0_l s0 1k
Rs1 s1_l s1 1k
Rpfd_en pfd_en_l pfd_en 1k
Rcal_up low_l cal_up 1k
Rcal_dn low_l cal_dn 1k
Rcode4 low_l code4 1k ; the edges are taken at code 14, below the pump's second switch pairs

* Each run takes one part of the clock paths, with the nodes where it meets the others held, because the
* operating point of the whole set converged only after source stepping, 4 to 12 s a solution.

* reference path: input buffer and ref driver, into the detector
.if (part == 1)
Vref ref_source 0 dc 0
Rref ref_source ref_in 50
Xrefbuf ref_in ref_pre clk_logic vdd 0 refbuf
Xrefdrv ref_pre ref vdd 0 clkdrv
Cclk clk_logic 0 20f
Cw_ref_pre ref_pre 0 4f
Vfb fb 0 dc 0
.endif

* feedback path: counters into the fb driver's input, the prescaler's output static
.if (part == 2)
Vpre pre_out 0 dc 0
Xcnt pre_out s0 s1 mc fb_pre vdd 0 counters
Xfbdrv fb_pre fb vdd 0 clkdrv
Cw_pre_out pre_out 0 6f
Cw_mc mc 0 6f
Cw_fb_pre fb_pre 0 4f
Cw_fb fb 0 10f
.endif

* feedback driver into the detector
.if (part == 3)
Vfb_pre fb_pre 0 dc 0
Xfbdrv fb_pre fb vdd 0 clkdrv
Cw_fb_pre fb_pre 0 4f
Vref ref 0 dc 0
.endif

* detector and pump switches as the load of up and dn
* A bench current source stands in for the DAC, and bench sources hold the replica amplifier's output and
* input at the lock voltage, because the amplifier rails whenever a detector state leaves the replica open.
.if (part != 2)
Xpfd ref fb pfd_en up upb dn dnb vdd 0 pfd
Iicp icp 0 {icp}
Xcp up upb dn dnb cal_up cal_dn code4 icp vctrl vdd 0 cp
Vhold vctrl 0 {v_lock}
Vvbnc xcp.vbnc 0 {v_lock}
Vreplica xcp.replica 0 {v_lock}
Cw_ref ref 0 10f
Cw_fb fb 0 10f
Cw_up up 0 6f
Cw_dn dn 0 6f
Cw_upb upb 0 4f
Cw_dnb dnb 0 4f
Cw_icp icp 0 6f
.endif

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=8
.endc

* holds and runs of this part's edges, written by the model bench
.include edges.spice
.end
