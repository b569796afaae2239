"""Jitter budget tables of the model bench"""

import argparse
import csv
import math
from pathlib import Path

COLUMNS = ["n", "source", "enters", "jitter_fs", "share_pct"]


def read_budget(path):
    """Rows of one corner's budget as {n: {source: (enters, jitter_fs, share_pct)}}, totals included."""
    try:
        lines = [line for line in Path(path).read_text().splitlines() if line and not line.startswith("#")]
    except OSError as error:
        raise SystemExit(f"budget_table: cannot read {path}: {error}")
    rows = list(csv.reader(lines))
    if not rows or rows[0] != COLUMNS:
        raise SystemExit(f"budget_table: {path} does not start with the columns {','.join(COLUMNS)}")
    budget = {}
    for number, row in enumerate(rows[1:], 2):
        if len(row) != len(COLUMNS):
            raise SystemExit(f"budget_table: {path}:{number}: {len(row)} fields")
        try:
            n, jitter, share = int(row[0]), float(row[3]), float(row[4])
        except ValueError:
            raise SystemExit(f"budget_table: {path}:{number}: not a number in {row}")
        if not (math.isfinite(jitter) and jitter >= 0 and math.isfinite(share)):
            raise SystemExit(f"budget_table: {path}:{number}: bad figure in {row}")
        budget.setdefault(n, {})[row[1]] = (row[2], jitter, share)
    if sorted(budget) != [31, 32] or any("total" not in rows for rows in budget.values()):
        raise SystemExit(f"budget_table: {path} must hold every source and a total for N = 31 and 32")
    return budget


def table(corner, budget):
    worst = max(budget, key=lambda n: budget[n]["total"][1])
    sources = sorted((s for s in budget[worst] if s != "total"), key=lambda s: -budget[worst][s][1])
    width = max(len(s) for s in sources + ["source"])
    lines = [f"Jitter budget at {corner}, 10 kHz to 100 MHz (estimate from simulated device noise; "
             f"share at N = {worst})",
             f"{'source':<{width}}  {'enters':<10}  {'N = 31, fs':>10}  {'N = 32, fs':>10}  {'share':>7}"]
    for source in sources + ["total"]:
        enters = budget[worst][source][0]
        values = [budget[n].get(source, ("", math.nan, 0))[1] for n in (31, 32)]
        lines.append(f"{source:<{width}}  {enters:<10}  {values[0]:>10.1f}  {values[1]:>10.1f}  "
                     f"{budget[worst][source][2]:>6.1f}%")
    return "\n".join(lines)


def main():
    parser = argparse.ArgumentParser(description="Print the jitter budget of each corner.")
    parser.add_argument("run", help="output folder of signoff sim, holding spec/model/CORNER/budget_CORNER.csv")
    parser.add_argument("corners", nargs="+")
    args = parser.parse_args()
    for corner in args.corners:
        path = Path(args.run) / "spec" / "model" / corner / f"budget_{corner}.csv"
        print(table(corner, read_budget(path)))
        print()


if __name__ == "__main__":
    main()
