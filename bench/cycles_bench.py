"""Reference cycles on transistors, started in lock"""

import os
import re
import resource
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "py"))

from ormeld import calibration  # noqa: E402
from ormeld.cycles import correction, count_errors, cycle_counts, vctrl_levels  # noqa: E402
from ormeld.measure import MeasureError, crossings, frequency, phase_errors, read_wrdata  # noqa: E402

OSDI = ["psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi"]
REFERENCE_PERIOD = 5e-9
REFERENCE_HIGH = 2.4e-9
REFERENCE_EDGE = 100e-12
STEP = 3.2e-12
KICK = 0.01
KV_GUESS = 500e6
SLOPE_SPAN = 0.01
REFINE_SPAN = 0.015
CONTROL_MARGIN = 0.35

# run lengths
SEARCH_TIME = 2e-9
SEARCH_FROM = 0.8e-9
REFERENCE_START = 1e-9
APPROACH_TIME = 10e-9
SETTLE_TIME = 15e-9
SETTLE_FROM = 2.5e-9
MEASURE_FROM = 6e-9
MEASURE_SPAN = 3e-9

# Wait this long after a step of vtune before a frequency or a state is taken. The varactors' followers and
# their gate feeds settle the frequency to 2 % of a step in about 8 ns.
TUNE_SETTLE = 8e-9

# cycles with the detector on
# The offset exceeds the 50 ps limit on static phase error, so a pump that meets that limit must pull either
# sign back towards zero.
LEAD = 1.2e-9
ENABLE_TIME = 0.4e-9
OFFSET = 60e-12
CYCLES = 5
TAIL = 0.35e-9
GAP = 0.4e-9
WINDOW = 0.5e-9
HOLD = 1e-12
# Node sets for the first operating point, where no earlier run gives one: the oscillator's tail bias near its
# running state over the corners (bias_n 0.47 to 0.62 V, the mirror 0.54 to 0.71 V), which source stepping of the
# whole IP does not find unaided at ff (design note on the cycles bench's first operating point at ff).
FIRST_NODESETS = {"xdut.xvco.bias_n": 0.55, "xdut.xvco.bias_f": 0.55, "xdut.xvco.mirror": 0.62}
PROBLEM = re.compile(r"\berror\b|non-existent|timestep too small|aborted|segmentation", re.IGNORECASE)


def log(message):
    print(message, file=sys.stderr, flush=True)


def netlist_lines(text):
    """Element lines of a SPICE text with continuations joined and comments removed."""
    lines = []
    for raw in text.splitlines():
        line = raw.split(";")[0].strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return [line.lower() for line in lines]


def element_nodes(tokens):
    """Nodes of an element line, and the cell of a subcircuit instance."""
    kind = tokens[0][0]
    if kind in "rcldvib":
        return tokens[1:3], None
    if kind in "meg":
        return tokens[1:5], None
    if kind == "x":
        plain = [k for k, token in enumerate(tokens) if "=" not in token]
        return tokens[1:plain[-1]], tokens[plain[-1]]
    return [], None


def read_subckts(text):
    """Ports, inner nodes and inductor node pairs of every subcircuit in a netlist."""
    cells = {}
    current = None
    for line in netlist_lines(text):
        tokens = line.split()
        if tokens[0] == ".subckt":
            ports = [token for token in tokens[2:] if "=" not in token]
            current = cells[tokens[1]] = {"ports": ports, "inner": set(), "inductors": [], "instances": []}
        elif tokens[0].startswith(".ends"):
            current = None
        elif current is not None and not tokens[0].startswith("."):
            nodes, cell = element_nodes(tokens)
            current["inner"].update(node for node in nodes if node not in current["ports"] and node != "0")
            if tokens[0][0] == "l":
                current["inductors"].append(tuple(nodes))
            if cell is not None:
                current["instances"].append((tokens[0], cell, nodes))
    return cells


