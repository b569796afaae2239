import math
import stat
import sys
from pathlib import Path

import pytest

from ormeld import model_run, sweep
from ormeld.loop import Filter, Loop, unity_gain

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).resolve().parent / "cases"
PLAN = CASES / "model_plan.params"
LIMITS = sweep.Limits(1.6e6, 2.4e6, 55.0, 100.0)

# Varactor loads of the made-up tuning runs: 700 fF at 0.35 V falling to 500 fF at 0.85 V
LOAD_POINTS = [(0.35, 700e-15), (0.60, 600e-15), (0.85, 500e-15)]


def log(message):
    print(f"test_sweep: {message}", file=sys.stderr, flush=True)


def make_fit(folder, loads=LOAD_POINTS, params_text=None):
    """A model bench folder: the plan case's parameters and a tuning run of each band."""
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "model.params").write_text(params_text if params_text is not None else PLAN.read_text())
    for band in range(8):
        run = folder / f"band{band}_curve"
        run.mkdir(exist_ok=True)
        (run / "params.spice").write_text(
            f".param b0={band & 1} b1={band >> 1 & 1} b2={band >> 2} kick=0.15 vc=0.35000\n.control\n"
            f"set points = ( {' '.join(f'{v:.5f}' for v, _ in loads)} )\n.endc\n")
        (run / "run.log").write_text("".join(f"c_load_p{k} = {c:.6e}\n" for k, (_, c) in enumerate(loads))
                                     + f"points_done = {len(loads)}\n")
    return folder / "model.params"


def figures(**changes):
    base = {"lock": 1, "lock_time_us": 74.3, "band": 2, "code": 14, "cal_fail": 0, "no_band": 0,
            "count_minus": 5922, "count_plus": 6020}
    base.update(changes)
    return base


@pytest.fixture
def plan(tmp_path):
    return sweep.FitData.load(make_fit(tmp_path / "fit"))


# Measurements

def test_spread_of_known_values():
    log("spread and relative spread of 1.9, 2.1, 2.0 MHz")
    assert sweep.spread([1.9e6, 2.1e6, 2.0e6]) == pytest.approx(0.2e6)
    assert sweep.relative_spread([1.9e6, 2.1e6, 2.0e6]) == pytest.approx(5.0)
    assert sweep.relative_spread([2.1e6, 1.9e6]) == pytest.approx(5.0)
    assert sweep.spread([2.0e6]) == 0


@pytest.mark.parametrize("values", [[], [2e6, math.nan], [2e6, math.inf]])
def test_spread_refuses_missing_or_bad_values(values):
    with pytest.raises(sweep.SweepError):
        sweep.spread(values)
    with pytest.raises(sweep.SweepError):
        sweep.relative_spread(values)


def test_worst_picks_in_both_orders():
    log("worst of unequal lock times, in both orders")
    slow, fast = {"name": "slow", "t": 75.2}, {"name": "fast", "t": 74.1}
    for rows in ([slow, fast], [fast, slow]):
        assert sweep.worst(rows, lambda r: r["t"]) is slow
        assert sweep.worst(rows, lambda r: r["t"], largest=False) is fast
    never = {"name": "never", "t": math.inf}
    for rows in ([never, slow], [slow, never]):
        assert sweep.worst(rows, lambda r: r["t"]) is never


def test_worst_refuses_empty_or_nan():
    with pytest.raises(sweep.SweepError):
        sweep.worst([], lambda r: r)
    with pytest.raises(sweep.SweepError):
        sweep.worst([1.0, math.nan], lambda r: r)


def test_code_clearance():
    assert [sweep.code_clearance(c) for c in (0, 3, 4, 15, 16, 27, 28, 31)] == [0, 3, 4, 15, 15, 4, 3, 0]
    for code in (-1, 32):
        with pytest.raises(sweep.SweepError):
            sweep.code_clearance(code)


def test_loop_misses_each_limit():
    point = sweep.LoopPoint(2.0e6, 62.0, 400e6, 0.6, 150e-6, 600e-15)
    assert sweep.loop_misses(point, LIMITS) == []
    low = sweep.LoopPoint(1.496e6, 64.8, 306e6, 0.85, 137e-6, 500e-15)
    assert sweep.loop_misses(low, LIMITS) == ["bandwidth 1.496 MHz, below 1.6"]
    high = sweep.LoopPoint(2.524e6, 54.9, 502e6, 0.38, 169e-6, 700e-15)
    assert sweep.loop_misses(high, LIMITS) == ["bandwidth 2.524 MHz, above 2.4", "phase margin 54.90 deg, below 55"]


