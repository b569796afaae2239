"""Plot the output phase noise by source from the model bench"""

import csv
import sys

import matplotlib
import numpy as np

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

SHOWN = 7


def read_spectra(path):
    try:
        with open(path) as handle:
            rows = list(csv.reader(line for line in handle if not line.startswith("#")))
    except OSError as error:
        raise SystemExit(f"plot_phase_noise: cannot read {path}: {error}")
    if len(rows) < 3 or rows[0][0] != "freq_hz" or rows[0][-1] != "total":
        raise SystemExit(f"plot_phase_noise: {path} is not a phase-noise table from the model bench")
    try:
        values = np.array([[float(x) for x in row] for row in rows[1:]])
    except ValueError:
        raise SystemExit(f"plot_phase_noise: {path} holds a value that is not a number")
    if values.shape[1] != len(rows[0]) or not np.all(np.isfinite(values)) or np.any(values[:, 1:] < 0):
        raise SystemExit(f"plot_phase_noise: {path} has a short row or a bad value")
    return values[:, 0], {name: values[:, k] for k, name in enumerate(rows[0]) if k > 0}


def main(path, target, title):
    freq, spectra = read_spectra(path)
    total = spectra.pop("total")
    weight = {name: np.trapezoid(psd, freq) for name, psd in spectra.items()}
    shown = sorted(spectra, key=lambda name: -weight[name])[:SHOWN]
    rest = sum(psd for name, psd in spectra.items() if name not in shown)
    figure, axes = plt.subplots(figsize=(7.2, 3.8), dpi=80)
    for name in shown:
        axes.semilogx(freq, 10 * np.log10(spectra[name] / 2 + 1e-300), linewidth=1, label=name)
    if len(spectra) > SHOWN:
        axes.semilogx(freq, 10 * np.log10(rest / 2 + 1e-300), ":", color="grey", linewidth=1, label="the rest")
    axes.semilogx(freq, 10 * np.log10(total / 2), "k", linewidth=1.8, label="total")
    top = 10 * np.log10(np.max(total) / 2)
    axes.set_ylim(top - 60, top + 5)
    axes.set_xlim(freq[0], freq[-1])
    axes.set_xlabel("offset (Hz)")
    axes.set_ylabel("L(f) (dBc/Hz)")
    axes.set_title(title, fontsize=8, loc="left")
    axes.grid(True, which="both", linewidth=0.3)
    axes.legend(fontsize=7, loc="upper left", bbox_to_anchor=(1.01, 1.0))
    figure.tight_layout()
    figure.savefig(target)


if __name__ == "__main__":
    if len(sys.argv) != 4:
        raise SystemExit("usage: plot_phase_noise.py PHASE_NOISE_CSV OUTPUT_PNG TITLE")
    main(sys.argv[1], sys.argv[2], sys.argv[3])
