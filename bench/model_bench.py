"""Model bench"""

import argparse
import csv
import math
import os
import re
import resource
import shutil
import subprocess
import sys
import threading
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "py"))

from ormeld import budget, calibration, fit, model_run, spice_noise, spur, varactor_bias, vco_noise  # noqa: E402
from ormeld.loop import Loop, filter_response, unity_gain, vtune_impedance  # noqa: E402
from ormeld.measure import MeasureError, read_wrdata  # noqa: E402

OSDI = ["psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi"]
# simulations side by side; the jobs that wait on them run in threads of their own
WORKERS = 4
THREADS = 16
RANGE_MARGIN = 0.35
CURVE_POINTS = 7
# The pump's table spans vdd/2 +- 0.3 V, which holds the control range of every curve up to vdd = 1.3 V.
ICP_HALF_SPAN = 0.3
ICP_POINTS = 7

# The step is close to the loop bench's 3.2 ps, so the trapezoidal rule lowers the
# oscillator frequency by about the same 0.1 % in both.
TUNE_STEP = 3e-12
# At tt and -40 C one band's run stopped with "Timestep too small" at 3 ps and ran through at 2.5 ps, so a run
# that stops so is repeated once at the smaller step, and the log says so.
TUNE_RETRY_STEP = 2.5e-12
TUNE_STOP = 6e-9
TUNE_START = 2.5e-9
KICK = 0.15

PERIOD = 5e-9
FIRST_EDGE = 2e-9
WINDOW_BEFORE = 2e-9
READ_AFTER = 2.8e-9
CLEAR_AFTER = 3.0e-9
CLEAR_WIDTH = 1.0e-9
REF_EDGE = 100e-12
FB_EDGE = 50e-12
STATIC_STEP = 10e-12
MONITOR_STEP = 20e-12
STATIC_OFFSETS = [0, 0, 0, 0, -20e-12, -20e-12, 0, 0, 20e-12, 20e-12]
STATIC_FROM = 2

# fb reaches the detector about 40 ps sooner than ref behind the input buffer,
# so the static run starts from that, and the monitor run from the measured skew
SKEW_GUESS = -40e-12
MONITOR_OFFSETS = [k * 10e-12 for k in range(6, 26)]

SAMPLING_DELAY = 2.5e-9
CODE_GUARD = 4

# The reference's own noise is the user's; the budget assumes this floor for it.
REFERENCE_FLOOR = -150.0
# white supply noise on vdd from 10 kHz to 100 MHz, the level that the review of the varactor bias takes
SUPPLY_NOISE = 30e-9
VARACTOR_BIAS = "varactor bias"
# The ripple on vdd at the reference frequency is the user's; the second spur figure takes this peak.
SUPPLY_RIPPLE = 10e-3
# The pump's gate is a rectangle up to its 100th harmonic, 20 GHz, beyond which its switching edges of
# tens of picoseconds leave little of a rectangle's spectrum.
GATE_HARMONICS = 100
RIPPLE_HARMONICS = 3
EDGE_FIT_TOP = 1e9

FILTER_GROUPS = [("R1", ["xlpf.xr1"]), ("R3", ["xlpf.xr3"]), ("vforce", ["xvforce."])]
PUMP_GROUPS = [("pump", ["xcp."]), ("pump DAC", ["xcpdac."]), ("bias", ["xbias."])]

# Clock edges whose noise the budget counts, by part of the clock paths: each edge's node is held at vdd/2
# with the stage's inputs switched and the next stage's output still at its old level (1 for vdd, 0 for
# ground). Nodes in the part's dict of sources are driven by the deck's own sources.
EDGE_PARTS = {
    1: ({"ref_source": "vref", "fb": "vfb"}, [
        ("refbuf_in", "refbuf", "xrefbuf.ref_early", {"ref_source": 1, "ref_pre": 0}),
        ("refbuf_out", "refbuf", "ref_pre", {"xrefbuf.ref_early": 0, "xrefdrv.mid": 1}),
        ("ref_drv_in", "ref driver", "xrefdrv.mid", {"ref_pre": 1, "ref": 0}),
        ("ref_drv_out", "ref driver", "ref", {"xrefdrv.mid": 0, "xpfd.upb_core": 1}),
        ("pfd_up_fire", "detector", "xpfd.upb_core", {"ref": 1, "xpfd.armed_up": 1, "up": 0}),
        ("pfd_up_out", "detector", "up", {"xpfd.upb_core": 0, "xcp.gate_main": 1})]),
    2: ({"pre_out": "vpre"}, [
        ("counter_q0", "counters", "xcnt.q0", {"pre_out": 1, "xcnt.ay": 1, "xcnt.q0b": 0}),
        ("counter_q0b", "counters", "xcnt.q0b", {"xcnt.q0": 0, "xcnt.p1": 1}),
        ("counter_p1", "counters", "xcnt.p1", {"xcnt.q0b": 1, "xcnt.dy": 1, "fb_pre": 0}),
        ("counter_out", "counters", "fb_pre", {"xcnt.p1": 0, "xfbdrv.mid": 1})]),
    3: ({"fb_pre": "vfb_pre", "ref": "vref"}, [
        ("fb_drv_in", "fb driver", "xfbdrv.mid", {"fb_pre": 1, "fb": 0}),
        ("fb_drv_out", "fb driver", "fb", {"xfbdrv.mid": 0, "xpfd.dnb_core": 1}),
        ("pfd_dn_fire", "detector", "xpfd.dnb_core", {"fb": 1, "xpfd.armed_dn": 1, "dn": 0}),
        ("pfd_dn_out", "detector", "dn", {"xpfd.dnb_core": 0, "xcp.gate_dn_dummy": 1})]),
}

ERROR_LINE = re.compile(r"\bError\b|Timestep too small|simulation\(s\) aborted|Segmentation")


def log(message):
    print(f"model: {message}", file=sys.stderr, flush=True)


class SimulationError(RuntimeError):
    pass


