* Pump static phase error and calibration path

.param period=5n

* supply and controls, code 14
Vdd vdd 0 {vdd}
Ven pfd_en 0 {vdd}
Vcode0 code0 0 0
Vcode1 code1 0 {vdd}
Vcode2 code2 0 {vdd}
Vcode3 code3 0 {vdd}
Vcode4 code4 0 0
Vcal_up cal_up 0 0
Vcal_dn cal_dn 0 0
Vforce force 0 0

* reference from a 50 ohm source through refbuf and the detector driver
Vref_source ref_source 0 pulse(0 {vdd} 1n 100p 100p {period/2-100p} {period})
Rref_source ref_source ref_in 50
Xrefbuf ref_in ref_pre clk_logic vdd 0 refbuf
Xrefdrv ref_pre ref vdd 0 clkdrv
Cload_clk_logic clk_logic 0 5f ; logic clock input

* feedback from a TSPC output stage through the counters' last inverter and the detector driver
* The source is inverted, and its period is 40 ps long, so that fb edges arrive about 60 ps early, 20 ps early
* and 20 ps late.
.subckt fb_inverter in out vdd vss
XMn out in vss vss sg13_lv_nmos w=1u l=0.13u
XMp out in vdd vdd sg13_lv_pmos w=2u l=0.13u
.ends fb_inverter
Vfb_source fb_source 0 pulse({vdd} 0 0.965n 60p 60p 2.46n 5.04n)
Rfb_source fb_source p1 3k
Cload_p1 p1 0 2f ; the counter gates on p1
Xfb_inverter p1 fb_pre vdd 0 fb_inverter
XMload_e2 vdd fb_pre vdd vdd sg13_lv_pmos w=0.8u l=0.13u ; the counter's e stage
XMload_e5 0 fb_pre 0 0 sg13_lv_nmos w=0.3u l=0.13u
Xfbdrv fb_pre fb vdd 0 clkdrv

* blocks under test
Xpfd ref fb pfd_en up upb dn dnb vdd 0 pfd
Xbias vbn vdd 0 bias
Xcpdac code0 code1 code2 code3 code4 vbn icp vdd 0 cpdac
Xcp up upb dn dnb cal_up cal_dn code4 icp vctrl vdd 0 cp
Xvforce force vctrl vdd 0 vforce
Xlpf vctrl vtune 0 lpf
Cload_vtune vtune 0 0.82p ; C3 and the varactors inside the oscillator

* monitor input stages
* Only the monitor devices whose gates sit on ref, fb, up and dn are kept, because the idle monitor's other
* 61 devices load nothing here and added 70 % to the run time.
.subckt monitor_inputs ref up dn fb vdd vss
XMref_in_n ref_b ref vss vss sg13_lv_nmos w=0.5u l=0.13u
XMref_in_p ref_b ref vdd vdd sg13_lv_pmos w=1u l=0.13u
XMfb_in_n fb_b fb vss vss sg13_lv_nmos w=0.5u l=0.13u
XMfb_in_p fb_b fb vdd vdd sg13_lv_pmos w=1u l=0.13u
XMlate_upb_n late_upb up vss vss sg13_lv_nmos w=0.3u l=0.2u
XMlate_upb_p late_upb up vdd vdd sg13_lv_pmos w=0.6u l=0.2u
XMlate_dnb_n late_dnb dn vss vss sg13_lv_nmos w=0.3u l=0.2u
XMlate_dnb_p late_dnb dn vdd vdd sg13_lv_pmos w=0.6u l=0.2u
XMdn_at_up_p vdd up vdd vdd sg13_lv_pmos w=0.6u l=0.13u
XMset_dn_up2 vss up vss vss sg13_lv_nmos w=1u l=0.13u
XMup_at_dn_p vdd dn vdd vdd sg13_lv_pmos w=0.6u l=0.13u
XMset_up_dn2 vss dn vss vss sg13_lv_nmos w=1u l=0.13u
Cref_b ref_b vss 5f ; second buffer stage and wire
Cfb_b fb_b vss 5f
Clate_upb late_upb vss 3f ; the sampling stages
Clate_dnb late_dnb vss 3f
.ends monitor_inputs
Xmon ref up dn fb vdd 0 monitor_inputs

* wire loads of the top level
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
Cw_vctrl vctrl 0 10f
Cw_vtune vtune 0 8f

* start the detector idle and the reference divider in one state
.ic v(up)=0 v(dn)=0 v(upb)={vdd} v(dnb)={vdd} v(xrefbuf.toggle)={vdd} v(xrefbuf.s1)=0 v(xrefbuf.s2)=0
.nodeset v(xpfd.upb_core)={vdd} v(xpfd.dnb_core)={vdd} v(xcp.replica)={vdd/2} v(xcp.vbnc)={vdd/2}

* hold vctrl for the static runs
Vhold hold 0 0.6
Rhold vctrl hold 1

* measure R1 on a second filter, its zero node held at ground
Xlpf_r1 r1_top r1_tune 0 lpf
Ir1 0 r1_top 100u
Vr1_zero xlpf_r1.zero 0 0

