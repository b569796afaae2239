"""Whole-loop bench on transistors"""

import math
import os
import resource
import shutil
import subprocess
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

from ormeld import calibration  # noqa: E402
from ormeld.measure import (MeasureError, crossings, frequency,  # noqa: E402
                            mean_power, phase_errors, read_wrdata,
                            worst_error)

ROOT = Path(__file__).resolve().parents[1]
OSDI = ["psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi"]
REFERENCE_PERIOD = 5e-9
STEP = 3.2e-12
FREQ_TIME = 8e-9
FREQ_SETTLE = 4e-9
PREVIEW_TIME = 14e-9
COMPARE_AFTER = 9e-9
START_ERROR = 200e-12
LOOP_TIME = 1.2e-6
POWER_WINDOW = 100e-9
KICK = 0.01


def log(message):
    print(message, file=sys.stderr, flush=True)


class Bench:
    """Runs bench/loop.sp on the corner's transistors with the given logic outputs."""

    def __init__(self, folder, vdd, n):
        self.folder = Path(folder)
        self.vdd = vdd
        self.n = n
        osdi = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.tech/ngspice/osdi"
        (self.folder / ".spiceinit").write_text("".join(f"osdi {osdi / name}\n" for name in OSDI))
        (self.folder / "setup.spice").write_text(
            f".include {os.environ['SIGNOFF_HEADER']}\n"
            f".include {os.environ['SIGNOFF_NETLIST']}\n"
            f".include {ROOT / 'ip/ormeld.spice'}\n")
        shutil.copy(ROOT / "bench/loop.sp", self.folder / "loop.sp")

    def run(self, name, stop, band, code, force_mid=0, force_v1=0, cal_up=0,
            pfd_en=0, enable_time=1.0, ref_delay=1e-9, preset=None):
        swallow = self.n - 30
        values = {"step": STEP, "stop": stop, "ref_delay": ref_delay, "enable_time": enable_time,
                  "pfd_en": pfd_en, "force_mid": force_mid, "force_v1": force_v1, "cal_up": cal_up,
                  "s0": swallow & 1, "s1": swallow >> 1 & 1}
        values.update({f"band{k}": band >> k & 1 for k in range(3)})
        values.update({f"code{k}": code >> k & 1 for k in range(5)})
        (self.folder / "params.spice").write_text(
            "".join(f".param {key}={float(value):.12g}\n" for key, value in values.items()))

        # kick the tank, and preset the filter when asked
        lines = [f".ic v(xdut.tank_p)={self.vdd + KICK:.4f} v(xdut.tank_n)={self.vdd - KICK:.4f}"]
        lines += [f".ic v({node})={volts:.5f}" for node, volts in (preset or {}).items()]
        (self.folder / "initial.spice").write_text("\n".join(lines) + "\n")

        log(f"loop: {name}: {stop * 1e9:.0f} ns, band {band}, code {code}, force_mid {force_mid}, "
            f"force_v1 {force_v1}, cal_up {cal_up}, pfd_en {pfd_en}")
        waves = self.folder / "waves.dat"
        waves.unlink(missing_ok=True)
        with open(self.folder / f"{name}.log", "w") as out:
            result = subprocess.run(["ngspice", "-b", "loop.sp"], cwd=self.folder,
                                    stdout=out, stderr=subprocess.STDOUT)
        if result.returncode != 0 or not waves.exists():
            raise RuntimeError(f"ngspice failed in run {name}; see {name}.log")
        kept = self.folder / f"{name}.dat"
        waves.replace(kept)
        return read_wrdata(kept)

    def oscillator_frequency(self, name, band, **logic):
        data = self.run(name, FREQ_TIME, band, calibration.CAL_CODE, **logic)
        tank = data["v(xdut.tank_p)"] - data["v(xdut.tank_n)"]
        return float(data["v(xdut.vctrl)"][-1]), frequency(data["time"], tank, 0.0, start=FREQ_SETTLE)


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", os.getcwd()))
    vdd = float(os.environ["SIGNOFF_VDD"])
    n = int(os.environ.get("ORMELD_N", "31"))
    if n not in (31, 32):
        raise SystemExit(f"loop: N must be 31 or 32, not {n}")
    bench = Bench(folder, vdd, n)
    f_target = n / REFERENCE_PERIOD

    # search the band at Vmid
    search_target = round(f_target / n * calibration.SEARCH_GATE)
    at_vmid = {}

    def count_at(band):
        at_vmid[band] = bench.oscillator_frequency(f"band{band}", band, force_mid=1)
        count = calibration.gate_count(at_vmid[band][1], n, calibration.SEARCH_GATE)
        log(f"loop: band {band} at {at_vmid[band][0]:.3f} V: {at_vmid[band][1] / 1e9:.4f} GHz, count {count}")
        return count

    band, visited = calibration.band_search(count_at, search_target)
    print(f"search_target = {search_target}")
    for b in visited:
        print(f"f_vmid_band{b}_ghz = {at_vmid[b][1] / 1e9:.5f}")
    print(f"band = {band}")

    # measure the gain at V1 and at V1 + Icp x Rcal
    v1 = bench.oscillator_frequency("v1", band, force_v1=1)
    v2 = bench.oscillator_frequency("v2", band, force_v1=1, cal_up=1)
    for name, (volts, freq) in (("v1", v1), ("v2", v2)):
        print(f"{name}_v = {volts:.5f}")
        print(f"f_{name}_ghz = {freq / 1e9:.6f}")
    if v2[0] - v1[0] < 0.05:
        raise SystemExit("loop: V2 - V1 is under 50 mV, so the calibration path does not work")

    # turn the counts into a pump code
    count_v1 = calibration.gate_count(v1[1], n, calibration.GAIN_GATE)
    count_v2 = calibration.gate_count(v2[1], n, calibration.GAIN_GATE)
    target = calibration.design_target(n)
    result = calibration.pump_code(count_v1, count_v2, target)
    print(f"count_v1 = {count_v1}")
    print(f"count_v2 = {count_v2}")
    print(f"count_target = {target}")
    print(f"count_difference = {result.difference}")
    print(f"code = {result.code}")
    print(f"cal_fail = {int(result.cal_fail)}")

    # preset vctrl where the band reaches N x f_ref
    v_lock = calibration.lock_voltage([v1, v2, at_vmid[band]], f_target)
    print(f"vctrl_preset_v = {v_lock:.4f}")
    preset = {"xdut.vctrl": v_lock, "xdut.vtune": v_lock, "xdut.xlpf.zero": v_lock}

    # find the feedback edges with the phase detector off
    data = bench.run("preview", PREVIEW_TIME, band, result.code, preset=preset)
    fb_edges = crossings(data["time"], data["v(xdut.fb)"], vdd / 2)
    ref_edges = crossings(data["time"], data["v(xdut.ref)"], vdd / 2)
    later = fb_edges[fb_edges > COMPARE_AFTER]
    if len(later) == 0 or len(fb_edges) < 3 or len(ref_edges) == 0:
        raise SystemExit("loop: no feedback edge in the preview run, so the oscillator or divider is stuck")
    tank = data["v(xdut.tank_p)"] - data["v(xdut.tank_n)"]
    ratio = (fb_edges[-1] - fb_edges[-2]) * frequency(data["time"], tank, 0.0, start=FREQ_SETTLE)
    print(f"preview_ratio = {ratio:.3f}")
    if abs(ratio - n) > 0.5:
        raise SystemExit(f"loop: the divider gives {ratio:.2f} oscillator periods a feedback period, not {n}")
    compared = later[0]
    ref_delay = 1e-9 + math.fmod(compared - START_ERROR - ref_edges[0], REFERENCE_PERIOD)
    enable_time = compared - REFERENCE_PERIOD / 2

    # close the loop with the reference leading
    data = bench.run("loop", LOOP_TIME, band, result.code, pfd_en=1, enable_time=enable_time,
                     ref_delay=ref_delay, preset=preset)
    t = data["time"]
    ref_times, errors = phase_errors(t, data["v(xdut.ref)"], data["v(xdut.fb)"], vdd / 2,
                                     start=enable_time)
    if len(errors) < 40:
        raise SystemExit(f"loop: only {len(errors)} reference edges after the phase detector was enabled")
    with open(folder / "phase_error.csv", "w") as out:
        out.write("time_ns,error_ps\n")
        out.writelines(f"{when * 1e9:.4f},{error * 1e12:.3f}\n" for when, error in zip(ref_times, errors))
    power = mean_power(t, data["i(vdd)"], vdd, t[-1] - POWER_WINDOW, t[-1])
    cpu = resource.getrusage(resource.RUSAGE_CHILDREN)

    print(f"initial_error_ps = {abs(errors[0]) * 1e12:.2f}")
    print(f"final_error_ps = {worst_error(errors, 20)[0] * 1e12:.2f}")
    print(f"final_mean_error_ps = {sum(errors[-20:]) / 20 * 1e12:.2f}")
    print(f"vctrl_final_v = {float(data['v(xdut.vctrl)'][-1]):.4f}")
    print(f"power_mw = {power * 1e3:.3f}")
    print(f"cpu_minutes = {(cpu.ru_utime + cpu.ru_stime) / 60:.1f}")


if __name__ == "__main__":
    try:
        main()
    except (MeasureError, RuntimeError, KeyError, ValueError) as error:
        print(f"loop: {error}", file=sys.stderr)
        sys.exit(1)