class Simulator:
    """Runs the fit decks, each in a folder of its own, on the corner's header and cells.

    At most workers simulations run at once, whichever threads start them.
    """

    def __init__(self, folder, workers=WORKERS):
        self.folder = Path(folder)
        self.header = Path(os.environ["SIGNOFF_HEADER"]).resolve()
        self.netlist = Path(os.environ["SIGNOFF_NETLIST"]).resolve()
        self.osdi = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.tech/ngspice/osdi"
        self.slots = threading.BoundedSemaphore(workers)
        self.cpu = {}

    def each(self, function, items):
        """function(item) for every item, side by side, in order; raises the first failure."""
        items = list(items)
        with ThreadPoolExecutor(max_workers=max(1, len(items))) as pool:
            return list(pool.map(function, items))

    def run(self, name, deck, params="", extra=None):
        work = self.folder / name
        if work.exists():
            shutil.rmtree(work)
        work.mkdir(parents=True)
        (work / ".spiceinit").write_text("".join(f"osdi {self.osdi / item}\n" for item in OSDI))
        (work / "setup.spice").write_text(f".include {self.header}\n.include {self.netlist}\n")
        (work / "params.spice").write_text(params)
        for file_name, text in (extra or {}).items():
            (work / file_name).write_text(text)
        shutil.copy(ROOT / "bench" / deck, work / deck)
        with self.slots, open(work / "run.log", "w") as out:
            log(f"{name}: ngspice {deck}")
            process = subprocess.Popen(["ngspice", "-b", deck], cwd=work, stdout=out, stderr=subprocess.STDOUT)
            _, status, usage = os.wait4(process.pid, 0)
        process.returncode = os.waitstatus_to_exitcode(status)
        self.cpu[name] = usage.ru_utime + usage.ru_stime
        text = (work / "run.log").read_text(errors="replace")
        bad = [line for line in text.splitlines() if ERROR_LINE.search(line)]
        if process.returncode != 0 or bad:
            detail = bad[0].strip() if bad else f"exit status {process.returncode}"
            raise SimulationError(f"{name}: {detail}; see {work / 'run.log'}")
        return work


# Pump, forcing and filter

