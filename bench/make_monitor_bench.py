# Monitor bench writer
from pathlib import Path

T = 5e-9
edge = 50e-12
warm = 3
thr = list(range(50, 251, 10))
offsets = [0]*warm + thr + [-o for o in thr] + [50]*8 + [-50]*8 + [250]*8 + [-250]*8 + [50]*8 + [-50]*8 + [250]*8 + [-250]*8
t0 = 2e-9
ncyc = len(offsets)
stop_lead = 4
ref_edges = []; fb_edges = []; clear_pulses = []
for k, o in enumerate(offsets):
    r = t0 + k*T
    ref_edges.append(r); fb_edges.append(r + o*1e-12)
    clear_pulses.append((r + 3.2e-9, r + 4.2e-9) if k >= warm else None)
# stopped fb: near zero offset, then fb stops
kd = ncyc
for i in range(stop_lead):
    r = t0 + (kd+i)*T
    ref_edges.append(r); fb_edges.append(r + 10e-12)
    clear_pulses.append((r + 3.2e-9, r + 4.2e-9))
stop_ref = t0 + (kd+stop_lead)*T   # first ref edge with no fb
stop_read = stop_ref + 2*T - 0.3e-9
nref_total = kd + stop_lead + 60
for i in range(stop_lead, nref_total - kd):
    ref_edges.append(t0 + (kd+i)*T)
tc = stop_read + 3e-9
# counter phases
count_cases = []
gate_edges = []  # (rise, fall)
clear_windows = [(t0 + k*T + 3.2e-9, t0 + k*T + 4.2e-9) for k in range(ncyc+stop_lead) if k >= warm]
clear_windows = [(t0, t0 + 12e-9)] + clear_windows
fbc = []
t = tc
for period, n1, n2 in ((5e-9, 13, 22), (1/232e6, 19, 14)):
    first = t
    # fb edges from 'first' on, regular
    nedges = 0
    def fbt(j): return first + j*period
    # clear
    cs = first + 0.5*period; ce = cs + 10e-9
    clear_windows.append((cs, ce))
    j0 = int((ce - first)/period) + 2
    g1 = fbt(j0) + period/4; g2 = g1 + n1*period
    r1 = g2 + 5*period
    cs2 = r1 + 1e-9; ce2 = cs2 + 10e-9
    clear_windows.append((cs2, ce2))
    j1 = int((ce2 - first)/period) + 2
    g3 = fbt(j1) + period/4; g4 = g3 + n2*period
    r2 = g4 + 5*period
    gate_edges += [(g1, g2), (g3, g4)]
    count_cases += [(ce, r1, n1), (ce2, r2, n2)]
    jend = int((r2 + 2e-9 - first)/period) + 1
    for j in range(jend):
        fbc.append(fbt(j))
    t = fbt(jend)
tstop = t + 2e-9
fb_edges += fbc

def pwl_inverted(edges, width, name):
    # a high pulse of 'width' starting at each edge, inverted for the bench inverter
    pts = [(0, 'vdd')]
    for e, w in zip(edges, width):
        pts += [(e - edge/2, 'vdd'), (e + edge/2, '0'), (e + w - edge/2, '0'), (e + w + edge/2, 'vdd')]
    return pts

def pwl_line(name, pos, neg, pts):
    s = f"V{name} {pos} {neg} pwl(\n"
    items = [f"{p[0]*1e12:.1f}p {{{p[1]}}}" if p[1] == 'vdd' else f"{p[0]*1e12:.1f}p 0" for p in pts]
    for i in range(0, len(items), 8):
        s += "+ " + " ".join(items[i:i+8]) + "\n"
    s += "+ )\n"
    return s

# waveforms driven through one bench inverter each, so the sources are inverted
ref_pts = pwl_inverted(ref_edges, [T/2]*len(ref_edges), 'ref')
fb_w = []
for i, e in enumerate(fb_edges):
    nxt = fb_edges[i+1] if i+1 < len(fb_edges) else e + T
    fb_w.append(min(T/2, (nxt - e)/2))
fb_pts = pwl_inverted(fb_edges, fb_w, 'fb')
clear_pts = pwl_inverted([a for a, b in clear_windows], [b-a for a, b in clear_windows], 'clear')
gate_pts = pwl_inverted([a for a, b in gate_edges], [b-a for a, b in gate_edges], 'gate')

test_offsets = offsets[warm:]
deck = []
deck.append("Phase monitor bench, real pfd and monitor with inverter-driven ref and fb\n")
deck.append("* Written by bench/make_monitor_bench.py: change that script and rerun it, not this deck.\n")
deck.append("* bench inverter\n.subckt bench_inv in out vdd vss\nXMn out in vss vss sg13_lv_nmos w=2u l=0.13u\nXMp out in vdd vdd sg13_lv_pmos w=4u l=0.13u\n.ends bench_inv\n")
deck.append("Vdd vdd 0 {vdd}\nVen pfd_en 0 {vdd}\n")
deck.append("\n* drive ref, fb, gate and clear\n")
for name, pts in (("ref", ref_pts), ("fb", fb_pts), ("gate", gate_pts), ("clear", clear_pts)):
    deck.append(pwl_line(name + "_source", name + "_source", "0", pts))
    deck.append(f"Xdrive_{name} {name}_source {name} vdd 0 bench_inv\n")
