"""Model parameters from block measurements"""

import math
import re
from dataclasses import dataclass, field

import numpy as np
from numpy.polynomial import Polynomial
from scipy.optimize import least_squares

from ormeld import calibration
from ormeld.loop import Filter
from ormeld.measure import crossings

CODES = 32
BANDS = 8
CURVE_DEGREE = 4
CURVE_SAMPLES = 21
FIGURE_LINE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)\s*$")


class FitError(ValueError):
    pass


# Figure files

def read_figures(path, required=()):
    """`name = value` lines of a simulator log, as floats.

    Other lines are skipped. A named line whose value is not a finite number, a
    name given twice and a missing required name all fail.
    """
    try:
        with open(path) as handle:
            lines = handle.read().splitlines()
    except OSError as error:
        raise FitError(f"cannot read {path}: {error}") from error
    figures = {}
    for line in lines:
        match = FIGURE_LINE.match(line)
        if not match:
            continue
        name, text = match.groups()
        try:
            value = float(text)
        except ValueError as error:
            raise FitError(f"{path}: {name} is not a number: {text!r}") from error
        if not math.isfinite(value):
            raise FitError(f"{path}: {name} is not finite")
        if name in figures:
            raise FitError(f"{path}: {name} is given twice")
        figures[name] = value
    missing = [name for name in required if name not in figures]
    if missing:
        raise FitError(f"{path}: missing {', '.join(missing)}")
    return figures


# Tuning curves

def tank_frequency(time, tank, vtune, start):
    """Mean vtune and oscillation frequency over whole periods after start."""
    time = np.asarray(time, dtype=float)
    edges = crossings(time, tank, 0.0)
    edges = edges[edges >= start]
    if len(edges) < 10:
        raise FitError(f"only {len(edges)} tank periods after {start * 1e9:.2f} ns")
    inside = (time >= edges[0]) & (time <= edges[-1])
    grid = np.concatenate(([edges[0]], time[inside], [edges[-1]]))
    volts = np.interp(grid, time, vtune)
    mean = np.sum(np.diff(grid) * (volts[1:] + volts[:-1]) / 2) / (edges[-1] - edges[0])
    return float(mean), (len(edges) - 1) / (edges[-1] - edges[0])


@dataclass
class Curve:
    """Tuning curve of one band, as a polynomial in volts giving hertz."""
    band: int
    poly: Polynomial
    v_low: float
    v_high: float
    shape_of: int
    points: list = field(default_factory=list)

    def __call__(self, volts):
        return self.poly(volts)

    def kv(self, volts):
        return float(self.poly.deriv()(volts))

    def residual(self):
        if not self.points or self.shape_of != self.band:
            return 0.0
        return max(abs(f - float(self.poly(v))) for v, f in self.points)

    def samples(self, count=CURVE_SAMPLES):
        volts = np.linspace(self.v_low, self.v_high, count)
        return volts, self.poly(volts)


def fit_curve(band, points, v_low, v_high, degree=CURVE_DEGREE):
    """Least-squares polynomial through measured (volts, hertz) points of one band."""
    points = sorted(points)
    if len(points) < degree + 2:
        raise FitError(f"band {band}: {len(points)} points cannot fit a degree-{degree} curve with a check")
    volts = np.array([v for v, _ in points])
    hertz = np.array([f for _, f in points])
    if np.any(np.diff(volts) <= 0):
        raise FitError(f"band {band}: two points share a voltage")
    poly = Polynomial.fit(volts, hertz, degree).convert()
    slope = poly.deriv()(np.linspace(v_low, v_high, 50))
    if np.any(slope <= 0):
        raise FitError(f"band {band}: the fitted curve does not rise over {v_low:.3f} to {v_high:.3f} V")
    return Curve(band, poly, v_low, v_high, band, points)


def borrowed_curve(band, v_mid, f_mid, shape):
    """Curve of a band measured at one point, using the shape of another band's fit."""
    poly = shape.poly + (f_mid - float(shape.poly(v_mid)))
    return Curve(band, poly, shape.v_low, shape.v_high, shape.band, [(v_mid, f_mid)])


def nearest_measured(f_mid, measured):
    """Fitted band whose frequency at Vmid is nearest, the lower band on a tie."""
    if not measured:
        raise FitError("no band has a fitted curve")
    return min(measured, key=lambda b: (abs(measured[b][1] - f_mid), b))


