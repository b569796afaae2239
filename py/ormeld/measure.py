"""Waveform measurements"""

import math
from dataclasses import dataclass

import numpy as np


class MeasureError(ValueError):
    pass


def read_wrdata(path):
    """Columns of an ngspice wrdata file written with wr_singlescale and wr_vecnames."""
    try:
        with open(path) as handle:
            header = handle.readline().split()
            rows = [line.split() for line in handle if line.strip()]
    except OSError as error:
        raise MeasureError(f"cannot read {path}: {error}") from error
    if not header or not rows:
        raise MeasureError(f"{path} holds no data")
    try:
        data = np.array(rows, dtype=float)
    except ValueError as error:
        raise MeasureError(f"{path} has a line that is not numbers: {error}") from error
    if data.ndim != 2 or data.shape[1] != len(header):
        raise MeasureError(f"{path}: {len(header)} names but rows of another width")
    if not np.all(np.isfinite(data)):
        raise MeasureError(f"{path} holds a value that is not finite")
    if np.any(np.diff(data[:, 0]) <= 0):
        raise MeasureError(f"{path}: time does not rise")
    return {name.lower(): data[:, k] for k, name in enumerate(header)}


def crossings(t, v, level, edge="rise"):
    """Times at which v crosses level, interpolated linearly."""
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float) - level
    if t.shape != v.shape or t.size < 2:
        raise MeasureError("time and signal must be equal arrays of two or more points")
    if edge == "rise":
        hits = np.nonzero((v[:-1] < 0) & (v[1:] >= 0))[0]
    elif edge == "fall":
        hits = np.nonzero((v[:-1] > 0) & (v[1:] <= 0))[0]
    else:
        raise MeasureError(f"unknown edge {edge!r}")
    share = v[hits] / (v[hits] - v[hits + 1])
    return t[hits] + share * (t[hits + 1] - t[hits])


def frequency(t, v, level, start=0.0):
    """Mean frequency over whole periods from the rising crossings after start."""
    edges = crossings(t, v, level)
    edges = edges[edges >= start]
    if len(edges) < 3:
        raise MeasureError(f"only {len(edges)} rising crossings after {start:g} s")
    return (len(edges) - 1) / (edges[-1] - edges[0])


def phase_errors(t, ref, fb, level, start=0.0):
    """Feedback edge time less reference edge time, for each reference edge after start.

    Each reference edge is paired with the nearest feedback edge, so the error is
    positive when the feedback lags the reference.
    """
    ref_edges = crossings(t, ref, level)
    fb_edges = crossings(t, fb, level)
    ref_edges = ref_edges[ref_edges >= start]
    if len(ref_edges) == 0 or len(fb_edges) == 0:
        raise MeasureError("no reference or feedback edge to compare")
    nearest = np.searchsorted(fb_edges, ref_edges)
    errors = []
    for k, edge in zip(nearest, ref_edges):
        choices = [fb_edges[j] for j in (k - 1, k) if 0 <= j < len(fb_edges)]
        errors.append(min(choices, key=lambda x: abs(x - edge)) - edge)
    return ref_edges, np.array(errors)


def worst_error(errors, last):
    """Largest magnitude among the last entries of errors, with its signed value."""
    errors = np.asarray(errors, dtype=float)
    if last <= 0 or len(errors) < last:
        raise MeasureError(f"need {last} errors, have {len(errors)}")
    tail = errors[-last:]
    worst = tail[np.argmax(np.abs(tail))]
    return abs(worst), worst


def mean_power(t, supply_current, vdd, start, stop):
    """Power drawn from a supply source over [start, stop].

    ngspice gives a source's branch current flowing into its positive node, so a
    supply that delivers power shows a negative current.
    """
    t = np.asarray(t, dtype=float)
    i = np.asarray(supply_current, dtype=float)
    if not (t[0] <= start < stop <= t[-1]):
        raise MeasureError(f"window {start:g} to {stop:g} s lies outside the run")
    inside = (t >= start) & (t <= stop)
    grid = np.concatenate(([start], t[inside], [stop]))
    current = np.interp(grid, t, i)
    charge = np.sum(np.diff(grid) * (current[1:] + current[:-1]) / 2)
    return -vdd * charge / (stop - start)


def read_phase_csv(path):
    """Comparison times and phase errors in seconds from a time_ns,error_ps file."""
    try:
        with open(path) as handle:
            header = handle.readline().strip()
            rows = [line.strip() for line in handle if line.strip()]
    except OSError as error:
        raise MeasureError(f"cannot read {path}: {error}") from error
    if header != "time_ns,error_ps":
        raise MeasureError(f"{path}: header {header!r} is not time_ns,error_ps")
    try:
        data = np.array([[float(x) for x in row.split(",")] for row in rows], dtype=float)
    except ValueError as error:
        raise MeasureError(f"{path} has a line that is not two numbers: {error}") from error
    if data.ndim != 2 or data.shape[0] < 2 or data.shape[1] != 2:
        raise MeasureError(f"{path} holds no two-column data")
    if not np.all(np.isfinite(data)) or np.any(np.diff(data[:, 0]) <= 0):
        raise MeasureError(f"{path}: a value is not finite or time does not rise")
    return data[:, 0] * 1e-9, data[:, 1] * 1e-12