def test_phases_cover_one_period():
    assert sweep.phases(5e-9, 4) == pytest.approx([0, 1.25e-9, 2.5e-9, 3.75e-9])
    with pytest.raises(sweep.SweepError):
        sweep.phases(5e-9, 1)


def test_voltage_grid_stays_on_the_curve():
    grid = sweep.voltage_grid(0.6, 0.35, 0.85, 0.25, 0.05)
    assert len(grid) == 11 and grid[0] == pytest.approx(0.35) and grid[-1] == pytest.approx(0.85)
    grid = sweep.voltage_grid(0.6, 0.35, 0.80, 0.25, 0.05)
    assert len(grid) == 10 and grid[-1] == pytest.approx(0.80)
    with pytest.raises(sweep.SweepError):
        sweep.voltage_grid(0.9, 0.35, 0.85, 0.25, 0.05)


# Limits

def test_limits_from_the_locked_file():
    limits = sweep.read_limits(ROOT / "signoff" / "ormeld.limits.toml")
    assert (limits.bandwidth_min_hz, limits.bandwidth_max_hz) == (1.6e6, 2.4e6)
    assert limits.margin_min_deg == 55 and limits.lock_time_max_us == 100
    assert limits.bandwidth_ok(2.0e6) and not limits.bandwidth_ok(1.5e6) and not limits.bandwidth_ok(2.5e6)


def test_limits_missing_or_garbled(tmp_path):
    with pytest.raises(sweep.SweepError):
        sweep.read_limits(tmp_path / "none.toml")
    path = tmp_path / "short.toml"
    path.write_text('[[spec]]\nname = "bandwidth_n31"\nmin = 1.6\nmax = 2.4\n')
    with pytest.raises(sweep.SweepError, match="no limit"):
        sweep.read_limits(path)
    path.write_text("[[spec]\nname = \n")
    with pytest.raises(sweep.SweepError):
        sweep.read_limits(path)


# Fitted model read back

def test_loop_at_the_plan_case(plan):
    log("band 2 of the plan case locks 6.2 GHz at 0.675 V with 400 MHz/V and 150 uA")
    point = plan.loop_at(2, 14, 31)
    assert point.v_lock == pytest.approx(0.675, abs=1e-6)
    assert point.kv_hz_per_v == pytest.approx(400e6, rel=1e-6)
    assert point.icp == pytest.approx(150e-6, rel=1e-3)
    # 0.675 V lies 0.075 V above the 600 fF point on the way to 500 fF at 0.85 V
    assert point.c_varactor == pytest.approx(570e-15, rel=1e-6)
    expected = unity_gain(Loop(icp=150e-6, kv_hz_per_v=400e6, n=31, loopfilter=Filter(), c_varactor=570e-15))
    assert point.bandwidth_hz == pytest.approx(expected[0], rel=1e-3)
    assert point.margin_deg == pytest.approx(expected[1], abs=0.01)
    assert 1.5e6 < point.bandwidth_hz < 2.5e6

    # a lower lock voltage and a smaller code each lower the bandwidth
    assert plan.loop_at(2, 14, 31, 0.5).c_varactor == pytest.approx(640e-15, rel=1e-6)
    assert plan.loop_at(2, 4, 31).bandwidth_hz < 0.8 * point.bandwidth_hz


