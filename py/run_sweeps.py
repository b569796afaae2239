#!/usr/bin/env python3
"""Long model sweeps"""

import argparse
import math
import os
import resource
import shutil
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "py"))

from ormeld import fit, model_run, sweep  # noqa: E402
from ormeld.sweep import SweepError  # noqa: E402

CONFIG = "signoff/ormeld.toml"
LIMITS = ROOT / "signoff" / "ormeld.limits.toml"
CORNERS = ("tt", "ss", "ff")
NS = (31, 32)

GATE_CORNER = "ff"
GATE_STEPS = 16
VOLTAGE_STEP_V = 0.05
VOLTAGE_SPAN_V = 0.25
LOCK_REGION_V = 0.15

# The plan's share of the bandwidth error for Kv curvature, in percent either way
CURVATURE_BUDGET_PCT = 6.0
TEMPERATURE_CORNER = "tt"
TEMPERATURES = (-40, 0, 27, 85, 125)
NOMINAL_TEMPERATURE = 27
START_STEPS = 16

# The model's first reference edge when nothing moves it
REF_START_S = 1e-9

SOURCE = "model, fitted to the schematic benches with the extracted prescaler at {}"


def log(message):
    print(f"sweep: {message}", file=sys.stderr, flush=True)


# Fits

def fit_folder(corner, temperature=None):
    name = corner if temperature is None else f"{corner}_temp{temperature}"
    return ROOT / "build" / "fit" / name


def find_params(folder):
    found = sorted(folder.glob("spec/model/*/model.params"))
    if len(found) > 1:
        raise SweepError(f"{folder} holds {len(found)} fits; remove it to fit again")
    return found[0] if found else None


def header_temperature(folder):
    path = folder / "header.spice"
    try:
        lines = path.read_text().splitlines()
    except OSError as error:
        raise SweepError(f"cannot read {path}: {error}") from error
    for line in lines:
        words = line.split()
        if len(words) == 2 and words[0].lower() == ".temp":
            return float(words[1])
    raise SweepError(f"{path} sets no temperature")


def fit_error(folder):
    """Last line of the model bench's log, which names what stopped it, without its file names."""
    logs = sorted(folder.glob("spec/model/*/command.log"))
    lines = [line.strip() for path in logs for line in path.read_text(errors="replace").splitlines() if line.strip()]
    if not lines:
        return f"the model bench left no log in {folder}"
    return " ".join(lines[-1].split("; see ")[0].removeprefix("model: ").split())


# Parameter files that this run fitted, as against those it found
made_here = set()


def ensure_fit(corner, temperature=None, refit=False):
    """Parameter file of the model bench's fit, fitted first when there is none."""
    folder = fit_folder(corner, temperature)
    params = None if refit else find_params(folder)
    where = corner if temperature is None else f"{corner} and {temperature} C"
    if params is None:
        if folder.exists():
            shutil.rmtree(folder)
        if temperature is None:
            command = ["make", "--no-print-directory", "fit", f"CORNER={corner}"]
        else:
            command = ["signoff", "sim", CONFIG, "model", "--corner", corner, "--at", f"temp={temperature}",
                       "-j", "2", "--out", str(folder.relative_to(ROOT))]
        log(f"fitting the model at {where}: {' '.join(command)}")
        result = subprocess.run(command, cwd=ROOT, env={**os.environ, "ORMELD_FIT_ONLY": "1"})

        # signoff sim exits non-zero after every fit, because a fit alone leaves the model's rows
        # unmeasured. The bench writes model.params only once every block has been measured, in a
        # folder removed before the run, so the file itself shows that this fit ran through.
        params = find_params(folder)
        if params is None:
            raise SweepError(f"the fit at {where} failed: {fit_error(folder)}")
        made_here.add(params)
        if result.returncode != 0:
            log(f"the fit at {where} wrote {params.relative_to(ROOT)}; its exit status "
                f"{result.returncode} comes from the model rows that a fit alone leaves unmeasured")
    else:
        log(f"reusing the fit at {where}: {params.relative_to(ROOT)}")

    # Check that the fit ran at the temperature asked for
    if temperature is not None and header_temperature(params.parent) != temperature:
        raise SweepError(f"{params.parent / 'header.spice'} is at {header_temperature(params.parent)} C, "
                         f"not {temperature} C")
    return params


