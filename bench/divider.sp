* Ormeld divider, prescaler and counters from 5.4 to 7.2 GHz

.param fin=5.4e9 sel0=1 sel1=0 ncount=31
.csparam vsupply={vdd}
.csparam nstep=50

vdd vdd 0 {vdd}

* drive the buffer as the tank would, through a small source resistance
vtank_p src_p 0 sin({vdd} 0.3 {fin} 0 0 0)
vtank_n src_n 0 sin({vdd} 0.3 {fin} 0 0 180)
rsrc_p src_p tank_p 50
rsrc_n src_n tank_n 50
Xbufpre tank_p tank_n pre_p pre_n vdd 0 vcobuf

* set the swallow count
vs0 s0_src 0 {sel0*vdd}
vs1 s1_src 0 {sel1*vdd}
rs0 s0_src s0 1k
rs1 s1_src s1 1k

Xpre pre_p pre_n mc pre_out vdd 0 prescaler
Xcnt pre_out s0 s1 mc fb vdd 0 counters

* top-level wires and the PFD and monitor on fb
Cw_tank_p tank_p 0 6f
Cw_tank_n tank_n 0 6f
Cw_pre_p pre_p 0 8f
Cw_pre_n pre_n 0 8f
Cw_pre_out pre_out 0 6f
Cw_mc mc 0 6f
Cw_fb fb 0 12f
Cload_fb fb 0 25f

.options method=trap
.control
set num_threads=1
let errors = 0
let vhalf = vsupply/2
let periods = 6

* run the band edges for both N, and each product frequency for its own N
foreach ghz10 54 62 64 72
foreach n 31 32
let skip = ($ghz10 eq 62 and $n eq 32) or ($ghz10 eq 64 and $n eq 31)
if skip = 0
  let fhz = $ghz10*1e8
  if $n = 31
    alterparam sel0 = 1
    alterparam sel1 = 0
  else
    alterparam sel0 = 0
    alterparam sel1 = 1
  end
  alterparam fin = $&fhz
  reset
  let tstep = 1/(fhz*nstep)
  let tstop = (periods + 3)*$n/fhz
  tran $&tstep $&tstop

  * count fb rises first, so that no measure runs past the last edge
  let fb_high = v(fb) gt vhalf
  let last = length(fb_high) - 1
  let before = last - 1
  let fb_up = (fb_high[1,$&last] - fb_high[0,$&before]) gt 0.5
  let rises = floor(mean(fb_up)*length(fb_up) + 0.5)
  let pre_high = v(pre_out) gt vhalf
  let pre_up = (pre_high[1,$&last] - pre_high[0,$&before]) gt 0.5
  let pre_rises = floor(mean(pre_up)*length(pre_up) + 0.5)

  * compare each fb period after the first two with n input periods
  let bad = 0
  let total = 0
  let measured = 0
  let k = 3
  if rises >= 3
    meas tran t_prev when v(fb)=$&vhalf rise=3
  end
  while k < periods + 3
    let k = k + 1
    if k > rises
      let bad = bad + 1
    else
      meas tran t_next when v(fb)=$&vhalf rise=$&k
      let cycles = (t_next - t_prev)*fhz
      let total = total + cycles
      let measured = measured + 1
      if abs(cycles - $n) > 0.5
        let bad = bad + 1
      end
      let t_prev = t_next
    end
  end
  let errors = errors + bad

  * time fb against the prescaler output
  * The edge that clocks fb is the last prescaler rise 200 to 600 ps before it. A shorter
  * window would catch the next prescaler edge, which at 7.2 GHz comes before fb.
  if rises >= 4 and pre_rises >= 10
    meas tran t_fb when v(fb)=$&vhalf rise=4
    let t_from = t_fb - 600e-12
    let t_to = t_fb - 200e-12
    let t_pre = 0
    meas tran t_pre when v(pre_out)=$&vhalf rise=last from=$&t_from to=$&t_to
    let t_low = 0
    meas tran t_low when v(fb)=$&vhalf fall=1 from=$&t_fb
    if t_pre > t_from
      let delay = (t_fb - t_pre)*1e12
      echo delay_f{$ghz10}_n{$n}_ps = $&delay
    end
    if t_low > t_fb
      let high = (t_low - t_fb)*1e9
      echo high_f{$ghz10}_n{$n}_ns = $&high
    end
  end
  if measured > 0
    let ratio = total/measured
    echo ratio_f{$ghz10}_n$n = $&ratio
  end
  echo errors_f{$ghz10}_n$n = $&bad
end
end
end
echo errors = $&errors
.endc
.end