class Design:
    """Node names of the top level that the presets and snapshots need."""

    def __init__(self, cells_text, top_text):
        cells = read_subckts(cells_text)
        top = read_subckts(top_text).get("ormeld")
        if top is None:
            raise RuntimeError("ip/ormeld.spice holds no subcircuit ormeld")
        self.nodes = sorted(f"xdut.{node}" for node in top["inner"])
        self.filter_nodes = ["xdut.vctrl", "xdut.vtune"]
        self.oscillator_nodes = set()
        self.inductors = []
        self.unpinned = set()
        found_filter = False
        for name, cell, nodes in top["instances"]:
            inner = cells.get(cell)
            if inner is None:
                raise RuntimeError(f"no cell {cell} for instance {name} of the top level")
            ports = dict(zip(inner["ports"], nodes))

            def path(node):
                if node in ports:
                    return f"xdut.{ports[node]}"
                return f"xdut.{name}.{node}"

            self.nodes += sorted(path(node) for node in inner["inner"])
            if cell == "lpf":
                found_filter = True
                self.filter_nodes += sorted(path(node) for node in inner["inner"])
            if cell == "vco":
                self.oscillator_nodes.update(path(node) for node in inner["inner"])
            for a, b in inner["inductors"]:
                if (a in ports) == (b in ports):
                    raise RuntimeError(f"inductor {a}-{b} of {cell} needs exactly one end on a port")
                self.inductors.append((path(a), path(b)))
                self.unpinned.add(path(b) if a in ports else path(a))
        if not found_filter or not self.oscillator_nodes:
            raise RuntimeError("the top level has no lpf or no vco instance")
        if not self.inductors:
            raise RuntimeError("no inductor found in the cells, so the tank cannot be preset")


def voltage(data, node):
    for key in (f"v({node})", node):
        if key in data:
            return data[key]
    raise MeasureError(f"the run saved no voltage of {node}")


def quiet_instant(data, inductors, start, stop):
    """Time within [start, stop] at which the coil voltages are smallest.

    A snapshot taken there can pin the tank nodes and still give the coil its current,
    because the operating point then sees the coil as the short that it nearly is.
    """
    t = data["time"]
    inside = np.nonzero((t >= start) & (t <= stop))[0]
    if len(inside) < 3:
        raise MeasureError(f"no samples between {start:g} and {stop:g} s for a snapshot")
    across = np.array([voltage(data, a) - voltage(data, b) for a, b in inductors])
    best = None
    for k in inside[:-1]:
        a = across[:, k]
        b = across[:, k + 1] - a
        share = 0.0 if not np.any(b) else float(np.clip(-np.dot(a, b) / np.dot(b, b), 0.0, 1.0))
        size = float(np.sum((a + share * b) ** 2))
        if best is None or size < best[0]:
            best = (size, t[k] + share * (t[k + 1] - t[k]))
    return best[1]


class State:
    """Every node of the top level and its blocks at one instant of a run."""

    def __init__(self, data, when, design):
        self.when = when
        self.design = design
        t = data["time"]
        self.volts = {}
        for node in design.nodes:
            if node not in design.unpinned:
                self.volts[node] = float(np.interp(when, t, voltage(data, node)))

        # keep the ripple of vtune over the oscillator cycle around the instant
        tank = crossings(t, voltage(data, "xdut.tank_p") - voltage(data, "xdut.tank_n"), 0.0)
        k = np.searchsorted(tank, when)
        if k == 0 or k == len(tank):
            raise MeasureError("no whole oscillator cycle around the snapshot")
        grid = np.linspace(tank[k - 1], tank[k], 64)
        self.ripple = self.volts["xdut.vtune"] - float(np.mean(np.interp(grid, t, voltage(data, "xdut.vtune"))))

    def lines(self, control=None):
        """.ic lines, with the filter moved to the given control voltage.

        Every filter node takes the voltage itself, and vtune keeps only its ripple, so
        no charge is left to move through R1 or R3. The charge that the varactors give
        up when the band or the swing changes otherwise detunes the tank for tens of ns.
        """
        volts = dict(self.volts)
        if control is not None:
            for node in self.design.filter_nodes:
                volts[node] = control
            volts["xdut.vtune"] = control + self.ripple
        return [f".ic v({node})={value:.9g}" for node, value in volts.items()]


