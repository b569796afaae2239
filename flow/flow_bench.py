#!/usr/bin/env python3
"""Flow bench"""

import os
import re
import resource
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "py"))

from ormeld import flow_reports  # noqa: E402

RUN = ROOT / "build" / "flow"
STAGE = re.compile(r"^Running \S+, stage (\S+)$")

# The power figure is the slow corner's (1.08 V, 125 C), with OpenSTA's default switching activity
POWER_CORNER = "slow"

FORMATS = {
    "setup_slack_slow_ns": ".4f",
    "hold_slack_slow_ns": ".4f",
    "setup_slack_fast_ns": ".4f",
    "hold_slack_fast_ns": ".4f",
    "route_violations": "d",
    "logic_area_um2": ".1f",
    "logic_power_mw": ".3f",
}


def run_flow(log_path):
    print(f"flow_bench: running flow/run.sh, log in {log_path}", flush=True)
    with open(log_path, "w") as log:
        process = subprocess.Popen([str(ROOT / "flow" / "run.sh")], cwd=ROOT, stdout=subprocess.PIPE,
                                   stderr=subprocess.STDOUT, text=True)
        for line in process.stdout:
            log.write(line)
            stage = STAGE.match(line.strip())
            if stage:
                print(f"flow_bench: stage {stage.group(1)}", flush=True)
        code = process.wait()
    if code != 0:
        tail = Path(log_path).read_text().splitlines()[-30:]
        print("\n".join(tail), file=sys.stderr)
        raise flow_reports.ReportError(f"flow/run.sh exited with {code}")


def read(path):
    if not path.is_file():
        raise flow_reports.ReportError(f"the flow wrote no {path}")
    return path.read_text()


def figures():
    logs = RUN / "logs" / "ihp-sg13g2" / "ormeld_logic" / "base"
    reports = RUN / "reports" / "ihp-sg13g2" / "ormeld_logic" / "base"
    route = flow_reports.read_metrics(read(logs / "5_2_route.json"), "5_2_route.json")
    final = flow_reports.read_metrics(read(logs / "6_report.json"), "6_report.json")
    slacks = flow_reports.corner_slacks(read(reports / "6_finish_corners.rpt"))
    flow_reports.check_worst(slacks, final)
    return {
        "setup_slack_slow_ns": slacks["slow"]["setup"],
        "hold_slack_slow_ns": slacks["slow"]["hold"],
        "setup_slack_fast_ns": slacks["fast"]["setup"],
        "hold_slack_fast_ns": slacks["fast"]["hold"],
        "route_violations": flow_reports.route_violations(route),
        "logic_area_um2": flow_reports.stdcell_area(final),
        "logic_power_mw": flow_reports.power_mw(read(reports / "6_finish.rpt"), POWER_CORNER),
    }


def main():
    out = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build"))
    out.mkdir(parents=True, exist_ok=True)
    started = time.monotonic()
    try:
        run_flow(out / "flow.log")
        values = figures()
    except (flow_reports.ReportError, OSError) as error:
        print(f"flow_bench: error: {error}", file=sys.stderr)
        return 1

    # Count the CPU of the whole flow, every process that it waited for included
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu_minutes = (usage.ru_utime + usage.ru_stime) / 60
    print(f"flow_bench: done in {time.monotonic() - started:.0f} s")
    for name, value in values.items():
        print(f"{name} = {value:{FORMATS[name]}}")
    print(f"cpu_minutes = {cpu_minutes:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
