import dataclasses
import json
import re
from pathlib import Path

import pytest

import datasheet
from datasheet import (Spec, collect, plots_section, read_config, read_pending, read_report, read_table,
                       read_values, source_of, spec_section, worst)

CASES = Path(__file__).parent / "cases" / "datasheet"


@pytest.fixture(scope="module")
def config():
    return read_config("signoff/ormeld.toml")


def entries_of(config, folder=CASES):
    table = read_table(folder / "table.md")
    values = read_values(folder / "values.csv", config)
    found = collect(config, table, values, read_pending(CASES / "pending"), {}, folder / "table.md")
    return {entry.spec.name: entry for entry in found}


def copy_cases(folder, old="", new=""):
    for name in ("values.csv", "table.md"):
        text = (CASES / name).read_text()
        (folder / name).write_text(text.replace(old, new) if name == "values.csv" else text)


def table_row(lines, name):
    start = lines.index(f"   * - ``{name}``")
    return [line.removeprefix("     -").strip() for line in lines[start + 1:start + 8]]


def test_three_corners_land_in_their_columns(config):
    # values.csv gives band_overlap in the order ff, tt, ss
    entries = entries_of(config)
    assert entries["band_overlap"].cells == {"tt": "45.73", "ss": "27.66", "ff": "59.90"}
    assert entries["output_swing"].cells == {"tt": "892.8", "ss": "618.8", "ff": "1153"}
    lines = spec_section("Output range", [entries["band_overlap"]], ["tt", "ss", "ff"])
    assert table_row(lines, "band_overlap")[1:6] == ["at least 20", "45.73", "27.66", "59.90", r"\%"]


def test_single_corner_row_stands_under_tt(config):
    entries = entries_of(config)
    assert entries["lock_typical"].cells == {"tt": "20.15", "ss": "", "ff": ""}
    assert entries["bandwidth_n31"].limit == "1.6 to 2.4"


def test_sources_name_bench_and_kind(config):
    entries = entries_of(config)
    assert entries["bandwidth_n31"].source == "model bench, model fitted to the schematic benches"
    assert entries["output_swing"].source == "outbuf bench, schematic with the extracted prescaler"
    assert entries["lock_typical"].source == "loop bench, schematic with the extracted prescaler"
    assert entries["cal_step"].source == "pump bench, schematic"
    assert entries["slack_setup_slow"].source == "flow bench, the logic's stock OpenROAD flow"
    assert source_of(config, "monitor") == "monitor bench, schematic"
    assert source_of(config, "logic") == "logic bench, RTL"
    assert source_of(read_config("signoff/prescaler.toml"), "prescaler") == "prescaler bench, extracted layout"


def test_drawn_block_on_its_schematic_says_so(tmp_path):
    drawn = read_config("signoff/prescaler.toml")
    about = drawn.specs[0].about
    (tmp_path / "table.md").write_text("\n".join((CASES / "table.md").read_text().splitlines()[:2] + [
        f"| {about} | at most 0 | 0 |  | tt | 0 | 0 | met |"]) + "\n")
    cases = (("layout", "", "extracted layout"), ("schematic", " on the schematic", "schematic"))
    for netlist, status, source in cases:
        (tmp_path / "values.csv").write_text("row,where,value,unit,netlist\n"
                                             + "".join(f"prescaler_divides,{corner},0.0,,{netlist}\n"
                                                       for corner in ("tt", "ss", "ff")))
        table = read_table(tmp_path / "table.md")
        table[0]["status"] = "met" + status
        values = read_values(tmp_path / "values.csv", drawn)
        entry, = collect(drawn, table, values, {}, {}, tmp_path / "table.md")
        assert entry.source == f"prescaler bench, {source}"
        assert entry.cells == {"tt": "0", "ss": "0", "ff": "0"}


def test_unmeasured_rows_print_words_and_reasons(config):
    entries = entries_of(config)
    assert entries["reference_spur"].cells == dict.fromkeys(("tt", "ss", "ff"), "not simulated")
    unbuilt = dataclasses.replace(config, benches={k: v for k, v in config.benches.items() if k != "flow"})
    assert entries_of(unbuilt)["slack_setup_slow"].cells == {"tt": "not built", "ss": "", "ff": ""}
    for name in ("reference_spur", "jitter", "jitter_stretch", "slack_setup_slow"):
        assert not any(re.search(r"\d", cell) for cell in entries[name].cells.values())
    lines = spec_section("Jitter", [entries["jitter"], entries["jitter_stretch"]], ["tt", "ss", "ff"])
    assert table_row(lines, "jitter_stretch")[0].endswith("(stretch row, gates nothing)")
    # the stretch row has no pending row of its own and takes that of the row with its figure
    assert ("The rows ``jitter`` and ``jitter_stretch`` have no figure because the phase-noise budget is not "
            "built yet.") in lines


