import importlib.util
import re
from pathlib import Path

import pytest

from ormeld import calibration

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"

spec = importlib.util.spec_from_file_location("run_logic", ROOT / "tb" / "run_logic.py")
run_logic = importlib.util.module_from_spec(spec)
spec.loader.exec_module(run_logic)


def rtl_constant(name):
    text = (ROOT / "rtl" / "ormeld_code_calc.sv").read_text()
    found = re.findall(rf"localparam int {name} = (\d+);", text)
    assert len(found) == 1, f"{name} is not defined once in ormeld_code_calc.sv"
    return int(found[0])


def read_params(path):
    values = {}
    for line in path.read_text().splitlines():
        words = line.split("#")[0].split()
        if words:
            assert len(words) == 2, line
            values[words[0]] = words[1]
    return values


def curve_frequency(values, band, volts):
    points = [(float(values[f"curve_b{band}_v{k}"]), float(values[f"curve_b{band}_f{k}"]))
              for k in range(int(values[f"curve_b{band}_n"]))]
    k = max(i for i in range(len(points) - 1) if i == 0 or volts >= points[i][0])
    (v_a, f_a), (v_b, f_b) = points[k], points[k + 1]
    return f_a + (volts - v_a) * (f_b - f_a) / (v_b - v_a)


# Constants of the logic against the calibration arithmetic

def test_gain_targets_follow_the_exact_loop():
    assert rtl_constant("GAIN_TARGET_N31") == calibration.design_target(31)
    assert rtl_constant("GAIN_TARGET_N32") == calibration.design_target(32)


def test_code_window_follows_the_calibration():
    assert rtl_constant("CODE_BASE") == calibration.CODE_BASE
    assert rtl_constant("CAL_CODE") == calibration.CAL_CODE
    assert rtl_constant("CODE_MAX") == calibration.CODE_MAX


# Expected band and code of each case file

@pytest.mark.parametrize("name", ["logic_nominal", "logic_selftest_ss", "logic_selftest_ff",
                                  "logic_no_band", "logic_cal_fail"])
def test_case_expectations(name):
    values = read_params(CASES / f"{name}.params")
    v_mid = float(values["v_mid_v"])
    for n in (31, 32):
        def search_count(band):
            return calibration.gate_count(curve_frequency(values, band, v_mid), n, calibration.SEARCH_GATE)

        band, _ = calibration.band_search(search_count, 400)
        assert int(values[f"expect_band_n{n}"]) == band
        if abs(search_count(band) - 400) > 8:
            assert int(values[f"expect_code_n{n}"]) == calibration.CAL_CODE
            continue
        minus = calibration.gate_count(curve_frequency(values, band, float(values["v_minus_v"])), n,
                                       calibration.GAIN_GATE)
        plus = calibration.gate_count(curve_frequency(values, band, float(values["v_plus_v"])), n,
                                      calibration.GAIN_GATE)
        result = calibration.pump_code(minus, plus, calibration.design_target(n))
        assert int(values[f"expect_code_n{n}"]) == result.code
        assert result.cal_fail == (name == "logic_cal_fail")


def test_no_band_case_misses_every_band():
    values = read_params(CASES / "logic_no_band.params")
    for n in (31, 32):
        counts = [calibration.gate_count(curve_frequency(values, band, float(values["v_mid_v"])), n, 2e-6)
                  for band in range(8)]
        assert min(abs(count - 400) for count in counts) > 8


# Parsing of the bench output

BENCH_OUTPUT = """logic_tb: case lock_n31, parameters tests/cases/logic_nominal.params
logic_tb: lock at 81.2 us
case lock_n31: pass
failures = 0
cases = 1
- tb/logic_tb.sv:410: Verilog $finish
- S i m u l a t i o n   R e p o r t: Verilator 5.046 2026-02-28
- Verilator: $finish at 120us; walltime 1.2 s; speed 100 us/s
"""


def test_case_output_known_answer():
    assert run_logic.parse_case_output(BENCH_OUTPUT) == {"lock_n31": 0}
    missed = BENCH_OUTPUT.replace("case lock_n31: pass", "case lock_n31: miss, 3 failed checks")
    missed = missed.replace("failures = 0", "failures = 3")
    assert run_logic.parse_case_output(missed) == {"lock_n31": 3}


@pytest.mark.parametrize("change", [
    ("failures = 0\n", ""),
    ("cases = 1\n", ""),
    ("case lock_n31: pass\n", ""),
    ("failures = 0", "failures = 2"),
    ("failures = 0", "failures = zero"),
    ("case lock_n31: pass", "case lock_n31: maybe"),
    ("logic_tb: lock", "%Error: lock"),
    ("case lock_n31: pass", "case lock_n31: miss, 0 failed checks"),
])
def test_case_output_garbled_fails(change):
    with pytest.raises(run_logic.BenchError):
        run_logic.parse_case_output(BENCH_OUTPUT.replace(*change))


RESET_OUTPUT = """reset_test: holding reset for 4 cycles
reset_test: gate is unknown in reset
reset_test: in reset, 1 new unknown outputs
reset_test: reset released
reset_test: code is unknown after reset, reading register 0
reset_test: after reset, reading register 0, 1 new unknown outputs
reset_unknowns = 2
tb/reset_test.sv:111: $finish called at 91000 (1ps)
"""


def test_reset_output_known_answer():
    assert run_logic.parse_reset_output(RESET_OUTPUT) == ["gate", "code"]
    clean = "reset_test: in reset, 0 new unknown outputs\nreset_unknowns = 0\n"
    assert run_logic.parse_reset_output(clean) == []


@pytest.mark.parametrize("change", [
    ("reset_unknowns = 2\n", ""),
    ("reset_unknowns = 2", "reset_unknowns = 1"),
    ("reset_test: reset released", "VCD warning: reset released"),
    ("reset_unknowns = 2", "reset_unknowns = 2\nreset_unknowns = 2"),
])
def test_reset_output_garbled_fails(change):
    with pytest.raises(run_logic.BenchError):
        run_logic.parse_reset_output(RESET_OUTPUT.replace(*change))


def test_missing_tool_fails(monkeypatch, tmp_path, capsys):
    monkeypatch.setattr(run_logic.shutil, "which", lambda tool: None if tool == "iverilog" else "/usr/bin/" + tool)
    monkeypatch.setattr(run_logic.sys, "argv", ["run_logic.py", str(tmp_path)])
    assert run_logic.main() != 0
    assert "iverilog is not installed" in capsys.readouterr().err


def test_missing_folder_fails(monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    monkeypatch.setattr(run_logic.sys, "argv", ["run_logic.py"])
    assert run_logic.main() != 0
