* Ormeld fit: pump currents and forced control voltages
.include setup.spice
.include params.spice
.csparam vsupply={vdd}

* supply
Vdd vdd 0 {vdd}

* logic outputs, each through the output resistance of a logic cell
Vcode0 code0_l 0 0
Vcode1 code1_l 0 0
Vcode2 code2_l 0 0
Vcode3 code3_l 0 0
Vcode4 code4_l 0 0
Vforce force_l 0 0
Vcal_up cal_up_l 0 0
Vcal_dn cal_dn_l 0 0
Vpfd_en pfd_en_l 0 0
Rcode0 code0_l code0 1k
Rcode1 code1_l code1 1k
Rcode2 code2_l code2 1k
Rcode3 code3_l code3 1k
Rcode4 code4_l code4 1k
Rforce force_l force 1k
Rcal_up cal_up_l cal_up 1k
Rcal_dn cal_dn_l cal_dn 1k
Rpfd_en pfd_en_l pfd_en 1k

* both clock drivers idle low
Rref_idle ref 0 1k
Rfb_idle fb 0 1k

* detector, pump, forcing and filter as in the top level
Xpfd ref fb pfd_en up upb dn dnb vdd 0 pfd
Xbias vbn vdd 0 bias
Xcpdac code0 code1 code2 code3 code4 vbn icp vdd 0 cpdac
Xcp up upb dn dnb cal_up cal_dn code4 icp vctrl vdd 0 cp
Xvforce force vctrl vdd 0 vforce
Xlpf vctrl vtune 0 lpf

* hold vctrl for the current runs
Vhold hold 0 {vdd/2}
Rhold vctrl hold 1

.control
set num_threads=1
option noinit
let vdd_v = vsupply

* held vctrl of the current runs, in even steps about Vmid
let held_low = vdd_v / 2 + held_from
let held_high = held_low + (held_points - 1) * held_step
let held_step_v = held_step

* pump currents at every code against held vctrl, up with cal_up and down with cal_dn
let code = 0
while code < 32
  alter vcode0 dc = (code % 2) * vdd_v
  alter vcode1 dc = (floor(code / 2) % 2) * vdd_v
  alter vcode2 dc = (floor(code / 4) % 2) * vdd_v
  alter vcode3 dc = (floor(code / 8) % 2) * vdd_v
  alter vcode4 dc = floor(code / 16) * vdd_v
  alter vcal_up dc = vdd_v
  dc vhold $&held_low $&held_high $&held_step_v
  let amps = i(vhold)
  let held = v(hold)
  let point = 0
  while point < length(amps)
    let one = amps[point]
    set tag = _i$&point
    echo icp_up_c$&code$tag = $&one
    if code = 0
      let one = held[point]
      echo icp_v$&point = $&one
    end
    let point = point + 1
  end
  if code = 0
    echo icp_n = $&point
  end
  destroy all
  alter vcal_up dc = 0

  alter vcal_dn dc = vdd_v
  dc vhold $&held_low $&held_high $&held_step_v
  let amps = -1 * i(vhold)
  let point = 0
  while point < length(amps)
    let one = amps[point]
    set tag = _i$&point
    echo icp_dn_c$&code$tag = $&one
    let point = point + 1
  end
  destroy all
  alter vcal_dn dc = 0
  let code = code + 1
end

* forced vctrl at the calibration code, with neither, cal_dn and cal_up
let code = cal_code
alter vcode0 dc = (code % 2) * vdd_v
alter vcode1 dc = (floor(code / 2) % 2) * vdd_v
alter vcode2 dc = (floor(code / 4) % 2) * vdd_v
alter vcode3 dc = (floor(code / 8) % 2) * vdd_v
alter vcode4 dc = floor(code / 16) * vdd_v
alter rhold = 1e12
alter vforce dc = vdd_v
op
echo v_mid_v = $&v(vctrl)
destroy all
alter vcal_dn dc = vdd_v
op
echo v_minus_v = $&v(vctrl)
destroy all
alter vcal_dn dc = 0
alter vcal_up dc = vdd_v
op
echo v_plus_v = $&v(vctrl)
echo pump_done = 1
.endc
.end
