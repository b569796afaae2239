"""Settling bench with a behavioural oscillator and divider"""

import math
import os
import re
import resource
import shutil
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path
from typing import Callable

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "py"))
sys.path.insert(0, str(ROOT / "bench"))

import model_bench as blocks  # noqa: E402
from ormeld import calibration, cosim, fit, model_run  # noqa: E402
from ormeld.measure import (MeasureError, crossings, phase_errors, read_phase_csv,  # noqa: E402
                            read_wrdata, response_errors, start_shift, step_response, window,
                            worst_error)

OSDI = ["psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi"]
# block runs side by side while the preset is found; the detector's runs go on beside the search
WORKERS = 2
THREADS = 8
REFERENCE_PERIOD = 5e-9
REF_DELAY = 3e-9
START_ERROR = -200e-12
ENABLE_GUARD = 150e-12
PREVIEW_STOP = 80e-9
SETTLE_TIME = 2.0e-6
LOCK_STEP = 40e-3
FINAL_CYCLES = 20
SETTLING_BAND = 0.2
MODEL_LEAD = 0.3e-6
ERROR_LINE = re.compile(r"\bError\b|Timestep too small|simulation\(s\) aborted|Segmentation|doAnalyses")

# Instances of the top level that the behavioural block replaces
OSCILLATOR_PATH = ("Xvco", "Xcoil", "Xbufpre", "Xbufout", "Xout", "Xpre", "Xcnt")

# Cap the step between edges at 200 ps. Against a 10 ps cap this moved the phase
# errors by about 1 ps (10 ps at most) over 400 ns at ss, while a trtol of 7 in
# place of the XSPICE default of 1 moved them by up to 26 ps, so trtol stays at 1.
SETTLE_MAX_STEP = 200e-12
BEHAVIOUR_TERMS = 6


def log(message):
    print(f"settle: {message}", file=sys.stderr, flush=True)


class BenchError(RuntimeError):
    pass


def osdi_init(folder):
    osdi = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.tech/ngspice/osdi"
    (Path(folder) / ".spiceinit").write_text("".join(f"osdi {osdi / name}\n" for name in OSDI))


def run_ngspice(folder, deck, name):
    """Run a deck in folder, keep its log as name.log, and fail on any simulator error."""
    logfile = Path(folder) / f"{name}.log"
    with open(logfile, "w") as out:
        result = subprocess.run(["ngspice", "-b", deck], cwd=folder, stdout=out, stderr=subprocess.STDOUT)
    text = logfile.read_text(errors="replace")
    bad = [line for line in text.splitlines() if ERROR_LINE.search(line)]
    if result.returncode != 0 or bad:
        detail = bad[0].strip() if bad else f"exit status {result.returncode}"
        raise BenchError(f"{name}: {detail}; see {logfile}")
    return text


def child_cpu_minutes():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    own = resource.getrusage(resource.RUSAGE_SELF)
    return (usage.ru_utime + usage.ru_stime + own.ru_utime + own.ru_stime) / 60


# Preset from the bench's own block measurements

@dataclass
class Preset:
    n: int
    band: int
    code: int
    v_lock: float
    curve: fit.Curve
    c_varactor: float
    blocks: Callable[[], dict]
    values: dict = field(default_factory=dict)

    def finish(self):
        """Wait for the block measurements that only the model needs, and take its parameters from them."""
        if not self.values:
            self.values = self.blocks()
        return self.values