def lock_voltage(curve, f_target):
    """Voltage at which the curve reaches f_target, within its fitted range."""
    low, high = curve.v_low, curve.v_high
    f_low, f_high = float(curve(low)) - f_target, float(curve(high)) - f_target
    if f_low > 0 or f_high < 0:
        raise FitError(f"band {curve.band} spans {curve(low) / 1e9:.4f} to {curve(high) / 1e9:.4f} GHz "
                       f"and does not reach {f_target / 1e9:.4f} GHz")
    for _ in range(60):
        middle = (low + high) / 2
        if float(curve(middle)) < f_target:
            low = middle
        else:
            high = middle
    return (low + high) / 2


def search_counts(f_vmid, n):
    """Feedback count of each band over the search gate at Vmid."""
    return {band: calibration.gate_count(f, n, calibration.SEARCH_GATE) for band, f in f_vmid.items()}


def search_target():
    """Count that the band search aims for, the same for every N."""
    return round(calibration.REFERENCE_HZ * calibration.SEARCH_GATE)


def mean_count(f_vco, n, gate):
    """Feedback edges in a gate averaged over its phase, which the whole count misses by up to one."""
    return f_vco / n * gate


def predicted_band(f_vmid, n):
    """Band that the logic's binary search keeps, and the bands it visits."""
    counts = search_counts(f_vmid, n)
    missing = [b for b in range(BANDS) if b not in counts]
    if missing:
        raise FitError(f"no Vmid frequency for band {missing[0]}")
    return calibration.band_search(counts.__getitem__, search_target())


def nearest_band(curves, v_mid, n):
    """Band whose mean count at Vmid is nearest the search target, the lower band on a tie."""
    target = search_target()
    counts = {b: mean_count(float(c(v_mid)), n, calibration.SEARCH_GATE) for b, c in curves.items()}
    return min(counts, key=lambda b: (abs(counts[b] - target), b))


def close_band(curves, v_mid, n):
    """Band that the whole counts can pick instead of the nearest one, or None.

    A whole count misses the mean by up to one with the gate's phase, so a second band whose
    mean count lies within one count of the nearest band's distance can win the search on
    the chip; the logic keeps the lower band on a tie.
    """
    target = search_target()
    best = nearest_band(curves, v_mid, n)
    counts = {b: mean_count(float(c(v_mid)), n, calibration.SEARCH_GATE) for b, c in curves.items()}
    near = abs(counts[best] - target)
    rivals = [b for b in counts if b != best and abs(counts[b] - target) <= near + 1.0]
    return min(rivals, key=lambda b: (abs(counts[b] - target), b)) if rivals else None


def expected_code(curve, v_minus, v_plus, n):
    """Calibration result that the fitted curve gives for the forced step, from mean counts."""
    count_minus = mean_count(float(curve(v_minus)), n, calibration.GAIN_GATE)
    count_plus = mean_count(float(curve(v_plus)), n, calibration.GAIN_GATE)
    return calibration.pump_code(count_minus, count_plus, calibration.design_target(n), calibration.CAL_CODE)


# Pump and forcing

@dataclass
class PumpTable:
    """Up and down currents of every code at each held vctrl, the points in rising order."""
    volts: np.ndarray
    up: np.ndarray
    down: np.ndarray

    def current(self, side, code, volts, hold_ends=False):
        amps = {"up": self.up, "dn": self.down}[side]
        return line_current(self.volts, amps[code], volts, hold_ends)

    def mean(self, code, volts):
        return (self.current("up", code, volts) + self.current("dn", code, volts)) / 2


def line_current(volts, amps, at, hold_ends=False):
    """Current at vctrl = at, linear between the two nearest points of a pump line in any order.

    Beyond the line's points it fails, or with hold_ends takes the current of the nearer end.
    """
    volts = np.asarray(volts, dtype=float)
    amps = np.asarray(amps, dtype=float)
    if volts.shape != amps.shape or volts.size < 2:
        raise FitError("a pump line needs two or more points, each with a voltage and a current")
    if not (np.all(np.isfinite(volts)) and np.all(np.isfinite(amps)) and math.isfinite(at)):
        raise FitError("a pump line or the voltage asked of it is not finite")
    order = np.argsort(volts)
    volts, amps = volts[order], amps[order]
    if np.any(np.diff(volts) <= 0):
        raise FitError("two points of a pump line share a voltage")
    if hold_ends:
        at = min(max(at, volts[0]), volts[-1])
    if not volts[0] <= at <= volts[-1]:
        raise FitError(f"{at:.4f} V lies outside the pump line's {volts[0]:.4f} to {volts[-1]:.4f} V")
    return float(np.interp(at, volts, amps))


