"""Waveform measurements"""

import math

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


def settling_time(times, errors, band, start):
    """Time from start after which |error| stays within band, or inf if it never does."""
    times = np.asarray(times)
    outside = np.nonzero(np.abs(np.asarray(errors)) > band)[0]
    if len(outside) == 0:
        return 0.0
    if outside[-1] + 1 >= len(times):
        return math.inf
    return times[outside[-1] + 1] - start
