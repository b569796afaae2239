"""Monitor bench writer"""
from pathlib import Path

PERIOD = 5e-9
EDGE = 50e-12
START = 2e-9
WARM_CYCLES = 3
SCAN_OFFSETS_PS = list(range(50, 251, 10))
BURST = 8
STOP_LEAD_CYCLES = 4
STOP_TAIL_CYCLES = 60
CLEAR_FROM = 3.2e-9
CLEAR_UNTIL = 4.2e-9
READ_AT = 3.0e-9
TIME_STEP = 10e-12


def test_offsets():
    """fb minus ref at the detector, in ps, for every test cycle after the warm-up."""
    scan = SCAN_OFFSETS_PS + [-offset for offset in SCAN_OFFSETS_PS]
    bursts = []
    for _ in range(2):
        for offset in (50, -50, 250, -250):
            bursts += [offset] * BURST
    return scan, bursts


def pulse_points(starts, widths, high_first):
    """PWL corners of one pulse of each width from each start, as (time, level) pairs."""
    idle, active = ("vdd", "0") if high_first else ("0", "vdd")
    points = [(0.0, idle)]
    for start, width in zip(starts, widths):
        points += [(start - EDGE / 2, idle), (start + EDGE / 2, active),
                   (start + width - EDGE / 2, active), (start + width + EDGE / 2, idle)]
    return points


def pwl_source(name, points, shifted=False):
    """A PWL source line; shifted times move with the fb_shift parameter."""
    items = []
    for time, level in points:
        value = "{vdd}" if level == "vdd" else "0"
        stamp = f"{{{time * 1e12:.1f}p+fb_shift}}" if shifted and time > 0 else f"{time * 1e12:.1f}p"
        items.append(f"{stamp} {value}")
    lines = [f"V{name} {name} 0 pwl("]
    for first in range(0, len(items), 6):
        lines.append("+ " + " ".join(items[first:first + 6]))
    lines.append("+ )")
    return "\n".join(lines) + "\n"


