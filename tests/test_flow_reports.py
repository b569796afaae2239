"""Tests of the flow report readers and the flow bench's figures"""

import importlib.util
import shutil
from pathlib import Path

import pytest

from ormeld import flow_reports
from ormeld.flow_reports import ReportError

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"

spec = importlib.util.spec_from_file_location("flow_bench", ROOT / "flow" / "flow_bench.py")
flow_bench = importlib.util.module_from_spec(spec)
spec.loader.exec_module(flow_bench)

CORNERS_TEXT = (CASES / "flow_corners.rpt").read_text()


def metrics(name):
    return flow_reports.read_metrics((CASES / name).read_text(), name)


def test_slacks_by_corner_with_sign():
    slacks = flow_reports.corner_slacks(CORNERS_TEXT)
    assert slacks["slow"] == {"setup": -0.2315, "hold": 0.0412}
    assert slacks["fast"] == {"setup": 2.875, "hold": 0.152}


def test_slacks_keep_corner_whatever_the_order():
    swapped = CORNERS_TEXT.replace("fast", "other").replace("slow", "fast").replace("other", "slow")
    slacks = flow_reports.corner_slacks(swapped)
    assert slacks["fast"]["setup"] == -0.2315
    assert slacks["slow"]["setup"] == 2.875


def test_missing_corner_raises():
    text = "\n".join(line for line in CORNERS_TEXT.splitlines() if not line.startswith("fast hold"))
    with pytest.raises(ReportError, match="no hold slack for the fast corner"):
        flow_reports.corner_slacks(text)


def test_missing_slack_section_raises():
    with pytest.raises(ReportError, match="no section"):
        flow_reports.corner_slacks(CORNERS_TEXT.replace("worst slack by corner", "worst slack"))


@pytest.mark.parametrize("garbled", ["1.2.3", "nan", "-inf", "0.1o", "--0.2"])
def test_garbled_slack_raises(garbled):
    with pytest.raises(ReportError):
        flow_reports.corner_slacks(CORNERS_TEXT.replace("0.0412", garbled))


def test_unexpected_slack_line_raises():
    with pytest.raises(ReportError, match="unexpected line"):
        flow_reports.corner_slacks(CORNERS_TEXT + "slow recovery 1.0\n")


def test_repeated_slack_raises():
    with pytest.raises(ReportError, match="twice"):
        flow_reports.corner_slacks(CORNERS_TEXT + "slow setup 1.0\n")


def test_untimed_slack_raises():
    with pytest.raises(ReportError, match="no path was timed"):
        flow_reports.corner_slacks(CORNERS_TEXT.replace("2.8750", "1e+30"))


def test_power_per_corner():
    text = (CASES / "flow_finish.rpt").read_text()
    assert flow_reports.power_mw(text, "slow") == pytest.approx(2.84)
    assert flow_reports.power_mw(text, "fast") == pytest.approx(4.36)


def test_power_of_a_missing_corner_raises():
    text = (CASES / "flow_finish.rpt").read_text()
    with pytest.raises(ReportError, match="no power table for the typical corner"):
        flow_reports.power_mw(text, "typical")


def test_power_without_its_section_raises():
    text = (CASES / "flow_finish.rpt").read_text().replace("finish report_power", "finish report_area")
    with pytest.raises(ReportError, match="no section"):
        flow_reports.power_mw(text, "slow")


def test_garbled_power_total_raises():
    text = (CASES / "flow_finish.rpt").read_text().replace("2.84e-03 100.0%", "2.84e-0x 100.0%")
    with pytest.raises(ReportError, match="cannot read the number"):
        flow_reports.power_mw(text, "slow")


def test_route_violations_take_the_final_count():
    assert flow_reports.route_violations(metrics("flow_route.json")) == 3


def test_route_violations_missing_or_garbled_raise():
    route = metrics("flow_route.json")
    del route["detailedroute__route__drc_errors"]
    with pytest.raises(ReportError, match="no metric"):
        flow_reports.route_violations(route)
    for garbled in (2.5, "3x", None, -1):
        with pytest.raises(ReportError):
            flow_reports.route_violations({"detailedroute__route__drc_errors": garbled})


def test_stdcell_area():
    assert flow_reports.stdcell_area(metrics("flow_final.json")) == pytest.approx(33501.1)
    with pytest.raises(ReportError, match="no metric"):
        flow_reports.stdcell_area({"finish__design__instance__area": 33501.1})


def test_metrics_that_are_not_json_raise():
    with pytest.raises(ReportError, match="not valid JSON"):
        flow_reports.read_metrics('{"finish__design__instance__area__stdcell": 3', "6_report.json")


def test_worst_slack_agrees_with_the_flow():
    slacks = flow_reports.corner_slacks(CORNERS_TEXT)
    final = metrics("flow_final.json")
    flow_reports.check_worst(slacks, final)
    final["finish__timing__hold__ws"] = 0.152
    with pytest.raises(ReportError, match="worst hold slack"):
        flow_reports.check_worst(slacks, final)


def lay_out_run(folder):
    logs = folder / "logs" / "ihp-sg13g2" / "ormeld_logic" / "base"
    reports = folder / "reports" / "ihp-sg13g2" / "ormeld_logic" / "base"
    logs.mkdir(parents=True)
    reports.mkdir(parents=True)
    shutil.copy(CASES / "flow_route.json", logs / "5_2_route.json")
    shutil.copy(CASES / "flow_final.json", logs / "6_report.json")
    shutil.copy(CASES / "flow_corners.rpt", reports / "6_finish_corners.rpt")
    shutil.copy(CASES / "flow_finish.rpt", reports / "6_finish.rpt")
    return reports


def test_bench_figures(tmp_path, monkeypatch):
    lay_out_run(tmp_path)
    monkeypatch.setattr(flow_bench, "RUN", tmp_path)
    assert flow_bench.figures() == {
        "setup_slack_slow_ns": -0.2315,
        "hold_slack_slow_ns": 0.0412,
        "setup_slack_fast_ns": 2.875,
        "hold_slack_fast_ns": 0.152,
        "route_violations": 3,
        "logic_area_um2": pytest.approx(33501.1),
        "logic_power_mw": pytest.approx(2.84),
    }


def test_bench_without_the_slack_report_raises(tmp_path, monkeypatch):
    reports = lay_out_run(tmp_path)
    (reports / "6_finish_corners.rpt").unlink()
    monkeypatch.setattr(flow_bench, "RUN", tmp_path)
    with pytest.raises(ReportError, match="the flow wrote no"):
        flow_bench.figures()


def test_bench_fails_when_the_flow_fails(tmp_path, monkeypatch):
    script = tmp_path / "flow" / "run.sh"
    script.parent.mkdir()
    script.write_text("#!/bin/sh\necho 'Running floorplan.tcl, stage 2_1_floorplan'\nexit 2\n")
    script.chmod(0o755)
    monkeypatch.setattr(flow_bench, "ROOT", tmp_path)
    monkeypatch.setattr(flow_bench, "RUN", tmp_path / "build" / "flow")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path / "out"))
    assert flow_bench.main() == 1
