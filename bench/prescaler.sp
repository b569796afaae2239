* Ormeld prescaler alone, tank buffer to the counters' input

.param fin=5.4e9 modulus=0
.csparam vsupply={vdd}
.csparam nstep=32

vdd vdd 0 {vdd}
vdd_pre vdd_pre 0 {vdd}

* drive the buffer at the tank's lowest swing
* The osc bench's amp_diff_min_v is 0.326 V differential peak at slow_cold, the lowest over the CI corners and
* the crossings (Crossings of the ranges, Oscillator), so every corner uses 0.165 V a side, 2 mV above its
* half (design note on the prescaler's latch gain), as in the divider bench.
vtank_p src_p 0 sin({vdd} 0.165 {fin} 0 0 0)
vtank_n src_n 0 sin({vdd} 0.165 {fin} 0 0 180)
rsrc_p src_p tank_p 50
rsrc_n src_n tank_n 50
Xbufpre tank_p tank_n pre_p pre_n vdd 0 vcobuf

* hold the modulus as the counters would
* mc high divides by 3, low by 2.
vmc mc_src 0 {modulus*vdd}
rmc mc_src mc 1k

* divide, loaded by the counters' input
* The counters count with no swallow, and their own mc output goes nowhere.
Xpre pre_p pre_n mc pre_out vdd_pre 0 prescaler
Xcnt pre_out 0 0 mc_free fb_free vdd 0 counters

* add the top-level wires
Cw_tank_p tank_p 0 6f ; 30 um from the tank
Cw_tank_n tank_n 0 6f
Cw_pre_p pre_p 0 8f ; 40 um from the buffer
Cw_pre_n pre_n 0 8f
Cw_pre_out pre_out 0 6f ; 30 um to the counters
Cw_mc mc 0 6f ; 30 um from the counters

* start the first flop off its balanced point
* With no noise in the simulator, the symmetric latches sat at their balanced point for 5 ns at ss.
.ic v(xpre.a_p)=1.1 v(xpre.a_n)=0.6

.options method=trap
.control
set num_threads=1
let vhalf = vsupply/2
let settle = 3
let periods = 8

* list the cases as frequency in 100 MHz, ratio and group
* Group 0 holds the row's four cases, group 1 the sweep above 7.2 GHz, which runs while both ratios divide.
compose case_ghz10 values 54 54 72 72 76 76 80 80 84 84 88 88 92 92 96 96 100 100 104 104 108 108 112 112 116 116 120 120 124 124 128 128
compose case_ratio values 2 3 2 3 2 3 2 3 2 3 2 3 2 3 2 3 2 3 2 3 2 3 2 3 2 3 2 3 2 3 2 3
compose case_group values 0 0 0 0 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1
let count = length(case_ratio)

let errors = 0
let f_max_ghz = 0
let sweep_open = 1
let sweep_bad = 0
let power_mw = -1

let k = 0
while k < count
  let ghz10 = case_ghz10[k]
  let fhz = ghz10*1e8
  let ratio = case_ratio[k]
  let group = case_group[k]
  set ftext = "$&ghz10"
  set rtext = "$&ratio"
  if (group = 0) | (sweep_open > 0)
    let mod = ratio - 2
    alterparam modulus = $&mod
    alterparam fin = $&fhz
    reset
    let tstep = 1/(fhz*nstep)
    * allow 1 ns for the first edge to come through the buffer and latches
    let tstop = (settle + periods + 2)*ratio/fhz + 1e-9
    echo prescaler: f = {$ftext}00 MHz, divide by $rtext
    tran $&tstep $&tstop 0 $&tstep

    * count out rises first, so that no measure looks past the last edge
    let out_high = v(pre_out) gt vhalf
    let last = length(out_high) - 1
    let before = last - 1
    let out_up = (out_high[1,$&last] - out_high[0,$&before]) gt 0.5
    let rises = floor(mean(out_up)*length(out_up) + 0.5)

    * compare each out period after the settling ones with the ratio's input periods
    let bad = 0
    let j = settle + 1
    let t_prev = 0
    if rises > settle
      meas tran t_prev when v(pre_out)=$&vhalf rise=$&j
    end
    while j < settle + periods + 1
      let j = j + 1
      if j > rises
        let bad = bad + 1
      else
        let t_next = 0
        meas tran t_next when v(pre_out)=$&vhalf rise=$&j
        let cycles = (t_next - t_prev)*fhz
        if abs(cycles - ratio) > 0.5
          let bad = bad + 1
        end
        let t_prev = t_next
      end
    end
    echo errors_f{$ftext}_r{$rtext} = $&bad

    * read the power at 7.2 GHz divided by 3
    if (ghz10 = 72) & (ratio = 3)
      let t_from = settle*ratio/fhz
      meas tran i_pre avg i(vdd_pre) from=$&t_from to=$&tstop
      let power_mw = -i_pre*vsupply*1e3
    end

    * add the result to its figure
    * A sweep frequency counts once both ratios divide there.
    if group = 0
      let errors = errors + bad
    else
      let sweep_bad = sweep_bad + bad
      if ratio = 3
        if sweep_bad = 0
          let f_max_ghz = ghz10/10
        else
          let sweep_open = 0
        end
        let sweep_bad = 0
      end
    end
    if (group = 0) & (ratio = 3) & (ghz10 = 72)
      if errors = 0
        let f_max_ghz = 7.2
      else
        let sweep_open = 0
      end
    end
  end
  let k = k + 1
end

echo errors = $&errors
echo power_mw = $&power_mw
echo f_max_ghz = $&f_max_ghz
.endc
.end
