"""Ormeld datasheet"""

import argparse
import csv
import dataclasses
import datetime
import json
import os
import re
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
CONFIGS = ("signoff/ormeld.toml", "signoff/prescaler.toml")
COMMAND = "make datasheet (py/datasheet.py)"

# Benches whose figures are not transistor simulations, by name
KIND_OF_BENCH = {
    "model": "model fitted to the schematic benches",
    "logic": "RTL",
    "flow": "the logic's stock OpenROAD flow",
}

# Rows of the specification's limits, grouped as the specification groups them
GROUPS = [
    ("Output range", ["range_low", "range_high", "band_overlap"]),
    ("Divider and output", ["divider_ratio", "output_swing"]),
    ("Loop dynamics", ["bandwidth_n31", "bandwidth_n32", "phase_margin_n31", "phase_margin_n32"]),
    ("Static phase error", ["static_phase_error"]),
    ("Reference spur", ["reference_spur"]),
    ("Integrated jitter, 10 kHz to 100 MHz", ["jitter", "jitter_stretch"]),
    ("Lock time", ["lock_time"]),
    ("Self-test", ["monitor_threshold_up", "monitor_threshold_dn", "monitor_quiet", "monitor_flags",
                   "monitor_count"]),
    ("Power", ["power"]),
    ("Closed loop on transistors", ["lock_typical", "lock_typical_start", "lock_typical_flag", "lock_corners",
                                    "lock_corners_start", "lock_detect", "lock_count", "lock_correction"]),
    ("Model against transistors", ["model_typical_overshoot", "model_typical_settling", "model_overshoot",
                                   "model_settling"]),
    ("Logic and flow", ["logic_bench", "logic_cases", "logic_reset", "slack_setup_slow", "slack_hold_slow",
                        "slack_setup_fast", "slack_hold_fast", "route_violations"]),
]
LAYOUT_GROUP = "Prescaler layout"
OWN_GROUP = "Rows of the project's own"

# Quantities of the rows that the limits give no about text
QUANTITIES = {
    "slack_setup_slow": "setup slack of the routed logic at the slow corner, 5 % derate",
    "slack_hold_slow": "hold slack of the routed logic at the slow corner, 5 % derate",
    "slack_setup_fast": "setup slack of the routed logic at the fast corner, 5 % derate",
    "slack_hold_fast": "hold slack of the routed logic at the fast corner, 5 % derate",
}

# Cell figures of a drawn block's report, by suffix
CELL_FIGURES = {
    "area_um2": ("area", "um2", "layout"),
    "width_um": ("width", "um", "layout"),
    "height_um": ("height", "um", "layout"),
    "wiring_fF": ("wiring capacitance", "fF", "extracted layout, to ground and between nets"),
}
LAYOUT_CHECKS = {"drc": "DRC", "lvs": "LVS", "pex": "Extraction"}

CAPTIONS = {
    "tuning_tt.png": "Tuning curves of the eight bands at tt (osc bench, schematic with the extracted prescaler).",
    "lock_transient.png": "Phase error of the whole loop at tt and N = 31 from its preset start "
                          "(loop bench, schematic with the extracted prescaler).",
    "prescaler_layout.png": "Layout of the drawn prescaler (layout/prescaler.py).",
    "phase_noise.png": "Phase noise at the output, an estimate from simulated sensitivities and device noise "
                       "(noise budget).",
}

NOTE_VERBS = {
    "open": ("has no figure", "have no figure"),
    "missed": ("misses its limit", "miss their limits"),
}

VERDICTS = {
    "PASS": "Every check passed or had nothing to judge.",
    "OPEN": "Every check that failed in it stands in the pending list with its reason.",
    "FAIL": "A check failed in it that the pending list does not hold.",
}


def fail(text):
    raise SystemExit(f"datasheet: {text}")


@dataclasses.dataclass
class Spec:
    name: str
    figure: str
    own: bool = False
    about: str = ""
    unit: str = ""
    low: float = None
    high: float = None
    stretch: bool = False
    samples: int = 0
    corners: list = ()

    @property
    def bench(self):
        return self.figure.rpartition(".")[0]

    @property
    def label(self):
        return self.about or self.name

    def margin(self, value):
        return min([sign * (value - bar) for sign, bar in ((1, self.low), (-1, self.high)) if bar is not None],
                   default=0)


