import math
from dataclasses import replace

import numpy as np
import pytest

from ormeld import budget
from ormeld.budget import INPUT, OSCILLATOR, VTUNE, BudgetError, Source
from ormeld.loop import Filter, Loop


def first_order(crossover_hz, n=31):
    """Loop whose filter is R1 alone, so that G = crossover / (j f) exactly."""
    r1 = 7e3
    kv = 400e6
    icp = 2 * math.pi * crossover_hz * n / (r1 * kv)
    return Loop(icp=icp, kv_hz_per_v=kv, n=n, delay=0.0,
                loopfilter=Filter(r1=r1, c1=1.0, c2=0.0, r3=8e3, c3=0.0), c_varactor=0.0)


def plan_loop():
    return Loop(icp=140e-6, kv_hz_per_v=430e6, n=31, delay=2.5e-9,
                loopfilter=Filter(r1=7e3, c1=60e-12, c2=1.5e-12, r3=8e3, c3=0.01e-12), c_varactor=0.69e-12)


def test_flat_spectrum_integrates_to_its_width():
    print("flat spectrum over 10 kHz to 100 MHz")
    freq = budget.log_grid()
    level = 3e-15
    variance = budget.integrate(freq, np.full(freq.shape, level))
    assert variance == pytest.approx(level * (1e8 - 1e4), rel=1e-4)
    assert budget.rms_jitter(variance, 6.2e9) == pytest.approx(math.sqrt(level * (1e8 - 1e4)) / (2 * math.pi * 6.2e9),
                                                                rel=1e-4)


def test_oscillator_noise_through_first_order_loop():
    print("a/f^2 through 1/(1 + fc/jf) integrates to (a/fc)(atan(f2/fc) - atan(f1/fc))")
    crossover = 2e6
    loop = first_order(crossover)
    freq = budget.log_grid()
    a = 50.0
    result = budget.evaluate(loop, [Source("vco", OSCILLATOR, a / freq ** 2)], 6.2e9, freq)
    exact = a / crossover * (math.atan(1e8 / crossover) - math.atan(1e4 / crossover))
    assert result.rows[0].variance == pytest.approx(exact, rel=1e-3)
    assert result.jitter_s == pytest.approx(math.sqrt(exact) / (2 * math.pi * 6.2e9), rel=1e-3)


def test_input_noise_through_first_order_loop():
    print("flat reference noise through N^2 fc^2 / (f^2 + fc^2)")
    crossover = 2e6
    loop = first_order(crossover, n=32)
    freq = budget.log_grid()
    level = 2e-15
    result = budget.evaluate(loop, [Source("ref", INPUT, np.full(freq.shape, level))], 6.4e9, freq)
    exact = level * 32 ** 2 * crossover * (math.atan(1e8 / crossover) - math.atan(1e4 / crossover))
    assert result.rows[0].variance == pytest.approx(exact, rel=1e-3)


def test_vtune_noise_is_scaled_by_kv_over_f():
    print("vtune noise enters as (Kv/f)^2 S_v behind the oscillator's shaping")
    loop = first_order(2e6)
    freq = budget.log_grid()
    volts = np.full(freq.shape, 1e-16)
    as_vtune = budget.shaping(loop, freq, VTUNE) * volts
    as_oscillator = budget.shaping(loop, freq, OSCILLATOR) * (loop.kv_hz_per_v / freq) ** 2 * volts
    assert np.allclose(as_vtune, as_oscillator, rtol=1e-12)


def test_shaping_directions():
    print("reference noise passes at low offsets, oscillator noise at high offsets")
    loop = plan_loop()
    freq = np.array([1e4, 1e8])
    to_input = budget.shaping(loop, freq, INPUT)
    to_oscillator = budget.shaping(loop, freq, OSCILLATOR)
    assert to_input[0] == pytest.approx(31 ** 2, rel=0.01)
    assert to_input[1] < 31 ** 2 * 1e-3
    assert to_oscillator[0] < 1e-4
    assert to_oscillator[1] == pytest.approx(1.0, abs=0.02)


def test_shares_and_largest_follow_the_variance_in_either_order():
    print("shares add to one and the largest source comes first whatever the order")
    loop = plan_loop()
    freq = budget.log_grid()
    small = Source("small", OSCILLATOR, 1.0 / freq ** 2)
    large = Source("large", OSCILLATOR, 4.0 / freq ** 2)
    for order in ([small, large], [large, small]):
        result = budget.evaluate(loop, order, 6.2e9, freq)
        assert sum(row.share for row in result.rows) == pytest.approx(1.0)
        assert [row.name for row in result.largest(2)] == ["large", "small"]
        assert result.largest(1)[0].share == pytest.approx(0.8, rel=1e-9)
        assert result.jitter_s ** 2 == pytest.approx(sum(row.jitter_s ** 2 for row in result.rows))


