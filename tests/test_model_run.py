import math
import subprocess
import sys
from pathlib import Path

import control
import numpy as np
import pytest
from scipy import interpolate, signal

from ormeld import model_run
from ormeld.loop import Loop, filter_response, open_loop, transimpedance

CASES = Path(__file__).resolve().parent / "cases"
PLAN = CASES / "model_plan.params"

# Hand values of the plan case: straight bands, 150 uA at code 14, forcing 840 ohm about 0.6 V
KV = 400e6
V_MINUS = 0.6 - 150e-6 * 840
V_PLUS = 0.6 + 150e-6 * 840
GAIN_GATE = 30e-6


def log(message):
    print(f"test_model_run: {message}", file=sys.stderr, flush=True)


def band_frequency(band, volts):
    return 5.95e9 + 0.11e9 * band + KV * (volts - 0.6)


def variant(tmp_path, name, changes=(), extra=(), drop=()):
    """Copy the plan case with some lines changed, added or dropped."""
    lines = []
    for line in PLAN.read_text().splitlines():
        words = line.split()
        if words and words[0] in drop:
            continue
        if words and words[0] in dict(changes):
            line = f"{words[0]} {dict(changes)[words[0]]}"
        lines.append(line)
    path = tmp_path / name
    path.write_text("\n".join(lines + list(extra)) + "\n")
    return path


def preset_lines(phase_s, stop_s=2e-6):
    # band 2 reaches 6.2 GHz at 0.6 + 30 MHz / 400 MHz/V = 0.675 V
    return ["preset 1", "preset_n 31", "preset_band 2", "preset_code 14", "preset_v_zero 0.675",
            "preset_v_ctrl 0.675", "preset_v_tune 0.675", f"preset_phase_s {phase_s}", f"stop_s {stop_s}"]


def read_errors(folder):
    data = np.loadtxt(folder / "phase_error.csv", delimiter=",", skiprows=1, ndmin=2)
    return data[:, 0] * 1e-9, data[:, 1] * 1e-12


@pytest.fixture(scope="module")
def binary(tmp_path_factory):
    return model_run.build(tmp_path_factory.mktemp("model_build"))


def test_parse_output_reads_figures():
    text = "model: starting\nlock = 1\nlock_time_us = 74.3\nband = 2\n- model/model_main.sv:9: Verilog $finish\n"
    figures = model_run.parse_output(text, ("lock", "lock_time_us", "band"))
    assert figures == {"lock": 1, "lock_time_us": 74.3, "band": 2}
    assert math.isinf(model_run.parse_output("lock_time_us = inf\n", ("lock_time_us",))["lock_time_us"])


def test_parse_output_refuses_bad_text():
    with pytest.raises(model_run.ModelError, match="unparsed"):
        model_run.parse_output("lock = 1\nsomething odd\n", ("lock",))
    with pytest.raises(model_run.ModelError, match="no code"):
        model_run.parse_output("lock = 1\n", ("lock", "code"))
    with pytest.raises(model_run.ModelError, match="not a number"):
        model_run.parse_output("lock = yes\n", ("lock",))
    with pytest.raises(model_run.ModelError, match="twice"):
        model_run.parse_output("lock = 1\nlock = 0\n", ("lock",))


@pytest.mark.parametrize("n, band, code", [(31, 2, 14), (32, 4, 15)])
def test_start_up_known_answer(binary, tmp_path, n, band, code):
    # At Vmid band 2 gives 6.17 GHz (399 counts in 2 us against 400) and band 4 gives 6.39 GHz.
    # The step is 0.252 V, so the 30 us counts differ by 400 MHz/V x 0.252 V / N x 30 us,
    # 97.5 at N = 31 and 94.5 at N = 32, and the code is 24 x 98 / difference - 10: 14.1 and 14.9.
    log(f"start-up at N = {n}")
    figures = model_run.run(binary, PLAN, n, tmp_path)
    assert figures["lock"] == 1
    assert figures["lock_time_us"] < 100
    assert figures["band"] == band
    assert figures["code"] == code
    assert figures["cal_fail"] == 0 and figures["no_band"] == 0
    for name, volts in (("count_minus", V_MINUS), ("count_plus", V_PLUS)):
        exact = band_frequency(band, volts) / n * GAIN_GATE
        assert abs(figures[name] - exact) <= 1, name


def test_preset_run_starts_at_the_preset_phase_and_follows_the_linear_loop(binary, tmp_path):
    params = variant(tmp_path, "preset.params", extra=preset_lines(-200e-12))
    figures = model_run.run(binary, params, 31, tmp_path)
    times, errors = read_errors(tmp_path)
    assert figures["lock"] == 1
    assert figures["comparisons"] == len(errors)
    assert errors[0] == pytest.approx(-200e-12, abs=1e-15)
    assert np.all(np.diff(times) == pytest.approx(5e-9, abs=1e-15))

    # compare with the continuous loop of the loop analysis, which leaves out the sampling
    loop = Loop(icp=150e-6, kv_hz_per_v=KV, n=31, delay=0.0, c_varactor=0.57e-12)
    _, linear = control.step_response(control.feedback(1, open_loop(loop)) * -200e-12, T=times - times[0])
    log(f"largest departure from the linear loop {np.max(np.abs(errors - linear)) * 1e12:.2f} ps")
    assert np.max(np.abs(errors - linear)) < 10e-12
    assert np.max(errors) == pytest.approx(np.max(linear), rel=0.1)
    assert abs(errors[-1]) < 1e-12