class Bench:
    """Runs bench/cycles.sp on the corner's transistors."""

    def __init__(self, folder, vdd):
        self.folder = Path(folder)
        self.vdd = vdd
        header = os.environ["SIGNOFF_HEADER"]
        netlist = os.environ["SIGNOFF_NETLIST"]
        osdi = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.tech/ngspice/osdi"
        (self.folder / ".spiceinit").write_text("".join(f"osdi {osdi / name}\n" for name in OSDI))
        (self.folder / "setup.spice").write_text(
            f".include {header}\n.include {netlist}\n.include {ROOT / 'ip/ormeld.spice'}\n")
        shutil.copy(ROOT / "bench/cycles.sp", self.folder / "cycles.sp")
        self.design = Design(Path(netlist).read_text(), (ROOT / "ip/ormeld.spice").read_text())

    def run(self, name, stop, band, n, initial, start=0.0, reference=None, enable_time=None, save=None,
            keep=False):
        swallow = n - 30
        values = {"step": STEP, "stop": stop, "start": start, "s0": swallow & 1, "s1": swallow >> 1 & 1,
                  "enable_time": enable_time if enable_time is not None else 1.0,
                  "pfd_en": 1 if enable_time is not None else 0}
        values.update({f"band{k}": band >> k & 1 for k in range(3)})
        values.update({f"code{k}": calibration.CAL_CODE >> k & 1 for k in range(5)})
        (self.folder / "params.spice").write_text(
            "".join(f".param {key}={float(value):.12g}\n" for key, value in values.items()))
        (self.folder / "initial.spice").write_text("\n".join(initial) + "\n")
        (self.folder / "reference.spice").write_text((reference or "Vref ref_source 0 0") + "\n")
        saved = self.design.nodes if save is None else save
        (self.folder / "save.spice").write_text("".join(f".save v({node})\n" for node in saved))

        log(f"cycles: {name}: {stop * 1e9:.1f} ns, band {band}, N = {n}")
        waves = self.folder / "waves.dat"
        waves.unlink(missing_ok=True)
        with open(self.folder / f"{name}.log", "w") as out:
            result = subprocess.run(["ngspice", "-b", "cycles.sp"], cwd=self.folder,
                                    stdout=out, stderr=subprocess.STDOUT)
        problem = PROBLEM.search((self.folder / f"{name}.log").read_text(errors="replace"))
        if result.returncode != 0 or not waves.exists() or problem:
            raise RuntimeError(f"ngspice failed in run {name}; see {name}.log")
        kept = self.folder / f"{name}.dat"
        waves.replace(kept)
        data = read_wrdata(kept)
        if not keep:
            kept.unlink()
        if data["time"][-1] < stop * (1 - 1e-6):
            raise RuntimeError(f"run {name} stopped at {data['time'][-1]:g} s, short of {stop:g} s")
        return data

    def kick(self, volts, operating=None):
        """Preset lines that start the tank from a small kick with the filter at volts.

        Pin every node outside the oscillator at an earlier operating point when one is
        given, because the band reaches the oscillator alone and the full search for the
        operating point costs about ten times the iterations.
        """
        fixed = {"xdut.tank_p": self.vdd + KICK, "xdut.tank_n": self.vdd - KICK}
        fixed.update({node: volts for node in self.design.filter_nodes})
        lines = [f".ic v({node})={value:.5f}" for node, value in fixed.items()]
        for node, value in (operating or {}).items():
            if node in fixed:
                continue
            free = node in self.design.oscillator_nodes or node in self.design.unpinned
            lines.append(f".{'nodeset' if free else 'ic'} v({node})={value:.9g}")
        if not operating:
            lines += [f".nodeset v({node})={value:g}" for node, value in FIRST_NODESETS.items()]
        return lines

    def state(self, data, start, stop):
        return State(data, quiet_instant(data, self.design.inductors, start, stop), self.design)