def test_loop_at_takes_the_pump_table_at_the_lock_voltage(tmp_path):
    # the table doubles both currents from 0.62 V up, so band 2 at 0.675 V gets 300 uA and 0.5 V the plan's 150
    lines = ["icp_n 4"] + [f"icp_v{k} {v}" for k, v in enumerate((0.3, 0.58, 0.62, 0.9))]
    for code in range(32):
        for side in ("up", "dn"):
            lines += [f"icp_{side}_c{code}_i{k} {6.25e-6 * (10 + code) * f:.6e}" for k, f in enumerate((1, 1, 2, 2))]
    fitted = sweep.FitData.load(make_fit(tmp_path / "table", params_text=PLAN.read_text() + "\n".join(lines) + "\n"))
    point = fitted.loop_at(2, 14, 31)
    assert point.icp == pytest.approx(300e-6, rel=1e-6)
    expected = unity_gain(Loop(icp=300e-6, kv_hz_per_v=400e6, n=31, loopfilter=Filter(), c_varactor=570e-15))
    assert point.bandwidth_hz == pytest.approx(expected[0], rel=1e-3)
    assert fitted.loop_at(2, 14, 31, 0.5).icp == pytest.approx(150e-6, rel=1e-6)
    assert fitted.loop_at(2, 14, 31, 0.6).icp == pytest.approx(225e-6, rel=1e-6)
    with pytest.raises(sweep.SweepError, match="outside"):
        fitted.loop_at(2, 14, 31, 0.95)


def test_loop_at_refuses_what_it_cannot_know(plan):
    with pytest.raises(sweep.SweepError, match="does not reach"):
        plan.loop_at(7, 14, 31)
    with pytest.raises(sweep.SweepError):
        plan.loop_at(2, 32, 31)


def test_fit_folder_missing_or_garbled(tmp_path):
    with pytest.raises(sweep.SweepError):
        sweep.FitData.load(tmp_path / "none" / "model.params")

    # no tuning run beside the parameters
    path = make_fit(tmp_path / "norun")
    for item in (path.parent / "band2_curve").iterdir():
        item.unlink()
    (path.parent / "band2_curve").rmdir()
    with pytest.raises(sweep.SweepError, match="no tuning run"):
        sweep.FitData.load(path)

    # a load missing from the run's log
    path = make_fit(tmp_path / "short")
    log_path = path.parent / "band2_curve" / "run.log"
    log_path.write_text(log_path.read_text().replace("c_load_p2", "c_lode_p2"))
    with pytest.raises(sweep.SweepError, match="c_load_p2"):
        sweep.FitData.load(path)

    # a curve sample moved off the polynomial
    text = PLAN.read_text().replace("curve_b2_f3 6.170000e+09", "curve_b2_f3 6.171000e+09")
    with pytest.raises(sweep.SweepError, match="polynomial"):
        sweep.FitData.load(make_fit(tmp_path / "bent", params_text=text))

    # a pump current missing
    text = "\n".join(line for line in PLAN.read_text().splitlines() if not line.startswith("icp_dn_c7 "))
    with pytest.raises(sweep.SweepError, match="icp_dn_c7"):
        sweep.FitData.load(make_fit(tmp_path / "nopump", params_text=text + "\n"))

    # a pump table with a point missing
    text = PLAN.read_text() + "icp_n 2\nicp_v0 0.3\nicp_v1 0.9\n"
    with pytest.raises(sweep.SweepError, match="icp_up_c0_i0"):
        sweep.FitData.load(make_fit(tmp_path / "notable", params_text=text))


# Judging a start-up

def test_judge_passes_the_expected_start_up(plan):
    outcome = sweep.judge(plan, 31, {}, figures(), [], LIMITS)
    assert outcome.problems == []
    assert outcome.difference == 98 and outcome.clearance == 14
    assert outcome.loop.bandwidth_hz == pytest.approx(plan.loop_at(2, 14, 31).bandwidth_hz)


def test_judge_names_each_failure(plan):
    log("a code two off, a clamp, CAL_FAIL, a late lock and no lock each fail")
    outcome = sweep.judge(plan, 31, {}, figures(code=16), ["code_within_one"], LIMITS)
    assert outcome.problems == ["code 16, not 14 within one"]
    assert sweep.judge(plan, 31, {}, figures(code=15), [], LIMITS).problems == []

    outcome = sweep.judge(plan, 31, {}, figures(code=2, cal_fail=1), [], LIMITS)
    assert "CAL_FAIL" in outcome.problems and "code 2 is 2 from a clamp" in outcome.problems
    assert any(p.startswith("bandwidth") for p in outcome.problems)

    outcome = sweep.judge(plan, 31, {}, figures(lock_time_us=120.5), ["lock_within_100us"], LIMITS)
    assert outcome.problems == ["lock after 120.50 us"]
    outcome = sweep.judge(plan, 31, {}, figures(lock=0, lock_time_us=math.inf), ["lock_within_100us"], LIMITS)
    assert outcome.problems == ["no lock"]

    # an assertion that no check here covers is kept by name
    outcome = sweep.judge(plan, 31, {}, figures(), ["held_steady"], LIMITS)
    assert outcome.problems == ["assertion held_steady"]