@pytest.mark.parametrize("offset", [-20e-12, 20e-12])
def test_static_offset_is_reached_with_unequal_currents(binary, tmp_path, offset):
    # the sink is 6 % stronger, so without the shift the loop would settle 9 ps from the offset
    changes = [(f"icp_dn_c{c}", f"{6.25e-6 * (10 + c) * 1.06:.6e}") for c in range(32)]
    changes.append(("static_offset_s", f"{offset}"))
    params = variant(tmp_path, "offset.params", changes, preset_lines(-200e-12, 6e-6))
    model_run.run(binary, params, 31, tmp_path)
    _, errors = read_errors(tmp_path)
    assert np.mean(errors[-20:]) == pytest.approx(offset, abs=0.5e-12)


def pump_table_lines(points):
    """A pump table of the plan's currents times a factor at each (volts, factor) point, both polarities alike."""
    lines = [f"icp_n {len(points)}"] + [f"icp_v{k} {v}" for k, (v, _) in enumerate(points)]
    for code in range(32):
        for side in ("up", "dn"):
            lines += [f"icp_{side}_c{code}_i{k} {6.25e-6 * (10 + code) * factor:.6e}"
                      for k, (_, factor) in enumerate(points)]
    return lines


@pytest.mark.parametrize("band, v_lock, factor", [(2, 0.675, 2.0), (3, 0.4, 1.0)])
def test_pump_current_follows_vctrl(binary, tmp_path, band, v_lock, factor):
    # The table doubles the current from 0.5 V up, so the loop that locks at 0.675 V (band 2) runs as
    # with twice the plan's currents at every vctrl, and the one at 0.4 V (band 3) as with the plan's own.
    preset = [line for line in preset_lines(-200e-12) if not line.startswith(("preset_band", "preset_v_"))]
    preset += [f"preset_band {band}"] + [f"preset_v_{node} {v_lock}" for node in ("zero", "ctrl", "tune")]

    def errors_with(name, changes=(), table=()):
        folder = tmp_path / name
        folder.mkdir()
        model_run.run(binary, variant(folder, "run.params", changes, list(table) + preset), 31, folder)
        return read_errors(folder)[1]

    def scaled(by):
        return [(f"icp_{side}_c{c}", f"{6.25e-6 * (10 + c) * by:.6e}") for c in range(32) for side in ("up", "dn")]

    errors = errors_with("table", table=pump_table_lines([(0.3, 1.0), (0.45, 1.0), (0.5, 2.0), (0.9, 2.0)]))
    same = errors_with("same", scaled(factor))
    other = errors_with("other", scaled(3.0 - factor))
    log(f"band {band} at {v_lock} V: {np.max(np.abs(errors - same)) * 1e12:.3f} ps from the run with {factor:g} times "
        f"the plan's currents, {np.max(np.abs(errors - other)) * 1e12:.2f} ps from {3 - factor:g} times")
    assert len(errors) == len(same) == len(other)
    assert np.max(np.abs(errors - same)) < 0.1e-12
    assert np.max(np.abs(errors - other)) > 20e-12


def test_wrong_expectation_fails_its_assertion(binary, tmp_path):
    params = variant(tmp_path, "wrong.params", [("expect_band_n31", "3")])
    with pytest.raises(model_run.ModelError, match="band_as_expected"):
        model_run.run(binary, params, 31, tmp_path)


def test_close_call_band_passes_only_with_its_own_code(binary, tmp_path):
    # the plan's parameters keep band 2 and code 14 at N = 31; band 3 stands as the nearest
    # here and band 2 as the close call, first with its code and then with a wrong one
    params = variant(tmp_path, "close.params", [("expect_band_n31", "3"), ("expect_code_n31", "20"),
                                                 ("expect_band_alt_n31", "2"), ("expect_code_alt_n31", "14")])
    figures = model_run.run(binary, params, 31, tmp_path)
    assert figures["band"] == 2 and figures["code"] == 14
    params = variant(tmp_path, "close_wrong.params", [("expect_band_n31", "3"), ("expect_band_alt_n31", "2"),
                                                       ("expect_code_alt_n31", "20")])
    with pytest.raises(model_run.ModelError, match="code_within_one"):
        model_run.run(binary, params, 31, tmp_path)


