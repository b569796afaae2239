"""Jitter budget"""

import math
from dataclasses import dataclass

import numpy as np

from ormeld.loop import open_loop_response

F_LOW = 1e4
F_HIGH = 1e8
PER_DECADE = 100

# where a source enters the loop
INPUT = "input"
OSCILLATOR = "oscillator"
VTUNE = "vtune"
KINDS = (INPUT, OSCILLATOR, VTUNE)


class BudgetError(ValueError):
    pass


@dataclass(frozen=True)
class Source:
    """One noise source on the budget's frequency grid.

    psd is rad^2/Hz of reference phase for INPUT, rad^2/Hz of open-loop oscillator phase for
    OSCILLATOR and V^2/Hz for VTUNE, all one-sided.
    """
    name: str
    kind: str
    psd: np.ndarray


@dataclass(frozen=True)
class Row:
    name: str
    kind: str
    output_psd: np.ndarray
    variance: float
    jitter_s: float
    share: float


@dataclass(frozen=True)
class Budget:
    freq: np.ndarray
    rows: list
    jitter_s: float
    carrier_hz: float

    def largest(self, count=3):
        return sorted(self.rows, key=lambda row: -row.variance)[:count]


def log_grid(f_low=F_LOW, f_high=F_HIGH, per_decade=PER_DECADE):
    if not 0 < f_low < f_high or per_decade < 2:
        raise BudgetError(f"no grid from {f_low:g} to {f_high:g} Hz with {per_decade} points a decade")
    count = int(math.ceil(per_decade * math.log10(f_high / f_low))) + 1
    return np.logspace(math.log10(f_low), math.log10(f_high), count)


def _frequencies(freq):
    freq = np.asarray(freq, dtype=float)
    if freq.ndim != 1 or freq.size < 2 or not np.all(np.isfinite(freq)) or np.any(freq <= 0):
        raise BudgetError("frequencies must be two or more finite positive values")
    if np.any(np.diff(freq) <= 0):
        raise BudgetError("frequencies must rise")
    return freq


def _spectrum(freq, psd, name="spectrum"):
    psd = np.asarray(psd, dtype=float)
    if psd.shape != freq.shape:
        raise BudgetError(f"{name}: {psd.size} values for {freq.size} frequencies")
    if not np.all(np.isfinite(psd)) or np.any(psd < 0):
        raise BudgetError(f"{name}: a value is negative or not finite")
    return psd


def _check_loop(loop):
    for field in ("icp", "kv_hz_per_v", "n"):
        value = getattr(loop, field)
        if not (isinstance(value, (int, float, np.integer, np.floating)) and math.isfinite(value) and value > 0):
            raise BudgetError(f"the loop's {field} is {value!r}")


# Shaping

def shaping(loop, freq, kind):
    """Power transfer from a source of the given kind to the output phase."""
    _check_loop(loop)
    freq = _frequencies(freq)
    gain = open_loop_response(loop, freq)
    if kind == INPUT:
        return np.abs(loop.n * gain / (1 + gain)) ** 2
    if kind == OSCILLATOR:
        return np.abs(1 / (1 + gain)) ** 2
    if kind == VTUNE:
        return (loop.kv_hz_per_v / freq) ** 2 * np.abs(1 / (1 + gain)) ** 2
    raise BudgetError(f"unknown source kind {kind!r}")


def integrate(freq, psd):
    """Integral of a one-sided PSD over the grid, by the trapezoidal rule in log frequency."""
    freq = _frequencies(freq)
    psd = _spectrum(freq, psd)
    return float(np.trapezoid(psd * freq, np.log(freq)))


def rms_jitter(variance, carrier_hz):
    """Jitter in seconds of a phase variance in rad^2 at the carrier."""
    if not math.isfinite(variance) or variance < 0 or not carrier_hz > 0:
        raise BudgetError(f"no jitter for a variance of {variance!r} rad^2 at {carrier_hz!r} Hz")
    return math.sqrt(variance) / (2 * math.pi * carrier_hz)


def evaluate(loop, sources, carrier_hz, freq):
    """Output phase noise, variance, jitter and share of every source, and the total jitter."""
    freq = _frequencies(freq)
    if not sources:
        raise BudgetError("the budget has no sources")
    names = [source.name for source in sources]
    if len(set(names)) != len(names):
        raise BudgetError("two sources share a name")
    shapes = {kind: shaping(loop, freq, kind) for kind in {source.kind for source in sources}}
    outputs = [(source, shapes[source.kind] * _spectrum(freq, source.psd, source.name)) for source in sources]
    variances = [integrate(freq, psd) for _, psd in outputs]
    total = sum(variances)
    if total <= 0:
        raise BudgetError("every source integrates to zero")
    rows = [Row(source.name, source.kind, psd, variance, rms_jitter(variance, carrier_hz), variance / total)
            for (source, psd), variance in zip(outputs, variances)]
    return Budget(freq, rows, rms_jitter(total, carrier_hz), carrier_hz)


# Sources

def reference_floor(freq, dbc_per_hz):
    """S_phi of a source whose L(f) is a flat floor."""
    freq = _frequencies(freq)
    if not math.isfinite(dbc_per_hz):
        raise BudgetError(f"floor {dbc_per_hz!r} dBc/Hz")
    return np.full(freq.shape, 2 * 10 ** (dbc_per_hz / 10))


