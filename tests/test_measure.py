import math

import numpy as np
import pytest

from ormeld.measure import (MeasureError, crossings, extend_edges, frequency, mean_power, phase_errors,
                            read_phase_csv, read_wrdata, response_errors, start_shift,
                            step_response, window)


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


# Start phase of a preset run

PERIOD = 5e-9


def clock_edges(first, high, count=8):
    rises = first + PERIOD * np.arange(count)
    return rises, rises + high


def test_start_shift_places_fb_at_target():
    ref_rises, ref_falls = clock_edges(3e-9, 2.5e-9)
    fb_rises, fb_falls = clock_edges(3e-9 + 1.3e-9, 2e-9)
    enable = ref_falls[3] + 50e-12
    for target in (-200e-12, 200e-12):
        shift, margin, ref_margin = start_shift(ref_rises, ref_falls, fb_rises, fb_falls,
                                                enable, target, PERIOD, 150e-12)
        assert ref_margin == pytest.approx(50e-12)

        # the moved reference meets the unmoved fb at the target
        first = ref_rises[ref_rises + shift > enable + shift][0] + shift
        nearest = fb_rises[np.argmin(np.abs(fb_rises - first))]
        assert nearest - first == pytest.approx(target, abs=1e-15)
        assert abs(shift) <= PERIOD / 2
        assert margin >= 150e-12
    assert start_shift(ref_rises, ref_falls, fb_rises, fb_falls, enable, -200e-12, PERIOD, 0)[0] \
        == pytest.approx(1.5e-9)


def test_start_shift_refuses_fb_high_at_enable():
    ref_rises, ref_falls = clock_edges(3e-9, 2.5e-9)
    fb_rises, fb_falls = clock_edges(3e-9 + 1.3e-9, 2e-9)
    enable = ref_falls[3] + 50e-12

    # a lagging fb rises 200 ps after ref and is still high 2.5 ns later
    with pytest.raises(MeasureError):
        start_shift(ref_rises, ref_falls, fb_rises, fb_rises + 3e-9, enable, 200e-12, PERIOD, 150e-12)

    # an fb edge inside the guard
    with pytest.raises(MeasureError):
        start_shift(ref_rises, ref_falls, fb_rises, fb_falls, enable, 200e-12, PERIOD, 400e-12)

    # the reference still high at the enable
    with pytest.raises(MeasureError):
        start_shift(ref_rises, ref_falls, fb_rises, fb_falls, ref_rises[3] + 1e-9, 200e-12, PERIOD, 150e-12)
    with pytest.raises(MeasureError):
        start_shift(ref_rises, ref_falls, fb_rises, fb_falls, enable, 3e-9, PERIOD, 150e-12)
    with pytest.raises(MeasureError):
        start_shift(ref_rises, ref_falls, [], [], enable, 200e-12, PERIOD, 150e-12)


# Step responses

def response(values, final=-20e-12, deviation=200e-12, tail=25):
    """Errors at 5 ns steps: the shape in shares of the deviation, then a flat tail."""
    shape = np.concatenate((values, np.zeros(tail)))
    return np.arange(len(shape)) * PERIOD + 1e-6, final + deviation * shape


def test_step_response_known_answer():
    times, errors = response([1.0, 0.6, 0.3, 0.1, -0.15, -0.1, -0.05])
    result = step_response(times, errors, 0.2, 20)
    assert result.final == pytest.approx(-20e-12)
    assert result.deviation == pytest.approx(200e-12)
    assert result.overshoot_pct == pytest.approx(15.0)

    # 0.3 to 0.1 crosses 0.2 halfway through the third step
    assert result.settling_s == pytest.approx(2.5 * PERIOD)

    # a wider overshoot than the band settles on its way back
    wide = step_response(*response([1.0, 0.5, -0.3, -0.1, 0.0]), 0.2, 20)
    assert wide.overshoot_pct == pytest.approx(30.0)
    assert wide.settling_s == pytest.approx(2.5 * PERIOD)


