"""Whole-loop bench on transistors with the logic in d_cosim"""

import os
import shutil
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "py"))
sys.path.insert(0, str(ROOT / "bench"))

import settle_bench as settle  # noqa: E402
from ormeld import cosim, fit, model_run  # noqa: E402
from ormeld.measure import (MeasureError, crossings, extend_edges, frequency,  # noqa: E402
                            mean_power, read_wrdata, start_shift, worst_error)

STEP = 3.2e-12
KICK = 0.15
PREVIEW_STOP = 24e-9
PREVIEW_FROM = 8e-9
EDGE_TOLERANCE = 2e-12

# the preset's block runs delay the long run, so they take more simulations at once than the settle bench's
PRESET_WORKERS = 4

# Stop 86 reference cycles after the first comparison. The lock flag rose 77.5
# cycles after it at all three corners of the settle bench, and every further
# cycle costs about 25 CPU seconds.
LOOP_TIME = 0.43e-6
POWER_WINDOW = 100e-9


def log(message):
    print(f"loop: {message}", file=sys.stderr, flush=True)


class Loop:
    """Runs of bench/loop.sp on the corner's transistors, with the logic in d_cosim."""

    def __init__(self, folder, vdd, preset):
        self.folder = Path(folder)
        self.folder.mkdir(parents=True, exist_ok=True)
        self.vdd = vdd
        self.preset = preset
        settle.osdi_init(self.folder)
        header = Path(os.environ["SIGNOFF_HEADER"]).resolve()
        netlist = Path(os.environ["SIGNOFF_NETLIST"]).resolve()
        (self.folder / "setup.spice").write_text(
            f".include {header}\n.include {netlist}\n.include {ROOT / 'ip/ormeld.spice'}\n")
        shutil.copy(ROOT / "bench/loop.sp", self.folder / "loop.sp")
        shutil.copy(Path(os.environ["SIGNOFF_DIR"]) / "settle" / cosim.LIBRARY, self.folder / cosim.LIBRARY)

        # start the tank near its swing, and the filter at the preset
        v = preset.v_lock
        (self.folder / "initial.spice").write_text(
            f".ic v(xdut.tank_p)={vdd + KICK:.4f} v(xdut.tank_n)={vdd - KICK:.4f}\n"
            f".ic v(xdut.vctrl)={v:.6f} v(xdut.xlpf.zero)={v:.6f} v(xdut.vtune)={v:.6f}\n")

    def run(self, name, stop, ref_delay, held):
        preset = cosim.preset_levels(self.preset.band, self.preset.code, self.preset.n)
        (self.folder / "cosim.spice").write_text(cosim.deck_lines(self.vdd, preset, pfd_held=held))
        (self.folder / "params.spice").write_text(
            f".param step={STEP:g} stop={stop:.6g} ref_delay={ref_delay:.6g}\n")
        log(f"{name}: {stop * 1e9:.0f} ns at a {STEP * 1e12:.1f} ps step, reference at {ref_delay * 1e9:.4f} ns"
            + (", detector held off" if held else ""))
        waves = self.folder / "waves.dat"
        waves.unlink(missing_ok=True)
        settle.run_ngspice(self.folder, "loop.sp", name)
        kept = self.folder / f"{name}.dat"
        waves.replace(kept)
        return read_wrdata(kept)


