"""Varactor bias noise"""

# A slow voltage on a varactor's bias node moves the varactors' mean capacitance and so the frequency, which the
# impulse sensitivity of the held tank does not see. The frequency moves by sum_i s_i v_i, with s_i the measured
# sensitivity (Hz/V) to node i, so its one-sided PSD is that of the sum, taken from one .noise run of the sum so
# that the nodes' correlation stays, and S_phi(f) = S_f(f) / f^2. Every figure is an estimate from simulated
# sensitivities and device noise.

import math
from dataclasses import dataclass

import numpy as np

from ormeld import fit, spice_noise

DECK = "noise_vco_bias.sp"
INSTANCE = "xvco"

# DC inputs of the varactors, each with the gates or channels that carry its level to the varactors
# A group's two gates sit behind feed resistors of their own, whose noise is not common to both, so the sum
# takes each gate at half the sensitivity to its feed node. The tank is symmetric, so both halves move it alike.
LEAVES = {
    "shift": ("shift",),
    "shift_low": ("shift_low",),
    "ref": ("var_p", "var_n"),
    "low_ref": ("low_p", "low_n"),
    "slice_bias": ("slice_p", "slice_n"),
    "slice_low_bias": ("slice_low_p", "slice_low_n"),
}
NODES = tuple(LEAVES)
# nodes that only move the inputs, logged for their densities
UPSTREAM = ("slice_ref", "sink_bias")

STEP_V = 0.01
STEP_LIMITS = (0.3, 3.0)
CONDITION_LIMIT = 100.0
IMPEDANCE_CONDITION_LIMIT = 1e8
# The sum is carried as 1 V for 1 GHz, which keeps the operating point of the bench source near a volt.
HERTZ_PER_VOLT = 1e9
F_START = 1e4
F_STOP = 1e8
PER_DECADE = 10
REPORT_AT = (1e5, 1e6, 1e7)


class BiasError(ValueError):
    pass


@dataclass(frozen=True)
class BiasNoise:
    """Frequency noise from the varactor bias: S_f (Hz^2/Hz, one-sided) at freq, with the sensitivities (Hz/V),
    each node's voltage PSD (V^2/Hz) and each device's part of S_f, all at freq."""
    freq: np.ndarray
    frequency_psd: np.ndarray
    sensitivity: dict
    densities: dict
    parts: dict = None


def node(name):
    return f"{INSTANCE}.{name}"


def _bits(band):
    return f"b0={band & 1} b1={band >> 1 & 1} b2={band >> 2 & 1}"


def params(band, vctrl, vdd):
    return f".param {_bits(band)} supply={vdd:.6f} vc={vctrl:.6f}\n"


def _sweep():
    return f"dec {PER_DECADE} {F_START:g} {F_STOP:g}"


# Runs

def network_runs(nodes=NODES):
    """Include of the first call: the DC impedance matrix of the inputs and the noise of every node."""
    lines = [f"Iz{k} 0 {node(name)} dc 0 ac 0" for k, name in enumerate(nodes)]
    lines += ["", ".control", "set num_threads=1", "set filetype=ascii"]
    for k, name in enumerate(nodes):
        lines += [f"* {name}", f"alter iz{k} acmag = 1", "ac lin 1 1 1"]
        for j, other in enumerate(nodes):
            lines += [f"let z = real(v({node(other)}))", f"echo z_{k}_{j} = $&z"]
        lines += ["destroy all", f"alter iz{k} acmag = 0", ""]
    shown = list(nodes) + [leaf for name in nodes for leaf in LEAVES.get(name, ()) if leaf not in nodes]
    for name in shown + list(UPSTREAM):
        lines += [f"noise v({node(name)}) vtune {_sweep()}", "setplot noise1", f"write node_{name}.raw",
                  "destroy all"]
    lines += ["echo bias_network_done = 1", ".endc"]
    return "\n".join(lines) + "\n"


def sum_runs(weights):
    """Include of the second call: the bench sum of the gates and channels by their weights (Hz/V), and its
    noise by device."""
    terms = " + ".join(f"({weight / HERTZ_PER_VOLT:.9e})*v({node(leaf)})" for leaf, weight in weights.items())
    lines = ["* bench behavioural source: the frequency change that the bias makes, 1 V for 1 GHz",
             f"Bsum bias_sum 0 v = {terms}", "", ".control", "set num_threads=1", "set filetype=ascii",
             f"noise v(bias_sum) vtune {_sweep()} 1", "setplot noise1", "write bias_sum.raw",
             "echo bias_sum_done = 1", ".endc"]
    return "\n".join(lines) + "\n"


