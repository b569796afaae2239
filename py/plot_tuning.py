"""Plot the oscillator's tuning curves from the osc bench"""

import re
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

POINT = re.compile(r"^f_(lo|mid|hi)_ghz_b(\d) = ([-+0-9.eE]+)$")


def read_bands(log):
    bands = {}
    with open(log) as handle:
        for line in handle:
            found = POINT.match(line.strip())
            if found:
                bands.setdefault(int(found.group(2)), {})[found.group(1)] = float(found.group(3))
    if sorted(bands) != list(range(8)) or any(len(points) != 3 for points in bands.values()):
        raise SystemExit(f"plot_tuning: {log} does not hold three points for each of the eight bands")
    return bands


def main(log, target, title, vdd):
    bands = read_bands(log)
    volts = [0.35, vdd / 2, vdd - 0.35]
    figure, axes = plt.subplots(figsize=(6, 3.6), dpi=80)
    for band, points in sorted(bands.items()):
        axes.plot(volts, [points["lo"], points["mid"], points["hi"]], "o-", markersize=3, label=f"band {band}")
    for f in (6.2, 6.4):
        axes.axhline(f, color="grey", linestyle=":", linewidth=0.8)
    axes.set_xlabel("vtune (V)")
    axes.set_ylabel("frequency (GHz)")
    axes.set_title(title, fontsize=9)
    axes.grid(True, linewidth=0.3)
    axes.legend(fontsize=7, loc="upper left", bbox_to_anchor=(1.01, 1.0))
    figure.tight_layout()
    figure.savefig(target)


if __name__ == "__main__":
    if len(sys.argv) != 5:
        raise SystemExit("usage: plot_tuning.py OSC_RUN_LOG OUTPUT_PNG TITLE VDD")
    main(sys.argv[1], sys.argv[2], sys.argv[3], float(sys.argv[4]))