deck.append("""
* detector and monitor
Xpfd ref fb pfd_en up upb dn dnb vdd 0 pfd
Xmon ref up dn fb gate clear flag_up flag_dn cnt_clk cnt_q0 cnt_q1 vdd 0 monitor

* wire loads as in the top level, and 10 fF of pump input on each pump line
Cw_ref ref 0 10f
Cw_fb fb 0 12f
Cload_up up 0 16f
Cload_dn dn 0 16f
Cload_upb upb 0 14f
Cload_dnb dnb 0 14f
Cload_flags_up flag_up 0 5f
Cload_flags_dn flag_dn 0 5f
Cload_cnt_clk cnt_clk 0 5f
Cload_cnt_q0 cnt_q0 0 5f
Cload_cnt_q1 cnt_q1 0 5f

.options method=trap
""")
step = 10e-12
ctrl = []
ctrl.append(".control\nset num_threads=1\n")
ctrl.append(f"tran {step*1e12:.0f}p {tstop*1e9:.3f}n\n")
ctrl.append("linearize v(vdd) v(flag_up) v(flag_dn) v(cnt_clk) v(cnt_q0) v(cnt_q1)\n")
ctrl.append("let half = mean(v(vdd))/2\n")
ctrl.append("let step = time[1] - time[0]\nlet n = length(time)\n")
ctrl.append("let fu = v(flag_up) gt half\nlet fd = v(flag_dn) gt half\n")
# per-cycle read times
reads = [t0 + (warm + i)*T + 3.0e-9 for i in range(len(test_offsets))]
ctrl.append("\n* read both flags in each test cycle\n")
ctrl.append("compose offset values " + " ".join(str(abs(o)) for o in test_offsets) + "\n")
ctrl.append("compose lead values " + " ".join("1" if o > 0 else "0" for o in test_offsets) + "\n")
ctrl.append(f"let read = {t0*1e9 + warm*5 + 3.0:.3f}e-9 + 5e-9*vector({len(test_offsets)})\n")
ctrl.append("let index = floor(read/step + 0.5)\n")
ctrl.append("""let threshold_up_ps = 999
let threshold_dn_ps = 999
let false_flags = 0
let missed_flags = 0
let i = 0
while i < length(offset)
  let up_seen = fu[index[i]]
  let dn_seen = fd[index[i]]
  let o = offset[i]
  let ref_leads = lead[i]
  if i < 42
    if ref_leads > 0.5
      if up_seen > 0.5
        if o < threshold_up_ps
          let threshold_up_ps = o
        end
      end
    else
      if dn_seen > 0.5
        if o < threshold_dn_ps
          let threshold_dn_ps = o
        end
      end
    end
  else
    if o < 100
      let false_flags = false_flags + up_seen + dn_seen
    else
      let missed_flags = missed_flags + 1 - ref_leads*up_seen - (1 - ref_leads)*dn_seen
    end
  end
  let i = i + 1
end
""")
ctrl.append("\n* check that flag_up rises within two cycles of the stopped fb\n")
ctrl.append(f"let stopped_fb_missed = 1 - fu[floor({stop_read*1e9:.4f}e-9/step + 0.5)]\n")
ctrl.append("\n* rebuild each gated count from the counter clock and the Johnson state\n")
ctrl.append("let hi = v(cnt_clk) gt half\nlet q0 = v(cnt_q0) gt half\nlet q1 = v(cnt_q1) gt half\n")
ctrl.append("let later = hi[1,n-1]\nlet earlier = hi[0,n-2]\nlet moment = time[1,n-1]\nlet rise = (later - earlier) gt 0.5\n")
ctrl.append("let count_errors = 0\n")
ctrl.append("* decode q1 q0 = 00, 01, 11 and 10 as 0, 1, 2 and -1, since cnt_clk rose on entering 10\n")
for (cs, rd, expect) in count_cases:
    ctrl.append(f"let window = (moment gt {cs*1e9:.4f}e-9) and (moment lt {rd*1e9:.4f}e-9)\n")
    ctrl.append("let edges = floor(mean(rise * window) * (n-1) + 0.5)\n")
    ctrl.append(f"let r = floor({rd*1e9:.4f}e-9/step + 0.5)\n")
    ctrl.append("let state = q0[r] + 2*q1[r]\n")
    # decoding: q1 q0 = 00 -> 0, 01 -> 1, 11 -> 2, 10 -> 3 counted as -1 since cnt_clk rose on entering it
    ctrl.append("let low = (state eq 1) + 2*(state eq 3) - (state eq 2)\n")
    ctrl.append("let counted = 4*edges + low\n")
    ctrl.append(f"echo count {expect} read $&counted\n")
    ctrl.append(f"let count_errors = count_errors + (counted ne {expect})\n")
ctrl.append("""
echo threshold_up_ps = $&threshold_up_ps
echo threshold_dn_ps = $&threshold_dn_ps
echo false_flags = $&false_flags
echo missed_flags = $&missed_flags
echo count_errors = $&count_errors
echo stopped_fb_missed = $&stopped_fb_missed
.endc
.end
""")
(Path(__file__).resolve().parent / 'monitor.sp').write_text("".join(deck) + "".join(ctrl))
print(f'monitor.sp written: {tstop * 1e9:.1f} ns, {len(test_offsets)} test cycles, counts {[c[2] for c in count_cases]}')
