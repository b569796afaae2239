"""Cycle counts and correction signs of the locked loop"""

from dataclasses import dataclass

import numpy as np

from ormeld.measure import MeasureError, crossings

# fb edges must keep their place within the oscillator cycle to within this share of a period
PHASE_SPREAD = 0.25


def cycle_counts(t, tank, fb_edges):
    """Oscillator cycles between successive feedback edges.

    tank is the differential tank voltage. Each count takes the rising zero crossings
    between two boundaries placed half an oscillator period ahead of the crossing that
    precedes each feedback edge, so a count cannot flip on jitter of the divider delay.
    """
    fb_edges = np.asarray(fb_edges, dtype=float)
    if fb_edges.ndim != 1 or len(fb_edges) < 2:
        raise MeasureError("need two or more feedback edges to count cycles")
    if np.any(np.diff(fb_edges) <= 0):
        raise MeasureError("feedback edges are not in time order")
    tank_edges = crossings(t, tank, 0.0)
    if len(tank_edges) < 3:
        raise MeasureError(f"only {len(tank_edges)} rising tank crossings")
    if fb_edges[0] <= tank_edges[1] or fb_edges[-1] >= tank_edges[-1]:
        raise MeasureError("the tank waveform does not cover every feedback edge")

    # place each edge within its oscillator cycle
    before = np.searchsorted(tank_edges, fb_edges, side="right") - 1
    periods = tank_edges[before + 1] - tank_edges[before]
    phase = (fb_edges - tank_edges[before]) / periods
    mean_phase = np.angle(np.mean(np.exp(2j * np.pi * phase))) / (2 * np.pi) % 1.0
    spread = np.abs((phase - mean_phase + 0.5) % 1.0 - 0.5)
    if np.max(spread) > PHASE_SPREAD:
        raise MeasureError(f"feedback edges move by {np.max(spread):.2f} of an oscillator period "
                           "against the tank, so they are not divided from it")

    # count the crossings between boundaries
    boundaries = fb_edges - (mean_phase + 0.5) * periods
    if boundaries[0] <= tank_edges[0]:
        raise MeasureError("the tank waveform starts too late to count the first cycle")
    index = np.searchsorted(tank_edges, boundaries)
    return np.diff(index)


def count_errors(counts, n):
    """Reference cycles whose oscillator count is not n."""
    counts = np.asarray(counts)
    if counts.size == 0:
        raise MeasureError("no cycle was counted")
    return int(np.sum(counts != n))


def vctrl_levels(t, vctrl, ref_edges, fb_edges, gap, window):
    """Mean vctrl before and after each comparison of a reference edge with its feedback edge.

    The pump runs from the earlier of the two edges until the reset after the later one.
    The first mean is taken over a window that ends gap before the earlier edge, and the
    second over one that starts gap after the later edge, so their difference has the
    sign of the net charge of that comparison.
    """
    t = np.asarray(t, dtype=float)
    vctrl = np.asarray(vctrl, dtype=float)
    ref_edges = np.asarray(ref_edges, dtype=float)
    fb_edges = np.asarray(fb_edges, dtype=float)
    if t.shape != vctrl.shape or t.size < 2:
        raise MeasureError("time and vctrl must be equal arrays of two or more points")
    if ref_edges.shape != fb_edges.shape or ref_edges.size == 0:
        raise MeasureError("need one feedback edge for each reference edge")
    first = np.minimum(ref_edges, fb_edges)
    last = np.maximum(ref_edges, fb_edges)
    if np.any(first[1:] - gap - window < last[:-1] + gap + window):
        raise MeasureError("comparisons are too close to hold their vctrl windows apart")

    def mean(start, stop):
        if start < t[0] or stop > t[-1]:
            raise MeasureError(f"vctrl window {start:g} to {stop:g} s lies outside the run")
        inside = (t > start) & (t < stop)
        grid = np.concatenate(([start], t[inside], [stop]))
        values = np.interp(grid, t, vctrl)
        return np.sum(np.diff(grid) * (values[1:] + values[:-1]) / 2) / (stop - start)

    before = np.array([mean(a - gap - window, a - gap) for a in first])
    after = np.array([mean(b + gap, b + gap + window) for b in last])
    return before, after


@dataclass(frozen=True)
class Correction:
    start: float
    end: float
    vctrl_change: float
    wrong_steps: int
    grows: bool

    @property
    def failed(self):
        return self.wrong_steps > 0 or self.grows


def correction(offsets, before, after, kv_sign, hold):
    """Whether the pump drives a phase offset back over a run of comparisons.

    offsets are feedback minus reference edge times, positive when fb lags, and before
    and after are the vctrl levels around each comparison. A lagging fb needs a higher
    frequency, so every step of vctrl must have the sign of the oscillator's gain, and
    the reverse for a leading fb. The last offset may exceed the first in size by no
    more than hold.
    """
    offsets = np.asarray(offsets, dtype=float)
    before = np.asarray(before, dtype=float)
    after = np.asarray(after, dtype=float)
    if offsets.size < 2 or before.shape != offsets.shape or after.shape != offsets.shape:
        raise MeasureError("need two or more comparisons, each with vctrl before and after")
    if kv_sign not in (1, -1):
        raise MeasureError(f"the gain sign must be 1 or -1, not {kv_sign!r}")
    if offsets[0] == 0:
        raise MeasureError("a zero offset has no direction to correct")
    wanted = np.sign(offsets[0]) * kv_sign
    wrong = int(np.sum(np.sign(after - before) != wanted))
    grows = abs(offsets[-1]) > abs(offsets[0]) + hold
    return Correction(float(offsets[0]), float(offsets[-1]), float(after[-1] - before[0]), wrong, bool(grows))
