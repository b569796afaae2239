import math
from dataclasses import replace

import numpy as np
import pytest

from ormeld.loop import Filter, Loop, filter_poles, gain_for_bandwidth, unity_gain, vtune_impedance


def first_plan_values():
    return Loop(icp=150e-6, kv_hz_per_v=325e6, n=31, delay=0.0,
                loopfilter=Filter(r1=8e3, c1=48e-12, c2=2e-12, r3=8e3, c3=1e-12))


def test_hand_worked_case():
    crossover, margin = unity_gain(first_plan_values())
    assert crossover == pytest.approx(1.85e6, rel=0.01)
    assert 57.0 <= margin <= 58.0
    poles = filter_poles(first_plan_values())
    assert poles[0] == pytest.approx(6.2e6, rel=0.02)
    assert poles[1] == pytest.approx(34e6, rel=0.02)


def test_gain_moves_crossover_the_right_way():
    base = first_plan_values()
    double = replace(base, icp=2 * base.icp)
    assert unity_gain(double)[0] > 1.5 * unity_gain(base)[0]
    assert unity_gain(replace(base, n=62))[0] < unity_gain(base)[0]


def test_delay_costs_margin():
    base = Loop(c_varactor=0.2e-12)
    delayed = unity_gain(base)[1]
    prompt = unity_gain(replace(base, delay=0.0))[1]
    # 2.5 ns at 2 MHz is 1.8 degrees
    assert prompt - delayed == pytest.approx(1.8, abs=0.3)


def test_built_filter_meets_margin():
    base = Loop(c_varactor=0.2e-12)
    product = gain_for_bandwidth(base, 2e6)
    tuned = replace(base, icp=product / base.kv_hz_per_v)
    crossover, margin = unity_gain(tuned)
    assert crossover == pytest.approx(2e6, rel=1e-3)
    assert margin > 61


def test_margin_from_measured_response_matches_analysis():
    import numpy as np

    from ormeld.loop import filter_response, margin_at

    loop = Loop(c_varactor=0.5e-12)
    product = gain_for_bandwidth(loop, 2e6)
    tuned = replace(loop, icp=product / loop.kv_hz_per_v)
    freq = np.logspace(5, 8, 301)
    z = filter_response(tuned, freq)
    assert margin_at(freq, z, 2e6) == pytest.approx(unity_gain(tuned)[1], abs=0.05)
    # a later crossover loses margin past the peak of the phase
    assert margin_at(freq, z, 6e6) < margin_at(freq, z, 2e6) - 5
    with pytest.raises(ValueError):
        margin_at(freq, z, 1e9)


def test_vtune_impedance_sees_every_capacitor_low_and_its_own_high():
    print("vtune with the pump open: C1 + C2 + C3 + the varactors low, C3 + the varactors high")
    loop = Loop(loopfilter=Filter(r1=7e3, c1=60e-12, c2=1.5e-12, r3=8e3, c3=0.01e-12), c_varactor=0.69e-12)
    low, high = vtune_impedance(loop, [1e2, 1e11])
    assert low == pytest.approx(1 / (2j * math.pi * 1e2 * 62.2e-12), rel=1e-3)
    assert high == pytest.approx(1 / (2j * math.pi * 1e11 * 0.7e-12), rel=1e-3)
    middle = vtune_impedance(loop, np.array([1e6]))[0]
    assert np.imag(middle) < 0 and np.real(middle) > 0