def start_shift(ref_rises, ref_falls, fb_rises, fb_falls, enable, target, period, guard):
    """Delay to add to the reference so that the first comparison after enable sees target.

    The edges come from a run with the detector held off, in which fb does not
    depend on the reference. Moving the reference, and the enable with it, by the
    returned shift puts a rising fb edge at target from the first reference edge
    after the enable (fb minus ref, positive when fb lags). The detector must see
    both clocks low when it is enabled, so the shifted enable must come after a
    falling edge of each, and at least guard from every fb edge. Returns the
    shift, the fb margin and the time from the last falling reference edge.
    """
    ref_rises, ref_falls, fb_rises, fb_falls = (np.asarray(x, dtype=float)
                                                for x in (ref_rises, ref_falls, fb_rises, fb_falls))
    if not abs(target) < period / 2:
        raise MeasureError(f"a target of {target * 1e12:.0f} ps is not within half a period")
    later = ref_rises[ref_rises > enable]
    if len(later) == 0 or len(fb_rises) == 0 or len(fb_falls) == 0:
        raise MeasureError("no reference or feedback edge after the enable")
    first = later[0]

    # pick the fb edge nearest the target and shift the reference to it
    pair = fb_rises[np.argmin(np.abs(fb_rises - first))]
    aim = first + target + math.remainder(pair - first - target, period)
    chosen = fb_rises[np.argmin(np.abs(fb_rises - aim))]
    shift = float(chosen - first - target)
    moved = enable + shift

    # check both clocks at the shifted enable
    if moved - period < min(fb_rises.min(), fb_falls.min()) or chosen <= moved:
        raise MeasureError("the feedback edges do not cover the shifted enable")
    rises_before = fb_rises[fb_rises <= moved]
    falls_before = fb_falls[fb_falls <= moved]
    if len(falls_before) == 0 or (len(rises_before) and rises_before.max() > falls_before.max()):
        raise MeasureError("fb would be high when the detector is enabled")
    fb_margin = float(np.min(np.abs(np.concatenate((fb_rises, fb_falls)) - moved)))
    if fb_margin < guard:
        raise MeasureError(f"an fb edge comes {fb_margin * 1e12:.0f} ps from the enable, "
                           f"inside the {guard * 1e12:.0f} ps guard")
    rises_before = ref_rises[ref_rises <= enable]
    falls_before = ref_falls[ref_falls <= enable]
    if len(falls_before) == 0 or (len(rises_before) and rises_before.max() > falls_before.max()):
        raise MeasureError("the reference would be high when the detector is enabled")
    return shift, fb_margin, float(enable - falls_before.max())


def extend_edges(edges, start, until, tolerance):
    """Edges after start, continued at their mean period until past until.

    The edges must already be periodic: a straight line through them must miss
    none by more than tolerance. Returns the continued edges and the period.
    """
    edges = np.asarray(edges, dtype=float)
    edges = edges[edges >= start]
    if len(edges) < 3:
        raise MeasureError(f"only {len(edges)} edges after {start * 1e9:.2f} ns")
    index = np.arange(len(edges))
    period, first = np.polyfit(index, edges, 1)
    worst = float(np.max(np.abs(first + period * index - edges)))
    if worst > tolerance:
        raise MeasureError(f"the edges after {start * 1e9:.2f} ns stray {worst * 1e12:.2f} ps from a fixed period")
    count = int(math.ceil((until - first) / period)) + 1
    return first + period * np.arange(max(count, len(edges))), float(period)


@dataclass(frozen=True)
class StepResponse:
    final: float
    deviation: float
    overshoot_pct: float
    settling_s: float


def step_response(times, errors, band, final_cycles):
    """Overshoot and settling time of a phase-error response against its own final value.

    The final value is the mean of the last final_cycles errors, and the initial
    deviation is the first error less the final value. Overshoot is the largest
    excursion past the final value, away from the start, in percent of the
    initial deviation. Settling time runs from the first comparison until the
    deviation from the final value stays within band times the initial deviation,
    interpolated between comparisons. A response that has not settled before its
    final cycles fails.
    """
    times = np.asarray(times, dtype=float)
    errors = np.asarray(errors, dtype=float)
    if times.shape != errors.shape or times.ndim != 1 or len(times) < final_cycles + 2 or final_cycles < 1:
        raise MeasureError(f"need more than {final_cycles + 1} comparisons of equal length")
    if not (np.all(np.isfinite(times)) and np.all(np.isfinite(errors))) or np.any(np.diff(times) <= 0):
        raise MeasureError("a comparison time or error is not finite, or time does not rise")
    if not 0 < band < 1:
        raise MeasureError(f"band {band} must lie between 0 and 1")
    final = float(np.mean(errors[-final_cycles:]))
    deviation = float(errors[0] - final)
    if deviation == 0:
        raise MeasureError("the response starts at its final value")
    relative = (errors - final) / deviation
    overshoot = max(0.0, -float(relative.min())) * 100

    # find the last exit from the band
    outside = np.nonzero(np.abs(relative) > band)[0]
    last = outside[-1]
    if last >= len(times) - final_cycles:
        raise MeasureError(f"the response leaves the {band * 100:.0f} % band within its final cycles")
    edge = band if relative[last] > 0 else -band
    share = (relative[last] - edge) / (relative[last] - relative[last + 1])
    settled = times[last] + share * (times[last + 1] - times[last])
    return StepResponse(final, deviation, overshoot, float(settled - times[0]))


def response_errors(measured, reference):
    """Overshoot difference in percentage points and settling-time difference in percent.

    reference is the response that the other is judged against (the model's).
    """
    if reference.settling_s <= 0:
        raise MeasureError("the reference response settles at once, so no relative settling error exists")
    overshoot = abs(measured.overshoot_pct - reference.overshoot_pct)
    settling = abs(measured.settling_s - reference.settling_s) / reference.settling_s * 100
    return overshoot, settling


def window(times, errors, duration):
    """Comparisons within duration of the first one."""
    times = np.asarray(times, dtype=float)
    errors = np.asarray(errors, dtype=float)
    keep = times - times[0] <= duration * (1 + 1e-9)
    return times[keep], errors[keep]