# Model runs

class Runner:
    """Runs start-ups of one model binary, a few side by side, each in a folder of its own."""

    def __init__(self, binary, folder, jobs, limits):
        self.binary = binary
        self.folder = folder
        self.jobs = jobs
        self.limits = limits
        self.count = 0

    def one(self, data, label, n, options):
        folder = self.folder / label
        figures, failed = model_run.run_recorded(self.binary, data.params_path, n, folder, options, quiet=True)
        return sweep.judge(data, n, options, figures, failed, self.limits)

    def many(self, title, data, cases):
        """cases holds (label, n, options); the outcomes come back in the same order."""
        log(f"{title}: {len(cases)} model runs")
        outcomes = []
        step = max(1, len(cases) // 4)
        with ThreadPoolExecutor(max_workers=self.jobs) as pool:
            futures = [pool.submit(self.one, data, label, n, options) for label, n, options in cases]
            for index, future in enumerate(futures, 1):
                outcomes.append(future.result())
                if index % step == 0 or index == len(futures):
                    log(f"{title}: {index} of {len(futures)} done")
        self.count += len(cases)
        return outcomes


# Sweeps

def gate_sweep(runner, data):
    """Both gain-step gates moved over one fb period, each on its own."""
    delays = sweep.phases(1 / data.f_ref, GATE_STEPS)
    result = {}
    for n in NS:
        cases = [(f"gate/n{n}/dn{i:02d}_up{j:02d}", n, {"gate_delay_s": dn, "gate_delay_up_s": up})
                 for i, dn in enumerate(delays) for j, up in enumerate(delays)]
        outcomes = runner.many(f"gate phase at {GATE_CORNER}, N = {n}", data, cases)
        result[n] = {(i, j): outcomes[i * len(delays) + j] for i in range(len(delays)) for j in range(len(delays))}
    return delays, result


def voltage_sweep(data, baseline):
    """Loop figures with the calibrated band and code at lock voltages across the control range."""
    rows = {}
    for n in NS:
        outcome = baseline[n]
        curve = data.curves[outcome.band]
        grid = sweep.voltage_grid(data.v_mid, curve.v_low, curve.v_high, VOLTAGE_SPAN_V, VOLTAGE_STEP_V)
        rows[n] = [(v, data.loop_at(outcome.band, outcome.code, n, v)) for v in grid]
    return rows


def start_sweep(runner, data, corner):
    starts = [REF_START_S + p for p in sweep.phases(1 / data.f_ref, START_STEPS)]
    result = {}
    for n in NS:
        cases = [(f"start/{corner}/n{n}/phase{k:02d}", n, {"ref_start_s": s}) for k, s in enumerate(starts)]
        result[n] = runner.many(f"reference phase at {corner}, N = {n}", data, cases)
    return starts, result


# Document

def cell(text):
    return str(text).replace("\n", " ")


def list_table(headers, rows):
    lines = [".. list-table::", "   :header-rows: 1", ""]
    for row in [headers] + rows:
        if len(row) != len(headers):
            raise SweepError(f"a table row has {len(row)} cells for {len(headers)} headers")
        lines.append(f"   * - {cell(row[0])}")
        lines += [f"     - {cell(item)}" for item in row[1:]]
    return "\n".join(lines) + "\n"


def mhz(hertz):
    return f"{hertz / 1e6:.3f}"


def lock_text(outcome):
    return "no lock" if math.isinf(outcome.lock_time_us) else f"{outcome.lock_time_us:.3f}"


def problems_text(outcome):
    return "; ".join(outcome.problems) if outcome.problems else "pass"


def bandwidth_text(outcome):
    return mhz(outcome.loop.bandwidth_hz) if outcome.loop else "none"


def counted(values):
    tally = {}
    for value in values:
        tally[value] = tally.get(value, 0) + 1
    return ", ".join(f"{value} ({count})" for value, count in sorted(tally.items()))


def plural(count, word):
    return f"{count} {word}" + ("" if count == 1 else "s")


def section(title, mark="-"):
    return f"{title}\n{mark * len(title)}\n\n"


def write_gate(out, delays, grid, data, limits):
    out.append(section("Gate phase of the gain step"))
    out.append(
        "The gain step counts fb over two 30 us gates, one with cal_dn and one with cal_up held on, and a gate "
        "that opens anywhere within an fb period counts either the whole number of periods or one more. Each count "
        "can therefore move by one with the phase of its gate against fb, and the difference of the two by up to "
        "one either way, which moves the code. The model moves the gate into the monitor by ``+gate_delay_s`` "
        "(the band search and the cal_dn gate) and ``+gate_delay_up_s`` (the cal_up gate), each in "
        f"{GATE_STEPS} steps over one reference period ({1e9 / data.f_ref:.1f} ns), which is one fb period at "
        "lock and within a few percent of it during the gain step. Every pair of the two delays was run, "
        f"{GATE_STEPS * GATE_STEPS} start-ups for each N "
        f"({SOURCE.format(GATE_CORNER)}).\n\n")
    out.append("The table gives the runs with both gates moved by the same delay. The bandwidth is that of the "
               "linear loop with the local Kv at the lock voltage and the code that the logic chose.\n\n")
    rows = []
    for k, delay in enumerate(delays):
        row = [f"{delay * 1e9:.3f}"]
        for n in NS:
            outcome = grid[n][(k, k)]
            row += [outcome.figures["count_minus"], outcome.figures["count_plus"], outcome.difference,
                    f"{outcome.band} / {outcome.code}", bandwidth_text(outcome)]
        rows.append(row)
    headers = ["Delay, ns"]
    for n in NS:
        headers += [f"N = {n}: count, cal_dn", "count, cal_up", "difference", "band / code", "bandwidth, MHz"]
    out.append(list_table(headers, rows))
    out.append("\nOver every pair of delays:\n\n")
    rows = []
    for n in NS:
        outcomes = list(grid[n].values())
        bands = [o.loop.bandwidth_hz for o in outcomes if o.loop]
        failing = [o for o in outcomes if o.problems]
        exact = fit.expected_code(data.curves[data.integer(f"expect_band_n{n}")], data.number("v_minus_v"),
                                  data.number("v_plus_v"), n).exact
        rows.append([n, f"{data.integer(f'expect_band_n{n}')} / {exact:.2f}", counted(o.difference for o in outcomes),
                     counted(f"{o.band} / {o.code}" for o in outcomes),
                     f"{mhz(min(bands))} to {mhz(max(bands))}",
                     f"{sweep.spread(bands, 'bandwidth') / 1e6:.3f} MHz, +-{sweep.relative_spread(bands, 'bandwidth'):.1f} %",
                     f"{len(failing)} of {len(outcomes)}"])
    out.append(list_table(["N", "Expected band / exact code", "Differences (runs)", "Band / code (runs)",
                           "Bandwidth, MHz", "Spread", "Failing runs"], rows))
    out.append("\nThe expected code is the fit's, from the mean counts of the fitted curve at V- and V+. A run "
               "fails when its band or code differs from the fit's (the code by more than one), when it raises "
               "CAL_FAIL or comes within "
               f"{sweep.CODE_GUARD} codes of a clamp, or when its bandwidth ({mhz(limits.bandwidth_min_hz)} to "
               f"{mhz(limits.bandwidth_max_hz)} MHz) or phase margin (at least {limits.margin_min_deg:g} deg) "
               "misses the specification.\n\n")


def write_voltage(out, rows_by_corner, baselines, fits, limits):
    """The tables, and the points that miss a limit as (corner, N, vctrl, from Vmid, what)."""
    out.append(section("Bandwidth over the lock voltage"))
    out.append(
        "The gain step measures the secant of the tuning curve between V- and V+, while the loop runs at the "
        "local Kv where it locks, so the bandwidth follows the lock voltage. Each table keeps the band and code "
        "that the logic chose in the start-up at that corner, and gives the linear loop's bandwidth and phase "
        f"margin with the local Kv and varactor load at lock voltages in {VOLTAGE_STEP_V * 1e3:.0f} mV steps "
        f"out to Vmid +- {VOLTAGE_SPAN_V:.2f} V, inside the fitted curve. The lock region is Vmid +- "
        f"{LOCK_REGION_V:.2f} V. Where each N actually locks is given below each table.\n\n")
    summary = []
    misses = []
    spreads = []
    for corner in CORNERS:
        data = fits[corner]
        for n in NS:
            for v, point in rows_by_corner[corner][n]:
                misses += [(corner, n, v, v - data.v_mid, text) for text in sweep.loop_misses(point, limits)]
        out.append(f"{corner} ({SOURCE.format(corner)}), Vmid {data.v_mid:.3f} V:\n\n")
        rows_by_n = rows_by_corner[corner]
        voltages = sorted({round(v, 6) for n in NS for v, _ in rows_by_n[n]})
        rows = []
        for v in voltages:
            row = [f"{v:.3f}", f"{v - data.v_mid:+.2f}"]
            for n in NS:
                found = [p for volts, p in rows_by_n[n] if abs(volts - v) < 1e-6]
                if not found:
                    row += ["", "", ""]
                    continue
                point = found[0]
                flag = " (misses)" if sweep.loop_misses(point, limits) else ""
                row += [f"{point.kv_hz_per_v / 1e6:.1f}", mhz(point.bandwidth_hz) + flag, f"{point.margin_deg:.2f}"]
            rows.append(row)
        headers = ["vctrl, V", "from Vmid"]
        for n in NS:
            band, code = baselines[corner][n].band, baselines[corner][n].code
            headers += [f"N = {n} (band {band}, code {code}): Kv, MHz/V", "bandwidth, MHz", "margin, deg"]
        out.append(list_table(headers, rows))
        locks = ", ".join(f"N = {n} at {baselines[corner][n].loop.v_lock:.3f} V "
                          f"({mhz(baselines[corner][n].loop.bandwidth_hz)} MHz)" for n in NS)
        out.append(f"\nLock voltages: {locks}.\n\n")
        for n in NS:
            inside = [p for v, p in rows_by_n[n] if abs(v - data.v_mid) <= LOCK_REGION_V + 1e-9]
            every = [p for _, p in rows_by_n[n]]
            spreads.append((sweep.relative_spread([p.bandwidth_hz for p in inside], "bandwidth"), corner, n))
            summary.append([corner, n, f"{mhz(min(p.bandwidth_hz for p in inside))} to "
                                       f"{mhz(max(p.bandwidth_hz for p in inside))}",
                            f"+-{spreads[-1][0]:.1f} %",
                            f"{min(p.margin_deg for p in inside):.2f}",
                            f"{mhz(min(p.bandwidth_hz for p in every))} to {mhz(max(p.bandwidth_hz for p in every))}",
                            f"{min(p.margin_deg for p in every):.2f}"])
    out.append("Summary, inside the lock region and over the whole sweep:\n\n")
    out.append(list_table(["Corner", "N", f"Bandwidth within +-{LOCK_REGION_V:.2f} V, MHz", "Spread",
                           "Least margin, deg", "Bandwidth over the sweep, MHz", "Least margin, deg"], summary))
    widest = sweep.worst(spreads, lambda item: item[0])
    over = [f"{corner} with N = {n}" for spread, corner, n in spreads if spread > CURVATURE_BUDGET_PCT]
    if not over:
        verdict = "within the allowance."
    elif len(over) == 1:
        verdict = "over the allowance, and the only case over it."
    else:
        verdict = f"over the allowance, as are {' and '.join(over[:-1])} and {over[-1]}."
    out.append(f"\nThe plan allows +-{CURVATURE_BUDGET_PCT:g} % of bandwidth for Kv curvature. Inside the lock "
               f"region the widest spread is +-{widest[0]:.1f} % ({widest[1]} with N = {widest[2]}), {verdict}\n\n")
    return misses


def write_temperature(out, outcomes, fits, fit_failures):
    out.append(section("Band and code over temperature"))
    out.append(
        f"The model bench was fitted at {TEMPERATURE_CORNER} with the temperature set to each value "
        f"(``signoff sim {CONFIG} model --corner {TEMPERATURE_CORNER} --at temp=T``, the fit only), and the model "
        f"ran from reset at each fit ({SOURCE.format(TEMPERATURE_CORNER)} and that temperature). Each row is "
        f"therefore a new calibration at its temperature, not a loop started once while the temperature moves. "
        f"The clearance is the distance of the code from the nearer clamp (0 or {fit.CODES - 1}), which must be "
        f"at least {sweep.CODE_GUARD}.\n\n")
    rows = []
    for temperature in TEMPERATURES:
        if temperature in fit_failures:
            rows.append([temperature, "31, 32"] + [""] * 10 + [f"no result: {fit_failures[temperature]}"])
            continue
        data = fits[temperature]
        for n in NS:
            outcome = outcomes[temperature][n]
            loop = outcome.loop
            expected = f"{outcome.expected_band} / {outcome.expected_code}"
            if outcome.expected_band != data.integer(f"expect_band_n{n}"):
                expected += f", the close call beside band {data.integer(f'expect_band_n{n}')}"
            rows.append([temperature, n, f"{data.v_mid:.3f}", outcome.band, outcome.code, outcome.clearance,
                         int(outcome.figures["cal_fail"]), expected,
                         f"{loop.v_lock:.3f}" if loop else "none", bandwidth_text(outcome),
                         f"{loop.margin_deg:.2f}" if loop else "none", lock_text(outcome), problems_text(outcome)])
    out.append(list_table(["Temperature, C", "N", "Vmid, V", "Band", "Code", "Clearance", "CAL_FAIL",
                           "Fit's band / code", "Lock voltage, V", "Bandwidth, MHz", "Margin, deg",
                           "Lock time, us", "Result"], rows))
    out.append("\n")


def write_start(out, starts, outcomes_by_corner, corners):
    out.append(section("Lock time over the reference phase"))
    out.append(
        "The oscillator runs from time zero, and the reference's first edge, and with it the logic clock and the "
        "reset, is moved over one reference period by ``+ref_start_s`` in "
        f"{START_STEPS} steps from the model's own {REF_START_S * 1e9:.0f} ns. This moves the phase of fb against "
        "the reference and against every gate of the logic. The lock time runs from the release of rst_n to the "
        f"lock flag ({SOURCE.format(', '.join(corners[:-1]) + ' and ' + corners[-1])}, each column at its own "
        "corner).\n\n")
    rows = []
    for k, start in enumerate(starts):
        row = [f"{(start - REF_START_S) * 1e9:.3f}"]
        for corner in corners:
            for n in NS:
                outcome = outcomes_by_corner[corner][n][k]
                mark = "" if not outcome.problems else " (fails)"
                row.append(f"{lock_text(outcome)}{mark}")
        rows.append(row)
    headers = ["Shift, ns"] + [f"{c}, N = {n}" for c in corners for n in NS]
    out.append(list_table(headers, rows))
    out.append("\nLock time in us. The worst and best of each:\n\n")
    rows = []
    for corner in corners:
        for n in NS:
            outcomes = outcomes_by_corner[corner][n]
            slowest = sweep.worst(outcomes, lambda o: o.lock_time_us)
            fastest = sweep.worst(outcomes, lambda o: o.lock_time_us, largest=False)
            shift = (slowest.options["ref_start_s"] - REF_START_S) * 1e9
            rows.append([corner, n, lock_text(slowest), f"{shift:.3f}", lock_text(fastest),
                         counted(f"{o.band} / {o.code}" for o in outcomes),
                         f"{sum(1 for o in outcomes if o.problems)} of {len(outcomes)}"])
    out.append(list_table(["Corner", "N", "Worst, us", "at shift, ns", "Best, us", "Band / code (runs)",
                           "Failing runs"], rows))
    out.append("\n")


def write_failures(out, groups, fit_failures, misses):
    out.append(section("Failures"))
    if misses:
        out.append("The loop misses a limit of the specification at these lock voltages, with the band and code "
                   "that the logic chose at Vmid.\n\n")
        out.append(list_table(["Corner", "N", "vctrl, V", "from Vmid", "Inside the lock region", "What misses"],
                              [[corner, n, f"{v:.3f}", f"{dv:+.2f}", "yes" if abs(dv) <= LOCK_REGION_V + 1e-9 else "no",
                                text] for corner, n, v, dv, text in misses]))
        out.append("\n")
    else:
        out.append("The loop meets the bandwidth and phase-margin limits at every lock voltage of the sweep.\n\n")
    rows = []
    for temperature, reason in fit_failures.items():
        rows.append([f"temperature {temperature} C", "31, 32", "none", "", "", reason])
    for name, outcomes in groups:
        for outcome in outcomes:
            if outcome.problems:
                options = ", ".join(f"{key} {value * 1e9:.3f} ns" for key, value in outcome.options.items())
                rows.append([name, outcome.n, options or "none", f"{outcome.band} / {outcome.code}",
                             bandwidth_text(outcome), problems_text(outcome)])
    if not rows:
        out.append("No start-up failed a check.\n\n")
        return
    out.append(f"Every start-up or fit that failed, {len(rows)} in all. Each stays in the sweep as it ran.\n\n")
    out.append(list_table(["Sweep", "N", "Options", "Band / code", "Bandwidth, MHz", "What failed"], rows))
    out.append("\n")


def source_revision():
    try:
        head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True, text=True,
                              check=True).stdout.strip()
        dirty = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], cwd=ROOT,
                               capture_output=True, text=True, check=True).stdout.strip()
    except (OSError, subprocess.CalledProcessError) as error:
        raise SweepError(f"cannot read the source revision: {error}") from error
    return f"commit {head}" + (" with uncommitted changes" if dirty else "")