def test_unmeasured_row_of_a_built_flow_is_not_run(config):
    built = dataclasses.replace(config, benches=config.benches | {"flow": {"name": "flow", "command": "true"}})
    assert entries_of(built)["slack_setup_slow"].cells == {"tt": "not run", "ss": "", "ff": ""}


def test_unmeasured_row_needs_a_reason(config):
    table = read_table(CASES / "table.md")
    values = read_values(CASES / "values.csv", config)
    with pytest.raises(SystemExit, match="slack_setup_slow is not measured"):
        collect(config, table, values, {}, {}, CASES / "table.md")


def test_missed_value_is_marked(config, tmp_path):
    copy_cases(tmp_path, "output_swing,ss,618.834", "output_swing,ss,350.5")
    (tmp_path / "table.md").write_text((CASES / "table.md").read_text().replace(
        "| 618.83 | mV | ss | 618.83 | 1153 | met on", "| 350.5 | mV | ss | 350.5 | 1153 | missed on"))
    entries = entries_of(config, tmp_path)
    assert entries["output_swing"].cells == {"tt": "892.8", "ss": "350.5 (missed)", "ff": "1153"}
    lines = spec_section("Output", [entries["output_swing"]], ["tt", "ss", "ff"])
    assert "The row ``output_swing`` misses its limit at ss." in lines


@pytest.mark.parametrize("old, new", [("27.6562", "27.6x62"), ("27.6562", "nan"), ("27.6562", ""),
                                      ("band_overlap,ss", "band_overlap,sf"),
                                      ("band_overlap,ss", "band_overlap,ss sample 2")])
def test_garbled_value_fails(config, tmp_path, old, new):
    copy_cases(tmp_path, old, new)
    with pytest.raises(SystemExit):
        read_values(tmp_path / "values.csv", config)


def test_measured_row_without_value_fails(config, tmp_path):
    copy_cases(tmp_path, "band_overlap,ss,27.6562,%,schematic\n", "")
    with pytest.raises(SystemExit, match="band_overlap"):
        entries_of(config, tmp_path)
    copy_cases(tmp_path, "band_overlap", "garbled_row")
    with pytest.raises(SystemExit, match="garbled_row"):
        read_values(tmp_path / "values.csv", config)


def test_table_and_values_must_agree(config, tmp_path):
    copy_cases(tmp_path, "band_overlap,ss,27.6562", "band_overlap,ss,28.6562")
    with pytest.raises(SystemExit, match="worst"):
        entries_of(config, tmp_path)


def test_missing_files_fail(config, tmp_path):
    with pytest.raises(SystemExit, match="missing"):
        read_values(tmp_path / "values.csv", config)
    with pytest.raises(SystemExit, match="missing"):
        read_table(tmp_path / "table.md")
    with pytest.raises(SystemExit, match="missing"):
        read_report(tmp_path / "report.json")


def test_partial_run_fails(tmp_path):
    (tmp_path / "report.json").write_text(json.dumps({"verdict": "PARTIAL", "not_run": ["drc", "spec"]}))
    with pytest.raises(SystemExit, match="PARTIAL"):
        read_report(tmp_path / "report.json")


def test_unknown_bench_fails(config):
    with pytest.raises(SystemExit, match="nobench"):
        source_of(config, "nobench")


def test_worst_in_both_orders():
    upper = Spec("a", "pump.x", high=50)
    lower = Spec("b", "outbuf.y", low=400)
    window = Spec("c", "model.z", low=1.6, high=2.4)
    for pairs in ([(10.0, "1"), (38.0, "2")], [(38.0, "2"), (10.0, "1")]):
        assert worst(upper, pairs)[0] == 38.0
        assert worst(lower, pairs)[0] == 10.0
    for pairs in ([(2.03, ""), (2.1, ""), (1.75, "")], [(1.75, ""), (2.1, ""), (2.03, "")]):
        assert worst(window, pairs)[0] == 1.75