def test_reference_floor_and_pump_units():
    print("-150 dBc/Hz is 2e-15 rad^2/Hz; pump noise times (2 pi / Icp)^2")
    freq = budget.log_grid()
    assert budget.reference_floor(freq, -150)[0] == pytest.approx(2e-15)
    assert budget.pump_phase(np.array([1e-24]), 100e-6)[0] == pytest.approx(1e-24 * (2 * math.pi / 100e-6) ** 2)


def test_gated_white_noise_takes_the_duty_and_slow_noise_its_square():
    print("white noise gated by a 3 % pulse keeps 3 %, slow noise 0.09 %")
    freq = budget.log_grid(1e4, 1e7, 20)
    points = np.logspace(3, 12, 901)
    duty = 0.03
    white = budget.gated(freq, points, np.full(points.shape, 1e-22), duty, 2e8, harmonics=5000)
    assert np.allclose(white, duty * 1e-22, rtol=2e-3)
    slow_psd = 1e-22 / (1 + (points / 1e6) ** 4)
    slow = budget.gated(freq, points, slow_psd, duty, 2e8)
    expected = duty ** 2 * 1e-22 / (1 + (freq / 1e6) ** 4)
    assert np.allclose(slow, expected, rtol=1e-3, atol=1e-30)


def test_edge_phase_from_charge_noise():
    print("an edge's white noise: sigma^2 = S T / (2 I^2), sampled once a period")
    white, current, crossing, f_ref = 8e-23, 1e-3, 20e-12, 2e8
    sigma = budget.edge_jitter(white, current, crossing)
    assert sigma == pytest.approx(math.sqrt(8e-23 * 20e-12 / 2) / 1e-3)
    freq = budget.log_grid()
    phase = budget.edge_phase(freq, white, 0.0, current, crossing, f_ref)
    assert phase[0] == pytest.approx((2 * math.pi * f_ref) ** 2 * 2 * sigma ** 2 / f_ref)
    doubled = budget.edge_phase(freq, white, 0.0, 2 * current, crossing, f_ref)
    assert doubled[0] == pytest.approx(phase[0] / 4)
    flicker = budget.edge_phase(freq, 0.0, 1e-15, current, crossing, f_ref)
    assert flicker[0] / flicker[-1] == pytest.approx(1e4)


def test_pushing_and_white_flicker_fit():
    print("supply pushing of 300 MHz/V with 30 nV/sqrt(Hz); a white and flicker spectrum recovered")
    freq = budget.log_grid()
    assert budget.pushing(freq, -300e6, 30e-9)[0] == pytest.approx((300e6 * 30e-9 / 1e4) ** 2)
    white, flicker = budget.white_flicker(freq, 2e-23 + 3e-17 / freq)
    assert white == pytest.approx(2e-23, rel=1e-6)
    assert flicker == pytest.approx(3e-17, rel=1e-6)


def test_garbled_inputs_raise():
    print("negative, missing, short and unknown inputs raise")
    loop = plan_loop()
    freq = budget.log_grid()
    good = np.full(freq.shape, 1e-15)
    with pytest.raises(BudgetError):
        budget.evaluate(loop, [Source("bad", INPUT, -good)], 6.2e9, freq)
    with pytest.raises(BudgetError):
        budget.evaluate(loop, [Source("nan", INPUT, good * np.nan)], 6.2e9, freq)
    with pytest.raises(BudgetError):
        budget.evaluate(loop, [Source("short", INPUT, good[:-1])], 6.2e9, freq)
    with pytest.raises(BudgetError):
        budget.evaluate(loop, [Source("where", "pump", good)], 6.2e9, freq)
    with pytest.raises(BudgetError):
        budget.evaluate(loop, [], 6.2e9, freq)
    with pytest.raises(BudgetError):
        budget.evaluate(loop, [Source("a", INPUT, good), Source("a", INPUT, good)], 6.2e9, freq)
    with pytest.raises(BudgetError):
        budget.evaluate(replace(loop, icp=0.0), [Source("ref", INPUT, good)], 6.2e9, freq)
    with pytest.raises(BudgetError):
        budget.integrate(freq[::-1], good)
    with pytest.raises(BudgetError):
        budget.pump_phase(good, -1e-4)
    with pytest.raises(BudgetError):
        budget.gated(freq, freq, good, 1.5, 2e8)
    with pytest.raises(BudgetError):
        budget.edge_phase(freq, 1e-23, 0.0, 0.0, 20e-12, 2e8)


def test_node_capacitance_from_admittance():
    print("|G + j w C| with G = 1 mS and C = 40 fF gives back 40 fF")
    freq = np.logspace(8, 11, 31)
    admittance = np.abs(1e-3 + 2j * math.pi * freq * 40e-15)
    assert budget.node_capacitance(freq, admittance) == pytest.approx(40e-15, rel=1e-6)
    with pytest.raises(BudgetError):
        budget.node_capacitance(freq, np.full(freq.shape, 1e-3) - 1e-12 * freq / 1e11)
    with pytest.raises(BudgetError):
        budget.node_capacitance(freq[:5], admittance[:5])
