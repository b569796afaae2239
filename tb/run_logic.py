#!/usr/bin/env python3
"""Logic bench and reset test"""

import argparse
import os
import re
import shutil
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
CASES_DIR = ROOT / "tests" / "cases"
NOMINAL = "logic_nominal.params"

# Case name and the parameter file of its model, or None for the cases without the model
CASES = [
    ("lock_n31", NOMINAL),
    ("lock_n32", NOMINAL),
    ("no_band", "logic_no_band.params"),
    ("cal_fail", "logic_cal_fail.params"),
    ("relock_auto", NOMINAL),
    ("relock_manual", NOMINAL),
    ("n_sel_write", NOMINAL),
    ("selftest_tt", NOMINAL),
    ("selftest_ss", "logic_selftest_ss.params"),
    ("selftest_ss_lead", "logic_selftest_ss_lead.params"),
    ("selftest_ff", "logic_selftest_ff.params"),
    ("selftest_dead_monitor", NOMINAL),
    ("override_stopped_fb", NOMINAL),
    ("override_writes", NOMINAL),
    ("counter_201", None),
    ("counter_232", None),
    ("code_arithmetic", None),
]

RTL_TOP = "ormeld_logic"
BENCH_TOP = "logic_tb"
JOBS = 2

CASE_LINE = re.compile(r"^case (\w+): (pass|miss, (\d+) failed checks?)$")
FIGURE_LINE = re.compile(r"^(\w+) = (-?\d+)$")
VERILATOR_LINE = re.compile(r"^- (\S+:\d+: Verilog \$finish|S i m u l a t i o n   R e p o r t: .*|Verilator: .*)$")


class BenchError(RuntimeError):
    pass


def parse_case_output(text):
    """Case results, failed checks and cases of one bench run; any other line is an error."""
    results = {}
    figures = {}
    for number, line in enumerate(text.splitlines(), 1):
        line = line.rstrip()
        if not line or line.startswith("logic_tb: ") or VERILATOR_LINE.match(line):
            continue
        case = CASE_LINE.match(line)
        figure = FIGURE_LINE.match(line)
        if case:
            if case.group(1) in results:
                raise BenchError(f"line {number}: case {case.group(1)} reported twice")
            results[case.group(1)] = 0 if case.group(2) == "pass" else int(case.group(3))
            if case.group(2) != "pass" and results[case.group(1)] == 0:
                raise BenchError(f"line {number}: a miss with no failed check")
        elif figure and figure.group(1) in ("failures", "cases"):
            if figure.group(1) in figures:
                raise BenchError(f"line {number}: {figure.group(1)} printed twice")
            figures[figure.group(1)] = int(figure.group(2))
        else:
            raise BenchError(f"line {number} not understood: {line!r}")
    for name in ("failures", "cases"):
        if name not in figures:
            raise BenchError(f"no '{name} = ' line")
    if figures["cases"] != len(results):
        raise BenchError(f"{figures['cases']} cases printed, {len(results)} case results")
    if figures["failures"] != sum(results.values()):
        raise BenchError(f"failures = {figures['failures']}, but the cases add up to {sum(results.values())}")
    if figures["failures"] < 0:
        raise BenchError("negative failure count")
    return results


def parse_reset_output(text):
    """Outputs that the reset test found unknown; any other line is an error."""
    names = []
    total = None
    for number, line in enumerate(text.splitlines(), 1):
        line = line.rstrip()
        if not line or VERILATOR_LINE.match(line):
            continue
        unknown = re.match(r"^reset_test: (\w+) is unknown .*$", line)
        figure = FIGURE_LINE.match(line)
        if unknown:
            names.append(unknown.group(1))
        elif figure and figure.group(1) == "reset_unknowns":
            if total is not None:
                raise BenchError(f"line {number}: reset_unknowns printed twice")
            total = int(figure.group(2))
        elif line.startswith("reset_test: ") or re.match(r"^\S+:\d+: \$finish called at \d+ \(\w+\)$", line):
            continue
        else:
            raise BenchError(f"line {number} not understood: {line!r}")
    if total is None:
        raise BenchError("no 'reset_unknowns = ' line")
    if total != len(names):
        raise BenchError(f"reset_unknowns = {total}, but {len(names)} outputs were listed")
    return names


