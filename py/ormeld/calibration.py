"""Band search and pump-code arithmetic of the start-up sequence"""

import math
from dataclasses import dataclass

REFERENCE_HZ = 200e6
SEARCH_GATE = 2e-6
GAIN_GATE = 30e-6
CODE_BASE = 10
CODE_MAX = 31
CAL_CODE = 14

# Rcal_eff over R1 of the built vforce and lpf (same rppd unit, tap and switches
# included), and the varactor load on vtune from the oscillator bench at the
# typical corner
R1 = 7e3
R_CAL_OVER_R1 = 0.1241
VARACTOR_LOAD = 0.51e-12
TARGET_BANDWIDTH = 2.0e6


@dataclass(frozen=True)
class PumpCode:
    code: int
    difference: int
    exact: float
    cal_fail: bool


def gate_count(f_vco, n, gate):
    """Feedback edges that a gate of the given length counts, starting on an edge."""
    if f_vco <= 0 or n <= 0 or gate <= 0:
        raise ValueError("frequency, divide ratio and gate must be positive")
    return math.floor(f_vco / n * gate)


def count_target(gain_product, n, r_cal, gate=GAIN_GATE, cal_code=CAL_CODE):
    """Count difference that the calibration aims for.

    gain_product is the pump current times oscillator gain (A Hz/V) that gives the
    wanted bandwidth with the pump at cal_code. The two counts are taken at
    Vmid - Icp Rcal and Vmid + Icp Rcal, so the step is 2 Icp Rcal.
    """
    step_per_amp = 2 * r_cal
    return round(gain_product / n * step_per_amp * gate)


def design_target(n):
    """Count difference that gives the target bandwidth at divide ratio n."""
    from ormeld.loop import Loop, gain_for_bandwidth

    product = gain_for_bandwidth(Loop(n=n, c_varactor=VARACTOR_LOAD), TARGET_BANDWIDTH)
    return count_target(product, n, R_CAL_OVER_R1 * R1)


def pump_code(count_minus, count_plus, target, cal_code=CAL_CODE):
    """Code that scales the pump so the count difference would equal the target.

    count_minus is taken with cal_dn and count_plus with cal_up. The difference
    count_plus - count_minus keeps its sign: a step that moved the frequency down
    (or not at all) cannot be calibrated and reports cal_fail with the largest code.
    """
    difference = count_plus - count_minus
    if difference <= 0:
        return PumpCode(CODE_MAX, difference, math.inf, True)
    exact = (CODE_BASE + cal_code) * target / difference - CODE_BASE
    code = math.floor(exact + 0.5)
    clamped = min(max(code, 0), CODE_MAX)
    return PumpCode(clamped, difference, exact, clamped != code)


def band_search(count_at_band, target, bits=3):
    """Binary search of the band code, as the sequencer runs it.

    count_at_band(band) gives the feedback count at Vmid. Returns the band whose
    count is nearest the target among those visited, and the visited bands in order.
    """
    band = 0
    visited = {}
    for bit in reversed(range(bits)):
        trial = band | (1 << bit)
        visited[trial] = count_at_band(trial)
        if visited[trial] < target:
            band = trial
    if band not in visited:
        visited[band] = count_at_band(band)
    best = min(visited, key=lambda b: (abs(visited[b] - target), b))
    return best, list(visited)


def lock_voltage(points, f_target):
    """Control voltage at which a measured tuning curve reaches f_target.

    points holds (volts, hertz) pairs of three or more measurements, in any order;
    the curve is taken as straight pieces between them, and extended from its ends.
    """
    curve = sorted(points)
    if len(curve) < 2 or any(b[0] <= a[0] for a, b in zip(curve, curve[1:])):
        raise ValueError("a tuning curve needs two or more distinct voltages")
    inner = [f for _, f in curve[1:-1]]
    k = sum(1 for f in inner if f_target >= f)
    (v_a, f_a), (v_b, f_b) = curve[k], curve[k + 1]
    if f_b == f_a:
        raise ValueError("the tuning curve is flat")
    return v_a + (f_target - f_a) * (v_b - v_a) / (f_b - f_a)