def tank_frequency(data, start, stop=np.inf):
    t = data["time"]
    inside = t <= stop
    tank = voltage(data, "xdut.tank_p") - voltage(data, "xdut.tank_n")
    return frequency(t[inside], tank[inside], 0.0, start=start)


def pulse_train(edges, vdd):
    """Reference source with one pulse crossing half the supply at each of the given times."""
    points = ["0 0"]
    for edge in edges:
        rise = edge - REFERENCE_EDGE / 2
        fall = rise + REFERENCE_EDGE + REFERENCE_HIGH
        points += [f"{rise:.6e} 0", f"{rise + REFERENCE_EDGE:.6e} {vdd}",
                   f"{fall:.6e} {vdd}", f"{fall + REFERENCE_EDGE:.6e} 0"]
    return "Vref ref_source 0 pwl(" + " ".join(points) + ")"


class Search:
    """Frequency at Vmid in each band that the sequencer's binary search visits."""

    def __init__(self, bench, vdd):
        self.bench = bench
        self.vdd = vdd
        self.at_vmid = {}
        self.delays = []
        self.states = {}
        self.operating = None

    def frequency(self, band):
        if band in self.at_vmid:
            return self.at_vmid[band]
        reference = (f"Vref ref_source 0 pulse(0 {self.vdd} {REFERENCE_START - REFERENCE_EDGE / 2:.6e} "
                     f"{REFERENCE_EDGE:.3e} {REFERENCE_EDGE:.3e} {REFERENCE_HIGH:.3e} {REFERENCE_PERIOD:.3e})")
        data = self.bench.run(f"vmid_band{band}", SEARCH_TIME, band, 31,
                              self.bench.kick(self.vdd / 2, self.operating), reference=reference)
        if self.operating is None:
            self.operating = {node: float(voltage(data, node)[0]) for node in self.bench.design.nodes}
        self.at_vmid[band] = tank_frequency(data, SEARCH_FROM)
        ref_edges = crossings(data["time"], voltage(data, "xdut.ref"), self.vdd / 2)
        if len(ref_edges) == 0:
            raise MeasureError(f"no reference edge at the detector in band {band}")
        self.delays.append(ref_edges[0] - REFERENCE_START)
        self.states[band] = self.bench.state(data, SEARCH_TIME - 0.5e-9, SEARCH_TIME - 0.3e-9)
        log(f"cycles: band {band} at Vmid: {self.at_vmid[band] / 1e9:.4f} GHz")
        return self.at_vmid[band]

    def band(self, n):
        target = round(calibration.REFERENCE_HZ * calibration.SEARCH_GATE)
        band, _ = calibration.band_search(
            lambda b: calibration.gate_count(self.frequency(b), n, calibration.SEARCH_GATE), target)
        return band


def mean_tune(data, start=MEASURE_FROM, stop=np.inf):
    """Mean of vtune over the whole oscillator periods between start and stop."""
    t = data["time"]
    tank = crossings(t, voltage(data, "xdut.tank_p") - voltage(data, "xdut.tank_n"), 0.0)
    tank = tank[(tank >= start) & (tank <= stop)]
    if len(tank) < 2:
        raise MeasureError(f"no whole oscillator period from {start:g} s")
    grid = np.linspace(tank[0], tank[-1], 64 * (len(tank) - 1) + 1)
    return float(np.mean(np.interp(grid, t, voltage(data, "xdut.vtune"))))