@pytest.mark.parametrize("changes, extra, drop, message", [
    ([("r1_ohm", "7k")], (), (), "not a number"),
    ((), ("c2_f 1.5e-12 2e-12",), ("c2_f",), "expected 'name value'"),
    ((), ("r1_ohms 7e3",), (), "unknown parameter"),
    ((), (), ("r1_ohm",), "r1_ohm is missing"),
    ((), ("curve_b3_v7 0.95",), (), "more points"),
    ((), ("icp_v0 0.3",), (), "no icp_n"),
    ((), pump_table_lines([(0.3, 1.0), (0.9, 1.0)]) + ["icp_v2 0.95"], (), "more points than icp_n"),
    ((), pump_table_lines([(0.9, 1.0), (0.3, 1.0)]), (), "icp_v1 must lie above icp_v0"),
    ((), [line for line in pump_table_lines([(0.3, 1.0), (0.9, 1.0)]) if not line.startswith("icp_dn_c5_i1 ")],
     (), "icp_dn_c5_i1 is missing"),
    ((), pump_table_lines([(0.3, 1.0), (0.9, -1.0)]), (), "must be positive"),
])
def test_garbled_file_fails(binary, tmp_path, changes, extra, drop, message):
    params = variant(tmp_path, "garbled.params", changes, extra, drop)
    with pytest.raises(model_run.ModelError, match=message):
        model_run.run(binary, params, 31, tmp_path)


def test_missing_file_fails(binary, tmp_path):
    with pytest.raises(model_run.ModelError, match="no parameter file"):
        model_run.run(binary, tmp_path / "absent.params", 31, tmp_path)


def curved_band(tmp_path):
    """Plan case with band 0 bent, on unevenly spaced points from 0 V, and V+ moved to 0.74 V."""
    volts = [0.0, 0.08, 0.2, 0.3, 0.45, 0.55, 0.7]
    hertz = [5.6e9 + 600e6 * v - 300e6 * v * v for v in volts]
    changes = [(f"curve_b0_v{k}", f"{v}") for k, v in enumerate(volts)]
    changes += [(f"curve_b0_f{k}", f"{f:.9e}") for k, f in enumerate(hertz)]
    changes.append(("v_plus_v", "0.74"))
    return variant(tmp_path, "curved.params", changes), volts, hertz


def test_filter_and_oscillator_match_the_analysis(tmp_path):
    params, volts, hertz = curved_band(tmp_path)
    binary = model_run.build(tmp_path / "build", top="block_step")
    result = subprocess.run([str(binary), f"+params={params}", "+verilator+quiet"],
                            cwd=tmp_path, capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr
    lines = result.stdout.splitlines()
    samples = np.array([[float(x) for x in line.split()[1:]] for line in lines if line.startswith("sample ")])
    edges = np.array([float(line.split()[1]) for line in lines if line.startswith("edge ")]) * 1e-9
    assert len(samples) == 300
    t = samples[:, 0] * 1e-9

    # the filter of the loop analysis, checked against its own frequency response
    loop = Loop(c_varactor=0.57e-12)
    z = transimpedance(loop)
    num, den = np.array(z.num[0][0]), np.array(z.den[0][0])
    freq = np.logspace(4, 9, 11)
    assert np.allclose(np.polyval(num, 2j * np.pi * freq) / np.polyval(den, 2j * np.pi * freq),
                       filter_response(loop, freq), rtol=1e-9)

    # step response of Z(s) / s by partial fractions, with the double pole at zero
    residues, poles, _ = signal.residue(num, np.polymul(den, [1, 0]))

    def step(times):
        out = np.zeros_like(times)
        later = times > 0
        total = np.zeros(np.count_nonzero(later), dtype=complex)
        order = {}
        for r, p in zip(residues, poles):
            key = 0 if abs(p) < 1 else p
            power = order.get(key, 0)
            order[key] = power + 1
            total += r * times[later] ** power / math.factorial(power) * np.exp(p * times[later])
        out[later] = total.real
        return out

    def vtune(times):
        return 40e-6 * (step(times - 10e-9) - step(times - 510e-9))

    analytic = vtune(t)
    log(f"filter departs from the analysis by {np.max(np.abs(samples[:, 1] - analytic)):.3g} V")
    assert np.max(np.abs(samples[:, 1] - analytic)) < 1e-3 * np.max(np.abs(analytic))

    # fb rises after every 31 cycles of the monotone cubic through the points
    grid = np.arange(0.0, edges[-1] + 1e-9, 0.5e-12)
    f = interpolate.PchipInterpolator(volts, hertz)(vtune(grid))
    phase = np.concatenate(([0.0], np.cumsum((f[1:] + f[:-1]) / 2 * np.diff(grid))))
    expected = np.interp(31.0 * np.arange(1, len(edges) + 1), phase, grid)
    log(f"{len(edges)} fb edges, largest departure {np.max(np.abs(edges - expected)) * 1e12:.4f} ps")
    assert len(edges) > 250
    assert np.max(np.abs(edges - expected)) < 0.05e-12

    # forced with either calibration select at the calibration code, vtune settles on V- and V+
    figures = model_run.parse_output("\n".join(line for line in lines if " = " in line),
                                     ("forced_minus", "forced_plus"))
    assert figures["forced_minus"] == pytest.approx(V_MINUS, abs=1e-6)
    assert figures["forced_plus"] == pytest.approx(0.74, abs=1e-6)