def pump_table(figures):
    """The pump's currents against held vctrl, which must all be present and positive."""
    if "icp_n" not in figures:
        raise FitError("missing icp_n")
    count = figures["icp_n"]
    if count != int(count) or count < 2:
        raise FitError(f"icp_n is {count:g}, not two or more points")
    count = int(count)
    names = [f"icp_v{k}" for k in range(count)]
    missing = [name for name in names if name not in figures]
    if missing:
        raise FitError(f"missing {missing[0]}")
    volts = np.array([figures[name] for name in names])
    order = np.argsort(volts)
    if np.any(np.diff(volts[order]) <= 0):
        raise FitError("two pump points share a held voltage")
    lines = {"up": [], "dn": []}
    for code in range(CODES):
        for side, store in lines.items():
            names = [f"icp_{side}_c{code}_i{k}" for k in range(count)]
            for name in names:
                if name not in figures:
                    raise FitError(f"missing {name}")
                if figures[name] <= 0:
                    raise FitError(f"{name} is {figures[name]:g} A, so the pump does not work at code {code}")
            store.append([figures[name] for name in names])
    return PumpTable(volts[order], np.array(lines["up"])[:, order], np.array(lines["dn"])[:, order])


def params_pump_table(values):
    """The pump's table from a parameter file's values, or None for a file that gives the Vmid currents alone."""
    if "icp_n" not in values:
        return None
    try:
        figures = {name: float(text) for name, text in values.items() if name.startswith("icp_")}
    except ValueError as error:
        raise FitError(f"a pump entry is not a number: {error}") from error
    return pump_table(figures)


def pump_params(table):
    """The table's entries of the model's parameter file."""
    values = {"icp_n": len(table.volts)}
    values.update({f"icp_v{k}": float(v) for k, v in enumerate(table.volts)})
    for code in range(CODES):
        for side, amps in (("up", table.up), ("dn", table.down)):
            values.update({f"icp_{side}_c{code}_i{k}": float(a) for k, a in enumerate(amps[code])})
    return values


def force_resistance(v_minus, v_plus, i_up, i_down):
    """Resistance that turns the pump currents into the forced step around Vmid."""
    if v_plus <= v_minus:
        raise FitError(f"V+ ({v_plus:.4f} V) is not above V- ({v_minus:.4f} V)")
    return (v_plus - v_minus) / (i_up + i_down)


# Loop filter

def filter_model(freq, r1, c1, c2, r3, c3):
    """Admittances of the lumped filter: vctrl with vtune grounded, transfer, vtune with vctrl grounded."""
    s = 2j * np.pi * np.asarray(freq, dtype=float)
    y11 = 1 / r3 + s * c2 + s * c1 / (1 + s * r1 * c1)
    y21 = -np.ones_like(s) / r3
    y22 = 1 / r3 + s * c3
    return y11, y21, y22


def fit_filter(freq, y11, y21, y22):
    """R1, C1, C2, R3 and C3 from the measured admittances, by least squares."""
    freq = np.asarray(freq, dtype=float)
    measured = [np.asarray(y, dtype=complex) for y in (y11, y21, y22)]
    if any(y.shape != freq.shape for y in measured) or freq.size < 10:
        raise FitError("the filter data need ten or more frequencies with three admittances each")
    start = Filter()
    guess = np.log([start.r1, start.c1, start.c2, start.r3, start.c3])

    def residual(logs):
        model = filter_model(freq, *np.exp(logs))
        parts = [(m - y) / np.abs(y) for m, y in zip(model, measured)]
        return np.concatenate([np.concatenate([p.real, p.imag]) for p in parts])

    result = least_squares(residual, guess, x_scale=1.0, xtol=1e-12, ftol=1e-12)
    worst = float(np.max(np.abs(residual(result.x))))
    if not result.success or worst > 0.05:
        raise FitError(f"the lumped filter misses the measured admittance by {worst * 100:.1f} %")
    r1, c1, c2, r3, c3 = np.exp(result.x)
    return Filter(r1=r1, c1=c1, c2=c2, r3=r3, c3=c3), worst