@dataclasses.dataclass
class Configuration:
    name: str
    path: Path
    kind: str
    corners: list
    benches: dict
    cells: dict
    specs: list


@dataclasses.dataclass
class Entry:
    spec: Spec
    cells: dict
    limit: str
    unit: str
    source: str
    note: tuple = ()
    worst: float = None


def read_toml(path):
    try:
        return tomllib.loads(Path(path).read_text())
    except FileNotFoundError:
        fail(f"{path} is missing")
    except tomllib.TOMLDecodeError as error:
        fail(f"{path} cannot be read: {error}")


def read_config(path, root=ROOT):
    """The configuration with its included limits; rows of the limits come first, as in the sign-off tables."""
    path = Path(path)
    own = read_toml(root / path)
    included = own.get("include", [])
    parts = [(read_toml(root / name), False) for name in ([included] if isinstance(included, str) else included)]
    parts.append((own, True))
    name = own.get("name", path.stem)
    merged = {"kind": "", "corner": [], "bench": [], "cell": []}
    specs = []
    for settings, is_own in parts:
        merged["kind"] = settings.get("kind", merged["kind"])
        for key in ("corner", "bench", "cell"):
            merged[key] += settings.get(key, [])
        for entry in settings.get("spec", []):
            specs.append(Spec(name=entry["name"], figure=entry.get("figure", ""), own=is_own,
                              about=entry.get("about", ""), unit=entry.get("unit", ""), low=entry.get("min"),
                              high=entry.get("max"), stretch=entry.get("stretch", False),
                              samples=entry.get("samples", 0), corners=entry.get("corners", [])))
    if not merged["corner"]:
        fail(f"{path} and its includes name no corner")
    return Configuration(name=name, path=path, kind=merged["kind"],
                         corners=merged["corner"], benches={bench["name"]: bench for bench in merged["bench"]},
                         cells={cell["name"]: cell for cell in merged["cell"]}, specs=specs)


def held_cells(bench, root=ROOT):
    """Cells that a bench instantiates: a command's cell list, or the subcircuits that a deck calls."""
    if "command" in bench:
        cells = bench.get("cell", [])
        return [cells] if isinstance(cells, str) else list(cells)
    try:
        text = (root / bench["deck"]).read_text()
    except FileNotFoundError:
        fail(f"the deck {bench['deck']} of bench {bench['name']} is missing")
    found = []
    for line in text.splitlines():
        if re.match(r"\s*x\S*\s", line, re.I):
            words = [word for word in line.split(";")[0].split()[1:] if "=" not in word]
            if words:
                found.append(words[-1].lower())
    return found


def source_of(config, bench, root=ROOT):
    """The bench's name and what it simulates, for the Source column."""
    if bench in KIND_OF_BENCH:
        return f"{bench} bench, {KIND_OF_BENCH[bench]}"
    if bench not in config.benches:
        fail(f"a row of {config.name} names the bench {bench!r}, which is not in {config.path} "
             f"and not one of {', '.join(KIND_OF_BENCH)}")
    if config.kind == "analog":
        return f"{bench} bench, extracted layout"
    drawn = [cell for cell in held_cells(config.benches[bench], root)
             if cell in config.cells and {"layout", "extracted"} & set(config.cells[cell])]
    if drawn:
        return f"{bench} bench, schematic with the extracted {' and '.join(dict.fromkeys(drawn))}"
    return f"{bench} bench, schematic"


def read_values(path, config):
    """{row: {corner: [values]}} from values.csv; every sample of a corner counts as that corner."""
    corners = [corner["name"] for corner in config.corners]
    known = {spec.name: spec for spec in config.specs}
    values = {}
    try:
        handle = open(path, newline="")
    except FileNotFoundError:
        fail(f"{path} is missing; run make signoff first")
    with handle:
        reader = csv.DictReader(handle)
        if reader.fieldnames is None or not {"row", "where", "value"} <= set(reader.fieldnames):
            fail(f"{path} lacks the columns row, where and value")
        for number, line in enumerate(reader, start=2):
            name, where, text = line["row"], line["where"] or "", line["value"] or ""
            if name not in known:
                fail(f"{path}:{number} names the row {name!r}, which {config.path} does not hold")
            match = re.fullmatch(r"(\S+)(?: sample (\d+))?", where)
            if not match or match[1] not in corners:
                fail(f"{path}:{number} gives the row {name} at {where!r}, which is not one of {', '.join(corners)}")
            if bool(match[2]) != bool(known[name].samples):
                fail(f"{path}:{number} gives the row {name} at {where!r}, against its {known[name].samples} samples")
            try:
                value = float(text)
            except ValueError:
                fail(f"{path}:{number} gives the row {name} the value {text!r}, which is not a number")
            if value != value or value in (float("inf"), float("-inf")):
                fail(f"{path}:{number} gives the row {name} the value {text!r}, which is not finite")
            netlist = line.get("netlist") or ""
            values.setdefault(name, {}).setdefault(match[1], []).append((value, match[2], netlist))
    return values