def test_judge_band_that_cannot_lock(plan):
    outcome = sweep.judge(plan, 31, {}, figures(band=5), ["band_as_expected"], LIMITS)
    assert outcome.problems[0] == "band 5, not 2"
    assert outcome.loop is None and any(p.startswith("no loop figures") for p in outcome.problems)


def test_judge_takes_the_close_call_band(tmp_path):
    text = (PLAN.read_text().replace("expect_band_alt_n31 -1", "expect_band_alt_n31 2")
            .replace("expect_code_alt_n31 -1", "expect_code_alt_n31 20").replace("expect_band_n31 2", "expect_band_n31 3"))
    data = sweep.FitData.load(make_fit(tmp_path / "alt", params_text=text))
    assert sweep.judge(data, 31, {}, figures(code=20), [], LIMITS).problems[:1] != ["band 2, not 3"]
    assert sweep.judge(data, 31, {}, figures(code=14), [], LIMITS).problems[0] == "code 14, not 20 within one"


# Model output with failed assertions

STOPPED = """model: reset released at 0.038 us, enabling with N = 31
lock = 1
lock_time_us = 74.715
band = 3
code = 11
cal_fail = 0
no_band = 0
count_minus = 5947
count_plus = 6058
[76769000000] %Error: model_main.sv:155: Assertion failed in model_main.start_up.code_within_one: code 11, expected 5 within one
%Error: /work/main/model/model_main.sv:155: Verilog $stop
Aborting...
"""


def fake_model(tmp_path, text, status):
    path = tmp_path / "fake_model"
    path.write_text(f"#!/bin/sh\ncat <<'EOF'\n{text}EOF\nexit {status}\n")
    path.chmod(path.stat().st_mode | stat.S_IXUSR)
    params = tmp_path / "case.params"
    params.write_text("corner tt\n")
    return path, params


def test_split_assertions():
    text, failed = model_run.split_assertions(STOPPED)
    assert failed == ["code_within_one"]
    assert model_run.parse_output(text, model_run.STARTUP_FIGURES)["code"] == 11


def test_run_recorded_keeps_the_figures_of_a_stopped_run(tmp_path):
    binary, params = fake_model(tmp_path, STOPPED, 1)
    figures, failed = model_run.run_recorded(binary, params, 31, tmp_path / "run", {"gate_delay_s": 1e-9})
    assert failed == ["code_within_one"] and figures["count_plus"] == 6058
    with pytest.raises(model_run.ModelError, match="exited with 1"):
        model_run.run(binary, params, 31, tmp_path / "run")


@pytest.mark.parametrize("text, status, message", [
    ("lock = 1\n", 0, "printed no"),
    (STOPPED.replace("band = 3", "band = three"), 1, "not a number"),
    (STOPPED.replace("lock = 1", "lock: 1"), 1, "unparsed"),
    ("%Error: model_main.sv:9: Verilog $stop\nAborting...\n", 1, "exited with 1"),
    ("Segmentation fault\n", 139, "exited with 139"),
])
def test_run_recorded_refuses_missing_or_garbled_output(tmp_path, text, status, message):
    binary, params = fake_model(tmp_path, text, status)
    with pytest.raises(model_run.ModelError, match=message):
        model_run.run_recorded(binary, params, 31, tmp_path / "run")


def test_run_passes_the_options_as_plusargs(tmp_path):
    binary = tmp_path / "echo_model"
    binary.write_text("#!/bin/sh\nfor word in \"$@\"; do echo \"model: $word\"; done\n"
                      + "".join(f"echo '{name} = {value}'\n" for name, value in figures().items()))
    binary.chmod(binary.stat().st_mode | stat.S_IXUSR)
    params = tmp_path / "case.params"
    params.write_text("corner tt\n")
    model_run.run(binary, params, 32, tmp_path / "run", {"ref_start_s": 2.25e-9, "gate_delay_up_s": 0.0})
    logged = (tmp_path / "run" / "model.log").read_text()
    assert "model: +n=32" in logged
    assert "model: +ref_start_s=2.250000e-09" in logged and "model: +gate_delay_up_s=0.000000e+00" in logged
