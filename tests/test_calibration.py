import pytest

from ormeld.calibration import band_search, count_target, design_target, gate_count, pump_code


def test_gate_count():
    assert gate_count(6.2e9, 31, 30e-6) == 6000
    assert gate_count(6.2e9 + 10e3, 31, 30e-6) == 6000
    assert gate_count(6.2e9 - 10e3, 31, 30e-6) == 5999
    with pytest.raises(ValueError):
        gate_count(0, 31, 30e-6)


def test_count_target_matches_hand_value():
    # 150 uA x 390 MHz/V = 58 500 A Hz/V, over N = 31 is 1887.1 Hz/V per amp.
    # The step is 2 x 835 ohm = 1670 ohm, so 3.152 MHz, and over 30 us 94.5 counts.
    assert count_target(150e-6 * 390e6, 31, 835) == 95
    # the same product through a step of only Rcal would give 47 counts
    assert count_target(150e-6 * 390e6, 31, 835 / 2) == 47


def test_design_target_stays_at_98():
    # Rcal_eff halved and the step doubled leave the target of the exact loop at 98
    assert design_target(31) == 98
    assert design_target(32) == 98


def test_code_known_answer():
    # difference 92 against target 92 keeps the calibration code, (10 + 14) - 10 = 14
    assert pump_code(6000, 6092, 92).code == 14
    # a step twice too large halves the pump: 24 x 92 / 184 - 10 = 2
    assert pump_code(6000, 6184, 92).code == 2
    # a step half too small doubles it: 24 x 2 - 10 = 38, clamped
    result = pump_code(6000, 6046, 92)
    assert result.code == 31 and result.cal_fail and result.exact == pytest.approx(38)


def test_code_rounds_to_nearest():
    # 24 x 92 / 100 - 10 = 12.08, and 24 x 92 / 95 - 10 = 13.24
    assert pump_code(0, 100, 92).code == 12
    assert pump_code(0, 95, 92).code == 13
    # 24 x 92 / 88 - 10 = 15.09, and 24 x 92 / 86 - 10 = 15.67
    assert pump_code(0, 88, 92).code == 15
    assert pump_code(0, 86, 92).code == 16


def test_code_counts_in_either_order():
    # 24 x 92 / 55 - 10 = 30.15, the smallest difference still inside the window
    good = pump_code(5851, 5906, 92)
    swapped = pump_code(5906, 5851, 92)
    assert good.difference == 55 and not good.cal_fail
    assert good.code == 30
    assert swapped.cal_fail and swapped.code == 31 and swapped.difference == -55


def test_code_clamps_low():
    # 24 x 92 / 400 - 10 = -4.48
    result = pump_code(0, 400, 92)
    assert result.code == 0 and result.cal_fail and result.exact < 0


def test_band_search_visits_three_bands():
    counts = {b: 380 + 7 * b for b in range(8)}
    best, visited = band_search(counts.__getitem__, 400)
    assert visited == [4, 2, 3]
    assert best == 3


def test_band_search_at_the_ends():
    rising = {b: 300 + 7 * b for b in range(8)}
    best, visited = band_search(rising.__getitem__, 400)
    assert best == 7 and visited == [4, 6, 7]
    best, visited = band_search(lambda b: 500 + b, 400)
    assert best == 0 and visited == [4, 2, 1, 0]


def test_lock_voltage_between_points():
    from ormeld.calibration import lock_voltage

    points = [(0.72, 6.26e9), (0.45, 6.12e9), (0.6, 6.20e9)]
    # 6.16 GHz lies halfway between the first two points in voltage order
    assert lock_voltage(points, 6.16e9) == pytest.approx(0.525)
    # 6.23 GHz lies on the upper piece, 0.6 + 0.12 * 0.03 / 0.06
    assert lock_voltage(points, 6.23e9) == pytest.approx(0.66)
    # beyond the last point the upper piece is extended
    assert lock_voltage(points, 6.29e9) == pytest.approx(0.72 + 0.12 * 0.03 / 0.06)


def test_lock_voltage_refuses_bad_curves():
    from ormeld.calibration import lock_voltage

    with pytest.raises(ValueError):
        lock_voltage([(0.5, 6.1e9)], 6.2e9)
    with pytest.raises(ValueError):
        lock_voltage([(0.5, 6.1e9), (0.5, 6.2e9)], 6.2e9)
    with pytest.raises(ValueError):
        lock_voltage([(0.4, 6.1e9), (0.5, 6.1e9)], 6.2e9)