# Detector and monitor

def cycle_edges(time, signal, level, starts, period):
    """First rising crossing of signal in each cycle window, and the falling one after it."""
    rises = crossings(time, signal, level, "rise")
    falls = crossings(time, signal, level, "fall")
    result = []
    for start in starts:
        inside = rises[(rises >= start) & (rises < start + period)]
        if len(inside) != 1:
            raise FitError(f"{len(inside)} rising edges in the cycle from {start * 1e9:.2f} ns")
        after = falls[falls > inside[0]]
        if len(after) == 0:
            raise FitError(f"no falling edge after {inside[0] * 1e9:.3f} ns")
        result.append((inside[0], after[0]))
    return np.array(result)


def cycle_charge(time, current, starts, period):
    """Charge of the holding source over each cycle window."""
    time = np.asarray(time, dtype=float)
    current = np.asarray(current, dtype=float)
    charges = []
    for start in starts:
        stop = start + period
        if start < time[0] or stop > time[-1]:
            raise FitError(f"cycle {start * 1e9:.2f} ns lies outside the run")
        inside = (time > start) & (time < stop)
        grid = np.concatenate(([start], time[inside], [stop]))
        values = np.interp(grid, time, current)
        charges.append(np.sum(np.diff(grid) * (values[1:] + values[:-1]) / 2))
    return np.array(charges)


def zero_charge_offset(offsets, charges):
    """Offset at which a straight line through (offset, charge) crosses zero."""
    offsets = np.asarray(offsets, dtype=float)
    charges = np.asarray(charges, dtype=float)
    if len(offsets) < 2 or np.ptp(offsets) == 0:
        raise FitError("the static offset needs two or more different offsets")
    slope, intercept = np.polyfit(offsets, charges, 1)
    if slope <= 0:
        raise FitError("the pump charge does not rise with the feedback delay")
    return -intercept / slope


def threshold(offsets, flagged):
    """Midpoint between the largest quiet and the smallest flagged offset magnitude.

    The flags must switch once: every offset above the threshold flagged, every one
    below it quiet.
    """
    pairs = sorted(zip(np.abs(offsets), flagged))
    quiet = [o for o, f in pairs if not f]
    raised = [o for o, f in pairs if f]
    if not quiet or not raised:
        raise FitError("the offset sweep does not bracket the monitor threshold")
    if max(quiet) > min(raised):
        raise FitError(f"the monitor flags at {min(raised) * 1e12:.0f} ps but not at {max(quiet) * 1e12:.0f} ps")
    return (max(quiet) + min(raised)) / 2


# Parameter file

def format_params(values, curves, comments=()):
    """Text of the model's parameter file."""
    lines = [f"# {line}" for line in comments]
    for name, value in values.items():
        if isinstance(value, (int, np.integer, str)):
            lines.append(f"{name} {value}")
        else:
            lines.append(f"{name} {float(value):.9g}")
    for band in sorted(curves):
        volts, hertz = curves[band].samples()
        lines.append(f"curve_b{band}_n {len(volts)}")
        for k, (v, f) in enumerate(zip(volts, hertz)):
            lines.append(f"curve_b{band}_v{k} {v:.6f}")
            lines.append(f"curve_b{band}_f{k} {f:.6f}")
    return "\n".join(lines) + "\n"


def read_params(path):
    """Parameter file as a dict of strings, each name once."""
    values = {}
    try:
        text = open(path).read()
    except OSError as error:
        raise FitError(f"cannot read {path}: {error}") from error
    for number, line in enumerate(text.splitlines(), 1):
        line = line.split("#", 1)[0].strip()
        if not line:
            continue
        parts = line.split()
        if len(parts) != 2:
            raise FitError(f"{path}:{number}: not a single name and value: {line!r}")
        if parts[0] in values:
            raise FitError(f"{path}:{number}: {parts[0]} is given twice")
        values[parts[0]] = parts[1]
    return values