def test_worst_of_samples_at_each_corner(config, tmp_path):
    spread = {"tt": [20.0 + k % 7 for k in range(30)], "ss": [15.0 + k % 5 for k in range(30)]}
    spread["tt"][11], spread["ss"][29] = 33.5, 9.25
    lines = ["row,where,value,unit,netlist"]
    lines += [f"static_phase_error,{corner} sample {k + 1},{value},ps,schematic"
              for corner, found in spread.items() for k, value in enumerate(found)]
    (tmp_path / "values.csv").write_text("\n".join(lines) + "\n")
    about = "largest static phase offset over the control range and pump codes"
    header = (CASES / "table.md").read_text().splitlines()[:2]
    (tmp_path / "table.md").write_text("\n".join(header + [
        f"| {about} | at most 50 | 33.5 | ps | tt sample 12 | 9.25 | 33.5 | met on the schematic |"]) + "\n")
    entry = entries_of(config, tmp_path)["static_phase_error"]
    assert entry.cells == {"tt": "33.5", "ss": "19", "ff": ""}
    # a corner short of its samples fails
    (tmp_path / "values.csv").write_text("\n".join(lines[:-1]) + "\n")
    with pytest.raises(SystemExit, match="samples"):
        entries_of(config, tmp_path)


def test_plots_need_captions(tmp_path):
    (tmp_path / "plots").mkdir()
    (tmp_path / "plots/tuning_tt.png").write_bytes(b"png")
    lines = plots_section(tmp_path / "plots", tmp_path / "datasheet.rst")
    assert ".. figure:: plots/tuning_tt.png" in lines
    assert any("osc bench" in line for line in lines)
    (tmp_path / "plots/noise_floor.png").write_bytes(b"png")
    with pytest.raises(SystemExit, match="noise_floor.png"):
        plots_section(tmp_path / "plots", tmp_path / "datasheet.rst")


def synthesize(folder, config):
    """A whole run of one configuration, every row at a limit, as signoff writes it."""
    corners = [corner["name"] for corner in config.corners]
    table = ["| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |", "|---" * 8 + "|"]
    values = ["row,where,value,unit,netlist"]
    figures = {}
    for spec in config.specs:
        limit = ", ".join(f"at {word} {bar:.7g}" for word, bar in (("least", spec.low), ("most", spec.high))
                          if bar is not None)
        stretch = " (stretch)" * spec.stretch
        if spec.bench not in config.benches:
            table.append(f"| {spec.label} | {limit} |  | {spec.unit} |  |  |  | not measured{stretch} |")
            continue
        value = spec.low if spec.low is not None else spec.high
        for corner in spec.corners or corners:
            wheres = [f"{corner} sample {k + 1}" for k in range(spec.samples)] or [corner]
            values += [f"{spec.name},{where},{value + 0.0},{spec.unit},schematic" for where in wheres]
        table.append(f"| {spec.label} | {limit} | {value:.5g} | {spec.unit} | tt | {value:.5g} | {value:.5g} | "
                     f"met{stretch} |")
        figures[f"spec.{spec.name}"] = value
    checks = {name: {"status": "pass", "items": [{"name": "prescaler", "status": "pass", "text": "clean"}]}
              for name in ("drc", "lvs", "pex")}
    if config.kind == "analog":
        figures["prescaler.area_um2"] = 2836.05
    (folder / config.name / "spec").mkdir(parents=True)
    (folder / config.name / "spec/table.md").write_text("\n".join(table) + "\n")
    (folder / config.name / "spec/values.csv").write_text("\n".join(values) + "\n")
    (folder / config.name / "report.json").write_text(json.dumps({"verdict": "OPEN", "figures": figures,
                                                                   "checks": checks}))


def test_whole_datasheet(tmp_path):
    for path in datasheet.CONFIGS:
        synthesize(tmp_path / "signoff", read_config(path))
    (tmp_path / "plots").mkdir()
    (tmp_path / "plots/lock_transient.png").write_bytes(b"png")
    datasheet.main(["--results", str(tmp_path / "signoff"), "--plots", str(tmp_path / "plots"),
                    "--out", str(tmp_path / "datasheet.rst")])
    text = (tmp_path / "datasheet.rst").read_text()
    assert text.splitlines()[0].startswith(".. Generated by make datasheet (py/datasheet.py)")
    for title, _ in datasheet.GROUPS:
        assert f"\n{title}\n{'-' * len(title)}\n" in text
    assert "\nPrescaler layout\n" in text and "Area of the prescaler" in text
    assert "\nRows of the project's own\n" in text and "``cal_step``" in text
    assert ".. figure:: plots/lock_transient.png" in text
    assert "Area of the prescaler" in text and "2836 um2" in text
    # a run that lacks a row of its configuration fails
    table = tmp_path / "signoff/ormeld/spec/table.md"
    table.write_text("".join(line + "\n" for line in table.read_text().splitlines() if "lock time" not in line
                             and "reset release" not in line))
    with pytest.raises(SystemExit, match="lock_time"):
        datasheet.main(["--results", str(tmp_path / "signoff"), "--plots", str(tmp_path / "plots"),
                        "--out", str(tmp_path / "datasheet.rst")])