def plan_start(timing, preview, vdd, preset):
    """Reference shift from the enable timing and fb's free-running phase.

    The enable and the reference edges come from the behavioural deck, whose
    reference and logic paths are those of the whole loop, and fb's edges from a
    short whole-loop run with the detector held off, continued at their period.
    """
    t = timing["time"]
    enable = crossings(t, timing["v(pfd_en_logic)"], vdd / 2)
    if len(enable) == 0:
        raise settle.BenchError("the logic never enabled the detector")
    enable = enable[0]
    ref_rises = crossings(t, timing["v(xdut.ref)"], vdd / 2)
    ref_falls = crossings(t, timing["v(xdut.ref)"], vdd / 2, "fall")

    # continue fb from the preview past the enable
    t = preview["time"]
    until = enable + 3 * settle.REFERENCE_PERIOD
    fb_rises, period = extend_edges(crossings(t, preview["v(xdut.fb)"], vdd / 2), PREVIEW_FROM, until,
                                    EDGE_TOLERANCE)
    fb_falls, _ = extend_edges(crossings(t, preview["v(xdut.fb)"], vdd / 2, "fall"), PREVIEW_FROM, until,
                               EDGE_TOLERANCE)

    # check the divide ratio against the tank
    tank = preview["v(xdut.tank_p)"] - preview["v(xdut.tank_n)"]
    ratio = frequency(t, tank, 0.0, start=PREVIEW_FROM) * period
    print(f"preview_ratio = {ratio:.3f}")
    if abs(ratio - preset.n) > 0.05:
        raise settle.BenchError(f"the divider gives {ratio:.2f} oscillator periods a feedback period, not {preset.n}")

    # compare the preview's frequency with the fitted curve at its own vtune
    v_tune = float(np.mean(preview["v(xdut.vtune)"][t >= PREVIEW_FROM]))
    f_osc = preset.n / period
    offset = f_osc - float(preset.curve(v_tune))
    log(f"preview: fb period {period * 1e9:.5f} ns, {f_osc / 1e9:.5f} GHz at vtune {v_tune:.4f} V, "
        f"{offset / 1e6:+.2f} MHz from the fitted curve")

    shift, fb_margin, ref_margin = start_shift(ref_rises, ref_falls, fb_rises, fb_falls, enable,
                                               settle.START_ERROR, settle.REFERENCE_PERIOD, settle.ENABLE_GUARD)
    log(f"enable at {enable * 1e9:.3f} ns, reference moved by {shift * 1e12:.0f} ps, "
        f"fb {fb_margin * 1e12:.0f} ps and ref {ref_margin * 1e12:.0f} ps clear of the enable")
    return enable, shift, offset


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", os.getcwd())).resolve()
    os.environ["SIGNOFF_DIR"] = str(folder)
    vdd = float(os.environ["SIGNOFF_VDD"])
    corner = os.environ.get("SIGNOFF_CORNER", "unknown")
    n = int(os.environ.get("ORMELD_N", "31"))
    if n not in (31, 32):
        raise settle.BenchError(f"N must be 31 or 32, not {n}")
    log(f"corner {corner}, N = {n}")

    # measure the blocks and choose the preset
    with ThreadPoolExecutor(max_workers=settle.THREADS) as pool:
        preset = settle.measure_preset(folder / "blocks", vdd, n, corner, pool, PRESET_WORKERS)

        # time the enable on the reference and logic paths, and find fb's phase on transistors
        timing_bench = settle.Settle(folder / "settle", vdd, preset)
        loop = Loop(folder / "loop", vdd, preset)
        timing_job = pool.submit(timing_bench.run, "enable", settle.PREVIEW_STOP, settle.REF_DELAY, True)
        preview = loop.run("preview", PREVIEW_STOP, settle.REF_DELAY, held=True)
        timing = timing_job.result()
        preset.finish()
    enable, shift, offset = plan_start(timing, preview, vdd, preset)
    print(f"preview_offset_mhz = {offset / 1e6:.3f}")

    # run the whole loop from the preset while the model builds
    stop = enable + shift + LOOP_TIME + 3 * settle.REFERENCE_PERIOD
    with ThreadPoolExecutor(max_workers=1) as pool:
        model_job = pool.submit(model_run.build, folder / "model")
        data = loop.run("loop", stop, settle.REF_DELAY + shift, held=False)
        binary = model_job.result()
    settle.check_pins(data, vdd, preset)
    times, errors = settle.comparisons(data, vdd)
    settle.write_phase_csv(folder / "phase_error.csv", times, errors)
    duration = times[-1] - times[0]
    t = data["time"]
    power = mean_power(t, data["i(vdd)"], vdd, t[-1] - POWER_WINDOW, t[-1])
    print(f"initial_error_ps = {abs(errors[0]) * 1e12:.2f}")
    print(f"initial_error_signed_ps = {errors[0] * 1e12:.2f}")
    print(f"final_error_ps = {worst_error(errors, settle.FINAL_CYCLES)[0] * 1e12:.2f}")
    print(f"final_mean_error_ps = {np.mean(errors[-settle.FINAL_CYCLES:]) * 1e12:.2f}")
    print(f"lock_flag = {int(data['v(lock)'][-1] > vdd / 2)}")
    print(f"last_flag_cycle = {settle.last_flag(data, vdd, times[0])}")
    print(f"vctrl_final_v = {float(data['v(xdut.vctrl)'][-1]):.4f}")
    print(f"power_mw = {power * 1e3:.3f}")
    print(f"run_us = {duration * 1e6:.3f}")

    # compare with the model from the same start, its curve moved to the preview's frequency
    preset.curve = fit.Curve(preset.band, preset.curve.poly + offset, preset.curve.v_low,
                             preset.curve.v_high, preset.band, preset.curve.points)
    model_times, model_errors = settle.model_response(folder, preset, errors[0], duration, binary)
    settle.compare(times, errors, model_times, model_errors)
    print(f"cpu_minutes = {settle.child_cpu_minutes():.1f}")


if __name__ == "__main__":
    try:
        main()
    except (settle.BenchError, MeasureError, fit.FitError, settle.blocks.SimulationError,
            cosim.CosimError, model_run.ModelError, KeyError, ValueError, OSError) as error:
        print(f"loop: {error}", file=sys.stderr)
        sys.exit(1)