# Main

def main(argv=None):
    parser = argparse.ArgumentParser(description="Run the long model sweeps and write their results.")
    parser.add_argument("--out", default="build/sweep", help="folder for the model build and runs")
    parser.add_argument("--doc", default="doc/sweeps.rst", help="results document to write")
    parser.add_argument("--jobs", type=int, default=2, help="model runs side by side")
    parser.add_argument("--refit", action="store_true", help="fit again even where a fit exists")
    args = parser.parse_args(argv)
    started = time.monotonic()
    out = (ROOT / args.out).resolve()
    limits = sweep.read_limits(LIMITS)

    # fit every corner and temperature that a sweep needs
    params = {corner: ensure_fit(corner, refit=args.refit) for corner in CORNERS}
    if header_temperature(params[TEMPERATURE_CORNER].parent) != NOMINAL_TEMPERATURE:
        raise SweepError(f"the {TEMPERATURE_CORNER} fit does not run at {NOMINAL_TEMPERATURE} C")
    fits = {corner: sweep.FitData.load(path) for corner, path in params.items()}

    # A temperature whose fit fails stays in the results as a failure
    temperature_params = {}
    temperature_fits = {}
    fit_failures = {}
    for temperature in TEMPERATURES:
        try:
            if temperature == NOMINAL_TEMPERATURE:
                temperature_params[temperature] = params[TEMPERATURE_CORNER]
            else:
                temperature_params[temperature] = ensure_fit(TEMPERATURE_CORNER, temperature, refit=args.refit)
            temperature_fits[temperature] = sweep.FitData.load(temperature_params[temperature])
        except SweepError as error:
            fit_failures[temperature] = str(error)
            log(str(error))

    # build the model once
    binary = model_run.build(out / "build")
    runner = Runner(binary, out / "runs", args.jobs, limits)

    # start-ups at each corner as the logic runs them today
    baselines = {}
    for corner in CORNERS:
        outcomes = runner.many(f"start-up at {corner}", fits[corner],
                               [(f"baseline/{corner}/n{n}", n, {}) for n in NS])
        baselines[corner] = dict(zip(NS, outcomes))
        for n, outcome in baselines[corner].items():
            log(f"{corner}, N = {n}: band {outcome.band}, code {outcome.code}, "
                f"bandwidth {bandwidth_text(outcome)} MHz, {problems_text(outcome)}")

    delays, gate = gate_sweep(runner, fits[GATE_CORNER])
    voltage = {corner: voltage_sweep(fits[corner], baselines[corner]) for corner in CORNERS}

    temperature_outcomes = {}
    for temperature in temperature_fits:
        outcomes = runner.many(f"start-up at {temperature} C", temperature_fits[temperature],
                               [(f"temperature/{temperature}/n{n}", n, {}) for n in NS])
        temperature_outcomes[temperature] = dict(zip(NS, outcomes))
        for n, outcome in temperature_outcomes[temperature].items():
            log(f"{temperature} C, N = {n}: band {outcome.band}, code {outcome.code}, "
                f"bandwidth {bandwidth_text(outcome)} MHz, {problems_text(outcome)}")

    start = {}
    starts = None
    for corner in CORNERS:
        starts, start[corner] = start_sweep(runner, fits[corner], corner)

    # write the results
    own = resource.getrusage(resource.RUSAGE_SELF)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu_minutes = (own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime) / 60
    wall_minutes = (time.monotonic() - started) / 60
    text = [f".. Generated by py/run_sweeps.py (make sweep) from the model runs it names; edit the script, not this "
            "file.\n\n"]
    text.append(section("Model sweeps", "="))
    text.append(
        "At start-up the logic picks the band from a 2 us count of fb, then sets the pump code from the "
        "difference of two 30 us counts taken with vctrl forced below and above Vmid. These sweeps run the loop "
        "model around the real logic from reset, or its linear loop at the chosen band and code, over what the "
        "continuous-integration benches hold fixed: the phase of the count gates against fb, the lock voltage, "
        "the temperature and the phase of the reference at start. Failing runs are kept and listed at the end.\n\n")
    text.append(
        f"Run: ``make sweep`` (py/run_sweeps.py) on the sources of {source_revision()}, with the model built and run in "
        f"{args.out}, {runner.count} start-ups in all. It took {cpu_minutes:.1f} CPU minutes and "
        f"{wall_minutes:.1f} minutes of wall time on {args.jobs} cores, "
        + (f"including {plural(len(made_here), 'fit')} and " if made_here else "with every fit reused and ")
        + (f"{plural(len(fit_failures), 'failed fit')}. " if fit_failures else "no failed fit. ")
        + "Fits used:\n\n")
    for name, path in list(params.items()) + [(f"{TEMPERATURE_CORNER} at {t} C", p)
                                              for t, p in temperature_params.items()
                                              if t != NOMINAL_TEMPERATURE]:
        how = "fitted by this run" if path in made_here else "an earlier fit, reused"
        text.append(f"- {name}: ``{path.relative_to(ROOT)}`` ({how})\n")
    text.append("\n")
    write_gate(text, delays, gate, fits[GATE_CORNER], limits)
    misses = write_voltage(text, voltage, baselines, fits, limits)
    write_temperature(text, temperature_outcomes, temperature_fits, fit_failures)
    write_start(text, starts, start, CORNERS)
    groups = [(f"start-up at {c}", list(baselines[c].values())) for c in CORNERS]
    groups += [(f"gate phase at {GATE_CORNER}", list(gate[n].values())) for n in NS]
    groups += [(f"temperature {t} C", list(temperature_outcomes[t].values())) for t in temperature_outcomes]
    groups += [(f"reference phase at {c}", start[c][n]) for c in CORNERS for n in NS]
    write_failures(text, groups, fit_failures, misses)
    text.append(section("Running the sweeps"))
    text.append(
        "You run every sweep with ``make sweep``. It reuses the fits under build/fit/ where they exist and "
        "otherwise runs ``make fit`` for the corner, or the model bench's fit at the temperature. Give "
        "``--refit`` to py/run_sweeps.py to fit again after a change to the blocks. A fit that failed left no "
        "parameters, so every run tries it again. Each start-up leaves its log in "
        f"{args.out}/runs/. The script exits non-zero when a fit, a model build or a run cannot be done or "
        "read, after it has written this page. A start-up that fails a check is a result, so it is listed above "
        "rather than stopping the sweep.\n")
    doc = ROOT / args.doc
    doc.write_text("".join(text))
    failing = sum(1 for _, outcomes in groups for o in outcomes if o.problems)
    log(f"wrote {doc.relative_to(ROOT)}: {runner.count} start-ups, {failing} failing")
    print(f"sweep_runs = {runner.count}")
    print(f"sweep_failing_runs = {failing}")
    print(f"cpu_minutes = {cpu_minutes:.1f}")
    print(f"wall_minutes = {wall_minutes:.1f}")
    if fit_failures:
        log(f"the fit failed at {', '.join(f'{t} C' for t in fit_failures)}, so those temperatures have no result")
        return 1
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (SweepError, model_run.ModelError, fit.FitError, OSError, ValueError, KeyError) as error:
        print(f"sweep: {error}", file=sys.stderr)
        sys.exit(1)