def lock_state(bench, start_state, n, band, f_vmid, vdd):
    """Run the oscillator near lock in the band, and find the control voltage of N x f_ref.

    Each run starts from the state of the one before, so the varactor bias has settled
    when the frequency is taken. A third run is made where the second lands far from
    lock, because a large step of vtune in the cycles themselves restarts the settling.
    Returns the state at LEAD ahead of a feedback edge, the control voltage for lock,
    the gain and the time from that state to the feedback edge at lock.
    """
    f_target = n / REFERENCE_PERIOD
    low, high = CONTROL_MARGIN, vdd - CONTROL_MARGIN
    control = float(np.clip(vdd / 2 + (f_target - f_vmid) / KV_GUESS, low, high))

    # approach the lock voltage from the state of the band search
    data = bench.run(f"approach_n{n}", APPROACH_TIME, band, n, start_state.lines(control), start=SETTLE_FROM)
    points = [(mean_tune(data), tank_frequency(data, MEASURE_FROM))]
    log(f"cycles: N = {n}: {points[-1][1] / 1e9:.5f} GHz at {points[-1][0]:.4f} V")
    state = bench.state(data, APPROACH_TIME - 0.5e-9, APPROACH_TIME - 0.3e-9)
    step = (f_target - points[-1][1]) / KV_GUESS
    if abs(step) < SLOPE_SPAN:
        step = SLOPE_SPAN if points[-1][0] + SLOPE_SPAN <= high else -SLOPE_SPAN
    control = float(np.clip(points[-1][0] + step, low, high))

    for name in ("settle", "refine"):
        # settle and keep the state ahead of a feedback edge
        data = bench.run(f"{name}_n{n}", SETTLE_TIME, band, n, state.lines(control), start=SETTLE_FROM)
        fb = crossings(data["time"], voltage(data, "xdut.fb"), vdd / 2)
        fb = fb[fb > TUNE_SETTLE + LEAD + 0.3e-9]
        if len(fb) == 0:
            raise MeasureError(f"no feedback edge in run {name} for N = {n}")
        state = bench.state(data, fb[0] - LEAD - 0.2e-9, fb[0] - LEAD)
        inside = (data["time"] >= state.when) & (data["time"] < fb[0] - 0.1e-9)
        if np.any(voltage(data, "xdut.fb")[inside] > vdd / 2):
            raise MeasureError(f"fb is not low ahead of its compared edge for N = {n}")

        # take the frequency around that state, where the cycles will start
        window = (state.when - MEASURE_SPAN / 2, state.when + MEASURE_SPAN / 2)
        points.append((mean_tune(data, *window), tank_frequency(data, window[0], window[1])))
        log(f"cycles: N = {n}: {points[-1][1] / 1e9:.5f} GHz at {points[-1][0]:.4f} V")
        (v_first, f_first), (v_second, f_second) = points[-2:]
        if v_second == v_first or f_second == f_first:
            raise MeasureError(f"two runs in band {band} give no gain for N = {n}")
        kv = (f_second - f_first) / (v_second - v_first)
        locked = float(v_second + (f_target - f_second) / kv)
        log(f"cycles: N = {n}: gain {kv / 1e6:.0f} MHz/V, lock at {locked:.4f} V")
        if not low <= locked <= high:
            raise MeasureError(f"band {band} reaches {f_target / 1e9:.2f} GHz only at {locked:.3f} V, "
                               "outside the control range")
        if abs(locked - control) <= REFINE_SPAN:
            break
        control = locked
    return state, locked, kv, (fb[0] - state.when) * f_second / f_target


