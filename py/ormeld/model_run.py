"""Build and run the SystemVerilog loop model"""

import argparse
import math
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
STARTUP_FIGURES = ("lock", "lock_time_us", "band", "code", "cal_fail", "no_band",
                   "count_minus", "count_plus")
PRESET_FIGURES = ("lock", "comparisons")

# The model's own modules carry timeunit 1ns and timeprecision 1fs, and the logic has none.
VERILATOR_FLAGS = ["--binary", "--timing", "--assert", "--timescale", "1ns/1ps", "-j", "2"]

FIGURE = re.compile(r"^([a-z][a-z0-9_]*) = (\S+)$")
PROGRESS = re.compile(r"^model: ")
FINISH = re.compile(r"^- \S+: Verilog \$finish$")
ASSERTION = re.compile(r"^\[\d+\] %Error: \S+: Assertion failed in \S+\.(\w+): (.*)$")
STOP = re.compile(r"^(%Error: \S+: Verilog \$stop|Aborting\.\.\.)$")


class ModelError(RuntimeError):
    pass


def log(message):
    print(f"model_run: {message}", file=sys.stderr, flush=True)


def sources(root=ROOT):
    """Source files in compile order: the parameter package first, then the logic and the models."""
    package = root / "model" / "block_params.sv"
    logic = sorted((root / "rtl").glob("*.sv"))
    models = sorted(p for p in (root / "model").glob("*.sv") if p != package)
    if not package.exists() or not logic or not models:
        raise ModelError(f"missing sources under {root}: need model/block_params.sv, rtl/*.sv and model/*.sv")
    return [package] + logic + models


def build(folder, top="model_main"):
    """Compile the model with the real logic into folder and return the binary."""
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    if shutil.which("verilator") is None:
        raise ModelError("verilator is not installed")
    command = (["verilator"] + VERILATOR_FLAGS
               + ["--top-module", top, "-Mdir", str(folder / "obj"), "-o", top]
               + [str(p) for p in sources()])
    log(f"building {top} in {folder}")
    with open(folder / f"build_{top}.log", "w") as out:
        result = subprocess.run(command, cwd=folder, stdout=out, stderr=subprocess.STDOUT)
    binary = folder / "obj" / top
    if result.returncode != 0 or not binary.exists():
        tail = (folder / f"build_{top}.log").read_text().splitlines()[-20:]
        raise ModelError(f"verilator failed building {top}:\n" + "\n".join(tail))
    return binary


def parse_value(text):
    if re.fullmatch(r"[+-]?\d+", text):
        return int(text)
    try:
        return float(text)
    except ValueError as error:
        raise ModelError(f"figure value '{text}' is not a number") from error


def parse_output(text, required):
    """Figures printed as `name = value`; progress and the closing line of the simulator are allowed."""
    figures = {}
    for line in text.splitlines():
        line = line.rstrip()
        if not line or PROGRESS.match(line) or FINISH.match(line):
            continue
        match = FIGURE.match(line)
        if not match:
            raise ModelError(f"unparsed line in the model's output: {line!r}")
        name, value = match.groups()
        if name in figures:
            raise ModelError(f"figure {name} is printed twice")
        figures[name] = parse_value(value)
    missing = [name for name in required if name not in figures]
    if missing:
        raise ModelError(f"the model printed no {', '.join(missing)}")
    return figures


def is_preset(params_path):
    """True when the parameter file asks for a preset run (`preset 1`)."""
    for line in Path(params_path).read_text().splitlines():
        words = line.split("#", 1)[0].split()
        if len(words) == 2 and words[0] == "preset":
            return float(words[1]) == 1
    return False


def split_assertions(text):
    """Names of the failed assertions, and the output without their lines and the stop that follows."""
    kept, failed = [], []
    for line in text.splitlines():
        match = ASSERTION.match(line.rstrip())
        if match:
            failed.append(match.group(1))
        elif not STOP.match(line.rstrip()):
            kept.append(line)
    return "\n".join(kept), failed


def run(binary, params_path, n, folder, options=None):
    """Run the model binary in folder and return its figures.

    options holds extra plusargs by name, such as {"gate_delay_s": 1e-9}.
    """
    figures, failed = run_recorded(binary, params_path, n, folder, options, stop_on_failure=True)
    return figures


def run_recorded(binary, params_path, n, folder, options=None, stop_on_failure=False, quiet=False):
    """Run the model and return its figures with the names of the assertions that failed.

    The model prints its figures before it checks them, so a run that an assertion stopped
    still gives them. Any other non-zero exit, and a failed assertion when stop_on_failure
    is set, raise.
    """
    params_path = Path(params_path).resolve()
    folder = Path(folder).resolve()
    if not params_path.is_file():
        raise ModelError(f"no parameter file {params_path}")
    if n not in (31, 32):
        raise ModelError(f"N must be 31 or 32, not {n}")
    folder.mkdir(parents=True, exist_ok=True)
    preset = is_preset(params_path)
    if not quiet:
        log(f"running {'a preset run' if preset else 'start-up'} with N = {n} from {params_path.name}")
    extra = [f"+{name}={value:.6e}" for name, value in (options or {}).items()]
    result = subprocess.run([str(binary), f"+params={params_path}", f"+n={n}", "+verilator+quiet"] + extra,
                            cwd=folder, capture_output=True, text=True)
    (folder / "model.log").write_text(result.stdout + result.stderr)
    text, failed = result.stdout, []
    if result.returncode != 0:
        if not stop_on_failure:
            text, failed = split_assertions(result.stdout)
        if not failed:
            tail = (result.stdout + result.stderr).strip().splitlines()[-12:]
            raise ModelError(f"the model exited with {result.returncode}:\n" + "\n".join(tail))
    figures = parse_output(text, PRESET_FIGURES if preset else STARTUP_FIGURES)
    if preset and not (folder / "phase_error.csv").is_file():
        raise ModelError("the preset run wrote no phase_error.csv")
    return figures, failed


def format_value(value):
    if isinstance(value, float) and math.isinf(value):
        return "inf"
    return str(value)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Run the Ormeld loop model around the real logic.")
    parser.add_argument("--params", required=True, help="model parameter file")
    parser.add_argument("--n", type=int, required=True, choices=(31, 32))
    parser.add_argument("--out", required=True, help="folder for the build and the run")
    args = parser.parse_args(argv)
    try:
        if not Path(args.params).is_file():
            raise ModelError(f"no parameter file {args.params}")
        out = Path(args.out)
        binary = build(out / "build")
        figures = run(binary, args.params, args.n, out)
    except (ModelError, OSError) as error:
        print(f"model_run: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {format_value(value)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
