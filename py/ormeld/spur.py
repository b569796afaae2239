"""Reference spur from the pump's ripple current"""

import math

import numpy as np

POINTS = 4096
CLUSTER = 5e-12


class SpurError(ValueError):
    pass


def cycle_waveform(time, current, start, period, points=POINTS):
    """Current over one period from start, resampled on an even grid of points without the end point."""
    time = np.asarray(time, dtype=float)
    current = np.asarray(current, dtype=float)
    if time.ndim != 1 or time.shape != current.shape or time.size < 2:
        raise SpurError("time and current must be equal arrays of two or more points")
    if not np.all(np.isfinite(time)) or not np.all(np.isfinite(current)) or np.any(np.diff(time) <= 0):
        raise SpurError("time must rise and every value must be finite")
    if not period > 0 or start < time[0] or start + period > time[-1]:
        raise SpurError(f"the period from {start * 1e9:.3f} ns lies outside the run")
    grid = start + np.arange(points) * period / points
    # average over each grid step, so that a pulse narrower than the step keeps its charge
    edges = np.concatenate((grid, [start + period]))
    inside = (time > edges[0]) & (time < edges[-1])
    t = np.sort(np.concatenate((edges, time[inside])))
    i = np.interp(t, time, current)
    charge = np.concatenate(([0.0], np.cumsum(np.diff(t) * (i[1:] + i[:-1]) / 2)))
    at_edges = np.interp(edges, t, charge)
    return np.diff(at_edges) / (period / points)


def harmonics(waveform, count):
    """Peak amplitude of each harmonic 1 to count of a waveform sampled evenly over one period.

    Each sample is the mean of its step, so the sinc of the step is divided out.
    """
    waveform = np.asarray(waveform, dtype=float)
    if waveform.ndim != 1 or waveform.size < 4 * count + 1 or not np.all(np.isfinite(waveform)):
        raise SpurError(f"{waveform.size} samples cannot give {count} harmonics")
    spectrum = np.fft.rfft(waveform) / waveform.size
    order = np.arange(1, count + 1)
    return 2 * spectrum[order] / np.sinc(order / waveform.size)


def zero_charge_waveform(waveforms, offsets, target):
    """Waveform at the target offset, interpolated between the offsets measured either side.

    Cycles whose offsets lie within a few picoseconds of each other are averaged first.
    """
    waveforms = np.asarray(waveforms, dtype=float)
    offsets = np.asarray(offsets, dtype=float)
    if waveforms.ndim != 2 or waveforms.shape[0] != offsets.size or not np.all(np.isfinite(waveforms)):
        raise SpurError("one waveform is needed for each offset")
    if not np.all(np.isfinite(offsets)) or not math.isfinite(target):
        raise SpurError("offsets must be finite")
    order = np.argsort(offsets)
    groups = []
    for k in order:
        if groups and offsets[k] - offsets[groups[-1][-1]] < CLUSTER:
            groups[-1].append(k)
        else:
            groups.append([k])
    means = [(float(np.mean(offsets[g])), np.mean(waveforms[g], axis=0)) for g in groups]
    below = [m for m in means if m[0] <= target]
    above = [m for m in means if m[0] > target]
    if not below or not above:
        raise SpurError(f"the offsets {offsets.min() * 1e12:.1f} to {offsets.max() * 1e12:.1f} ps "
                        f"do not bracket {target * 1e12:.2f} ps")
    (low, low_wave), (high, high_wave) = below[-1], above[0]
    share = (target - low) / (high - low)
    return low_wave + share * (high_wave - low_wave)


def spur_dbc(kv_hz_per_v, ripple_peak_v, f_ref):
    """Sideband at f_ref offset of narrow-band FM by a ripple of that frequency on vtune."""
    if not (kv_hz_per_v > 0 and f_ref > 0 and ripple_peak_v > 0):
        raise SpurError(f"no spur for Kv {kv_hz_per_v!r} Hz/V, ripple {ripple_peak_v!r} V at {f_ref!r} Hz")
    return 20 * math.log10(kv_hz_per_v * ripple_peak_v / (2 * f_ref))


def sideband_dbc(deviation_hz, f_ref):
    """Sideband at f_ref offset of narrow-band FM with the given peak deviation."""
    if not (deviation_hz > 0 and f_ref > 0) or not math.isfinite(deviation_hz):
        raise SpurError(f"no sideband for a deviation of {deviation_hz!r} Hz at {f_ref!r} Hz")
    return 20 * math.log10(deviation_hz / (2 * f_ref))


def supply_spur_dbc(kv_hz_per_v, ripple_peak_v, pushing_hz_per_v, supply_peak_v, f_ref):
    """Sideband at f_ref offset from the ripple on vtune and a ripple of the same frequency on vdd.

    Both deviations lie on one line, so they add as phasors. The supply ripple's phase against the reference
    is not known, and at one of its phases the two add in full whatever the pushing's sign, so the
    magnitudes are summed.
    """
    for label, value in (("Kv", kv_hz_per_v), ("ripple on vtune", ripple_peak_v), ("pushing", pushing_hz_per_v),
                         ("ripple on vdd", supply_peak_v)):
        if not math.isfinite(value):
            raise SpurError(f"{label} {value!r}")
    if not (kv_hz_per_v > 0 and ripple_peak_v >= 0 and supply_peak_v >= 0):
        raise SpurError(f"no spur for Kv {kv_hz_per_v!r} Hz/V, ripple {ripple_peak_v!r} V on vtune and "
                        f"{supply_peak_v!r} V on vdd")
    return sideband_dbc(kv_hz_per_v * ripple_peak_v + abs(pushing_hz_per_v) * supply_peak_v, f_ref)