def split_row(line):
    return [cell.strip().replace(r"\|", "|") for cell in re.split(r"(?<!\\)\|", line.strip()[1:-1])]


def read_table(path):
    """Rows of table.md as dicts, keyed by the table's own header."""
    try:
        lines = [line for line in Path(path).read_text().splitlines() if line.strip()]
    except FileNotFoundError:
        fail(f"{path} is missing; run make signoff first")
    if len(lines) < 2 or not lines[0].startswith("|"):
        fail(f"{path} holds no table")
    header = [word.lower() for word in split_row(lines[0])]
    if header != ["row", "limit", "worst", "unit", "where", "least", "greatest", "status"]:
        fail(f"{path} has the header {lines[0]!r}, not that of a sign-off table")
    rows = []
    for number, line in enumerate(lines[2:], start=3):
        cells = split_row(line)
        if len(cells) != len(header):
            fail(f"{path}:{number} has {len(cells)} cells, not {len(header)}")
        rows.append(dict(zip(header, cells)))
    return rows


def match_rows(table, config, path):
    """Pair each table row with its configuration row by its about text, in order."""
    free = list(config.specs)
    pairs = []
    for row in table:
        spec = next((spec for spec in free if spec.label == row["row"]), None)
        if spec is None:
            fail(f"{path} holds the row {row['row']!r}, which matches no row of {config.path}")
        free.remove(spec)
        pairs.append((spec, row))
    return pairs


def limit_text(text, path, name):
    """'at least 1.6, at most 2.4' reads as '1.6 to 2.4'."""
    parts = dict(re.findall(r"at (least|most) (\S+?)(?:,|$)", text))
    if not parts or ", ".join(f"at {word} {parts[word]}" for word in ("least", "most") if word in parts) != text:
        fail(f"{path} gives the row {name} the limit {text!r}, which cannot be read")
    if len(parts) == 2:
        return f"{parts['least']} to {parts['most']}"
    word, bar = next(iter(parts.items()))
    return f"at {word} {bar}"


def number(value):
    """Four significant digits at most, and no more than the bench printed."""
    if value == int(value) and abs(value) < 1e6:
        return str(int(value))
    if abs(value) >= 1000:
        return f"{value:.0f}"
    text = repr(value)
    if "e" not in text and len(text.lstrip("-0.").replace(".", "")) <= 4:
        return text
    return f"{value:#.4g}"


def worst(spec, pairs):
    return min(pairs, key=lambda pair: spec.margin(pair[0]))


def read_pending(path):
    """{key: reason} from the pending list."""
    try:
        lines = Path(path).read_text().splitlines()
    except FileNotFoundError:
        fail(f"{path} is missing")
    found = {}
    for line in lines:
        if line.strip() and not line.lstrip().startswith("#"):
            key, _, reason = line.strip().partition(" ")
            found[key] = reason.strip()
    return found


def reason_for(spec, config, pending, report):
    """Why a row has no figure or misses: its pending row, that of a row with its figure, or the report's item."""
    for other in [spec] + [other for other in config.specs if other.figure == spec.figure and other is not spec]:
        key = f"{config.name}:spec:{other.name}"
        if key in pending:
            return pending[key]
    items = report.get("checks", {}).get("spec", {}).get("items", [])
    for item in items:
        if item.get("name") == spec.name and item.get("text"):
            return f"the sign-off reports that {item['text']}"
    return ""