def pump_phase(current_psd, icp):
    """Output current noise of the pump (A^2/Hz) as reference phase noise (rad^2/Hz)."""
    if not icp > 0:
        raise BudgetError(f"pump current {icp!r} A")
    current_psd = np.asarray(current_psd, dtype=float)
    if not np.all(np.isfinite(current_psd)) or np.any(current_psd < 0):
        raise BudgetError("pump noise must be finite and not negative")
    return current_psd * (2 * math.pi / icp) ** 2


def interpolate(freq, points_freq, points_psd):
    """A measured PSD at the given frequencies, interpolated in log-log, held beyond its ends."""
    freq = np.asarray(freq, dtype=float)
    points_freq = _frequencies(points_freq)
    points_psd = _spectrum(points_freq, points_psd)
    floor = np.max(points_psd) * 1e-30 + 1e-300
    values = np.interp(np.log(freq), np.log(points_freq), np.log(np.maximum(points_psd, floor)))
    return np.exp(values)


def gated(freq, points_freq, points_psd, duty, f_ref, harmonics=100):
    """Time-averaged PSD of a noise current that flows only during a pulse of the given duty each period.

    The gate is a rectangle, so its k-th Fourier coefficient is duty * sinc(k * duty), and the gated PSD
    at f collects the source's PSD at |f - k f_ref| weighted by that coefficient squared. White noise
    comes out times duty, noise that is slow against f_ref times duty squared.
    """
    freq = _frequencies(freq)
    if not 0 < duty < 1 or not f_ref > 0 or harmonics < 1:
        raise BudgetError(f"gate duty {duty!r}, reference {f_ref!r} Hz, {harmonics!r} harmonics")
    total = np.zeros_like(freq)
    for k in range(-harmonics, harmonics + 1):
        weight = (duty * np.sinc(k * duty)) ** 2
        offset = np.abs(freq - k * f_ref)
        total += weight * interpolate(np.maximum(offset, points_freq[0]), points_freq, points_psd)
    return total


def edge_phase(freq, white, flicker, current, crossing_time, f_ref):
    """Reference phase noise of one clock edge a period from the noise current of its driving stage.

    The stage charges its node with the given current, and the noise charge gathered until the node
    crosses its threshold moves the crossing by that charge over the current. The white part is
    sampled once a period, the flicker part (flicker / f, A^2/Hz) moves every edge alike.
    """
    freq = _frequencies(freq)
    for label, value in (("white", white), ("flicker", flicker)):
        if not math.isfinite(value) or value < 0:
            raise BudgetError(f"edge {label} noise {value!r}")
    if not current > 0 or not crossing_time > 0 or not f_ref > 0:
        raise BudgetError(f"edge current {current!r} A, crossing time {crossing_time!r} s, reference {f_ref!r} Hz")
    timing = white * crossing_time / (current ** 2 * f_ref) + flicker / freq * (crossing_time / current) ** 2
    return (2 * math.pi * f_ref) ** 2 * timing


def edge_jitter(white, current, crossing_time):
    """rms timing noise of a single edge from the white part of its noise current."""
    if not current > 0 or not crossing_time > 0 or not white >= 0:
        raise BudgetError(f"edge current {current!r} A, crossing time {crossing_time!r} s, white {white!r}")
    return math.sqrt(white * crossing_time / 2) / current


def pushing(freq, hz_per_volt, supply_density):
    """Open-loop phase noise from white supply noise (V/sqrt(Hz)) through the supply pushing."""
    freq = _frequencies(freq)
    if not math.isfinite(hz_per_volt) or not supply_density >= 0:
        raise BudgetError(f"pushing {hz_per_volt!r} Hz/V, supply noise {supply_density!r} V/sqrt(Hz)")
    return (hz_per_volt * supply_density / freq) ** 2


def white_flicker(freq, psd):
    """White level and flicker coefficient of psd = white + flicker / f, fitted in relative terms."""
    freq = _frequencies(freq)
    psd = _spectrum(freq, psd)
    if np.any(psd == 0):
        raise BudgetError("a white and flicker fit needs a PSD above zero")
    design = np.column_stack([np.ones_like(freq), 1 / freq]) / psd[:, None]
    (white, flicker), *_ = np.linalg.lstsq(design, np.ones_like(freq), rcond=None)
    return max(float(white), 0.0), max(float(flicker), 0.0)


def node_capacitance(freq, admittance, f_low=1e9, f_high=1e10):
    """Capacitance of a held node from the magnitude of its admittance, |Y|^2 = G^2 + (w C)^2 fitted."""
    freq = _frequencies(freq)
    admittance = _spectrum(freq, admittance, "admittance")
    band = (freq >= f_low) & (freq <= f_high)
    if np.count_nonzero(band) < 2:
        raise BudgetError(f"fewer than two admittance points from {f_low:g} to {f_high:g} Hz")
    slope, intercept = np.polyfit((2 * math.pi * freq[band]) ** 2, admittance[band] ** 2, 1)
    if slope <= 0:
        raise BudgetError("the admittance does not rise with frequency, so the node holds no capacitance")
    return math.sqrt(slope)
