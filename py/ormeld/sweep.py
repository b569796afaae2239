"""Model sweep helpers"""

import math
import re
import tomllib
from dataclasses import dataclass
from pathlib import Path

import numpy as np
from numpy.polynomial import Polynomial

from ormeld import fit
from ormeld.loop import Filter, Loop, unity_gain

# The calibrated code must stay this many codes off each clamp (plan, cpdac)
CODE_GUARD = 4

SHAPE_COMMENT = re.compile(r"^#\s*band (\d+) has one measured point and the shape of band (\d+)\s*$")
POINTS_LINE = re.compile(r"^\s*set points\s*=\s*\(([^)]*)\)\s*$", re.MULTILINE)

# What each of the model's own assertions checks, as the problems below word it
ASSERTION_TOPICS = {"lock_within_100us": ("no lock", "lock "), "band_as_expected": ("band ",),
                    "code_within_one": ("code ",)}

# Refitting the printed curve samples must give back the fitted polynomial
CURVE_REFIT_TOLERANCE_HZ = 1e3


class SweepError(RuntimeError):
    pass


@dataclass(frozen=True)
class LoopPoint:
    bandwidth_hz: float
    margin_deg: float
    kv_hz_per_v: float
    v_lock: float
    icp: float
    c_varactor: float


@dataclass(frozen=True)
class Limits:
    bandwidth_min_hz: float
    bandwidth_max_hz: float
    margin_min_deg: float
    lock_time_max_us: float

    def bandwidth_ok(self, bandwidth_hz):
        return self.bandwidth_min_hz <= bandwidth_hz <= self.bandwidth_max_hz

    def margin_ok(self, margin_deg):
        return margin_deg >= self.margin_min_deg

    def lock_time_ok(self, lock_time_us):
        return lock_time_us <= self.lock_time_max_us


# Limits

def read_limits(path):
    """Bandwidth, phase margin and lock-time limits of the specification's rows."""
    try:
        rows = {row["name"]: row for row in tomllib.loads(Path(path).read_text()).get("spec", [])}
    except (OSError, tomllib.TOMLDecodeError, KeyError, TypeError) as error:
        raise SweepError(f"cannot read the limits in {path}: {error}") from error
    try:
        low = [rows[f"bandwidth_n{n}"]["min"] for n in (31, 32)]
        high = [rows[f"bandwidth_n{n}"]["max"] for n in (31, 32)]
        margin = [rows[f"phase_margin_n{n}"]["min"] for n in (31, 32)]
        lock = rows["lock_time"]["max"]
    except KeyError as error:
        raise SweepError(f"{path} has no limit {error}") from error
    if len(set(low)) != 1 or len(set(high)) != 1 or len(set(margin)) != 1:
        raise SweepError(f"{path}: the N = 31 and N = 32 limits differ")
    return Limits(low[0] * 1e6, high[0] * 1e6, float(margin[0]), float(lock))


# Fitted model

def curves_from_params(values, comments):
    """Tuning curves as polynomials, refitted through the samples of the parameter file."""
    shapes = {}
    for line in comments:
        match = SHAPE_COMMENT.match(line)
        if match:
            shapes[int(match.group(1))] = int(match.group(2))
    curves = {}
    for band in range(fit.BANDS):
        name = f"curve_b{band}_n"
        if name not in values:
            continue
        count = int(values[name])
        try:
            volts = np.array([float(values[f"curve_b{band}_v{k}"]) for k in range(count)])
            hertz = np.array([float(values[f"curve_b{band}_f{k}"]) for k in range(count)])
        except (KeyError, ValueError) as error:
            raise SweepError(f"band {band}: curve point {error} is missing or not a number") from error
        if count <= fit.CURVE_DEGREE or np.any(np.diff(volts) <= 0):
            raise SweepError(f"band {band}: {count} curve points do not define a degree-{fit.CURVE_DEGREE} curve")
        poly = Polynomial.fit(volts, hertz, fit.CURVE_DEGREE).convert()
        worst = float(np.max(np.abs(poly(volts) - hertz)))
        if worst > CURVE_REFIT_TOLERANCE_HZ:
            raise SweepError(f"band {band}: the curve samples miss a degree-{fit.CURVE_DEGREE} polynomial "
                             f"by {worst:.0f} Hz")
        curves[band] = fit.Curve(band, poly, float(volts[0]), float(volts[-1]), shapes.get(band, band),
                                 list(zip(volts.tolist(), hertz.tolist())))
    if not curves:
        raise SweepError("the parameter file has no tuning curve")
    return curves