def collect(config, table, values, pending, report, table_path, root=ROOT):
    """One Entry for each row of the table, with its figure at each corner."""
    corners = [corner["name"] for corner in config.corners]
    pairs = match_rows(table, config, table_path)
    listed = {spec.name for spec, _ in pairs}
    if stray := sorted(set(values) - listed):
        fail(f"values.csv holds the rows {', '.join(stray)}, which {table_path} does not")
    entries = []
    for spec, row in pairs:
        status = re.fullmatch(r"(not measured|met|missed|measured)( on the schematic)?( \(stretch\))?", row["status"])
        if not status:
            fail(f"{table_path} gives the row {spec.name} the status {row['status']!r}, which cannot be read")
        if bool(status[3]) != spec.stretch:
            fail(f"{table_path} and {config.path} disagree on whether {spec.name} is a stretch row")
        measured = values.get(spec.name, {})
        source = source_of(config, spec.bench, root)
        # name the schematic where a drawn block's run found no layout
        if config.kind == "analog" and any(found[2] != "layout" for runs in measured.values() for found in runs):
            source = f"{spec.bench} bench, schematic"

        cells = dict.fromkeys(corners, "")
        note, figure = (), None
        if status[1] == "not measured":
            if measured:
                fail(f"the row {spec.name} is not measured in {table_path} but has values in values.csv")
            word = "not run" if spec.bench in ("logic", "flow") else "not simulated"
            for corner in spec.corners or corners:
                cells[corner] = word if spec.bench in config.benches else "not built"
            reason = reason_for(spec, config, pending, report)
            if not reason:
                fail(f"the row {spec.name} is not measured and neither the pending list nor the report says why")
            note = ("open", f"because {reason}")
        else:
            if not measured:
                fail(f"the row {spec.name} is {status[1]} in {table_path} but has no value in values.csv")
            for corner, found in measured.items():
                if spec.samples and len({sample for _, sample, _ in found}) != spec.samples:
                    fail(f"values.csv holds {len(found)} samples of {spec.name} at {corner}, not {spec.samples}")
                value = worst(spec, found)[0]
                cells[corner] = number(value) + " (missed)" * (spec.margin(value) < 0)
            figure = worst(spec, [pair for found in measured.values() for pair in found])[0]
            if f"{figure:.5g}" != row["worst"]:
                fail(f"{table_path} gives the row {spec.name} the worst {row['worst']}, "
                     f"and values.csv gives {figure:.5g}")
            missed = [corner for corner in corners if cells[corner].endswith("(missed)")]
            if missed:
                reason = reason_for(spec, config, pending, report)
                note = ("missed", f"at {' and '.join(missed)}" + f", and stands open because {reason}" * bool(reason))
        entries.append(Entry(spec=spec, cells=cells, limit=limit_text(row["limit"], table_path, spec.name),
                             unit=row["unit"], source=source, note=note, worst=figure))
    return entries


def require_every_row(config, entries, table_path):
    if missing := [spec.name for spec in config.specs if spec.name not in {entry.spec.name for entry in entries}]:
        fail(f"{table_path} lacks the rows {', '.join(missing)} of {config.path}")


def read_report(path):
    try:
        report = json.loads(Path(path).read_text())
    except FileNotFoundError:
        fail(f"{path} is missing; run make signoff first")
    except json.JSONDecodeError as error:
        fail(f"{path} cannot be read: {error}")
    verdict = report.get("verdict")
    if verdict not in VERDICTS:
        left = ", ".join(report.get("not_run", [])) or "none"
        fail(f"{path} ends with the verdict {verdict}, so the run is not whole (checks not run: {left}); "
             "run make signoff")
    return report


def quantity(spec):
    text = QUANTITIES.get(spec.name, spec.about) or spec.name
    if "_" not in text.split(" ")[0]:
        text = text[0].upper() + text[1:]
    if spec.samples:
        text += f" (worst of {spec.samples} mismatch samples at each corner)"
    if spec.stretch:
        text += " (stretch row, gates nothing)"
    return text


def list_table(header, rows, widths=None):
    lines = [".. list-table::", "   :header-rows: 1"]
    if widths:
        lines.append("   :widths: " + " ".join(map(str, widths)))
    lines.append("")
    for row in [header] + rows:
        for k, cell in enumerate(row):
            # escape a lone % so that it is not read as a transition line
            cell = "\\" + cell if cell and re.fullmatch(r"[^\w\s]+", cell) else cell or ""
            lines.append((("   * - " if k == 0 else "     - ") + cell).rstrip())
    return lines + [""]