def measure_preset(folder, vdd, n, corner, pool, workers=WORKERS):
    """Band, code, lock voltage and model parameters, as the sequence and the fit would give them.

    The band is the one that the logic's binary search keeps, from oscillator runs
    at the forced Vmid, and the code the one that the gain step gives. The tuning
    curve is fitted through Vmid, both forced voltages and points either side of
    the lock voltage. The detector and filter runs go on in pool after the preset
    is returned, and its finish() waits for them.
    """
    sim = blocks.Simulator(folder, workers)
    f_target = n * calibration.REFERENCE_HZ

    # measure the detector, pump and filter
    detector_job = pool.submit(blocks.measure_detector, sim, vdd)
    pump_job = pool.submit(blocks.measure_pump, sim)
    filter_job = pool.submit(blocks.measure_filter, sim)
    pump = pump_job.result()

    # search the band at Vmid as the logic does
    rows = {}

    def count_at(band):
        rows[band] = blocks.measure_band(sim, f"band{band}_vmid", band, [pump["v_mid"]], vdd)
        return calibration.gate_count(rows[band][0]["hertz"], n, calibration.SEARCH_GATE)

    band, visited = calibration.band_search(count_at, fit.search_target())
    log(f"search visits bands {visited} and keeps band {band}")

    # count at both forced voltages and compute the code
    step = blocks.measure_band(sim, f"band{band}_step", band, [pump["v_minus"], pump["v_plus"]], vdd)
    count_minus = calibration.gate_count(step[0]["hertz"], n, calibration.GAIN_GATE)
    count_plus = calibration.gate_count(step[1]["hertz"], n, calibration.GAIN_GATE)
    result = calibration.pump_code(count_minus, count_plus, calibration.design_target(n))
    if result.cal_fail:
        raise BenchError(f"the gain step gives counts {count_minus} and {count_plus}, so calibration fails")
    log(f"gain step counts {count_minus} and {count_plus}, code {result.code}")

    # add points either side of the lock voltage and fit the curve
    coarse = [(r["volts"], r["hertz"]) for r in step + rows[band]]
    v_guess = calibration.lock_voltage(coarse, f_target)
    count = max(3, fit.CURVE_DEGREE + 2 - len(coarse))
    near = sorted(v_guess + LOCK_STEP * ((k + 1) // 2) * (-1) ** k for k in range(count))
    close = blocks.measure_band(sim, f"band{band}_lock", band, near, vdd)
    measured = step + rows[band] + close
    points = [(r["volts"], r["hertz"]) for r in measured]
    volts = [v for v, _ in points]
    curve = fit.fit_curve(band, points, min(volts), max(volts))
    v_lock = fit.lock_voltage(curve, f_target)
    c_varactor = blocks.varactor_load(measured, v_lock)
    log(f"band {band}: lock at {v_lock:.4f} V, Kv {curve.kv(v_lock) / 1e6:.1f} MHz/V, "
        f"fit residual {curve.residual() / 1e6:.3f} MHz, varactor {c_varactor * 1e15:.0f} fF")
    print(f"band = {band}")
    print(f"code = {result.code}")
    print(f"vctrl_preset_v = {v_lock:.4f}")
    print(f"kv_lock_mhz_per_v = {curve.kv(v_lock) / 1e6:.2f}")
    print(f"icp_preset_ua = {pump['table'].mean(result.code, v_lock) * 1e6:.2f}")

    def model_values():
        loop_filter = filter_job.result()
        detector = detector_job.result()
        print(f"static_offset_ps = {detector['static'] * 1e12:.2f}")
        return {
            "corner": corner, "vdd": vdd, "f_ref_hz": calibration.REFERENCE_HZ,
            **blocks.pump_values(pump),
            "pfd_reset_s": detector["reset"], "pfd_delay_s": detector["delay"],
            "static_offset_s": detector["static"],
            "r1_ohm": loop_filter.r1, "c1_f": loop_filter.c1, "c2_f": loop_filter.c2,
            "r3_ohm": loop_filter.r3, "c3_f": loop_filter.c3, "c_varactor_f": c_varactor,
            "v_mid_v": pump["v_mid"], "v_minus_v": pump["v_minus"], "v_plus_v": pump["v_plus"],
            "r_force_ohm": pump["r_force"],
            "threshold_up_s": detector["threshold_up"], "threshold_dn_s": detector["threshold_dn"],
        }

    return Preset(n, band, result.code, v_lock, curve, c_varactor, model_values)


# Deck of the settling run

def join_lines(text):
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def settle_top(top_text, behaviour):
    """The top level with the oscillator path replaced by the behavioural block.

    The output pins go with the buffers, and so does every wire load on a net
    that only the oscillator path touched.
    """
    lines = join_lines(top_text)
    removed = set()
    kept = []
    for line in lines:
        words = line.split()
        if words and words[0].lower() == ".subckt":
            if words[1] != "ormeld":
                raise BenchError(f"the top level defines {words[1]}, not ormeld")
            ports = [p for p in words[2:] if p not in ("out_p", "out_n")]
            kept.append(" ".join([".subckt", "ormeld_settle"] + ports))
        elif words and words[0] in OSCILLATOR_PATH:
            removed.add(words[0])
        elif words and words[0].lower() == ".ends":
            kept.append(behaviour)
            kept.append(".ends ormeld_settle")
        else:
            kept.append(line)
    missing = set(OSCILLATOR_PATH) - removed
    if missing:
        raise BenchError(f"the top level has no {', '.join(sorted(missing))}")

    # drop wire loads left on nets that nothing else uses
    used = set()
    for line in kept:
        words = line.split()
        if words and (words[0][0] in "Xx" or words[0].lower() == ".subckt"):
            used.update(words[1:])
    result = [line for line in kept
              if not (line.split() and line.split()[0].startswith("Cw_") and line.split()[1] not in used)]
    return "\n".join(result) + "\n"


def behaviour_line(preset):
    coefficients = list(preset.curve.poly.convert().coef)
    if len(coefficients) > BEHAVIOUR_TERMS:
        raise BenchError(f"the tuning curve has {len(coefficients)} terms, the behavioural block {BEHAVIOUR_TERMS}")
    params = " ".join(f"k{k}={c:.15g}" for k, c in enumerate(coefficients))
    return (f"Xosc vtune band0 band1 band2 s0 s1 fb_pre vdd vss osc_divider {params} "
            f"c_vtune={preset.c_varactor:.6g} ref_hz={calibration.REFERENCE_HZ:g}")


class Settle:
    """Preview and settling runs of bench/settle.sp in one folder."""

    def __init__(self, folder, vdd, preset):
        self.folder = Path(folder)
        self.folder.mkdir(parents=True, exist_ok=True)
        self.vdd = vdd
        self.preset = preset
        osdi_init(self.folder)
        header = Path(os.environ["SIGNOFF_HEADER"]).resolve()
        netlist = Path(os.environ["SIGNOFF_NETLIST"]).resolve()
        top = settle_top((ROOT / "ip/ormeld.spice").read_text(), behaviour_line(preset))
        (self.folder / "settle_top.spice").write_text(top)
        (self.folder / "setup.spice").write_text(
            f".include {header}\n.include {netlist}\n"
            f".include {ROOT / 'bench/behav/osc_divider.spice'}\n.include settle_top.spice\n")
        shutil.copy(ROOT / "bench/settle.sp", self.folder / "settle.sp")
        cosim.build(self.folder, preset.band, preset.code, preset.n, log=log)
        v = preset.v_lock
        (self.folder / "initial.spice").write_text(
            f".ic v(xdut.vctrl)={v:.6f} v(xdut.xlpf.zero)={v:.6f} v(xdut.vtune)={v:.6f}\n")

    def run(self, name, stop, ref_delay, held):
        preset = cosim.preset_levels(self.preset.band, self.preset.code, self.preset.n)
        (self.folder / "cosim.spice").write_text(cosim.deck_lines(self.vdd, preset, pfd_held=held))
        (self.folder / "params.spice").write_text(
            f".param step=1p stop={stop:.6g} max_step={SETTLE_MAX_STEP:g} ref_delay={ref_delay:.6g}\n")
        log(f"{name}: {stop * 1e9:.0f} ns, reference at {ref_delay * 1e9:.4f} ns"
            + (", detector held off" if held else ""))
        waves = self.folder / "waves.dat"
        waves.unlink(missing_ok=True)
        run_ngspice(self.folder, "settle.sp", name)
        kept = self.folder / f"{name}.dat"
        waves.replace(kept)
        return read_wrdata(kept)


def plan_start(data, vdd, target):
    """Enable time and reference shift from a run with the detector held off."""
    t = data["time"]
    enables = crossings(t, data["v(pfd_en_logic)"], vdd / 2)
    if len(enables) == 0:
        raise BenchError("the logic never enabled the detector")
    enable = enables[0]
    edges = [crossings(t, data[name], vdd / 2, edge) for name in ("v(xdut.ref)", "v(xdut.fb)")
             for edge in ("rise", "fall")]
    shift, fb_margin, ref_margin = start_shift(*edges, enable, target, REFERENCE_PERIOD, ENABLE_GUARD)
    log(f"enable at {enable * 1e9:.3f} ns, reference moved by {shift * 1e12:.0f} ps, "
        f"fb {fb_margin * 1e12:.0f} ps and ref {ref_margin * 1e12:.0f} ps clear of the enable")
    return enable, shift


def comparisons(data, vdd):
    """Phase errors from the first reference edge after the detector's enable pin rises."""
    t = data["time"]
    enables = crossings(t, data["v(pfd_en)"], vdd / 2)
    if len(enables) == 0:
        raise BenchError("the detector was never enabled")
    times, errors = phase_errors(t, data["v(xdut.ref)"], data["v(xdut.fb)"], vdd / 2, start=enables[0])
    return times, errors


def last_flag(data, vdd, first):
    """Cycle, counted from the first comparison, of the last rising monitor flag, or -1."""
    t = data["time"]
    rises = np.concatenate([crossings(t, data[name], vdd / 2) for name in ("v(flag_up)", "v(flag_dn)")])
    if len(rises) == 0:
        return -1
    return int(math.floor((rises.max() - first) / REFERENCE_PERIOD))


def check_pins(data, vdd, preset):
    """The logic must still drive the preset band and code, and must not force, at the end."""
    bits = {f"v(band{k})": preset.band >> k & 1 for k in range(3)}
    bits.update({f"v(code{k})": preset.code >> k & 1 for k in range(5)})
    bits["v(force)"] = 0
    wrong = [name for name, bit in bits.items() if (data[name][-1] > vdd / 2) != bool(bit)]
    if wrong:
        raise BenchError(f"the logic ends with {', '.join(wrong)} off its preset")


def model_response(folder, preset, first_error, duration, binary=None):
    """Phase errors of the model from the same preset and start, over the same duration."""
    work = Path(folder) / "model"
    work.mkdir(parents=True, exist_ok=True)
    v = preset.v_lock
    values = dict(preset.finish())
    values.update({"preset": 1, "preset_n": preset.n, "preset_band": preset.band,
                   "preset_code": preset.code, "preset_v_zero": v, "preset_v_ctrl": v,
                   "preset_v_tune": v, "preset_phase_s": first_error, "stop_s": MODEL_LEAD + duration})
    params = work / "model.params"
    params.write_text(fit.format_params(values, {preset.band: preset.curve},
                                        [f"preset run of the {values['corner']} corner"]))
    log(f"model: preset run, {first_error * 1e12:.1f} ps at the first comparison")
    if binary is None:
        binary = model_run.build(work)
    model_run.run(binary, params, preset.n, work)
    times, errors = read_phase_csv(work / "phase_error.csv")
    times, errors = window(times, errors, duration)
    if times[-1] - times[0] < duration - 2 * REFERENCE_PERIOD:
        raise BenchError(f"the model compared only {(times[-1] - times[0]) * 1e6:.3f} us")
    return times, errors


def compare(times, errors, model_times, model_errors, prefix=""):
    """Print the response figures of both runs and their differences."""
    measured = step_response(times, errors, SETTLING_BAND, FINAL_CYCLES)
    model = step_response(model_times, model_errors, SETTLING_BAND, FINAL_CYCLES)
    overshoot_error, settling_error = response_errors(measured, model)
    print(f"{prefix}overshoot_pct = {measured.overshoot_pct:.2f}")
    print(f"{prefix}model_overshoot_pct = {model.overshoot_pct:.2f}")
    print(f"{prefix}settling_ns = {measured.settling_s * 1e9:.1f}")
    print(f"{prefix}model_settling_ns = {model.settling_s * 1e9:.1f}")
    print(f"{prefix}model_final_error_ps = {model.final * 1e12:.2f}")
    print(f"{prefix}overshoot_error_pct = {overshoot_error:.2f}")
    print(f"{prefix}settling_error_pct = {settling_error:.2f}")


def write_phase_csv(path, times, errors):
    with open(path, "w") as out:
        out.write("time_ns,error_ps\n")
        out.writelines(f"{t * 1e9:.4f},{e * 1e12:.3f}\n" for t, e in zip(times, errors))


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", os.getcwd())).resolve()
    vdd = float(os.environ["SIGNOFF_VDD"])
    corner = os.environ.get("SIGNOFF_CORNER", "unknown")
    n = int(os.environ.get("ORMELD_N", "31"))
    if n not in (31, 32):
        raise BenchError(f"N must be 31 or 32, not {n}")
    log(f"corner {corner}, N = {n}")

    # measure the blocks and choose the preset
    with ThreadPoolExecutor(max_workers=THREADS) as pool:
        preset = measure_preset(folder / "blocks", vdd, n, corner, pool)

        # find fb's phase with the detector held off, then move the reference
        bench = Settle(folder / "settle", vdd, preset)
        data = bench.run("preview", PREVIEW_STOP, REF_DELAY, held=True)
        enable, shift = plan_start(data, vdd, START_ERROR)
        ref_delay = REF_DELAY + shift
        preset.finish()

    # run the settling from the preset
    stop = enable + shift + SETTLE_TIME + 3 * REFERENCE_PERIOD
    data = bench.run("settle", stop, ref_delay, held=False)
    check_pins(data, vdd, preset)
    times, errors = comparisons(data, vdd)
    write_phase_csv(folder / "phase_error.csv", times, errors)
    duration = times[-1] - times[0]
    print(f"initial_error_ps = {abs(errors[0]) * 1e12:.2f}")
    print(f"initial_error_signed_ps = {errors[0] * 1e12:.2f}")
    print(f"final_error_ps = {worst_error(errors, FINAL_CYCLES)[0] * 1e12:.2f}")
    print(f"final_mean_error_ps = {np.mean(errors[-FINAL_CYCLES:]) * 1e12:.2f}")
    print(f"lock_flag = {int(data['v(lock)'][-1] > vdd / 2)}")
    print(f"last_flag_cycle = {last_flag(data, vdd, times[0])}")
    print(f"run_us = {duration * 1e6:.3f}")

    # compare with the model from the same start
    model_times, model_errors = model_response(folder, preset, errors[0], duration)
    compare(times, errors, model_times, model_errors)
    print(f"cpu_minutes = {child_cpu_minutes():.1f}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, MeasureError, fit.FitError, blocks.SimulationError, cosim.CosimError,
            model_run.ModelError, KeyError, ValueError, OSError) as error:
        print(f"settle: {error}", file=sys.stderr)
        sys.exit(1)
