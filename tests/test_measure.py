import math

import numpy as np
import pytest

from ormeld.measure import (MeasureError, crossings, frequency, mean_power,
                            phase_errors, read_wrdata, settling_time)


def square(t, period, delay, vdd=1.2, edge=20e-12):
    phase = np.mod(t - delay, period)
    rise = np.clip(phase / edge, 0, 1)
    fall = np.clip((phase - period / 2) / edge, 0, 1)
    return vdd * (rise - fall)


def test_crossings_interpolate_both_edges():
    t = np.array([0.0, 1.0, 2.0, 3.0])
    v = np.array([0.0, 1.0, 1.0, 0.0])
    assert crossings(t, v, 0.25) == pytest.approx([0.25])
    assert crossings(t, v, 0.25, "fall") == pytest.approx([2.75])


def test_frequency_of_sine():
    t = np.linspace(0, 10e-9, 20001)
    v = np.sin(2 * math.pi * 6.2e9 * t + 0.3)
    assert frequency(t, v, 0.0) == pytest.approx(6.2e9, rel=1e-5)


def test_frequency_needs_edges():
    t = np.linspace(0, 1e-9, 100)
    with pytest.raises(MeasureError):
        frequency(t, np.zeros_like(t), 0.5)


def test_phase_error_sign_and_size():
    t = np.arange(0, 50e-9, 1e-12)
    ref = square(t, 5e-9, 1e-9)
    late = square(t, 5e-9, 1e-9 + 200e-12)
    early = square(t, 5e-9, 1e-9 - 120e-12)
    _, lag = phase_errors(t, ref, late, 0.6)
    _, lead = phase_errors(t, ref, early, 0.6)
    assert lag == pytest.approx(np.full(len(lag), 200e-12), abs=1e-13)
    assert lead == pytest.approx(np.full(len(lead), -120e-12), abs=1e-13)


def test_phase_error_takes_rising_edges():
    t = np.arange(0, 30e-9, 1e-12)
    ref = square(t, 5e-9, 1e-9)
    fb = 1.2 - square(t, 5e-9, 1e-9 + 2.5e-9 + 100e-12)
    _, error = phase_errors(t, ref, fb, 0.6)
    assert np.all(np.abs(np.abs(error) - 100e-12) < 1e-12)


def test_mean_power_of_known_current():
    t = np.linspace(0, 10e-9, 1001)
    i = np.where(t < 5e-9, -10e-3, -20e-3)
    assert mean_power(t, i, 1.2, 0.0, 10e-9) == pytest.approx(18e-3, rel=1e-3)
    assert mean_power(t, i, 1.2, 6e-9, 10e-9) == pytest.approx(24e-3, rel=1e-6)


def test_mean_power_window_outside_run():
    t = np.linspace(0, 1e-9, 11)
    with pytest.raises(MeasureError):
        mean_power(t, np.zeros(11), 1.2, 0.5e-9, 2e-9)


def test_settling_time():
    times = np.arange(10) * 5e-9
    errors = np.array([200, -120, 80, -60, 40, 20, -10, 5, 3, 1]) * 1e-12
    assert settling_time(times, errors, 50e-12, 0.0) == pytest.approx(20e-9)
    assert settling_time(times[::-1], errors, 50e-12, 0.0) == pytest.approx(25e-9)
    assert settling_time(times, errors, 0.5e-12, 0.0) == math.inf


def test_read_wrdata(tmp_path):
    path = tmp_path / "run.dat"
    path.write_text(" time v(ref) i(vdd)\n 0 0 -1e-3\n 1e-12 0.6 -2e-3\n")
    data = read_wrdata(path)
    assert list(data) == ["time", "v(ref)", "i(vdd)"]
    assert data["i(vdd)"][1] == -2e-3


@pytest.mark.parametrize("text", ["", " time v(a)\n", " time v(a)\n 0 x\n", " time v(a)\n 0 1 2\n",
                                  " time v(a)\n 1 0\n 0 1\n", " time v(a)\n 0 nan\n 1 0\n"])
def test_read_wrdata_refuses_bad_files(tmp_path, text):
    path = tmp_path / "run.dat"
    path.write_text(text)
    with pytest.raises(MeasureError):
        read_wrdata(path)


def test_read_wrdata_missing_file(tmp_path):
    with pytest.raises(MeasureError):
        read_wrdata(tmp_path / "absent.dat")


def test_worst_error_takes_magnitude_in_either_sign():
    from ormeld.measure import worst_error

    assert worst_error([500e-12, 10e-12, -40e-12, 30e-12], 3) == (40e-12, -40e-12)
    assert worst_error([500e-12, 10e-12, 40e-12, -30e-12], 3) == (40e-12, 40e-12)
    assert worst_error([-30e-12, 40e-12], 2) == (40e-12, 40e-12)


def test_worst_error_needs_enough_cycles():
    from ormeld.measure import worst_error

    with pytest.raises(MeasureError):
        worst_error([1e-12] * 19, 20)
    with pytest.raises(MeasureError):
        worst_error([1e-12], 0)