def heading(text, mark):
    return [text, mark * len(text), ""]


def spec_section(title, entries, corners, lead=""):
    lines = heading(title, "-") + [lead, ""] * bool(lead)
    rows = [[f"``{entry.spec.name}``", quantity(entry.spec), entry.limit, *(entry.cells[c] for c in corners),
             entry.unit, entry.source] for entry in entries]
    lines += list_table(["Row", "Quantity", "Limit", *corners, "Unit", "Source"], rows,
                        [14, 34, 10, *[8] * len(corners), 6, 20])
    notes = {}
    for entry in entries:
        if entry.note:
            notes.setdefault(entry.note, []).append(f"``{entry.spec.name}``")
    for (kind, detail), names in notes.items():
        subject = f"The row {names[0]}" if len(names) == 1 else f"The rows {', '.join(names[:-1])} and {names[-1]}"
        lines += [f"{subject} {NOTE_VERBS[kind][len(names) > 1]} {detail}.", ""]
    return lines


def layout_section(report, config):
    """DRC, LVS and extraction results and the cell figures of a drawn block."""
    checks = report.get("checks", {})
    rows, notes = [], []
    for check, label in LAYOUT_CHECKS.items():
        found = checks.get(check)
        if not found or found.get("status") not in ("pass", "fail"):
            fail(f"the report of {config.name} has no result of its {check} check")
        for item in found.get("items", []):
            part = item["name"].partition("/")[2].replace("_", " ")
            rows.append([label + (f", {part}" if part else ""), item["status"], item.get("text", "")])
        notes += [f"{note} ({label})" for note in found.get("notes", [])]
    notes += [f"{note} (specification rows)" for note in checks.get("spec", {}).get("notes", [])]
    for key, value in sorted(report.get("figures", {}).items()):
        if key.startswith("spec."):
            continue
        cell, _, figure = key.partition(".")
        if figure not in CELL_FIGURES:
            fail(f"the report of {config.name} holds the figure {key}, which the datasheet has no place for")
        words, unit, source = CELL_FIGURES[figure]
        rows.append([f"{words.capitalize()} of the {cell}", "", f"{number(value)} {unit} ({source})"])
    lines = list_table(["Check or figure", "Status", "Result"], rows, [24, 8, 60])
    if notes:
        lines += ["The sign-off notes what these checks leave out:", ""]
        lines += [f"- {note}" for note in notes] + [""]
    return lines


def plots_section(folder, document):
    """Every plot in the folder with its caption, by a path relative to the document's folder."""
    pictures = sorted(Path(folder).glob("*.png"))
    if unknown := [picture.name for picture in pictures if picture.name not in CAPTIONS]:
        fail(f"{', '.join(unknown)} in {folder} has no caption in py/datasheet.py")
    if not pictures:
        return []
    lines = heading("Plots", "-")
    for picture in pictures:
        path = Path(os.path.relpath(picture.resolve(), Path(document).resolve().parent)).as_posix()
        lines += [f".. figure:: {path}", "", f"   {CAPTIONS[picture.name]}", ""]
    return lines


def run_time(path):
    stamp = datetime.datetime.fromtimestamp(Path(path).stat().st_mtime, datetime.timezone.utc)
    return stamp.strftime("%Y-%m-%d at %H:%M UTC")


def check_figures(report, config, entries):
    """Every spec figure of the report has its row, with the same worst value."""
    shown = {entry.spec.name: entry for entry in entries}
    for key, value in report.get("figures", {}).items():
        if not key.startswith("spec."):
            continue
        entry = shown.get(key.split(".")[1])
        if entry is None or entry.worst is None or abs(entry.worst - value) > 1e-9 * max(1, abs(value)):
            fail(f"the report of {config.name} gives {key} = {value}, and the tables give "
                 f"{entry.worst if entry else 'no such row'}")