def measure_pump(sim):
    params = (f".csparam cal_code={calibration.CAL_CODE}\n"
              f".csparam held_from={-ICP_HALF_SPAN:.6g} held_step={2 * ICP_HALF_SPAN / (ICP_POINTS - 1):.6g} "
              f"held_points={ICP_POINTS}\n")
    work = sim.run("pump", "fit_pump.sp", params)
    figures = fit.read_figures(work / "run.log", ["icp_n", "v_mid_v", "v_minus_v", "v_plus_v", "pump_done"])
    if figures["icp_n"] != ICP_POINTS:
        raise fit.FitError(f"the pump ran {figures['icp_n']:g} held voltages, not {ICP_POINTS}")
    table = fit.pump_table(figures)

    # keep the currents at the held Vmid, the middle point, for the calibration and the detector runs
    v_held = float(table.volts[ICP_POINTS // 2])
    up = [table.current("up", c, v_held) for c in range(fit.CODES)]
    down = [table.current("dn", c, v_held) for c in range(fit.CODES)]

    # Take each side's current where the forcing holds it. A forced voltage beyond the table takes the
    # current at its end, as the loop model does, so that a wrong forcing still gives its figures.
    code = calibration.CAL_CODE
    v_minus, v_plus = figures["v_minus_v"], figures["v_plus_v"]
    r_force = fit.force_resistance(v_minus, v_plus, table.current("up", code, v_plus, hold_ends=True),
                                   table.current("dn", code, v_minus, hold_ends=True))
    if v_minus < table.volts[0] or v_plus > table.volts[-1]:
        log(f"pump: the forced vctrl {v_minus:.4f} to {v_plus:.4f} V leaves the table's {table.volts[0]:.3f} to "
            f"{table.volts[-1]:.3f} V, so the currents at its ends stand for it")
    log(f"pump: {up[code] * 1e6:.1f} uA up and {down[code] * 1e6:.1f} uA down at code {code} and "
        f"{v_held:.4f} V, vctrl {v_minus:.4f}, {figures['v_mid_v']:.4f}, {v_plus:.4f} V")
    for c in (0, code, fit.CODES - 1):
        log(f"pump: code {c} from {table.volts[0]:.3f} to {table.volts[-1]:.3f} V, up "
            + ", ".join(f"{a * 1e6:.2f}" for a in table.up[c]) + " uA, down "
            + ", ".join(f"{a * 1e6:.2f}" for a in table.down[c]) + " uA")
    return {"up": up, "down": down, "table": table, "v_mid": figures["v_mid_v"], "v_minus": v_minus,
            "v_plus": v_plus, "r_force": r_force}


def pump_values(pump):
    """The pump's entries of the model's parameter file: the Vmid currents and the table against vctrl."""
    return {**{f"icp_up_c{c}": pump["up"][c] for c in range(fit.CODES)},
            **{f"icp_dn_c{c}": pump["down"][c] for c in range(fit.CODES)},
            **fit.pump_params(pump["table"])}


def measure_filter(sim):
    work = sim.run("filter", "fit_filter.sp")
    fit.read_figures(work / "run.log", ["filter_done"])
    ctrl = read_wrdata(work / "filter_ctrl.dat")
    tune = read_wrdata(work / "filter_tune.dat")
    if not np.array_equal(ctrl["freq"], tune["freq"]):
        raise fit.FitError("the two filter sweeps have different frequencies")
    result, worst = fit.fit_filter(ctrl["freq"], ctrl["y11_re"] + 1j * ctrl["y11_im"],
                                   ctrl["y21_re"] + 1j * ctrl["y21_im"], tune["y22_re"] + 1j * tune["y22_im"])
    log(f"filter: R1 {result.r1:.0f}, C1 {result.c1 * 1e12:.2f} pF, C2 {result.c2 * 1e12:.3f} pF, "
        f"R3 {result.r3:.0f}, C3 {result.c3 * 1e12:.3f} pF, worst misfit {worst * 100:.3f} %")
    return result


# Tuning curves

def measure_band(sim, name, band, points, vdd):
    """Frequency, vtune and varactor load at each control voltage, each point a run of its own."""
    def tuning_params(volts, step):
        return (f".param b0={band & 1} b1={band >> 1 & 1} b2={band >> 2 & 1} kick={KICK} vc={volts:.5f}\n"
                f".csparam step_s={step} stop_s={TUNE_STOP}\n"
                ".control\n"
                f"set points = ( {volts:.5f} )\n"
                ".endc\n")

    def measure_point(item):
        k, volts = item
        run = name if len(points) == 1 else f"{name}_p{k}"

        # repeat a run that lost its time step once, at the smaller step
        try:
            work = sim.run(run, "fit_tuning.sp", tuning_params(volts, TUNE_STEP))
        except SimulationError as error:
            if "Timestep too small" not in str(error):
                raise
            log(f"{run}: stopped with timestep too small at {TUNE_STEP * 1e12:g} ps, "
                f"repeated at {TUNE_RETRY_STEP * 1e12:g} ps")
            work = sim.run(run, "fit_tuning.sp", tuning_params(volts, TUNE_RETRY_STEP))
        figures = fit.read_figures(work / "run.log", ["c_load_p0", "points_done"])
        if figures["points_done"] != 1:
            raise fit.FitError(f"{run}: {figures['points_done']:g} of 1 point ran")
        data = read_wrdata(work / "point0.dat")
        v_mean, hertz = fit.tank_frequency(data["time"], data["tank"], data["v(vtune)"], TUNE_START)
        load = figures["c_load_p0"]
        if load <= 0:
            raise fit.FitError(f"{run}: varactor load {load:g} F at {volts:.3f} V")
        log(f"band {band} at {volts:.4f} V (vtune {v_mean:.4f} V): {hertz / 1e9:.5f} GHz, "
            f"varactor {load * 1e15:.0f} fF")
        return {"set": volts, "volts": v_mean, "hertz": hertz, "load": load}

    return sim.each(measure_point, enumerate(points))


def curve_voltages(vdd):
    """Points of a full curve other than the middle one, which the Vmid run supplies."""
    volts = np.linspace(RANGE_MARGIN, vdd - RANGE_MARGIN, CURVE_POINTS)
    return [float(v) for k, v in enumerate(volts) if k != CURVE_POINTS // 2]


def bands_to_fit(f_vmid):
    """Bands that the search keeps for N = 31 and 32, and any within two counts of them."""
    chosen = set()
    target = fit.search_target()
    for n in (31, 32):
        best, visited = fit.predicted_band(f_vmid, n)
        counts = fit.search_counts(f_vmid, n)
        distance = {b: abs(fit.mean_count(f, n, calibration.SEARCH_GATE) - target) for b, f in f_vmid.items()}
        close = [b for b in distance if b != best and distance[b] <= distance[best] + 2]
        chosen.update([best] + close)
        log(f"N = {n}: search visits {visited} with counts {[counts[b] for b in visited]}, keeps band {best}"
            + (f", close call with {close}" if close else ""))
    return sorted(chosen)


def build_curves(vmid_points, full_points):
    measured = {}
    curves = {}
    for band, rows in full_points.items():
        points = [(r["volts"], r["hertz"]) for r in rows + vmid_points[band]]
        volts = [v for v, _ in points]
        curves[band] = fit.fit_curve(band, points, min(volts), max(volts))
        measured[band] = (vmid_points[band][0]["volts"], vmid_points[band][0]["hertz"])
        log(f"band {band}: fitted through {len(points)} points, worst residual "
            f"{curves[band].residual() / 1e6:.2f} MHz")
    for band, rows in vmid_points.items():
        if band in curves:
            continue
        v_mid, f_mid = rows[0]["volts"], rows[0]["hertz"]
        shape = fit.nearest_measured(f_mid, measured)
        curves[band] = fit.borrowed_curve(band, v_mid, f_mid, curves[shape])
        log(f"band {band}: Vmid point with the shape of band {shape}")
    return curves


def varactor_load(rows, volts):
    ordered = sorted(rows, key=lambda r: r["set"])
    return float(np.interp(volts, [r["set"] for r in ordered], [r["load"] for r in ordered]))


# Detector and monitor

def pwl(name, node, edges, high_first, vdd, edge):
    """Source that switches at each (time, level) pair with the given edge time."""
    start = vdd if high_first else 0.0
    points = [(0.0, start)]
    for when, level in edges:
        before = points[-1][1]
        points += [(when - edge / 2, before), (when + edge / 2, level * vdd)]
    items = [f"{t * 1e12:.3f}p {v:.4f}" for t, v in points]
    lines = [f"{name} {node} 0 pwl("]
    lines += ["+ " + " ".join(items[k:k + 6]) for k in range(0, len(items), 6)]
    lines.append("+ )")
    return "\n".join(lines) + "\n"


def detector_sources(offsets, vdd, skew):
    """ref, fb and clear sources for one cycle per offset; skew is subtracted from the fb times."""
    ref_edges, fb_edges, clear_edges = [], [], []
    for k, offset in enumerate(offsets):
        ref = FIRST_EDGE + k * PERIOD
        fb = ref + offset - skew
        ref_edges += [(ref, 1), (ref + PERIOD / 2, 0)]
        fb_edges += [(fb, 0), (fb + PERIOD / 2, 1)]
        clear_edges += [(ref + CLEAR_AFTER, 1), (ref + CLEAR_AFTER + CLEAR_WIDTH, 0)]
    return (pwl("Vref", "ref_source", ref_edges, False, vdd, REF_EDGE)
            + pwl("Vfb", "fb_source", fb_edges, True, vdd, FB_EDGE)
            + pwl("Vclear", "clear_source", clear_edges, False, vdd, FB_EDGE))


def run_detector(sim, name, offsets, vdd, skew, step):
    code = calibration.CAL_CODE
    stop = FIRST_EDGE + len(offsets) * PERIOD
    params = (".param " + " ".join(f"c{k}={code >> k & 1}" for k in range(5))
              + f" step_s={step} stop_s={stop}\n")
    work = sim.run(name, "fit_pfd.sp", params, {"sources.spice": detector_sources(offsets, vdd, skew)})
    fit.read_figures(work / "run.log", ["pfd_done"])
    data = read_wrdata(work / "pfd.dat")
    starts = [FIRST_EDGE + k * PERIOD - WINDOW_BEFORE for k in range(len(offsets))]
    ref = fit.cycle_edges(data["time"], data["v(ref)"], vdd / 2, starts, PERIOD)
    fb = fit.cycle_edges(data["time"], data["v(fb)"], vdd / 2, starts, PERIOD)
    return data, starts, ref, fb


def measure_detector(sim, vdd):
    data, starts, ref, fb = run_detector(sim, "pfd_static", STATIC_OFFSETS, vdd, SKEW_GUESS, STATIC_STEP)
    up = fit.cycle_edges(data["time"], data["v(up)"], vdd / 2, starts, PERIOD)
    dn = fit.cycle_edges(data["time"], data["v(dn)"], vdd / 2, starts, PERIOD)
    offsets = fb[:, 0] - ref[:, 0]
    skew = SKEW_GUESS + float(np.mean(offsets - np.array(STATIC_OFFSETS)))
    charges = fit.cycle_charge(data["time"], data["i(vhold)"], starts, PERIOD)
    keep = slice(STATIC_FROM, None)
    static = fit.zero_charge_offset(offsets[keep], charges[keep])
    delay = float(np.mean(np.concatenate([up[keep, 0] - ref[keep, 0], dn[keep, 0] - fb[keep, 0]])))
    reset = float(np.mean(np.minimum(up[keep, 1], dn[keep, 1]) - np.maximum(up[keep, 0], dn[keep, 0])))
    if delay <= 0 or reset <= 0:
        raise fit.FitError(f"detector delay {delay * 1e12:.1f} ps and reset {reset * 1e12:.1f} ps")
    log(f"detector: delay {delay * 1e12:.1f} ps, reset {reset * 1e12:.1f} ps, static offset "
        f"{static * 1e12:.2f} ps, fb less ref path delay {skew * 1e12:.1f} ps")

    # take the pump's current over a period at the zero-charge offset for the reference spur
    waves = [spur.cycle_waveform(data["time"], data["i(vhold)"], start, PERIOD) for start in starts[keep]]
    ripple = spur.harmonics(spur.zero_charge_waveform(waves, offsets[keep], static), RIPPLE_HARMONICS)
    log(f"detector: pump current at the zero-charge offset, code {calibration.CAL_CODE}, "
        + ", ".join(f"{abs(line) * 1e6:.3f}" for line in ripple) + " uA peak at the first harmonics of 200 MHz")

    sweep = [0.0, 0.0] + MONITOR_OFFSETS + [-o for o in MONITOR_OFFSETS]
    data, starts, ref, fb = run_detector(sim, "pfd_monitor", sweep, vdd, skew, MONITOR_STEP)
    offsets = fb[:, 0] - ref[:, 0]
    reads = np.array(starts) + WINDOW_BEFORE + READ_AFTER
    flag_up = np.interp(reads, data["time"], data["v(flag_up)"]) > vdd / 2
    flag_dn = np.interp(reads, data["time"], data["v(flag_dn)"]) > vdd / 2
    # skip the first read, which still holds the flags' power-up state
    index = np.arange(len(sweep))
    lags = (index >= 2) & (index < 2 + len(MONITOR_OFFSETS))
    leads = index >= 2 + len(MONITOR_OFFSETS)
    if np.any(flag_dn[lags]) or np.any(flag_up[leads]) or flag_up[1] or flag_dn[1]:
        raise fit.FitError("the monitor raised a flag at zero offset or of the wrong sign")
    threshold_up = fit.threshold(offsets[lags], flag_up[lags])
    threshold_dn = fit.threshold(offsets[leads], flag_dn[leads])
    log(f"monitor: thresholds {threshold_up * 1e12:.0f} ps with fb late, {threshold_dn * 1e12:.0f} ps with fb early")
    return {"delay": delay, "reset": reset, "static": static, "threshold_up": threshold_up,
            "threshold_dn": threshold_dn, "ripple": ripple}


# Noise sources

INSTANCE_CELLS = {"xrefbuf": "refbuf", "xrefdrv": "clkdrv", "xfbdrv": "clkdrv", "xpfd": "pfd", "xcp": "cp",
                  "xcnt": "counters"}
PUMP_NODES = ["xcp.replica", "xcp.vbnc"]


def check_nodes(netlist, names):
    """Fail on an internal node that the cell's netlist does not hold, which a hold would leave floating."""
    text = Path(netlist).read_text().lower()
    for name in names:
        if "." not in name:
            continue
        instance, node = name.split(".", 1)
        match = re.search(rf"^\.subckt {INSTANCE_CELLS[instance]}\b(.*?)^\.ends", text, re.M | re.S)
        if match is None or not re.search(rf"(?<![\w.]){re.escape(node)}(?![\w.])", match.group(1)):
            raise SimulationError(f"the noise runs hold {name}, but cell {INSTANCE_CELLS[instance]} "
                                  f"has no node {node}")


def edge_runs(part, vdd):
    """Hold elements and runs of one part's edges, included by noise_edges.sp.

    Every node that an edge holds gets a zero-volt probe, a bench CCVS that turns the probe's current into
    the noise output, and a source behind 1e12 ohm that is brought to 1 mohm for the runs that hold it.
    """
    sources, edges = EDGE_PARTS[part]
    nodes = []
    for _, _, node, holds in edges:
        nodes += [n for n in [node, *holds] if n not in sources and n not in nodes]
    index = {node: k for k, node in enumerate(nodes)}
    lines = []
    for node, k in index.items():
        lines += [f"Vp{k} {node} hn{k} 0", f"Rh{k} hn{k} hs{k} 1e12", f"Vh{k} hs{k} 0 dc 0 ac 0",
                  f"Hm{k} hm{k} 0 Vp{k} 1"]
    lines += ["", ".control"]
    for name, _, node, holds in edges:
        k = index[node]
        held = [n for n in [node, *holds] if n not in sources]
        lines.append(f"* {name}")
        lines += [f"alter {source} dc = {holds.get(n, 0) * vdd:.6g}" for n, source in sources.items()]
        for n, level in holds.items():
            if n not in sources:
                lines += [f"alter vh{index[n]} dc = {level * vdd:.6g}", f"alter rh{index[n]} = 1e-3"]
        lines += [f"alter vh{k} dc = {vdd / 2:.6g}", f"alter rh{k} = 1e-3", f"alter vh{k} acmag = 1",
                  "op", f"let current = i(vp{k})", f"echo edge_{name}_a = $&current", "destroy all",
                  f"noise v(hm{k}) vh{k} dec 10 1e3 1e11", "setplot previous",
                  f"wrdata edge_{name}.dat onoise_spectrum inoise_spectrum", "destroy all",
                  f"alter vh{k} acmag = 0"]
        lines += [f"alter rh{index[n]} = 1e12" for n in held]
        lines.append("")
    lines += [f"echo edges_part{part}_done = 1", ".endc"]
    return "\n".join(lines) + "\n"


def measure_edges(sim, part, vdd, icp, v_lock):
    """Noise current, node capacitance and crossing time of each edge of one part of the clock paths."""
    _, edges = EDGE_PARTS[part]
    check_nodes(sim.netlist, [n for _, _, node, holds in edges for n in [node, *holds]] + PUMP_NODES)
    params = f".param part={part} s0=1 s1=0 icp={icp:.6g} v_lock={v_lock:.5f}\n"
    work = sim.run(f"noise_edges{part}", "noise_edges.sp", params, {"edges.spice": edge_runs(part, vdd)})
    figures = fit.read_figures(work / "run.log", [f"edge_{name}_a" for name, *_ in edges]
                               + [f"edges_part{part}_done"])
    result = []
    for name, group, _, _ in edges:
        data = read_wrdata(work / f"edge_{name}.dat")
        freq, output = data["frequency"], data["onoise_spectrum"]
        current = abs(figures[f"edge_{name}_a"])
        capacitance = budget.node_capacitance(freq, output / data["inoise_spectrum"])
        crossing = capacitance * vdd / (2 * current)
        low = freq <= EDGE_FIT_TOP
        white, flicker = budget.white_flicker(freq[low], output[low] ** 2)
        log(f"edge {name}: {current * 1e3:.3f} mA into {capacitance * 1e15:.1f} fF, {crossing * 1e12:.1f} ps to "
            f"the threshold, {budget.edge_jitter(white, current, crossing) * 1e15:.1f} fs rms an edge (estimate)")
        result.append({"name": name, "group": group, "current": current, "crossing": crossing, "white": white,
                       "flicker": flicker})
    return result


def measure_pump_noise(sim, name, code, v_lock):
    """Pump output current noise by group (A^2/Hz) in lock, from the replica node between edges.

    The replica amplifier holds the sink at the source's current, and the source less the sink current
    flows into the replica node between edges and into vctrl during the reset pulse, over which the
    amplifier's output holds. That current is the replica node's voltage noise times its capacitance.
    """
    check_nodes(sim.netlist, PUMP_NODES)
    params = ".param " + " ".join(f"c{k}={code >> k & 1}" for k in range(5)) + f" v_lock={v_lock:.5f}\n"
    work = sim.run(name, "noise_pump.sp", params)
    figures = fit.read_figures(work / "run.log", ["replica_v", "hold_a", "pump_noise_done"])
    impedance = read_wrdata(work / "pump_replica_z.dat")
    magnitude = np.hypot(impedance["z_re"], impedance["z_im"])
    capacitance = budget.node_capacitance(impedance["freq"], 1 / magnitude, 3e8, 3e9)
    freq, devices = spice_noise.device_spectra(spice_noise.read_raw(work / "pump_noise.raw"))
    groups = spice_noise.group(devices, PUMP_GROUPS, "pump code inputs")
    scale = (2 * math.pi * freq * capacitance) ** 2
    log(f"{name}: replica at {figures['replica_v']:.4f} V against {v_lock:.4f} V, {capacitance * 1e12:.3f} pF, "
        f"idle current {figures['hold_a'] * 1e9:.1f} nA")
    return freq, {label: values * scale for label, values in groups.items()}


def measure_filter_noise(sim, name, v_lock, load):
    """Voltage noise on vtune (V^2/Hz) by group, the pump open and the varactor load in place."""
    work = sim.run(name, "noise_filter.sp", f".param c_load={load:.6g} v_lock={v_lock:.5f}\n")
    fit.read_figures(work / "run.log", ["vtune_v", "filter_noise_done"])
    freq, devices = spice_noise.device_spectra(spice_noise.read_raw(work / "filter_noise.raw"))
    return freq, spice_noise.group(devices, FILTER_GROUPS, "filter capacitors and select")


def lock_point(curves, blocks, n, band, code):
    """Operating point of the locked loop for one N, with the band and code that the logic chose."""
    pump = blocks["pump"]
    curve = curves[band]
    v_lock = fit.lock_voltage(curve, n * calibration.REFERENCE_HZ)
    icp = pump["table"].mean(code, v_lock)
    load = varactor_load(blocks["points"][band], v_lock)
    return {"n": n, "band": band, "code": code, "v_lock": v_lock, "kv": curve.kv(v_lock), "icp": icp,
            "icp_mid": (pump["up"][code] + pump["down"][code]) / 2, "load": load, "shape_of": curve.shape_of}


def measure_noise(sim, pool, points, vdd):
    """Oscillator, pump and filter noise at each N's lock point, the oscillator's first as the longest."""
    jobs = {}
    for n, point in points.items():
        jobs[("oscillator", n)] = pool.submit(vco_noise.measure, sim, point["band"], point["v_lock"], vdd,
                                              f"vco_noise_n{n}")
    for n, point in points.items():
        jobs[("pump", n)] = pool.submit(measure_pump_noise, sim, f"noise_pump_n{n}", point["code"], point["v_lock"])
        jobs[("filter", n)] = pool.submit(measure_filter_noise, sim, f"noise_filter_n{n}", point["v_lock"],
                                          point["load"])
    return {key: job.result() for key, job in jobs.items()}


# Model runs

def run_models(work, binary, params_path, pool):
    jobs = {}
    for n in (31, 32):
        run_folder = work / f"n{n}"
        run_folder.mkdir(exist_ok=True)
        log(f"model run for N = {n}")
        jobs[n] = pool.submit(model_run.run, binary, params_path, n, run_folder)
    return {n: job.result() for n, job in jobs.items()}


# Bench

def measure_blocks(sim, vdd, pool, noise):
    """Every block measurement that the fit needs, and the edges' noise."""

    # measure the detector, whose two runs take longest, the pump and the filter
    detector_job = pool.submit(measure_detector, sim, vdd)
    pump_job = pool.submit(measure_pump, sim)
    filter_job = pool.submit(measure_filter, sim)
    pump = pump_job.result()

    # find each band's frequency at the forced Vmid
    vmid_jobs = {b: pool.submit(measure_band, sim, f"band{b}_vmid", b, [pump["v_mid"]], vdd)
                 for b in range(fit.BANDS)}

    # measure the clock edges' noise beside the tuning runs
    code = calibration.CAL_CODE
    icp = (pump["up"][code] + pump["down"][code]) / 2
    edge_jobs = [pool.submit(measure_edges, sim, part, vdd, icp, pump["v_mid"])
                 for part in (EDGE_PARTS if noise else [])]
    vmid_points = {b: job.result() for b, job in vmid_jobs.items()}

    # take whole curves in the bands the search will keep
    bands = bands_to_fit({b: rows[0]["hertz"] for b, rows in vmid_points.items()})
    full_jobs = {b: pool.submit(measure_band, sim, f"band{b}_curve", b, curve_voltages(vdd), vdd)
                 for b in bands}
    full_points = {b: job.result() for b, job in full_jobs.items()}
    points = {b: rows + full_points.get(b, []) for b, rows in vmid_points.items()}
    return {"pump": pump, "filter": filter_job.result(), "detector": detector_job.result(),
            "vmid_points": vmid_points, "full_points": full_points, "points": points,
            "edges": [edge for job in edge_jobs for edge in job.result()]}


def fit_model(blocks, corner, vdd):
    """Curves, expected results and the parameter file's values."""
    pump, detector, loop_filter = blocks["pump"], blocks["detector"], blocks["filter"]
    curves = build_curves(blocks["vmid_points"], blocks["full_points"])
    expect = {}
    alternative = {}
    loads = {}
    for n in (31, 32):
        band = fit.nearest_band(curves, pump["v_mid"], n)
        expect[n] = (band, fit.expected_code(curves[band], pump["v_minus"], pump["v_plus"], n))
        alt = fit.close_band(curves, pump["v_mid"], n)
        alternative[n] = (-1, -1) if alt is None else (
            alt, fit.expected_code(curves[alt], pump["v_minus"], pump["v_plus"], n).code)
        loads[n] = varactor_load(blocks["points"][band], fit.lock_voltage(curves[band], n * calibration.REFERENCE_HZ))
    values = {
        "corner": corner, "vdd": vdd, "f_ref_hz": calibration.REFERENCE_HZ,
        **pump_values(pump),
        "pfd_reset_s": detector["reset"], "pfd_delay_s": detector["delay"], "static_offset_s": detector["static"],
        "r1_ohm": loop_filter.r1, "c1_f": loop_filter.c1, "c2_f": loop_filter.c2,
        "r3_ohm": loop_filter.r3, "c3_f": loop_filter.c3, "c_varactor_f": (loads[31] + loads[32]) / 2,
        "v_mid_v": pump["v_mid"], "v_minus_v": pump["v_minus"], "v_plus_v": pump["v_plus"],
        "r_force_ohm": pump["r_force"],
        "threshold_up_s": detector["threshold_up"], "threshold_dn_s": detector["threshold_dn"],
        "expect_band_n31": expect[31][0], "expect_band_n32": expect[32][0],
        "expect_code_n31": expect[31][1].code, "expect_code_n32": expect[32][1].code,
        "expect_band_alt_n31": alternative[31][0], "expect_band_alt_n32": alternative[32][0],
        "expect_code_alt_n31": alternative[31][1], "expect_code_alt_n32": alternative[32][1],
    }
    comments = [f"Ormeld model parameters at {corner}, fitted by the model bench",
                "c_varactor_f is the mean of the vtune loads at the two lock points, with the oscillator's C3",
                "c3_f is what the lpf cell adds on vtune, its wire alone, because C3 sits in the oscillator"]
    comments += [f"band {b} has one measured point and the shape of band {c.shape_of}"
                 for b, c in sorted(curves.items()) if c.shape_of != b]
    return curves, expect, values, comments


def report(models, curves, blocks):
    """Linear loop at each N's lock point with the band and code that the logic chose."""
    points = {}
    for n, figures in sorted(models.items()):
        band, code = int(figures["band"]), int(figures["code"])
        if figures["lock"] != 1 or not (0 <= band < fit.BANDS and 0 <= code < fit.CODES):
            raise SimulationError(f"the model run for N = {n} ended with lock {figures['lock']}, "
                                  f"band {band} and code {code}")
        point = points[n] = lock_point(curves, blocks, n, band, code)
        bandwidth, margin = unity_gain(locked_loop(point, blocks))
        clearance = min(code, fit.CODES - 1 - code)
        print(f"bw_n{n}_mhz = {bandwidth / 1e6:.4f}")
        print(f"pm_n{n}_deg = {margin:.2f}")
        print(f"band_n{n} = {band}")
        print(f"code_n{n} = {code}")
        print(f"cal_fail_n{n} = {int(figures['cal_fail'])}")
        print(f"code_clearance_n{n} = {clearance}")
        print(f"kv_local_n{n}_mhz_per_v = {point['kv'] / 1e6:.2f}")
        print(f"v_lock_n{n}_v = {point['v_lock']:.4f}")
        print(f"v_lock_from_mid_n{n}_mv = {(point['v_lock'] - blocks['pump']['v_mid']) * 1e3:+.1f}")
        print(f"icp_n{n}_ua = {point['icp'] * 1e6:.2f}")
        print(f"icp_mid_n{n}_ua = {point['icp_mid'] * 1e6:.2f}")
        print(f"c_varactor_n{n}_ff = {point['load'] * 1e15:.0f}")
        log(f"N = {n}: lock {(point['v_lock'] - blocks['pump']['v_mid']) * 1e3:+.1f} mV from Vmid, where the pump "
            f"gives {point['icp'] * 1e6:.2f} uA at code {code} against {point['icp_mid'] * 1e6:.2f} uA at Vmid "
            f"({(point['icp'] / point['icp_mid'] - 1) * 100:+.2f} %)")
        if point["shape_of"] != band:
            log(f"N = {n}: band {band} has one measured point, so its local Kv comes from band {point['shape_of']}")
        if clearance < CODE_GUARD:
            log(f"N = {n}: code {code} is {clearance} codes from a clamp, {CODE_GUARD - clearance} short")
    print(f"lock_time_us = {max(f['lock_time_us'] for f in models.values()):.2f}")
    return points


def locked_loop(point, blocks):
    return Loop(icp=point["icp"], kv_hz_per_v=point["kv"], n=point["n"], delay=SAMPLING_DELAY,
                loopfilter=blocks["filter"], c_varactor=point["load"])


def pump_lines(point, blocks):
    """The pump's current lines at the zero-charge offset, at the lock point's code."""
    # the pulses' current follows the code and vctrl, so the lines measured at the calibration code and the
    # held Vmid are scaled to the current at the lock point
    pump = blocks["pump"]
    code = calibration.CAL_CODE
    measured_at = (pump["up"][code] + pump["down"][code]) / 2
    return blocks["detector"]["ripple"] * point["icp"] / measured_at


def report_spur(points, blocks):
    """Sideband at 200 MHz from the pump's current at the zero-charge offset through the filter."""
    f_ref = calibration.REFERENCE_HZ
    levels = {}
    for n, point in sorted(points.items()):
        lines = pump_lines(point, blocks)
        harmonics = f_ref * np.arange(1, len(lines) + 1)
        ripple = np.abs(lines * filter_response(locked_loop(point, blocks), harmonics))
        levels[n] = spur.spur_dbc(point["kv"], float(ripple[0]), f_ref)
        log(f"spur: N = {n}, ripple on vtune " + ", ".join(f"{v * 1e6:.3f}" for v in ripple)
            + f" uV peak at {', '.join(f'{f / 1e6:.0f}' for f in harmonics)} MHz, "
            f"sideband at {f_ref / 1e6:.0f} MHz {levels[n]:.1f} dBc")
        print(f"spur_n{n}_dbc = {levels[n]:.2f}")
    print(f"spur_dbc = {max(levels.values()):.2f}")


def noise_budget(point, blocks, pump_noise, filter_noise, oscillator):
    """Budget of every source at one N's lock point."""
    n = point["n"]
    f_ref = calibration.REFERENCE_HZ
    freq = budget.log_grid()
    sources = [budget.Source(f"reference {REFERENCE_FLOOR:.0f} dBc/Hz assumed", budget.INPUT,
                             budget.reference_floor(freq, REFERENCE_FLOOR))]

    # edges of the reference and feedback paths, by block
    edges = {}
    for edge in blocks["edges"]:
        psd = budget.edge_phase(freq, edge["white"], edge["flicker"], edge["current"], edge["crossing"], f_ref)
        edges[edge["group"]] = edges.get(edge["group"], 0) + psd
    sources += [budget.Source(group, budget.INPUT, psd) for group, psd in edges.items()]

    # pump, DAC and bias, which flow into the filter during the reset pulse only
    duty = blocks["detector"]["reset"] * f_ref
    pump_freq, pump_groups = pump_noise
    for label, values in pump_groups.items():
        current = budget.gated(freq, pump_freq, values, duty, f_ref, GATE_HARMONICS)
        sources.append(budget.Source(label, budget.INPUT, budget.pump_phase(current, point["icp"])))

    # filter and forcing on vtune
    filter_freq, filter_groups = filter_noise
    sources += [budget.Source(label, budget.VTUNE, budget.interpolate(freq, filter_freq, values))
                for label, values in filter_groups.items()]

    # oscillator in this N's band at its lock voltage, the tail current also through vtune on the real filter
    transfer = tail_transfer(point, blocks, oscillator, freq)
    sources += [budget.Source(f"oscillator {name}", budget.OSCILLATOR, values)
                for name, values in vco_noise.psd(oscillator, freq, transfer).items()]
    sources.append(budget.Source("supply pushing", budget.OSCILLATOR,
                                 budget.pushing(freq, oscillator.pushing_hz_per_v, SUPPLY_NOISE)))
    sources.append(budget.Source(VARACTOR_BIAS, budget.OSCILLATOR, varactor_bias.phase_psd(oscillator.bias, freq)))
    return budget.evaluate(locked_loop(point, blocks), sources, n * f_ref, freq)


def report_varactor_bias(budgets, oscillators=None):
    """The varactor bias's item at each N, the jitter that the budget gives without it and, with the oscillators'
    measurements, the devices with the largest share of the item."""
    for n, result in sorted(budgets.items()):
        rows = [row for row in result.rows if row.name == VARACTOR_BIAS]
        if len(rows) != 1:
            raise SimulationError(f"the budget at N = {n} has no row {VARACTOR_BIAS!r}")
        without = result.jitter_s * math.sqrt(max(1 - rows[0].share, 0.0))
        log(f"{VARACTOR_BIAS} at N = {n}: {rows[0].jitter_s * 1e15:.1f} fs ({rows[0].share * 100:.1f} %), jitter "
            f"{result.jitter_s * 1e12:.4f} ps with it and {without * 1e12:.4f} ps without (estimate)")
        print(f"varactor_bias_n{n}_fs = {rows[0].jitter_s * 1e15:.2f}")
        if oscillators is not None:
            shares = varactor_bias.device_shares(oscillators[n].bias, result.freq, rows[0].output_psd)
            log(f"{VARACTOR_BIAS} at N = {n}, largest devices: " + ", ".join(
                f"{device} {share * 100:.0f} %" for device, share in shares))


def tail_transfer(point, blocks, oscillator, freq):
    return vco_noise.tail_transfer(oscillator, freq, vtune_impedance(locked_loop(point, blocks), freq), point["kv"])


def tail_budget(point, blocks, oscillator):
    """The tail current's items alone: its white and flicker parts with vtune held, the path through vtune
    alone, and both paths together, each summed over the tail sources."""
    freq = budget.log_grid()
    currents = vco_noise.tail_psd(oscillator, freq)
    if not currents:
        raise SimulationError(f"the oscillator measurement at N = {point['n']} has no tail sources")
    current = sum(currents.values())
    white, flicker = vco_noise.tail_parts(freq, current)
    held = abs(oscillator.hertz_per_amp) ** 2 / freq ** 2
    both = tail_transfer(point, blocks, oscillator, freq)
    through_vtune = both - oscillator.hertz_per_amp
    items = [("white", white * held), ("flicker", flicker * held),
             ("vtune", current * np.abs(through_vtune) ** 2 / freq ** 2),
             ("total", current * np.abs(both) ** 2 / freq ** 2)]
    sources = [budget.Source(name, budget.OSCILLATOR, values) for name, values in items]
    result = budget.evaluate(locked_loop(point, blocks), sources, point["n"] * calibration.REFERENCE_HZ, freq)
    return {row.name: row.jitter_s for row in result.rows}


def report_tail(points, blocks, noise):
    for n, point in sorted(points.items()):
        oscillator = noise[("oscillator", n)]
        items = tail_budget(point, blocks, oscillator)
        log(f"tail current at N = {n}: {oscillator.hertz_per_amp * 1e-9:+.3f} MHz/mA with vtune held and "
            f"{oscillator.charge_per_amp * 1e12:+.4f} fC/mA into the varactors; white {items['white'] * 1e15:.1f} fs "
            f"and flicker {items['flicker'] * 1e15:.1f} fs with vtune held, {items['vtune'] * 1e15:.1f} fs through "
            f"vtune alone, {items['total'] * 1e15:.1f} fs by both paths (estimate)")
        for name in ("white", "flicker", "vtune", "total"):
            print(f"tail_{name}_n{n}_fs = {items[name] * 1e15:.2f}")


def report_supply_spur(points, blocks, noise):
    """Sideband at 200 MHz from the pump's ripple and the user's ripple on vdd through the measured pushing."""
    f_ref = calibration.REFERENCE_HZ
    levels = {}
    for n, point in sorted(points.items()):
        line = pump_lines(point, blocks)[0]
        ripple = float(np.abs(line * filter_response(locked_loop(point, blocks), f_ref)))
        pushing = noise[("oscillator", n)].pushing_hz_per_v
        levels[n] = spur.supply_spur_dbc(point["kv"], ripple, pushing, SUPPLY_RIPPLE, f_ref)
        log(f"spur: N = {n}, {SUPPLY_RIPPLE * 1e3:.0f} mV at {f_ref / 1e6:.0f} MHz on vdd through "
            f"{pushing / 1e6:.1f} MHz/V gives {spur.sideband_dbc(abs(pushing) * SUPPLY_RIPPLE, f_ref):.1f} dBc alone "
            f"and {levels[n]:.1f} dBc with the pump's ripple, the two at the phase where they add")
        print(f"spur_supply_n{n}_dbc = {levels[n]:.2f}")
    print(f"spur_supply_dbc = {max(levels.values()):.2f}")


def write_budget(folder, corner, budgets):
    """The budget by source for both N, and the output phase noise by source for each N."""
    path = folder / f"budget_{corner}.csv"
    with open(path, "w", newline="") as handle:
        handle.write(f"# jitter budget at {corner}, 10 kHz to 100 MHz, an estimate from simulated device noise; "
                     "written by bench/model_bench.py\n")
        out = csv.writer(handle)
        out.writerow(["n", "source", "enters", "jitter_fs", "share_pct"])
        for n, result in sorted(budgets.items()):
            for row in sorted(result.rows, key=lambda r: -r.variance):
                out.writerow([n, row.name, row.kind, f"{row.jitter_s * 1e15:.2f}", f"{row.share * 100:.2f}"])
            out.writerow([n, "total", "", f"{result.jitter_s * 1e15:.2f}", "100.00"])
    for n, result in sorted(budgets.items()):
        with open(folder / f"phase_noise_n{n}.csv", "w", newline="") as handle:
            handle.write(f"# output phase noise S_phi (rad^2/Hz, one-sided) by source at {corner}, N = {n}, "
                         "an estimate from simulated device noise; written by bench/model_bench.py\n")
            out = csv.writer(handle)
            out.writerow(["freq_hz"] + [row.name for row in result.rows] + ["total"])
            total = sum(row.output_psd for row in result.rows)
            for k, f in enumerate(result.freq):
                out.writerow([f"{f:.6g}"] + [f"{row.output_psd[k]:.6e}" for row in result.rows]
                             + [f"{total[k]:.6e}"])
    log(f"wrote {path}")


def report_jitter(budgets):
    for n, result in sorted(budgets.items()):
        print(f"jitter_n{n}_ps = {result.jitter_s * 1e12:.4f}")
    worst = max(budgets, key=lambda n: budgets[n].jitter_s)
    result = budgets[worst]
    log(f"jitter, an estimate from the noise budget: {result.jitter_s * 1e12:.3f} ps rms at N = {worst}; largest "
        + ", ".join(f"{row.name} {row.jitter_s * 1e15:.0f} fs ({row.share * 100:.0f} %)"
                    for row in result.largest(3)))
    print(f"jitter_ps = {result.jitter_s * 1e12:.4f}")


def main():
    parser = argparse.ArgumentParser(description="Measure the blocks, fit the model and run it.")
    parser.add_argument("--fit-only", action="store_true", default=os.environ.get("ORMELD_FIT_ONLY") == "1",
                        help="stop after writing model.params (also ORMELD_FIT_ONLY=1)")
    args = parser.parse_args()
    folder = Path(os.environ.get("SIGNOFF_DIR", os.getcwd())).resolve()
    vdd = float(os.environ["SIGNOFF_VDD"])
    corner = os.environ.get("SIGNOFF_CORNER", "unknown")

    with ThreadPoolExecutor(max_workers=THREADS) as pool:
        # compile the model while the blocks are measured
        model_folder = folder / "model"
        build_job = None if args.fit_only else pool.submit(model_run.build, model_folder)

        sim = Simulator(folder)
        blocks = measure_blocks(sim, vdd, pool, noise=not args.fit_only)

        # fit and write the parameters
        curves, expect, values, comments = fit_model(blocks, corner, vdd)
        params_path = folder / "model.params"
        params_path.write_text(fit.format_params(values, curves, comments))
        log(f"wrote {params_path}")
        for n, (band, code) in expect.items():
            print(f"expect_band_n{n} = {band}")
            print(f"expect_code_n{n} = {code.code}")
            print(f"expect_cal_fail_n{n} = {int(code.cal_fail)}")
            print(f"expect_band_alt_n{n} = {values[f'expect_band_alt_n{n}']}")
        print(f"r_force_ohm = {blocks['pump']['r_force']:.1f}")
        print(f"pfd_reset_ps = {blocks['detector']['reset'] * 1e12:.1f}")
        print(f"static_offset_ps = {blocks['detector']['static'] * 1e12:.2f}")
        print(f"curve_residual_max_mhz = {max(c.residual() for c in curves.values()) / 1e6:.3f}")

        # run the model from reset and analyse the loop it locks, its spur and its noise
        if not args.fit_only:
            points = report(run_models(model_folder, build_job.result(), params_path, pool), curves, blocks)
            report_spur(points, blocks)
            noise = measure_noise(sim, pool, points, vdd)
            budgets = {n: noise_budget(point, blocks, noise[("pump", n)], noise[("filter", n)],
                                       noise[("oscillator", n)])
                       for n, point in points.items()}
            write_budget(folder, corner, budgets)
            report_jitter(budgets)
            report_varactor_bias(budgets, {n: noise[("oscillator", n)] for n in points})
            report_tail(points, blocks, noise)
            report_supply_spur(points, blocks, noise)
            added = [name for name in sim.cpu if name.startswith(("noise_", "vco_noise"))]
            log(f"noise runs: {sum(sim.cpu[name] for name in added) / 60:.2f} CPU minutes, "
                + ", ".join(f"{name} {sim.cpu[name]:.1f} s" for name in added))

    cpu = resource.getrusage(resource.RUSAGE_CHILDREN)
    own = resource.getrusage(resource.RUSAGE_SELF)
    print(f"cpu_minutes = {(cpu.ru_utime + cpu.ru_stime + own.ru_utime + own.ru_stime) / 60:.1f}")


if __name__ == "__main__":
    try:
        main()
    except (SimulationError, model_run.ModelError, fit.FitError, MeasureError, KeyError, ValueError,
            OSError) as error:
        print(f"model: {error}", file=sys.stderr)
        sys.exit(1)
