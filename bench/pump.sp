* Pump static phase error and calibration path

.param period=5n edge=40p

* supply and controls
Vdd vdd 0 {vdd}
Ven pfd_en 0 {vdd}
Vcode0 code0 0 0
Vcode1 code1 0 0
Vcode2 code2 0 {vdd}
Vcode3 code3 0 {vdd}
Vcode4 code4 0 0
Vcal cal_up 0 0
Vmid force_mid 0 0
Vv1 force_v1 0 0

* reference and feedback through two sized inverters each
.subckt bench_inv in out vdd vss
XMn out in vss vss sg13_lv_nmos w=1u l=0.13u
XMp out in vdd vdd sg13_lv_pmos w=2u l=0.13u
.ends bench_inv
.subckt bench_drv in out vdd vss
Xfirst in mid vdd vss bench_inv
Xsecond mid out vdd vss bench_inv m=2
.ends bench_drv
Vref ref_src 0 pulse(0 {vdd} 1n {edge} {edge} {period/2-edge} {period})
Vfb fb_src 0 pulse(0 {vdd} 1n {edge} {edge} {period/2-edge} {period})
Xref_drv ref_src ref vdd 0 bench_drv
Xfb_drv fb_src fb vdd 0 bench_drv

* blocks under test
Xpfd ref fb pfd_en up upb dn dnb vdd 0 pfd
Xbias vbn vdd 0 bias
Xcpdac code0 code1 code2 code3 code4 vbn icp vdd 0 cpdac
Xcp up upb dn dnb cal_up icp vctrl vdd 0 cp
Xvforce force_mid force_v1 vctrl vdd 0 vforce
Xlpf vctrl vtune 0 lpf

* phase monitor on the detector's outputs, idle
Vgate gate 0 0
Vclear clear 0 0
Xmon ref up dn fb gate clear flag_up flag_dn cnt_clk cnt_q0 cnt_q1 vdd 0 monitor

* wire loads of the top level
Cw_ref ref 0 10f
Cw_fb fb 0 12f
Cw_up up 0 6f
Cw_dn dn 0 6f
Cw_upb upb 0 4f
Cw_dnb dnb 0 4f
Cw_vbn vbn 0 8f
Cw_icp icp 0 6f
Cw_vctrl vctrl 0 10f
Cw_vtune vtune 0 8f

* start the detector idle
.ic v(up)=0 v(dn)=0 v(upb)={vdd} v(dnb)={vdd}

* hold vctrl for the static runs
Vhold hold 0 0.6
Rhold vctrl hold 1

* measure R1 on a second filter, its zero node held at ground
Xlpf_r1 r1_top r1_tune 0 lpf
Ir1 0 r1_top 100u
Vr1_zero xlpf_r1.zero 0 0

.control
set num_threads=1
option method=trap noinit

* find the supply and R1 of this corner
op
set vdd_s = $&v(vdd)
set r1_s = $&v(r1_top)
setplot const
let vdd_v = $vdd_s
let r1_kohm = $r1_s / 100e-6 / 1000
let design_ratio = 0.2488
let offsets = vector(2)
let offsets[0] = -20e-12
let offsets[1] = 20e-12
let vctrl_list = vector(3)
let vctrl_list[0] = 0.35
let vctrl_list[1] = 0.6
let vctrl_list[2] = vdd_v - 0.35
let iavg = vector(2)
let worst = 0
let worst_vctrl_v = 0
let worst_code = 0

* find the zero of the net pump charge over codes and the control range
foreach code 0 12 31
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
  let k = 0
  while k < 3
    alter vhold dc = vctrl_list[k]
    let j = 0
    while j < 2
      let fb_delay = 1e-9 + offsets[j]
      alter @vfb[pulse] = [ 0 $&vdd_v $&fb_delay 40p 40p 2.46n 5n ]

      * preset the result, because a failed meas keeps the old value
      let inet = 1
      tran 5p 13n 0 10p
      meas tran inet avg i(vhold) from=8n to=13n
      set inet_s = $&inet
      destroy all
      setplot const
      let iavg[j] = $inet_s
      if abs(iavg[j]) > 0.1
        echo pump measurement failed at code $code
        quit 1
      end
      let j = j + 1
    end
    let zero_ps = 1e12 * (offsets[0] - iavg[0] * (offsets[1] - offsets[0]) / (iavg[1] - iavg[0]))
    let vc = vctrl_list[k]
    echo code $code vctrl $&vc offset_ps $&zero_ps
    if abs(zero_ps) > worst
      let worst = abs(zero_ps)
      let worst_vctrl_v = vc
      let worst_code = $code
    end
    let k = k + 1
  end
end

* measure Icp at code 12 and vctrl = 0.6 V with the detector idle
alter vcode0 dc = 0
alter vcode1 dc = 0
alter vcode2 dc = vdd_v
alter vcode3 dc = vdd_v
alter vcode4 dc = 0
alter ven dc = 0
alter vhold dc = 0.6

* take the up current with cal_up on, then the down current from the idle balance
* The replica branch carries the whole sink current while the detector is idle, so read it at the dummy switch.
alter vcal dc = vdd_v
op
set iup_s = $&i(vhold)
alter vcal dc = 0
op
set idn_s = $&@n.xcp.xmdn_dummy.nsg13_lv_nmos[ids]
destroy all
setplot const
let iup_ua = 1e6 * $iup_s
let idn_ua = 1e6 * $idn_s
let icp_ua = (iup_ua + idn_ua) / 2

* force V1, then add the up current
alter rhold = 1e12
alter vv1 dc = vdd_v
op
set v1_s = $&v(vctrl)
alter vcal dc = vdd_v
op
set v2_s = $&v(vctrl)
destroy all
setplot const
let v1_v = $v1_s
let v2_v = $v2_s
let cal_ratio_error_pct = 100 * abs((v2_v - v1_v) / (icp_ua * 1e-6 * r1_kohm * 1000) / design_ratio - 1)

echo static_error_ps = $&worst
echo worst_vctrl_v = $&worst_vctrl_v
echo worst_code = $&worst_code
echo iup_ua = $&iup_ua
echo idn_ua = $&idn_ua
echo icp_ua = $&icp_ua
echo r1_kohm = $&r1_kohm
echo v1_v = $&v1_v
echo v2_v = $&v2_v
echo cal_ratio_error_pct = $&cal_ratio_error_pct
.endc
.end