def test_step_response_either_sign():
    up = step_response(*response([1.0, 0.6, 0.3, 0.1, -0.15]), 0.2, 20)
    down = step_response(*response([1.0, 0.6, 0.3, 0.1, -0.15], final=5e-12, deviation=-180e-12), 0.2, 20)
    assert down.deviation == pytest.approx(-180e-12)
    assert down.overshoot_pct == pytest.approx(up.overshoot_pct)
    assert down.settling_s == pytest.approx(up.settling_s)


def test_response_errors_in_both_orders():
    fast = step_response(*response([1.0, 0.5, 0.1, -0.1]), 0.2, 20)
    slow = step_response(*response([1.0, 0.8, 0.6, 0.4, 0.3, 0.1, -0.05]), 0.2, 20)
    assert fast.settling_s == pytest.approx(1.75 * PERIOD)
    assert slow.settling_s == pytest.approx(4.5 * PERIOD)
    overshoot, settling = response_errors(fast, slow)
    assert overshoot == pytest.approx(5.0)
    assert settling == pytest.approx(100 * (4.5 - 1.75) / 4.5)
    overshoot, settling = response_errors(slow, fast)
    assert overshoot == pytest.approx(5.0)
    assert settling == pytest.approx(100 * (4.5 - 1.75) / 1.75)


def test_step_response_refuses_bad_runs():
    times, errors = response([1.0, 0.6, 0.3, 0.1])
    with pytest.raises(MeasureError):
        step_response(times[:20], errors[:20], 0.2, 20)
    bad = errors.copy()
    bad[3] = np.nan
    with pytest.raises(MeasureError):
        step_response(times, bad, 0.2, 20)
    with pytest.raises(MeasureError):
        step_response(times[::-1], errors, 0.2, 20)
    with pytest.raises(MeasureError):
        step_response(times, errors, 1.5, 20)

    # still ringing in the final cycles
    ringing = errors.copy()
    ringing[-5] += 100e-12
    with pytest.raises(MeasureError):
        step_response(times, ringing, 0.2, 20)
    with pytest.raises(MeasureError):
        step_response(times, np.full(len(times), 7e-12), 0.2, 20)


def test_window_keeps_the_same_duration():
    times = np.arange(10) * PERIOD + 3e-7
    kept, errors = window(times, np.arange(10.0), 4 * PERIOD)
    assert len(kept) == 5
    assert errors[-1] == 4.0


def test_read_phase_csv(tmp_path):
    path = tmp_path / "phase_error.csv"
    path.write_text("time_ns,error_ps\n80.0,-200.5\n85.0,-190\n")
    times, errors = read_phase_csv(path)
    assert times == pytest.approx([80e-9, 85e-9])
    assert errors == pytest.approx([-200.5e-12, -190e-12])


@pytest.mark.parametrize("text", ["", "time,error\n1,2\n2,3\n", "time_ns,error_ps\n1,2\n",
                                  "time_ns,error_ps\n1,x\n2,3\n", "time_ns,error_ps\n2,1\n1,3\n",
                                  "time_ns,error_ps\n1,2,3\n2,3,4\n", "time_ns,error_ps\n1,nan\n2,3\n"])
def test_read_phase_csv_refuses_bad_files(tmp_path, text):
    path = tmp_path / "phase_error.csv"
    path.write_text(text)
    with pytest.raises(MeasureError):
        read_phase_csv(path)
    with pytest.raises(MeasureError):
        read_phase_csv(tmp_path / "absent.csv")


def test_extend_edges_continues_the_period():
    edges = 12.3e-9 + 5.002e-9 * np.arange(4)
    extended, period = extend_edges(np.concatenate(([1e-9, 6.9e-9], edges)), 12e-9, 60e-9, 0.5e-12)
    assert period == pytest.approx(5.002e-9)
    assert extended[0] == pytest.approx(12.3e-9)
    assert extended[-1] >= 60e-9 and extended[-2] < 60e-9
    assert extended[9] == pytest.approx(12.3e-9 + 9 * 5.002e-9)


def test_extend_edges_refuses_irregular_edges():
    edges = 12.3e-9 + 5e-9 * np.arange(4)
    edges[2] += 20e-12
    with pytest.raises(MeasureError):
        extend_edges(edges, 12e-9, 60e-9, 1e-12)
    with pytest.raises(MeasureError):
        extend_edges(edges[:2], 12e-9, 60e-9, 1e-12)