def closed_cycles(bench, start_state, n, band, f_vmid, delay, vdd):
    """Reference cycles with the detector on, from the lock state, once with each sign of offset."""
    state, locked, kv, edge = lock_state(bench, start_state, n, band, f_vmid, vdd)
    fb_times = edge + REFERENCE_PERIOD * np.arange(CYCLES)
    stop = edge + CYCLES * REFERENCE_PERIOD + TAIL
    counts = []
    results = {}
    rows = []
    for name, offset in (("lag", OFFSET), ("lead", -OFFSET)):
        data = bench.run(f"{name}_n{n}", stop, band, n, state.lines(locked),
                         reference=pulse_train(fb_times - offset - delay, vdd), enable_time=ENABLE_TIME,
                         save=["xdut.tank_p", "xdut.tank_n", "xdut.fb", "xdut.ref", "xdut.vctrl"], keep=True)

        # count the oscillator cycles of each reference cycle
        t = data["time"]
        fb_edges = crossings(t, voltage(data, "xdut.fb"), vdd / 2)
        fb_edges = fb_edges[fb_edges > ENABLE_TIME]
        if len(fb_edges) != CYCLES + 1:
            raise MeasureError(f"{len(fb_edges)} feedback edges in run {name} for N = {n}, not {CYCLES + 1}")
        tank = voltage(data, "xdut.tank_p") - voltage(data, "xdut.tank_n")
        counts += list(cycle_counts(t, tank, fb_edges))

        # compare the offsets with the vctrl steps
        ref_edges, offsets = phase_errors(t, voltage(data, "xdut.ref"), voltage(data, "xdut.fb"), vdd / 2,
                                          start=ENABLE_TIME)
        if len(ref_edges) != CYCLES:
            raise MeasureError(f"{len(ref_edges)} reference edges in run {name} for N = {n}, not {CYCLES}")
        before, after = vctrl_levels(t, voltage(data, "xdut.vctrl"), ref_edges, ref_edges + offsets,
                                     GAP, WINDOW)
        results[name] = correction(offsets, before, after, int(np.sign(kv)), HOLD)
        rows += [(n, name, k + 1, counts[k - CYCLES], offsets[k], after[k] - before[k]) for k in range(CYCLES)]
        log(f"cycles: N = {n}, {name}: counts {' '.join(str(int(c)) for c in counts[-CYCLES:])}, "
            f"offsets {' '.join(f'{e * 1e12:.1f}' for e in offsets)} ps, "
            f"vctrl steps {' '.join(f'{v * 1e3:.2f}' for v in after - before)} mV")
    return {"locked": locked, "kv": kv, "counts": np.array(counts), "signs": results, "rows": rows}


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", os.getcwd()))
    vdd = float(os.environ["SIGNOFF_VDD"])
    bench = Bench(folder, vdd)

    # search the band of each N at Vmid
    search = Search(bench, vdd)
    bands = {n: search.band(n) for n in (31, 32)}
    delay = float(np.mean(search.delays))
    print(f"reference_delay_ps = {delay * 1e12:.2f}")
    for band in sorted(search.at_vmid):
        print(f"f_vmid_band{band}_ghz = {search.at_vmid[band] / 1e9:.5f}")

    # run five cycles of each sign at each N
    count_total = 0
    sign_total = 0
    rows = []
    for n in (31, 32):
        band = bands[n]
        result = closed_cycles(bench, search.states[band], n, band, search.at_vmid[band], delay, vdd)
        errors = count_errors(result["counts"], n)
        count_total += errors
        rows += result["rows"]
        print(f"band_n{n} = {bands[n]}")
        print(f"vctrl_lock_n{n}_v = {result['locked']:.4f}")
        print(f"kv_n{n}_mhz_per_v = {result['kv'] / 1e6:.1f}")
        print(f"count_min_n{n} = {int(np.min(result['counts']))}")
        print(f"count_max_n{n} = {int(np.max(result['counts']))}")
        print(f"count_errors_n{n} = {errors}")
        for name, half in result["signs"].items():
            sign_total += int(half.failed)
            print(f"{name}_n{n}_start_ps = {half.start * 1e12:.2f}")
            print(f"{name}_n{n}_end_ps = {half.end * 1e12:.2f}")
            print(f"{name}_n{n}_vctrl_change_mv = {half.vctrl_change * 1e3:.3f}")
            print(f"{name}_n{n}_wrong_steps = {half.wrong_steps}")

    with open(folder / "cycles.csv", "w") as out:
        out.write("n,sign,cycle,count,offset_ps,vctrl_step_mv\n")
        out.writelines(f"{n},{name},{k},{count},{offset * 1e12:.2f},{step * 1e3:.3f}\n"
                       for n, name, k, count, offset, step in rows)
    cpu = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"count_errors = {count_total}")
    print(f"sign_errors = {sign_total}")
    print(f"cpu_minutes = {(cpu.ru_utime + cpu.ru_stime) / 60:.1f}")


if __name__ == "__main__":
    try:
        main()
    except (MeasureError, RuntimeError, KeyError, ValueError) as error:
        print(f"cycles: {error}", file=sys.stderr)
        sys.exit(1)