def run(command, log):
    """Run a tool, keep its output in a log, and fail on a non-zero exit."""
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    log.write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        tail = "\n".join((result.stdout + result.stderr).splitlines()[-20:])
        raise BenchError(f"{' '.join(command[:2])} exited with {result.returncode}, log {log}\n{tail}")
    return result.stdout


def build_bench(out):
    model = sorted((ROOT / "model").glob("*.sv"))
    if not model:
        raise BenchError("model/ holds no SystemVerilog")
    packages = [path for path in model if re.search(r"^\s*package\s", path.read_text(), re.MULTILINE)]
    sources = packages + [ROOT / "tb" / f"{BENCH_TOP}.sv"]
    command = ["verilator", "--binary", "--timing", "-j", str(JOBS), "-Wno-fatal", "--timescale", "1ns/1ps",
               "-Mdir", str(out / "bench_build"), "--top-module", BENCH_TOP,
               "-y", "rtl", "-y", "tb", "-y", "model"] + [str(path.relative_to(ROOT)) for path in sources]
    run(command, out / "bench_build.log")
    binary = out / "bench_build" / f"V{BENCH_TOP}"
    if not binary.exists():
        raise BenchError(f"Verilator left no {binary}")
    return binary


def run_case(binary, out, name, params):
    arguments = [str(binary), f"+case={name}", "+verilator+seed+1"]
    if params is not None:
        path = CASES_DIR / params
        if not path.exists():
            raise BenchError(f"case {name}: no parameter file {path}")
        arguments.append(f"+params={path}")
    started = time.monotonic()
    text = run(arguments, out / f"case_{name}.log")
    results = parse_case_output(text)
    if list(results) != [name]:
        raise BenchError(f"case {name}: the bench reported {list(results)}")
    return name, results[name], time.monotonic() - started


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("out", nargs="?", help="build and run folder (default: $SIGNOFF_DIR/logic)")
    args = parser.parse_args()
    if args.out:
        out = Path(args.out).resolve()
    elif os.environ.get("SIGNOFF_DIR"):
        out = Path(os.environ["SIGNOFF_DIR"]).resolve() / "logic"
    else:
        print("run_logic: give a folder or set SIGNOFF_DIR", file=sys.stderr)
        return 2
    out.mkdir(parents=True, exist_ok=True)
    started = time.monotonic()

    try:
        # Check the tools
        for tool in ("verilator", "iverilog", "vvp"):
            if shutil.which(tool) is None:
                raise BenchError(f"{tool} is not installed")

        # Lint the logic
        print("run_logic: linting rtl/ with Verilator", flush=True)
        run(["verilator", "--lint-only", "-Wall", "-y", "rtl", f"rtl/{RTL_TOP}.sv"], out / "lint.log")

        # Build and run the bench, two cases at a time
        print(f"run_logic: building the bench in {out / 'bench_build'}", flush=True)
        binary = build_bench(out)
        print(f"run_logic: running {len(CASES)} cases", flush=True)
        misses = []
        failures = 0
        with ThreadPoolExecutor(max_workers=JOBS) as pool:
            jobs = [pool.submit(run_case, binary, out, name, params) for name, params in CASES]
            for job in jobs:
                name, failed, seconds = job.result()
                failures += failed
                verdict = "pass" if failed == 0 else f"miss, {failed} failed checks"
                print(f"run_logic: case {name}: {verdict} ({seconds:.1f} s)", flush=True)
                if failed:
                    misses.append(name)

        # Run the reset test in Icarus
        print("run_logic: reset test in Icarus", flush=True)
        rtl = sorted(str(path.relative_to(ROOT)) for path in (ROOT / "rtl").glob("*.sv"))
        run(["iverilog", "-g2012", "-o", str(out / "reset_test.vvp"), "-s", "reset_test", "tb/reset_test.sv"] + rtl,
            out / "reset_build.log")
        names = parse_reset_output(run(["vvp", "-n", str(out / "reset_test.vvp")], out / "reset_test.log"))
    except BenchError as error:
        print(f"run_logic: error: {error}", file=sys.stderr)
        return 1

    if misses:
        print(f"run_logic: missed cases: {', '.join(misses)}")
    if names:
        print(f"run_logic: unknown after reset: {', '.join(names)}")
    print(f"run_logic: done in {time.monotonic() - started:.0f} s")
    print(f"failures = {failures}")
    print(f"cases = {len(CASES)}")
    print(f"reset_unknowns = {len(names)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