* measure the off leakage on a second vforce, its output held
Xvforce_leak force_off leak vdd 0 vforce
Vforce_off force_off 0 0
Vleak leak 0 0.6

.control
set num_threads=1
option method=trap trtol=1 noinit noopiter

* The plain Newton start of the operating point failed in every run of this deck, the mismatch samples too,
* and gmin stepping found each point, so noopiter only saves the 100 iterations that each start wasted.

* Each operating point comes from a 2 ps transient, so that the .ic lines hold the dynamic nodes of the
* reference divider, which have no DC solution of their own and stall a plain op.

* read the supply, R1 and the leakage of the idle vforce
alter ven dc = 0
tran 1p 2p
let vdd_now = v(vdd)[0]
set vdd_s = $&vdd_now
let r1_now = v(r1_top)[0]
set r1_s = $&r1_now
let leak_low_now = i(vleak)[0]
set leak_low_s = $&leak_low_now
setplot const
let vdd_v = $vdd_s
let mid_v = vdd_v / 2
let top_v = vdd_v - 0.35
let r1_kohm = $r1_s / 100e-6 / 1000
alter vleak dc = mid_v
tran 1p 2p
let leak_mid_now = i(vleak)[0]
set leak_mid_s = $&leak_mid_now
alter vleak dc = top_v
tran 1p 2p
let leak_top_now = i(vleak)[0]
set leak_top_s = $&leak_top_now
destroy all
setplot const
let leaks = vector(3)
let leaks[0] = abs($leak_low_s)
let leaks[1] = abs($leak_mid_s)
let leaks[2] = abs($leak_top_s)
let vforce_leak_na = 1e9 * vecmax(leaks)

* take the up current with cal_up, and the calibration sink with cal_dn, vctrl held at mid
alter vhold dc = mid_v
alter vcal_up dc = vdd_v
tran 1p 2p
let iup_now = i(vhold)[0]
set iup_s = $&iup_now
alter vcal_up dc = 0
alter vcal_dn dc = vdd_v
tran 1p 2p
let idn_now = i(vhold)[0]
set idn_s = $&idn_now
alter vcal_dn dc = 0
destroy all
setplot const
let icp_ua = 1e6 * $iup_s
let idn_cal_ua = -1e6 * $idn_s

* force Vmid, then step down with cal_dn and up with cal_up
alter rhold = 1e12
alter vforce dc = vdd_v
tran 1p 2p
let vmid_now = v(vctrl)[0]
set vmid_s = $&vmid_now
alter vcal_dn dc = vdd_v
tran 1p 2p
let vminus_now = v(vctrl)[0]
set vminus_s = $&vminus_now
alter vcal_dn dc = 0
alter vcal_up dc = vdd_v
tran 1p 2p
let vplus_now = v(vctrl)[0]
set vplus_s = $&vplus_now
alter vcal_up dc = 0
alter vforce dc = 0
alter rhold = 1
alter ven dc = vdd_v
destroy all
setplot const
let v_mid_v = $vmid_s
let v_minus_v = $vminus_s
let v_plus_v = $vplus_s
let step_ratio = (v_plus_v - v_minus_v) / (2 * icp_ua * 1e-6 * r1_kohm * 1000)
let design_ratio = 0.1241
let cal_ratio_error_pct = 100 * abs(step_ratio / design_ratio - 1)