def build():
    scan, bursts = test_offsets()
    offsets = [0] * WARM_CYCLES + scan + bursts
    cycles = len(offsets)

    # lock both clocks, then sweep and burst the offset, clearing the flags in every test cycle
    ref_edges = [START + cycle * PERIOD for cycle in range(cycles)]
    fb_edges = [edge + offset * 1e-12 for edge, offset in zip(ref_edges, offsets)]
    clear_windows = [(START, START + 12e-9)]
    clear_windows += [(edge + CLEAR_FROM, edge + CLEAR_UNTIL) for edge in ref_edges[WARM_CYCLES:]]

    # run near zero offset, then stop fb while ref goes on
    for cycle in range(cycles, cycles + STOP_LEAD_CYCLES):
        edge = START + cycle * PERIOD
        ref_edges.append(edge)
        fb_edges.append(edge + 10e-12)
        clear_windows.append((edge + CLEAR_FROM, edge + CLEAR_UNTIL))
    stop_ref = START + (cycles + STOP_LEAD_CYCLES) * PERIOD
    stop_read = stop_ref + 2 * PERIOD - 0.3e-9
    for cycle in range(cycles + STOP_LEAD_CYCLES, cycles + STOP_LEAD_CYCLES + STOP_TAIL_CYCLES):
        ref_edges.append(START + cycle * PERIOD)

    # count fb edges through the gate at 200 and 232 MHz, two windows each, the first not a multiple of 4
    count_cases = []
    gate_windows = []
    count_edges = []
    begin = stop_read + 3e-9
    for fb_period, first_count, second_count in ((5e-9, 13, 22), (1 / 232e6, 19, 14)):
        read_after = begin
        for count in (first_count, second_count):
            clear_start = read_after + (0.5 * fb_period if read_after == begin else 1e-9)
            clear_end = clear_start + 10e-9
            clear_windows.append((clear_start, clear_end))
            first_edge = int((clear_end - begin) / fb_period) + 2
            gate_open = begin + first_edge * fb_period + fb_period / 4
            gate_close = gate_open + count * fb_period
            read_after = gate_close + 5 * fb_period
            gate_windows.append((gate_open, gate_close))
            count_cases.append((clear_end, read_after, count))
        last_edge = int((read_after + 2e-9 - begin) / fb_period) + 1
        count_edges += [begin + index * fb_period for index in range(last_edge)]
        begin += last_edge * fb_period
    stop_time = begin + 2e-9
    fb_edges += count_edges

    # shape the sources, fb high for half its period or half the gap to the next edge
    fb_widths = []
    for index, edge in enumerate(fb_edges):
        following = fb_edges[index + 1] if index + 1 < len(fb_edges) else edge + PERIOD
        fb_widths.append(min(PERIOD / 2, (following - edge) / 2))
    ref_points = pulse_points(ref_edges, [PERIOD / 2] * len(ref_edges), high_first=False)
    fb_points = pulse_points(fb_edges, fb_widths, high_first=True)
    clear_points = pulse_points([a for a, _ in clear_windows], [b - a for a, b in clear_windows], high_first=True)
    gate_points = pulse_points([a for a, _ in gate_windows], [b - a for a, b in gate_windows], high_first=True)

    deck = ["Phase monitor bench, real refbuf, clkdrv, detector and monitor\n",
            "* Written by bench/make_monitor_bench.py: change that script and rerun it, not this deck.\n\n",
            ".param fb_shift=0\n\n"]
    deck.append("""* supply
Vdd vdd 0 {vdd}
Ven pfd_en 0 {vdd}

* the logic's output stage for gate and clear
.subckt logic_driver in out vdd vss
XMn out in vss vss sg13_lv_nmos w=1u l=0.13u
XMp out in vdd vdd sg13_lv_pmos w=2u l=0.13u
.ends logic_driver

* the counters' last inverter on fb
.subckt fb_inverter in out vdd vss
XMn out in vss vss sg13_lv_nmos w=1u l=0.13u
XMp out in vdd vdd sg13_lv_pmos w=2u l=0.13u
.ends fb_inverter

* the pump's switch drivers on up, upb, dn and dnb
.subckt pump_inputs up upb dn dnb vdd vss
XMup_n up_gate up vss vss sg13_lv_nmos w=2u l=0.13u
XMup_p up_gate up vdd vdd sg13_lv_pmos w=4u l=0.13u
XMupb_n upb_gate upb vss vss sg13_lv_nmos w=3u l=0.13u
XMupb_p upb_gate upb vdd vdd sg13_lv_pmos w=2.7u l=0.13u
XMdn_n dn_gate dn vss vss sg13_lv_nmos w=1.5u l=0.13u
XMdn_p dn_gate dn vdd vdd sg13_lv_pmos w=5u l=0.13u
XMdnb_n dnb_gate dnb vss vss sg13_lv_nmos w=1.5u l=0.13u
XMdnb_p dnb_gate dnb vdd vdd sg13_lv_pmos w=5u l=0.13u
Cup_gate up_gate vss 10f ; steering switch gates and wire
Cupb_gate upb_gate vss 10f
Cdn_gate dn_gate vss 10f
Cdnb_gate dnb_gate vss 10f
.ends pump_inputs

""")
    deck.append("* reference from a 50 ohm source through refbuf and the detector driver\n")
    deck.append(pwl_source("ref_source", ref_points))
    deck.append("""Rref_source ref_source ref_in 50
Xrefbuf ref_in ref_pre clk_logic vdd 0 refbuf
Xrefdrv ref_pre ref vdd 0 clkdrv
Cload_clk_logic clk_logic 0 5f ; logic clock input

* feedback from a TSPC output stage through the counters' last inverter and the detector driver
""")
    deck.append(pwl_source("fb_source", fb_points, shifted=True))
    deck.append("""Rfb_source fb_source p1 3k
Cload_p1 p1 0 2f ; the counter gates on p1
Xfb_inverter p1 fb_pre vdd 0 fb_inverter
XMload_e2 vdd fb_pre vdd vdd sg13_lv_pmos w=0.8u l=0.13u ; the counter's e stage
XMload_e5 0 fb_pre 0 0 sg13_lv_nmos w=0.3u l=0.13u
Xfbdrv fb_pre fb vdd 0 clkdrv

* gate and clear from the logic
""")
    deck.append(pwl_source("gate_source", gate_points))
    deck.append("Xgate_driver gate_source gate vdd 0 logic_driver\n")
    deck.append(pwl_source("clear_source", clear_points))
    deck.append("Xclear_driver clear_source clear vdd 0 logic_driver\n")
    deck.append("""
* detector, monitor and the pump's inputs
Xpfd ref fb pfd_en up upb dn dnb vdd 0 pfd
Xmon ref up dn fb gate clear flag_up flag_dn cnt_clk cnt_q0 cnt_q1 vdd 0 monitor
Xpump up upb dn dnb vdd 0 pump_inputs

* wire loads of the top level, and the logic's inputs
Cw_ref ref 0 10f
Cw_fb fb 0 10f
Cw_ref_pre ref_pre 0 4f
Cw_fb_pre fb_pre 0 4f
Cw_up up 0 6f
Cw_dn dn 0 6f
Cw_upb upb 0 4f
Cw_dnb dnb 0 4f
Cload_flag_up flag_up 0 5f
Cload_flag_dn flag_dn 0 5f
Cload_cnt_clk cnt_clk 0 5f
Cload_cnt_q0 cnt_q0 0 5f
Cload_cnt_q1 cnt_q1 0 5f

* start the detector idle and the reference divider in one state
.ic v(up)=0 v(dn)=0 v(upb)={vdd} v(dnb)={vdd} v(xrefbuf.toggle)={vdd} v(xrefbuf.s1)=0 v(xrefbuf.s2)=0

""")

    scan_cycles = len(scan)
    test = offsets[WARM_CYCLES:]
    reads = [ref_edges[WARM_CYCLES + index] + READ_AT for index in range(len(test))]
    control = [".control\nset num_threads=1\noption method=trap noinit\n"]
    control.append(f"""
* find the skew of the two paths at zero offset over the warm-up cycles
tran {TIME_STEP * 1e12:.0f}p {(START + WARM_CYCLES * PERIOD) * 1e9:.3f}n
let half = v(vdd)[0] / 2
let path_skew = 1
meas tran path_skew trig v(ref) val=half rise={WARM_CYCLES} targ v(fb) val=half rise={WARM_CYCLES}
if abs(path_skew) gt 200e-12
  echo monitor bench: no fb edge near the reference edge in the warm-up
  quit 1
end
let path_skew_ps = 1e12 * path_skew
echo path_skew_ps = $&path_skew_ps
let shift_s = -path_skew
alterparam fb_shift = $&shift_s
reset

* run the whole sequence with the fb source moved by the path skew
destroy all
tran {TIME_STEP * 1e12:.0f}p {stop_time * 1e9:.3f}n
let half = v(vdd)[0] / 2
""")
    control.append(f"""
* check the applied skew on the first and the last scan cycle
let first_skew = 1
let last_skew = 1
meas tran first_skew trig v(ref) val=half rise={WARM_CYCLES + 1} targ v(fb) val=half rise={WARM_CYCLES + 1}
meas tran last_skew trig v(ref) val=half rise={WARM_CYCLES + scan_cycles // 2} targ v(fb) val=half rise={WARM_CYCLES + scan_cycles // 2}
let first_error_ps = 1e12 * first_skew - {test[0]}
let last_error_ps = 1e12 * last_skew - {test[scan_cycles // 2 - 1]}
echo skew_error_ps = $&first_error_ps $&last_error_ps
if abs(first_error_ps) gt 3 or abs(last_error_ps) gt 3
  echo monitor bench: the applied skew is more than 3 ps off
  quit 1
end

linearize v(vdd) v(flag_up) v(flag_dn) v(cnt_clk) v(cnt_q0) v(cnt_q1)
let half = mean(v(vdd)) / 2
let step = time[1] - time[0]
let points = length(time)
let flag_up_high = v(flag_up) gt half
let flag_dn_high = v(flag_dn) gt half

* read both flags in each test cycle
""")
    control.append("compose offset values " + " ".join(str(abs(o)) for o in test) + "\n")
    control.append("compose ref_leads values " + " ".join("1" if o > 0 else "0" for o in test) + "\n")
    control.append(f"let read_time = {reads[0] * 1e9:.4f}e-9 + {PERIOD * 1e9:g}e-9 * vector({len(test)})\n")
    control.append("let read_index = floor(read_time / step + 0.5)\n")
    control.append(f"""let threshold_up_ps = 999
let threshold_dn_ps = 999
let false_flags = 0
let missed_flags = 0
let cycle = 0
while cycle < length(offset)
  let up_seen = flag_up_high[read_index[cycle]]
  let dn_seen = flag_dn_high[read_index[cycle]]
  let size = offset[cycle]
  let leading = ref_leads[cycle]
  if cycle < {scan_cycles}
    if leading > 0.5
      if up_seen > 0.5
        if size < threshold_up_ps
          let threshold_up_ps = size
        end
      end
    else
      if dn_seen > 0.5
        if size < threshold_dn_ps
          let threshold_dn_ps = size
        end
      end
    end
  else
    if size < 100
      let false_flags = false_flags + up_seen + dn_seen
    else
      let missed_flags = missed_flags + 1 - leading * up_seen - (1 - leading) * dn_seen
    end
  end
  let cycle = cycle + 1
end

* check that flag_up rises within two cycles of the stopped fb
let stopped_fb_missed = 1 - flag_up_high[floor({stop_read * 1e9:.4f}e-9 / step + 0.5)]

* rebuild each gated count from the counter clock and the Johnson state
let clock_high = v(cnt_clk) gt half
let q0_high = v(cnt_q0) gt half
let q1_high = v(cnt_q1) gt half
let later = clock_high[1, points - 1]
let earlier = clock_high[0, points - 2]
let moment = time[1, points - 1]
let clock_rise = (later - earlier) gt 0.5
let count_errors = 0
* decode q1 q0 = 00, 01, 11 and 10 as 0, 1, 2 and -1, because cnt_clk rose on entering 10
""")
    for clear_end, read_time, expected in count_cases:
        control.append(f"let window = (moment gt {clear_end * 1e9:.4f}e-9) and (moment lt {read_time * 1e9:.4f}e-9)\n")
        control.append("let clock_edges = floor(mean(clock_rise * window) * (points - 1) + 0.5)\n")
        control.append(f"let read_index = floor({read_time * 1e9:.4f}e-9 / step + 0.5)\n")
        control.append("let state = q0_high[read_index] + 2 * q1_high[read_index]\n")
        control.append("let low_bits = (state eq 1) + 2 * (state eq 3) - (state eq 2)\n")
        control.append("let counted = 4 * clock_edges + low_bits\n")
        control.append(f"echo count {expected} read $&counted\n")
        control.append(f"let count_errors = count_errors + (counted ne {expected})\n")
    control.append("""
echo threshold_up_ps = $&threshold_up_ps
echo threshold_dn_ps = $&threshold_dn_ps
echo false_flags = $&false_flags
echo missed_flags = $&missed_flags
echo count_errors = $&count_errors
echo stopped_fb_missed = $&stopped_fb_missed
.endc
.end
""")
    path = Path(__file__).resolve().parent / "monitor.sp"
    path.write_text("".join(deck) + "".join(control))
    counts = [case[2] for case in count_cases]
    print(f"monitor.sp written: {stop_time * 1e9:.1f} ns, {len(test)} test cycles, counts {counts}")


if __name__ == "__main__":
    build()
