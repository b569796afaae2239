import os
import subprocess
import sys
from pathlib import Path

import pytest

from ormeld.measure import MeasureError
from pump_flatness import read_points, spreads

SCRIPT = Path(__file__).resolve().parents[1] / "py" / "pump_flatness.py"


def line(code, offset, up, dn, vmid=0.6):
    return f"icp_point code {code} offset {offset} vctrl {vmid + offset:.3f} up_ua {up} dn_ua {dn}"


def known_lines():
    # code 14: up falls 4 % at +0.2 V, down 1 % at -0.2 V; code 31: up 2 % high at -0.2 V, down 6 % low at +0.2 V
    return [
        "some other ngspice output",
        line(14, -0.2, 200.0, 198.0),
        line(14, 0.0, 200.0, 200.0),
        line(14, 0.2, 192.0, 200.0),
        line(31, -0.2, 306.0, 300.0),
        line(31, 0.0, 300.0, 300.0),
        line(31, 0.2, 300.0, 282.0),
    ]


def test_spreads_of_known_points():
    worst = spreads(read_points(known_lines()))
    assert worst["up"] == (pytest.approx(4.0), 14, 0.2)
    assert worst["dn"] == (pytest.approx(6.0), 31, 0.2)


def test_the_worst_is_picked_in_either_order():
    lines = known_lines()
    forward = spreads(read_points(lines))
    backward = spreads(read_points(list(reversed(lines))))
    assert forward == backward
    # move the 6 % down drop from code 31 to code 14: the worst moves with it
    swapped = [line(14, 0.2, 192.0, 188.0), line(31, 0.2, 300.0, 300.0)]
    rest = [text for text in lines if "offset 0.2 " not in text]
    worst = spreads(read_points(rest + swapped))
    assert worst["dn"] == (pytest.approx(6.0), 14, 0.2)


def test_the_spread_is_taken_against_vmid_not_the_first_point():
    # a factor of 2 or a sign error would give 25 % or 16.7 %; against Vmid it is 20 %
    worst = spreads(read_points([line(0, -0.2, 120.0, 100.0), line(0, 0.0, 100.0, 100.0), line(0, 0.2, 100.0, 100.0)]))
    assert worst["up"][0] == pytest.approx(20.0)
    assert worst["dn"][0] == pytest.approx(0.0)


@pytest.mark.parametrize(
    "lines",
    [
        [],
        ["no points here"],
        [line(14, -0.2, 200, 200), line(14, 0.2, 200, 200)],  # no point at Vmid
        [line(14, 0.0, 200, 200), line(14, 0.2, 200, 200)],  # nothing below Vmid
        [line(14, -0.2, 200, 200), line(14, 0.0, 0, 200), line(14, 0.2, 200, 200)],  # no current
        [line(14, 0.0, 200, 200), line(14, 0.0, 200, 200)],  # a point twice
        ["icp_point code 14 offset 0.0 vctrl 0.6 up_ua 200"],  # cut line
        ["icp_point code 14 offset 0.0 vctrl 0.6 up_ua nan? dn_ua 200"],  # garbled value
        ["icp_point code 14 offset 0.0 vctrl 0.6 dn_ua 200 up_ua 200"],  # swapped names
    ],
)
def test_missing_or_garbled_points_fail(lines):
    with pytest.raises(MeasureError):
        spreads(read_points(lines))


def run_script(folder):
    env = dict(os.environ, SIGNOFF_DIR=str(folder))
    return subprocess.run([sys.executable, str(SCRIPT)], env=env, capture_output=True, text=True)


def test_the_script_prints_the_worst(tmp_path):
    (tmp_path / "run.log").write_text("\n".join(known_lines()) + "\n")
    result = run_script(tmp_path)
    assert result.returncode == 0, result.stderr
    figures = dict(text.split(" = ") for text in result.stdout.splitlines())
    assert float(figures["icp_flat_pct"]) == pytest.approx(6.0)
    assert float(figures["icp_flat_up_pct"]) == pytest.approx(4.0)
    assert figures["icp_flat_dn_code"] == "31"


def test_the_script_fails_without_a_log(tmp_path):
    result = run_script(tmp_path)
    assert result.returncode == 1
    assert "pump_flatness" in result.stderr