* find the zero of the net pump charge over codes and the control range
* Each run fires three edges and integrates i(vhold) over a period around the second and the third. The first
* edge only brings the replica loop from its DC state to its cycle, which moved the result by up to 3 ps at ss.
* The zero is interpolated between the two measured skews at the detector's inputs.
let vctrl_list = vector(3)
let vctrl_list[0] = 0.35
let vctrl_list[1] = mid_v
let vctrl_list[2] = top_v
let worst = 0
let worst_vctrl_v = 0
let worst_code = 0
let reset_max = 0
let reset_min = 1
foreach code 0 14 31
  let bits = $code
  let bit = vector(5)
  let n = 0
  while n < 5
    let bit[n] = bits - 2 * floor(bits / 2)
    let bits = floor(bits / 2)
    let n = n + 1
  end
  alter vcode0 dc = bit[0] * vdd_v
  alter vcode1 dc = bit[1] * vdd_v
  alter vcode2 dc = bit[2] * vdd_v
  alter vcode3 dc = bit[3] * vdd_v
  alter vcode4 dc = bit[4] * vdd_v

  * the pump current against vctrl at this code, detector off: up with cal_up and down with cal_dn, vctrl held
  * at Vmid and Vmid +- 0.2 V; py/pump_flatness.py takes the spread from these lines
  alter ven dc = 0
  foreach offset -0.2 0 0.2
    let vc = mid_v + $offset
    alter vhold dc = vc
    alter vcal_up dc = vdd_v
    tran 1p 2p
    let iup_now = i(vhold)[0]
    set iup_s = $&iup_now
    alter vcal_up dc = 0
    alter vcal_dn dc = vdd_v
    tran 1p 2p
    let idn_now = i(vhold)[0]
    set idn_s = $&idn_now
    alter vcal_dn dc = 0
    destroy all
    setplot const
    let up_ua = 1e6 * $iup_s
    let dn_ua = -1e6 * $idn_s
    echo icp_point code $code offset $offset vctrl $&vc up_ua $&up_ua dn_ua $&dn_ua
  end
  alter ven dc = vdd_v

  let k = 0
  while k < 3
    alter vhold dc = vctrl_list[k]

    * preset the results, because a failed meas keeps the old value
    let t_ref1 = -1
    let t_fb1 = -1
    let t_ref2 = -1
    let t_fb2 = -1
    let q1 = 1
    let q2 = 1
    let up_rise1 = -1
    let up_fall1 = -1
    let dn_rise1 = -1
    let dn_fall1 = -1
    let up_rise2 = -1
    let up_fall2 = -1
    let dn_rise2 = -1
    let dn_fall2 = -1
    tran 5p 15n 0 100p
    let half = vdd_v / 2
    meas tran t_ref1 when v(ref)=half rise=2
    meas tran t_fb1 when v(fb)=half rise=2
    meas tran t_ref2 when v(ref)=half rise=3
    meas tran t_fb2 when v(fb)=half rise=3
    meas tran q1 integ i(vhold) from=5n to=10n
    meas tran q2 integ i(vhold) from=10n to=15n
    meas tran up_rise1 when v(up)=half rise=2
    meas tran up_fall1 when v(up)=half fall=2
    meas tran dn_rise1 when v(dn)=half rise=2
    meas tran dn_fall1 when v(dn)=half fall=2
    meas tran up_rise2 when v(up)=half rise=3
    meas tran up_fall2 when v(up)=half fall=3
    meas tran dn_rise2 when v(dn)=half rise=3
    meas tran dn_fall2 when v(dn)=half fall=3
    let skew1 = t_fb1 - t_ref1
    let skew2 = t_fb2 - t_ref2
    let times = vector(14)
    let times[0] = t_ref1
    let times[1] = t_fb1
    let times[2] = t_ref2
    let times[3] = t_fb2
    let times[4] = up_rise1
    let times[5] = up_fall1
    let times[6] = dn_rise1
    let times[7] = dn_fall1
    let times[8] = up_rise2
    let times[9] = up_fall2
    let times[10] = dn_rise2
    let times[11] = dn_fall2
    let times[12] = 1
    let times[13] = 1
    let bad = (vecmin(times) lt 0) + (abs(q1) gt 0.5e-12) + (abs(q2) gt 0.5e-12)
    let bad = bad + (q2 - q1 lt 1e-16) + (skew2 - skew1 lt 20e-12)
    let vc = vctrl_list[k]
    if bad gt 0
      echo pump measurement failed at code $code and vctrl $&vc
      quit 1
    end
    let zero_ps = 1e12 * (skew1 - q1 * (skew2 - skew1) / (q2 - q1))
    let skew1_ps = 1e12 * skew1
    let skew2_ps = 1e12 * skew2
    echo code $code vctrl $&vc skews_ps $&skew1_ps $&skew2_ps offset_ps $&zero_ps

    * take the reset pulse as the time both outputs are high
    let falls = vector(2)
    let rises = vector(2)
    let falls[0] = up_fall1
    let falls[1] = dn_fall1
    let rises[0] = up_rise1
    let rises[1] = dn_rise1
    let reset1 = vecmin(falls) - vecmax(rises)
    let falls[0] = up_fall2
    let falls[1] = dn_fall2
    let rises[0] = up_rise2
    let rises[1] = dn_rise2
    let reset2 = vecmin(falls) - vecmax(rises)
    set zero_s = $&zero_ps
    set reset1_s = $&reset1
    set reset2_s = $&reset2
    destroy all
    setplot const

    * keep the worst offset and the extremes of the reset pulse
    if abs($zero_s) gt worst
      let worst = abs($zero_s)
      let worst_vctrl_v = vctrl_list[k]
      let worst_code = $code
    end
    let resets = vector(4)
    let resets[0] = $reset1_s
    let resets[1] = $reset2_s
    let resets[2] = reset_max
    let resets[3] = reset_max
    let reset_max = vecmax(resets)
    let resets[2] = reset_min
    let resets[3] = reset_min
    let reset_min = vecmin(resets)
    let k = k + 1
  end
end

let pfd_reset_ps = 1e12 * reset_max
let pfd_reset_min_ps = 1e12 * reset_min
echo static_error_ps = $&worst
echo worst_vctrl_v = $&worst_vctrl_v
echo worst_code = $&worst_code
echo pfd_reset_ps = $&pfd_reset_ps
echo pfd_reset_min_ps = $&pfd_reset_min_ps
echo vforce_leak_na = $&vforce_leak_na
echo icp_ua = $&icp_ua
echo idn_cal_ua = $&idn_cal_ua
echo r1_kohm = $&r1_kohm
echo v_mid_v = $&v_mid_v
echo v_minus_v = $&v_minus_v
echo v_plus_v = $&v_plus_v
echo step_ratio = $&step_ratio
echo cal_ratio_error_pct = $&cal_ratio_error_pct
.endc
.end
