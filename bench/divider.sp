* Ormeld divider, tank buffer to the detector input

.param fin=5.4e9 sel0=1 sel1=0
.csparam vsupply={vdd}
.csparam nstep=32

vdd vdd 0 {vdd}
vdd_pre vdd_pre 0 {vdd}

* drive the buffer at the tank's lowest swing
* The osc bench's amp_diff_min_v is 0.326 V differential peak at slow_cold, the lowest over the CI corners and
* the crossings (Crossings of the ranges, Oscillator), so every corner uses 0.165 V a side, 2 mV above its
* half (design note on the prescaler's latch gain).
vtank_p src_p 0 sin({vdd} 0.165 {fin} 0 0 0)
vtank_n src_n 0 sin({vdd} 0.165 {fin} 0 0 180)
rsrc_p src_p tank_p 50
rsrc_n src_n tank_n 50
Xbufpre tank_p tank_n pre_p pre_n vdd 0 vcobuf

* set the swallow count as the logic does
vs0 s0_src 0 {sel0*vdd}
vs1 s1_src 0 {sel1*vdd}
rs0 s0_src s0 1k
rs1 s1_src s1 1k

* divide and drive fb
* The prescaler has a supply of its own so that its current can be read.
Xpre pre_p pre_n mc pre_out vdd_pre 0 prescaler
Xcnt pre_out s0 s1 mc fb_pre vdd 0 counters
Xfbdrv fb_pre fb vdd 0 clkdrv

* load fb with the detector, the monitor buffer and the wire
XMmon_n fb_mon fb 0 0 sg13_lv_nmos w=0.5u l=0.13u
XMmon_p fb_mon fb vdd vdd sg13_lv_pmos w=1u l=0.13u
Cmon_next fb_mon 0 4f ; the monitor's second inverter
Cpfd_fb fb 0 15f ; detector gates
Cw_fb fb 0 10f ; 50 um to the detector and the monitor

* add the top-level wires
Cw_tank_p tank_p 0 6f ; 30 um from the tank
Cw_tank_n tank_n 0 6f
Cw_pre_p pre_p 0 8f ; 40 um from the buffer
Cw_pre_n pre_n 0 8f
Cw_pre_out pre_out 0 6f ; 30 um to the counters
Cw_mc mc 0 6f ; 30 um back to the prescaler
Cw_fb_pre fb_pre 0 4f ; 20 um to the edge driver

.options method=trap
.control
set num_threads=1
let vhalf = vsupply/2
let settle = 1

* list the cases as frequency in 100 MHz, N and the figure they count in
* Groups: 0 the locked cases, 1 the self-test N, 2 the highest band, 3 the sweep above 7.2 GHz.
compose case_ghz10 values 54 54 62 64 72 72 54 54 72 72 65 67 69 65 67 69 76 80 86
compose case_n values 31 32 31 32 31 32 30 33 30 33 31 31 31 32 32 32 33 33 33
compose case_group values 0 0 0 0 0 0 1 1 1 1 2 2 2 2 2 2 3 3 3
let count = length(case_n)

let errors = 0
let errors_selftest = 0
let errors_band_top = 0
let f_max_ghz = 0
let sweep_open = 0
let power_mw = -1

let k = 0
while k < count
  let ghz10 = case_ghz10[k]
  let fhz = ghz10*1e8
  let n = case_n[k]
  let group = case_group[k]
  set ftext = "$&ghz10"
  set ntext = "$&n"
  let run = (group lt 3) + (sweep_open gt 0)
  if run
    let s = n - 30
    let b0 = s - 2*floor(s/2)
    let b1 = floor(s/2)
    alterparam sel0 = $&b0
    alterparam sel1 = $&b1
    alterparam fin = $&fhz
    reset
    let periods = 3 - (group gt 1)
    let tstep = 1/(fhz*nstep)
    let tstop = (settle + periods + 1.3)*n/fhz
    echo divider: f = {$ftext}00 MHz, N = $ntext
    tran $&tstep $&tstop 0 $&tstep

    * count fb rises first, so that no measure looks past the last edge
    let fb_high = v(fb) gt vhalf
    let last = length(fb_high) - 1
    let before = last - 1
    let fb_up = (fb_high[1,$&last] - fb_high[0,$&before]) gt 0.5
    let rises = floor(mean(fb_up)*length(fb_up) + 0.5)

    * compare each fb period after the settling ones with n input periods
    let bad = 0
    let j = settle + 1
    let t_prev = 0
    if rises > settle
      meas tran t_prev when v(fb)=$&vhalf rise=$&j
    end
    while j < settle + periods + 1
      let j = j + 1
      if j > rises
        let bad = bad + 1
      else
        let t_next = 0
        meas tran t_next when v(fb)=$&vhalf rise=$&j
        let cycles = (t_next - t_prev)*fhz
        if abs(cycles - n) > 0.5
          let bad = bad + 1
        end
        let t_prev = t_next
      end
    end
    echo errors_f{$ftext}_n{$ntext} = $&bad

    * read the prescaler power on the 6.2 GHz product case
    if ghz10 = 62
      let t_from = settle*n/fhz
      meas tran i_pre avg i(vdd_pre) from=$&t_from to=$&tstop
      let power_mw = -i_pre*vsupply*1e3
    end

    * add the result to its figure
    * The sweep runs only while every frequency below it divides, starting from 7.2 GHz at N = 33.
    if group = 0
      let errors = errors + bad
    end
    if group = 1
      let errors_selftest = errors_selftest + bad
      if (ghz10 = 72) & (n = 33) & (bad = 0)
        let f_max_ghz = 7.2
        let sweep_open = 1
      end
    end
    if group = 2
      let errors_band_top = errors_band_top + bad
    end
    if group = 3
      if bad = 0
        let f_max_ghz = ghz10/10
      else
        let sweep_open = 0
      end
    end
  end
  let k = k + 1
end

echo errors = $&errors
echo errors_selftest = $&errors_selftest
echo errors_band_top = $&errors_band_top
echo prescaler_power_mw = $&power_mw
echo f_max_ghz = $&f_max_ghz
.endc
.end
