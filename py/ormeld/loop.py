"""Linear loop analysis"""

import math
from dataclasses import dataclass, replace

import control
import numpy as np


@dataclass(frozen=True)
class Filter:
    r1: float = 7e3
    c1: float = 60e-12
    c2: float = 1.5e-12
    r3: float = 8e3
    c3: float = 0.25e-12


@dataclass(frozen=True)
class Loop:
    icp: float = 150e-6
    kv_hz_per_v: float = 390e6
    n: int = 31
    delay: float = 2.5e-9
    loopfilter: Filter = Filter()
    c_varactor: float = 0.0


def transimpedance(loop):
    """Pump current to oscillator control voltage, as a transfer function."""
    f = loop.loopfilter
    s = control.tf("s")
    c3 = f.c3 + loop.c_varactor
    y1 = s * f.c1 / (1 + s * f.r1 * f.c1)
    y3 = s * c3 / (1 + s * f.r3 * c3)
    z_in = 1 / (y1 + s * f.c2 + y3)
    return control.minreal(z_in / (1 + s * f.r3 * c3), verbose=False)


def open_loop(loop, pade_order=6):
    """Open-loop gain in rad/rad, with the sampling delay as a Pade fit."""
    s = control.tf("s")
    forward = loop.icp / (2 * math.pi) * transimpedance(loop) * 2 * math.pi * loop.kv_hz_per_v / (loop.n * s)
    if loop.delay > 0:
        num, den = control.pade(loop.delay, pade_order)
        forward = forward * control.tf(num, den)
    return forward


def filter_response(loop, freq_hz):
    """Filter transimpedance from pump current to vtune at the given frequencies."""
    f = loop.loopfilter
    s = 2j * math.pi * np.asarray(freq_hz, dtype=float)
    c3 = f.c3 + loop.c_varactor
    y1 = s * f.c1 / (1 + s * f.r1 * f.c1)
    y3 = s * c3 / (1 + s * f.r3 * c3)
    return 1 / (y1 + s * f.c2 + y3) / (1 + s * f.r3 * c3)


def vtune_impedance(loop, freq_hz):
    """Impedance of vtune to ground with the pump open, the varactor load included."""
    f = loop.loopfilter
    s = 2j * math.pi * np.asarray(freq_hz, dtype=float)
    control_side = 1 / (s * f.c1 / (1 + s * f.r1 * f.c1) + s * f.c2)
    return 1 / (s * (f.c3 + loop.c_varactor) + 1 / (f.r3 + control_side))


def open_loop_response(loop, freq_hz):
    """Exact open-loop gain at the given frequencies, delay included."""
    s = 2j * math.pi * np.asarray(freq_hz, dtype=float)
    z = filter_response(loop, freq_hz)
    return loop.icp / (2 * math.pi) * z * 2 * math.pi * loop.kv_hz_per_v / (loop.n * s) * np.exp(-s * loop.delay)


def unity_gain(loop):
    """Unity-gain frequency in Hz and phase margin in degrees, from the exact response."""
    freq = np.logspace(4, 9, 20001)
    gain = np.abs(open_loop_response(loop, freq))
    above = np.nonzero(gain >= 1)[0]
    if len(above) == 0 or above[-1] + 1 >= len(freq):
        raise ValueError("open-loop gain has no unity crossing between 10 kHz and 1 GHz")
    k = above[-1]
    lo, hi = freq[k], freq[k + 1]
    for _ in range(60):
        mid = math.sqrt(lo * hi)
        if abs(open_loop_response(loop, mid)) >= 1:
            lo = mid
        else:
            hi = mid
    crossover = math.sqrt(lo * hi)
    phase = math.degrees(np.angle(open_loop_response(loop, crossover)))
    return crossover, 180.0 + phase


def filter_poles(loop):
    """Non-zero poles of the filter's transimpedance, in Hz, ascending."""
    poles = np.roots(transimpedance(loop).den[0][0])
    return sorted(abs(p) / (2 * math.pi) for p in poles if abs(p) > 1.0)


def filter_zero(loop):
    f = loop.loopfilter
    return 1 / (2 * math.pi * f.r1 * f.c1)


def gain_for_bandwidth(loop, bandwidth_hz):
    """Pump current times oscillator gain (A Hz/V) that puts the crossover at bandwidth_hz."""
    product = loop.icp * loop.kv_hz_per_v
    lo, hi = product / 20, product * 20
    for _ in range(80):
        mid = math.sqrt(lo * hi)
        trial = replace(loop, icp=mid / loop.kv_hz_per_v)
        if unity_gain(trial)[0] < bandwidth_hz:
            lo = mid
        else:
            hi = mid
    return math.sqrt(lo * hi)


def margin_at(freq_hz, transimpedance_ohm, crossover_hz, delay=2.5e-9):
    """Phase margin in degrees if the loop gain is set to cross unity at crossover_hz.

    transimpedance_ohm holds the measured filter response from pump current to
    control voltage at freq_hz; the pump and oscillator gains scale the magnitude
    only, so the phase at the crossover fixes the margin.
    """
    freq_hz = np.asarray(freq_hz, dtype=float)
    if crossover_hz < freq_hz[0] or crossover_hz > freq_hz[-1]:
        raise ValueError(f"{crossover_hz:g} Hz lies outside the measured response")
    phase = np.unwrap(np.angle(np.asarray(transimpedance_ohm)))
    filter_phase = np.degrees(np.interp(math.log(crossover_hz), np.log(freq_hz), phase))
    return 180.0 + filter_phase - 90.0 - 360.0 * crossover_hz * delay