def read_points(folder):
    """(set volts, varactor load) pairs of one tuning run of the model bench."""
    params_text = (folder / "params.spice").read_text()
    match = POINTS_LINE.search(params_text)
    if not match:
        raise SweepError(f"{folder / 'params.spice'}: no 'set points' line")
    try:
        volts = [float(word) for word in match.group(1).split()]
    except ValueError as error:
        raise SweepError(f"{folder / 'params.spice'}: {error}") from error
    try:
        figures = fit.read_figures(folder / "run.log", [f"c_load_p{k}" for k in range(len(volts))])
    except fit.FitError as error:
        raise SweepError(str(error)) from error
    return [(v, figures[f"c_load_p{k}"]) for k, v in enumerate(volts)]


@dataclass
class FitData:
    """What the model bench measured and fitted at one corner, read back from its folder."""
    folder: Path
    params_path: Path
    values: dict
    curves: dict
    loads: dict
    up: list
    down: list
    table: object
    loopfilter: Filter

    @classmethod
    def load(cls, params_path):
        params_path = Path(params_path)
        folder = params_path.parent
        try:
            values = fit.read_params(params_path)
            comments = [line for line in params_path.read_text().splitlines() if line.startswith("#")]
            up = [float(values[f"icp_up_c{c}"]) for c in range(fit.CODES)]
            down = [float(values[f"icp_dn_c{c}"]) for c in range(fit.CODES)]
            table = fit.params_pump_table(values)
            loopfilter = Filter(r1=float(values["r1_ohm"]), c1=float(values["c1_f"]), c2=float(values["c2_f"]),
                                r3=float(values["r3_ohm"]), c3=float(values["c3_f"]))
            for name in ("f_ref_hz", "v_mid_v", "vdd"):
                float(values[name])
        except fit.FitError as error:
            raise SweepError(str(error)) from error
        except KeyError as error:
            raise SweepError(f"{params_path}: no {error}") from error
        except ValueError as error:
            raise SweepError(f"{params_path}: {error}") from error
        curves = curves_from_params(values, comments)
        loads = {}
        for band in curves:
            points = []
            for run in (f"band{band}_vmid", f"band{band}_curve"):
                if (folder / run).is_dir():
                    points += read_points(folder / run)
            if not points:
                raise SweepError(f"{folder}: no tuning run of band {band}, so no varactor load")
            loads[band] = sorted(points)
        return cls(folder, params_path, values, curves, loads, up, down, table, loopfilter)

    def number(self, name):
        return float(self.values[name])

    def integer(self, name):
        return int(self.values[name])

    @property
    def f_ref(self):
        return self.number("f_ref_hz")

    @property
    def v_mid(self):
        return self.number("v_mid_v")

    def varactor_load(self, band, volts):
        """Load on vtune at a control voltage, interpolated between the set points of the runs."""
        points = self.loads[band]
        return float(np.interp(volts, [v for v, _ in points], [c for _, c in points]))

    def lock_voltage(self, band, n):
        try:
            return fit.lock_voltage(self.curves[band], n * self.f_ref)
        except fit.FitError as error:
            raise SweepError(str(error)) from error

    def pump_current(self, code, volts):
        """Mean of the up and down currents at a control voltage, or at Vmid for a file without the table."""
        if self.table is None:
            return (self.up[code] + self.down[code]) / 2
        try:
            return self.table.mean(code, volts)
        except fit.FitError as error:
            raise SweepError(str(error)) from error

    def loop_at(self, band, code, n, v_lock=None):
        """Bandwidth and phase margin with the local Kv at v_lock, by default where N locks."""
        if band not in self.curves:
            raise SweepError(f"band {band} has no tuning curve")
        if not 0 <= code < fit.CODES:
            raise SweepError(f"code {code} lies outside 0 to {fit.CODES - 1}")
        if v_lock is None:
            v_lock = self.lock_voltage(band, n)
        curve = self.curves[band]
        kv = curve.kv(v_lock)
        icp = self.pump_current(code, v_lock)
        load = self.varactor_load(band, v_lock)
        loop = Loop(icp=icp, kv_hz_per_v=kv, n=n, loopfilter=self.loopfilter, c_varactor=load)
        bandwidth, margin = unity_gain(loop)
        return LoopPoint(bandwidth, margin, kv, v_lock, icp, load)


# Measurements

def finite(values, what):
    values = [float(v) for v in values]
    if not values:
        raise SweepError(f"no {what} to judge")
    if not all(math.isfinite(v) for v in values):
        raise SweepError(f"a {what} is not finite")
    return values


def spread(values, what="value"):
    """Largest less smallest."""
    values = finite(values, what)
    return max(values) - min(values)


def relative_spread(values, what="value"):
    """Half the spread in percent of the middle of the range, so that +-x % covers every value."""
    values = finite(values, what)
    middle = (max(values) + min(values)) / 2
    if middle <= 0:
        raise SweepError(f"the {what}s do not have a positive middle")
    return 100 * (max(values) - min(values)) / 2 / middle