def impedance_matrix(figures, count):
    """Z[k][j], the voltage of node j per ampere into node k, from the first call's figures."""
    try:
        matrix = np.array([[figures[f"z_{k}_{j}"] for j in range(count)] for k in range(count)], dtype=float)
    except KeyError as error:
        raise BiasError(f"the impedance figure {error} is missing") from error
    return matrix


def injections(impedance, nodes=NODES, step=STEP_V):
    """Currents (A) into the inputs for one run per input, each moving its own input by step and no other."""
    matrix = np.asarray(impedance, dtype=float)
    if matrix.shape != (len(nodes), len(nodes)) or not np.all(np.isfinite(matrix)):
        raise BiasError(f"the impedance matrix must be finite and {len(nodes)} by {len(nodes)}")
    if np.any(np.diag(matrix) <= 0):
        raise BiasError("an input has no positive impedance of its own")
    condition = np.linalg.cond(matrix)
    if not condition < IMPEDANCE_CONDITION_LIMIT:
        raise BiasError(f"the impedance matrix is too nearly singular (condition {condition:.3g})")
    currents = np.linalg.solve(matrix.T, step * np.eye(len(nodes)))
    return [{name: float(currents[j, k]) for j, name in enumerate(nodes)} for k in range(len(nodes))]


def injection_lines(currents):
    """Bench current sources of one oscillator run, included by the oscillator deck."""
    return "".join(f"Iinject{k} 0 {node(name)} dc {amps:.6e}\n" for k, (name, amps) in enumerate(currents.items()))


def measure_network(sim, name, band, vctrl, vdd, nodes=NODES):
    """Impedance matrix of the inputs and the voltage PSD (V^2/Hz) of every node, with vtune held."""
    work = sim.run(name, DECK, params(band, vctrl, vdd), {"runs.spice": network_runs(nodes)})
    count = len(nodes)
    try:
        figures = fit.read_figures(work / "run.log", [f"z_{k}_{j}" for k in range(count) for j in range(count)]
                                   + ["bias_network_done"])
    except fit.FitError as error:
        raise BiasError(str(error)) from error
    densities = {}
    freq = None
    for path in sorted(work.glob("node_*.raw")):
        vectors = dict(spice_noise.read_raw(path))
        freq = vectors["frequency"]
        densities[path.stem[len("node_"):]] = vectors[spice_noise.TOTAL] ** 2
    missing = [n for n in nodes if n not in densities]
    if missing:
        raise BiasError(f"{name}: no noise of {', '.join(missing)}")
    return impedance_matrix(figures, count), freq, densities


def measure_sum(sim, name, band, vctrl, vdd, sensitivity):
    """Frequency noise PSD (Hz^2/Hz) of the weighted sum, and each device's part of it."""
    work = sim.run(name, DECK, params(band, vctrl, vdd), {"runs.spice": sum_runs(leaf_weights(sensitivity))})
    try:
        fit.read_figures(work / "run.log", ["bias_sum_done"])
    except fit.FitError as error:
        raise BiasError(str(error)) from error
    freq, devices = spice_noise.device_spectra(spice_noise.read_raw(work / "bias_sum.raw"))
    scale = HERTZ_PER_VOLT ** 2
    return freq, sum(devices.values()) * scale, {device: values * scale for device, values in devices.items()}


# Arithmetic

def node_means(run, settle, nodes=NODES):
    """Time-weighted mean of each input's voltage after the settling time, in the order of nodes."""
    time = np.asarray(run["time"], dtype=float)
    settled = time >= settle
    if np.count_nonzero(settled) < 2:
        raise BiasError(f"fewer than two points after {settle * 1e9:.2f} ns")
    means = []
    for name in nodes:
        column = f"v({node(name)})"
        if column not in run:
            raise BiasError(f"the oscillator run holds no {column}")
        values = np.asarray(run[column], dtype=float)[settled]
        if not np.all(np.isfinite(values)):
            raise BiasError(f"{column} is not finite")
        span = time[settled][-1] - time[settled][0]
        means.append(float(np.trapezoid(values, time[settled]) / span))
    return np.array(means)