def opening(runs):
    lines = []
    for config, report, path in runs:
        lines.append(f"The figures of ``signoff run {config.path}`` come from its last run, which ended on "
                     f"{run_time(path)} with SIGNOFF {report['verdict']}. {VERDICTS[report['verdict']]}")
    return [
        "Ormeld is an integer-N charge-pump PLL for IHP SG13G2 1.2 V CMOS that multiplies a 200 MHz reference to "
        "6.2 or 6.4 GHz. This datasheet gives every figure of its last sign-off, each with its limit and the bench "
        "that made it.",
        "",
        *[line for text in lines for line in (text, "")],
        "The Source column names the bench that made each figure and what it simulates. The schematic benches run "
        "the analog blocks as transistors with junction areas and estimated wire loads, and every bench that holds "
        "the prescaler simulates its extracted layout in place of its schematic. Model figures come from the "
        "real-number model fitted to the schematic benches at the same corner, the logic bench runs the RTL, and "
        "the flow is the logic's stock OpenROAD flow.",
        "",
    ]


def corner_table(config):
    rows = []
    for corner in config.corners:
        passives = corner.get("res", "typical")
        rows.append([corner["name"], corner["process"], f"{corner['vdd']:g} V", f"{corner['temp']:g} C", passives])
    lines = list_table(["Corner", "Process", "Supply", "Temperature", "Resistors and capacitors"], rows)
    return lines + [
        "A row that is judged at one corner alone gives its figure under that corner. The logic bench and the "
        "flow have no corner, and their figures stand under tt. A figure marked missed is outside its limit.",
        "",
    ]


def build(results, plots, document, root=ROOT):
    """The datasheet's text from the sign-off results of every configuration."""
    configs = [read_config(path, root) for path in CONFIGS]
    pending = read_pending(root / "signoff/pending")

    # read and cross-check the last run of each configuration
    sections, runs = {}, []
    for config in configs:
        folder = Path(results) / config.name
        report = read_report(folder / "report.json")
        table_path = folder / "spec/table.md"
        table = read_table(table_path)
        values = read_values(folder / "spec/values.csv", config)
        entries = collect(config, table, values, pending, report, table_path, root)
        require_every_row(config, entries, table_path)
        check_figures(report, config, entries)
        print(f"datasheet: {config.name}: {len(entries)} rows from {table_path}, SIGNOFF {report['verdict']}")
        runs.append((config, report, folder / "report.json"))
        sections[config.name] = (config, report, entries)

    # place every row of the limits in its group
    main_config = configs[0]
    corners = [corner["name"] for corner in main_config.corners]
    by_name = {entry.spec.name: entry for entry in sections[main_config.name][2]}
    grouped = {name for _, names in GROUPS for name in names}
    for spec in main_config.specs:
        if not spec.own and spec.name not in grouped:
            fail(f"the row {spec.name} of {main_config.path} has no group in py/datasheet.py")
    if stale := sorted(grouped - set(by_name)):
        fail(f"py/datasheet.py groups the rows {', '.join(stale)}, which {main_config.path} does not hold")

    # write the sections in the specification's order
    lines = [f".. Generated by {COMMAND} from the last signoff run of {' and '.join(CONFIGS)}. Do not edit.", ""]
    lines += heading("Ormeld datasheet", "=")
    lines += opening(runs)
    lines += corner_table(main_config)
    for title, names in GROUPS:
        lines += spec_section(title, [by_name[name] for name in names], corners)
    for config, report, entries in sections.values():
        if config.kind == "analog":
            lead = (f"The drawn {' and '.join(config.cells)} is signed off alone by ``signoff run {config.path}``, "
                    "which runs DRC and LVS on its layout and simulates its extracted netlist.")
            lines += spec_section(LAYOUT_GROUP, entries, [corner["name"] for corner in config.corners], lead)
            lines += layout_section(report, config)
    own = [entry for entry in sections[main_config.name][2] if entry.spec.own]
    if own:
        lines += spec_section(OWN_GROUP, own, corners)
    lines += plots_section(plots, document)
    while lines[-1] == "":
        lines.pop()
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description="Collect every figure of the last sign-off run, with its source.")
    parser.add_argument("--results", default="build/signoff", help="folder of the sign-off runs")
    parser.add_argument("--plots", default="doc/plots")
    parser.add_argument("--out", default="doc/datasheet.rst")
    args = parser.parse_args(argv)
    text = build(args.results, args.plots, args.out)
    Path(args.out).write_text(text)
    print(f"datasheet: wrote {args.out}")


if __name__ == "__main__":
    main()