def worst(rows, key, largest=True):
    """Row with the largest (or smallest) key; a key that is not a number fails, inf counts as largest."""
    rows = list(rows)
    if not rows:
        raise SweepError("no rows to pick the worst from")
    values = [float(key(row)) for row in rows]
    if any(math.isnan(v) for v in values):
        raise SweepError("a value to pick the worst from is not a number")
    pick = max(range(len(rows)), key=values.__getitem__) if largest else min(range(len(rows)), key=values.__getitem__)
    return rows[pick]


def loop_misses(point, limits):
    """Each limit of the specification that a loop point misses, worded with its figure."""
    misses = []
    if point.bandwidth_hz < limits.bandwidth_min_hz:
        misses.append(f"bandwidth {point.bandwidth_hz / 1e6:.3f} MHz, below {limits.bandwidth_min_hz / 1e6:g}")
    elif point.bandwidth_hz > limits.bandwidth_max_hz:
        misses.append(f"bandwidth {point.bandwidth_hz / 1e6:.3f} MHz, above {limits.bandwidth_max_hz / 1e6:g}")
    if point.margin_deg < limits.margin_min_deg:
        misses.append(f"phase margin {point.margin_deg:.2f} deg, below {limits.margin_min_deg:g}")
    return misses


def code_clearance(code):
    """Codes from the nearer clamp."""
    code = int(code)
    if not 0 <= code < fit.CODES:
        raise SweepError(f"code {code} lies outside 0 to {fit.CODES - 1}")
    return min(code, fit.CODES - 1 - code)


def phases(period, steps):
    """steps equal fractions of one period, from zero."""
    if steps < 2 or period <= 0:
        raise SweepError("a phase sweep needs two or more steps over a positive period")
    return [period * k / steps for k in range(steps)]


def voltage_grid(v_mid, v_low, v_high, half_width, step):
    """Lock voltages around v_mid in steps, out to half_width, kept inside the fitted curve."""
    count = int(round(half_width / step))
    grid = [v_mid + k * step for k in range(-count, count + 1)]
    inside = [v for v in grid if v_low - 1e-9 <= v <= v_high + 1e-9]
    if v_mid not in inside:
        raise SweepError(f"Vmid {v_mid:.3f} V lies outside the fitted curve, {v_low:.3f} to {v_high:.3f} V")
    return inside


# Start-ups

@dataclass
class Outcome:
    """One start-up from reset with its loop figures and everything that went wrong."""
    n: int
    options: dict
    figures: dict
    failed: list
    expected_band: int
    expected_code: int
    loop: object
    problems: list

    @property
    def band(self):
        return int(self.figures["band"])

    @property
    def code(self):
        return int(self.figures["code"])

    @property
    def difference(self):
        return int(self.figures["count_plus"]) - int(self.figures["count_minus"])

    @property
    def lock_time_us(self):
        return float(self.figures["lock_time_us"])

    @property
    def clearance(self):
        return code_clearance(self.code)


def expectation(data, n, band):
    """Band and code that the fit expects, taking the close-call band when the logic kept it."""
    expected_band = data.integer(f"expect_band_n{n}")
    alternative = data.integer(f"expect_band_alt_n{n}")
    if alternative >= 0 and band == alternative:
        return alternative, data.integer(f"expect_code_alt_n{n}")
    return expected_band, data.integer(f"expect_code_n{n}")


def judge(data, n, options, figures, failed, limits):
    """Loop figures of a start-up and the list of what failed in it."""
    band, code = int(figures["band"]), int(figures["code"])
    expected_band, expected_code = expectation(data, n, band)
    problems = []
    if figures["lock"] != 1:
        problems.append("no lock" if math.isinf(figures["lock_time_us"]) else "lock not held")
    elif not limits.lock_time_ok(figures["lock_time_us"]):
        problems.append(f"lock after {figures['lock_time_us']:.2f} us")
    if figures["cal_fail"]:
        problems.append("CAL_FAIL")
    if figures["no_band"]:
        problems.append("NO_BAND")
    if band != expected_band:
        problems.append(f"band {band}, not {expected_band}")
    elif abs(code - expected_code) > 1:
        problems.append(f"code {code}, not {expected_code} within one")
    if 0 <= code < fit.CODES and code_clearance(code) < CODE_GUARD:
        problems.append(f"code {code} is {code_clearance(code)} from a clamp")

    # Name a failed assertion of the model only where no check here says the same
    for name in failed:
        if not any(problem.startswith(ASSERTION_TOPICS.get(name, (name,))) for problem in problems):
            problems.append(f"assertion {name}")

    loop = None
    try:
        loop = data.loop_at(band, code, n)
    except SweepError as error:
        problems.append(f"no loop figures: {error}")
    if loop is not None:
        problems += loop_misses(loop, limits)
    return Outcome(n, dict(options), figures, list(failed), expected_band, expected_code, loop, problems)