def sensitivities(delta_volts, delta_hertz, nodes=NODES, step=STEP_V):
    """Sensitivity (Hz/V) to each input from runs that moved the inputs by delta_volts (run by node) and the
    frequency by delta_hertz, each run meant to move its own input by step."""
    volts = np.asarray(delta_volts, dtype=float)
    hertz = np.asarray(delta_hertz, dtype=float)
    count = len(nodes)
    if volts.shape != (count, count) or hertz.shape != (count,):
        raise BiasError(f"{count} runs of {count} node changes and {count} frequency changes are needed")
    if not (np.all(np.isfinite(volts)) and np.all(np.isfinite(hertz))):
        raise BiasError("a node or frequency change is not finite")
    low, high = STEP_LIMITS
    for k, name in enumerate(nodes):
        if not low <= volts[k, k] / step <= high:
            raise BiasError(f"the run for {name} moved it by {volts[k, k] * 1e3:.2f} mV against {step * 1e3:.0f} mV")
    condition = np.linalg.cond(volts)
    if condition > CONDITION_LIMIT:
        raise BiasError(f"the node changes are too nearly dependent (condition {condition:.0f})")
    return {name: float(value) for name, value in zip(nodes, np.linalg.solve(volts, hertz))}


def leaf_weights(sensitivity):
    """Weight (Hz/V) of each gate or channel in the sum: its input's sensitivity shared among its leaves."""
    if set(sensitivity) != set(LEAVES):
        raise BiasError(f"sensitivities of {sorted(sensitivity)} against the inputs {sorted(LEAVES)}")
    weights = {}
    for name, leaves in LEAVES.items():
        value = sensitivity[name]
        if not math.isfinite(value):
            raise BiasError(f"the sensitivity to {name} is {value!r}")
        for leaf in leaves:
            weights[leaf] = value / len(leaves)
    return weights


def phase_psd(bias, freq_hz):
    """Open-loop S_phi (rad^2/Hz) at the given offsets, from the frequency noise interpolated in log-log.

    The offsets must lie within the measured spectrum, which is never extended beyond its ends.
    """
    if bias is None:
        raise BiasError("the oscillator's measurement has no varactor bias noise")
    freq = np.asarray(freq_hz, dtype=float)
    measured = np.asarray(bias.freq, dtype=float)
    values = np.asarray(bias.frequency_psd, dtype=float)
    if measured.ndim != 1 or measured.size < 2 or np.any(measured <= 0) or np.any(np.diff(measured) <= 0):
        raise BiasError("the bias spectrum needs two or more rising positive frequencies")
    if values.shape != measured.shape or np.any(values <= 0) or not np.all(np.isfinite(values)):
        raise BiasError("the bias spectrum must be finite and above zero at every frequency")
    if np.any(freq <= 0) or np.min(freq) < measured[0] * (1 - 1e-6) or np.max(freq) > measured[-1] * (1 + 1e-6):
        raise BiasError(f"offsets {np.min(freq):g} to {np.max(freq):g} Hz reach beyond the bias spectrum's "
                        f"{measured[0]:g} to {measured[-1]:g} Hz")
    return np.exp(np.interp(np.log(freq), np.log(measured), np.log(values))) / freq ** 2


def at(freq, values, wanted=REPORT_AT):
    """Values at the wanted frequencies, interpolated linearly in log frequency."""
    return np.interp(np.log(wanted), np.log(np.asarray(freq, dtype=float)), np.asarray(values, dtype=float))


def largest_devices(parts, freq, wanted, count=4):
    """The devices with the largest share of the sum at the wanted frequency, as (device, share) pairs."""
    total = sum(at(freq, values, [wanted])[0] for values in parts.values())
    if total <= 0:
        raise BiasError("the sum carries no noise")
    shares = [(device, at(freq, values, [wanted])[0] / total) for device, values in parts.items()]
    return sorted(shares, key=lambda item: -item[1])[:count]


def device_shares(bias, freq, output_psd, count=6):
    """The devices with the largest share of the row's output variance, as (device, share) pairs.

    Each device takes its part of S_f at every offset of the row's output PSD, so the loop's shaping weighs the
    offsets as it does for the whole row.
    """
    if not bias.parts:
        raise BiasError("the bias noise holds no parts by device")
    freq = np.asarray(freq, dtype=float)
    output = np.asarray(output_psd, dtype=float)
    if output.shape != freq.shape or not np.all(np.isfinite(output)) or np.any(output < 0):
        raise BiasError("the output PSD must be finite, not negative and match its offsets")
    measured = np.asarray(bias.freq, dtype=float)
    total = sum(np.asarray(values, dtype=float) for values in bias.parts.values())
    if np.any(total <= 0):
        raise BiasError("the parts by device add up to zero at some offset")
    weights = output * freq
    whole = np.trapezoid(weights, np.log(freq))
    if whole <= 0:
        raise BiasError("the row carries no variance")
    shares = []
    for device, values in bias.parts.items():
        fraction = np.interp(np.log(freq), np.log(measured), np.asarray(values, dtype=float) / total)
        shares.append((device, float(np.trapezoid(weights * fraction, np.log(freq)) / whole)))
    return sorted(shares, key=lambda item: -item[1])[:count]
