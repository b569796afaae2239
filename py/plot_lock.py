"""Plot the phase error of a loop run"""

import csv
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402


def main(source, target, title):
    times, errors = [], []
    with open(source) as handle:
        for row in csv.DictReader(handle):
            times.append(float(row["time_ns"]))
            errors.append(float(row["error_ps"]))
    if len(times) < 2:
        raise SystemExit(f"plot_lock: {source} holds fewer than two points")
    figure, axes = plt.subplots(figsize=(6, 3.2), dpi=100)
    axes.plot([t / 1e3 for t in times], errors, ".-", markersize=2, linewidth=0.8)
    axes.axhline(50, color="grey", linestyle=":", linewidth=0.8)
    axes.axhline(-50, color="grey", linestyle=":", linewidth=0.8)
    axes.set_xlabel("time (us)")
    axes.set_ylabel("fb minus ref edge (ps)")
    axes.set_title(title, fontsize=9)
    axes.grid(True, linewidth=0.3)
    figure.tight_layout()
    figure.savefig(target)


if __name__ == "__main__":
    if len(sys.argv) != 4:
        raise SystemExit("usage: plot_lock.py PHASE_ERROR_CSV OUTPUT_PNG TITLE")
    main(*sys.argv[1:])
