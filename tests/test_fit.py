"""Fit arithmetic tests"""

import math

import numpy as np
import pytest
from numpy.polynomial import Polynomial

from ormeld import calibration
from ormeld.fit import (Curve, FitError, PumpTable, borrowed_curve, cycle_charge, cycle_edges, expected_code,
                        filter_model, fit_curve, fit_filter, force_resistance, format_params,
                        line_current, lock_voltage, close_band, nearest_band, nearest_measured, predicted_band,
                        pump_params, pump_table, read_figures, read_params, tank_frequency, threshold, zero_charge_offset)
from ormeld.loop import Filter

import model_bench as bench

# tuning curve with a known slope and curvature around 0.6 V
F0 = 6.2e9
V0 = 0.6
SLOPE = 450e6
BEND = -200e6


def known_hertz(volts):
    return F0 + SLOPE * (volts - V0) + BEND * (volts - V0) ** 2


def known_points(count=7, low=0.35, high=0.85):
    return [(float(v), float(known_hertz(v))) for v in np.linspace(low, high, count)]


def straight(band, f_mid, kv, v_mid=0.6):
    return Curve(band, Polynomial([f_mid - kv * v_mid, kv]), 0.35, 0.85, band)


# figure files

def test_figures_read_and_skip_other_lines(tmp_path):
    path = tmp_path / "run.log"
    path.write_text("Circuit: fit\nicp_up_c0 = 0.000123457\n  v_mid_v = 0.6012 \nNo. of Data Rows : 1\n")
    figures = read_figures(path, ["icp_up_c0", "v_mid_v"])
    assert figures == {"icp_up_c0": pytest.approx(123.457e-6), "v_mid_v": pytest.approx(0.6012)}


def test_figures_garbled_value_fails(tmp_path):
    path = tmp_path / "run.log"
    path.write_text("icp_up_c0 = 1.2e-4\nv_mid_v = 0.6.1\n")
    with pytest.raises(FitError, match="v_mid_v"):
        read_figures(path)


def test_figures_missing_name_or_file_fails(tmp_path):
    path = tmp_path / "run.log"
    path.write_text("icp_up_c0 = 1.2e-4\n")
    with pytest.raises(FitError, match="v_plus_v"):
        read_figures(path, ["icp_up_c0", "v_plus_v"])
    with pytest.raises(FitError):
        read_figures(tmp_path / "absent.log")


def test_figures_twice_or_not_finite_fails(tmp_path):
    path = tmp_path / "run.log"
    path.write_text("v_mid_v = 0.6\nv_mid_v = 0.61\n")
    with pytest.raises(FitError, match="twice"):
        read_figures(path)
    path.write_text("v_mid_v = nan\n")
    with pytest.raises(FitError):
        read_figures(path)


# tuning curves

def test_tank_frequency_and_mean_vtune():
    t = np.linspace(0, 6e-9, 12001)
    tank = 0.7 * np.sin(2 * math.pi * 6.2e9 * t + 0.4)
    vtune = 0.55 + 0.02 * t / 6e-9
    volts, hertz = tank_frequency(t, tank, vtune, 2.5e-9)
    assert hertz == pytest.approx(6.2e9, rel=2e-5)
    assert volts == pytest.approx(0.55 + 0.02 * 4.25 / 6, abs=1e-3)


def test_tank_frequency_needs_periods():
    t = np.linspace(0, 6e-9, 1201)
    with pytest.raises(FitError):
        tank_frequency(t, np.full_like(t, 0.1), np.full_like(t, 0.6), 2.5e-9)


def test_curve_slope_curvature_and_lock_voltage():
    curve = fit_curve(2, known_points(), 0.35, 0.85)
    assert curve.kv(V0) == pytest.approx(SLOPE, rel=1e-6)
    assert curve.kv(0.75) == pytest.approx(SLOPE + 2 * BEND * 0.15, rel=1e-6)
    target = 6.25e9
    root = V0 + (-SLOPE + math.sqrt(SLOPE ** 2 + 4 * BEND * (target - F0))) / (2 * BEND)
    assert lock_voltage(curve, target) == pytest.approx(root, abs=1e-6)
    assert curve.kv(root) == pytest.approx(SLOPE + 2 * BEND * (root - V0), rel=1e-6)
    assert curve.residual() < 1.0


def test_curve_points_in_any_order():
    points = known_points()
    forward = fit_curve(1, points, 0.35, 0.85)
    backward = fit_curve(1, points[::-1], 0.35, 0.85)
    assert backward.kv(0.5) == pytest.approx(forward.kv(0.5))


def test_curve_needs_points_and_a_rising_shape():
    with pytest.raises(FitError):
        fit_curve(0, known_points(count=4), 0.35, 0.85)
    falling = [(v, 2 * F0 - f) for v, f in known_points()]
    with pytest.raises(FitError, match="does not rise"):
        fit_curve(0, falling, 0.35, 0.85)


def test_lock_voltage_outside_the_band_fails():
    curve = fit_curve(3, known_points(), 0.35, 0.85)
    with pytest.raises(FitError, match="does not reach"):
        lock_voltage(curve, 6.6e9)
    with pytest.raises(FitError, match="does not reach"):
        lock_voltage(curve, 5.9e9)


def test_borrowed_curve_passes_its_own_point_with_the_shape():
    shape = fit_curve(2, known_points(), 0.35, 0.85)
    other = borrowed_curve(5, 0.59, 6.5e9, shape)
    assert float(other(0.59)) == pytest.approx(6.5e9)
    assert other.kv(0.7) == pytest.approx(shape.kv(0.7))
    assert other.shape_of == 2 and other.band == 5


def test_nearest_measured_in_both_orders_and_on_a_tie():
    assert nearest_measured(6.30e9, {2: (0.6, 6.10e9), 5: (0.6, 6.38e9)}) == 5
    assert nearest_measured(6.30e9, {5: (0.6, 6.38e9), 2: (0.6, 6.10e9)}) == 5
    assert nearest_measured(6.30e9, {6: (0.6, 6.40e9), 3: (0.6, 6.20e9)}) == 3
    with pytest.raises(FitError):
        nearest_measured(6.3e9, {})


def test_nearest_band_by_count_in_both_orders():
    # mean counts over 2 us at N = 31: 6.18 GHz gives 398.7, 6.21 GHz 400.6, 6.25 GHz 403.2
    curves = {1: straight(1, 6.18e9, 400e6), 2: straight(2, 6.25e9, 400e6), 3: straight(3, 6.21e9, 400e6)}
    assert nearest_band(curves, 0.6, 31) == 3
    assert nearest_band(dict(reversed(list(curves.items()))), 0.6, 31) == 3


def test_nearest_band_uses_the_fraction_of_a_count():
    # 397.36 and 402.98 counts: whole counts make band 1 nearer, the mean counts band 0
    pair = {0: straight(0, 6.15913e9, 500e6), 1: straight(1, 6.24622e9, 500e6)}
    assert nearest_band(pair, 0.6, 31) == 0
    assert nearest_band(dict(reversed(list(pair.items()))), 0.6, 31) == 0


def test_close_band_within_one_count_in_both_orders():
    # mean counts over 2 us at N = 32: 6.43518 GHz gives 402.20, 6.35759 GHz 397.35 (2.65 off),
    # 6.27 GHz 391.9 (8.1 off): only the second is within one count of the nearest's 2.20
    curves = {6: straight(6, 6.43518e9, 400e6), 5: straight(5, 6.35759e9, 400e6), 4: straight(4, 6.27e9, 400e6)}
    assert nearest_band(curves, 0.6, 32) == 6
    assert close_band(curves, 0.6, 32) == 5
    assert close_band(dict(reversed(list(curves.items()))), 0.6, 32) == 5
    # 2.6 counts apart there is no close call
    apart = {6: straight(6, 6.43518e9, 400e6), 5: straight(5, 6.32e9, 400e6)}
    assert close_band(apart, 0.6, 32) is None


def test_predicted_band_follows_the_search():
    f_vmid = {b: 5.9e9 + 0.11e9 * b for b in range(8)}
    best, visited = predicted_band(f_vmid, 32)
    counts = {b: calibration.gate_count(f, 32, calibration.SEARCH_GATE) for b, f in f_vmid.items()}
    assert (best, visited) == calibration.band_search(counts.__getitem__, 400)
    assert best == 5
    del f_vmid[5]
    with pytest.raises(FitError):
        predicted_band(f_vmid, 32)


def test_expected_code_at_the_target_and_at_twice_the_gain():
    n = 31
    target = calibration.design_target(n)
    step = 0.3
    kv = target * n / calibration.GAIN_GATE / step
    f_mid = (6000 + target / 2) * n / calibration.GAIN_GATE
    result = expected_code(straight(2, f_mid, kv), 0.6 - step / 2, 0.6 + step / 2, n)
    assert result.difference == pytest.approx(target) and result.code == calibration.CAL_CODE and not result.cal_fail
    doubled = expected_code(straight(2, f_mid, 2 * kv), 0.6 - step / 2, 0.6 + step / 2, n)
    base = calibration.CODE_BASE + calibration.CAL_CODE
    assert doubled.difference == pytest.approx(2 * target)
    assert doubled.code == math.floor(base / 2 - calibration.CODE_BASE + 0.5)


# pump and forcing

HELD = [0.3, 0.4, 0.5, 0.6, 0.7, 0.8, 0.9]


def pump_up(code, volts):
    # the source falls by 10 % a volt above 0.6 V
    return 6.2e-6 * (10 + code) * (1 - 0.1 * max(0.0, volts - 0.6))


def pump_down(code, volts):
    # the sink rises by 20 % a volt above 0.6 V and falls by 20 % a volt below it
    return 6.1e-6 * (10 + code) * (1 + 0.2 * (volts - 0.6))


def pump_figures(order=range(7)):
    figures = {"icp_n": 7}
    for point, k in enumerate(order):
        figures[f"icp_v{point}"] = HELD[k]
        for code in range(32):
            figures[f"icp_up_c{code}_i{point}"] = pump_up(code, HELD[k])
            figures[f"icp_dn_c{code}_i{point}"] = pump_down(code, HELD[k])
    return figures


def test_line_current_known_answer_in_both_orders():
    # 100 uA at 0.5 V and 120 uA at 0.7 V: 105 uA at 0.55 V, and a point's own current on it
    for volts, amps in (([0.5, 0.7], [100e-6, 120e-6]), ([0.7, 0.5], [120e-6, 100e-6])):
        assert line_current(volts, amps, 0.55) == pytest.approx(105e-6, rel=1e-9)
        assert line_current(volts, amps, 0.7) == pytest.approx(120e-6, rel=1e-9)
    assert line_current([0.5, 0.7], [120e-6, 100e-6], 0.55) == pytest.approx(115e-6, rel=1e-9)


def test_line_current_holds_the_ends_when_asked():
    assert line_current([0.7, 0.5], [120e-6, 100e-6], 0.9, hold_ends=True) == pytest.approx(120e-6, rel=1e-12)
    assert line_current([0.5, 0.7], [100e-6, 120e-6], 0.1, hold_ends=True) == pytest.approx(100e-6, rel=1e-12)
    assert line_current([0.5, 0.7], [100e-6, 120e-6], 0.65, hold_ends=True) == pytest.approx(115e-6, rel=1e-9)


def test_line_current_outside_short_or_garbled_fails():
    with pytest.raises(FitError, match="outside"):
        line_current([0.5, 0.7], [100e-6, 120e-6], 0.71)
    with pytest.raises(FitError, match="two or more"):
        line_current([0.5], [100e-6], 0.5)
    with pytest.raises(FitError, match="share"):
        line_current([0.5, 0.5, 0.7], [100e-6, 101e-6, 120e-6], 0.6)
    with pytest.raises(FitError, match="finite"):
        line_current([0.5, 0.7], [100e-6, math.nan], 0.6)


def test_pump_table_by_code_polarity_and_voltage():
    table = pump_table(pump_figures())
    assert list(table.volts) == HELD
    # code 14 at 0.85 V: the source 148.8 uA less 2.5 %, the sink 146.4 uA and 5 %
    assert table.current("up", 14, 0.85) == pytest.approx(145.08e-6, rel=1e-9)
    assert table.current("dn", 14, 0.85) == pytest.approx(153.72e-6, rel=1e-9)
    assert table.current("dn", 14, 0.35) == pytest.approx(139.08e-6, rel=1e-9)
    assert table.mean(14, 0.85) == pytest.approx(149.40e-6, rel=1e-9)
    assert table.current("up", 0, 0.6) == pytest.approx(62e-6, rel=1e-9)


def test_pump_table_points_in_any_order():
    ordered = pump_table(pump_figures())
    shuffled = pump_table(pump_figures([6, 2, 4, 0, 3, 1, 5]))
    assert list(shuffled.volts) == HELD
    for code in (0, 14, 31):
        for volts in (0.3, 0.45, 0.62, 0.9):
            assert shuffled.current("up", code, volts) == pytest.approx(ordered.current("up", code, volts), rel=1e-12)
            assert shuffled.current("dn", code, volts) == pytest.approx(ordered.current("dn", code, volts), rel=1e-12)


def test_pump_table_missing_garbled_or_dead_fails():
    figures = pump_figures()
    del figures["icp_dn_c7_i4"]
    with pytest.raises(FitError, match="icp_dn_c7_i4"):
        pump_table(figures)
    figures = pump_figures()
    del figures["icp_v2"]
    with pytest.raises(FitError, match="icp_v2"):
        pump_table(figures)
    figures = pump_figures()
    del figures["icp_n"]
    with pytest.raises(FitError, match="icp_n"):
        pump_table(figures)
    figures = pump_figures()
    figures["icp_n"] = 2.5
    with pytest.raises(FitError, match="icp_n"):
        pump_table(figures)
    figures = pump_figures()
    figures["icp_v3"] = 0.5
    with pytest.raises(FitError, match="share"):
        pump_table(figures)
    figures = pump_figures()
    figures["icp_up_c3_i0"] = -1e-9
    with pytest.raises(FitError, match="code 3"):
        pump_table(figures)


def test_pump_params_round_trip(tmp_path):
    table = pump_table(pump_figures([6, 2, 4, 0, 3, 1, 5]))
    path = tmp_path / "model.params"
    path.write_text(format_params(pump_params(table), {}))
    values = read_params(path)
    assert values["icp_n"] == "7"
    assert [float(values[f"icp_v{k}"]) for k in range(7)] == pytest.approx(HELD)
    assert float(values["icp_up_c14_i6"]) == pytest.approx(pump_up(14, 0.9), rel=1e-8)
    assert float(values["icp_dn_c14_i0"]) == pytest.approx(pump_down(14, 0.3), rel=1e-8)


def test_force_resistance_known_answer_and_order():
    # 150 and 140 uA through 420 ohm: 63 mV below and 58.8 mV above Vmid
    assert force_resistance(0.6 - 0.0588, 0.6 + 0.063, 150e-6, 140e-6) == pytest.approx(420)
    with pytest.raises(FitError):
        force_resistance(0.663, 0.5412, 150e-6, 140e-6)


# filter

def test_filter_fit_recovers_the_elements():
    truth = Filter(r1=7.7e3, c1=66e-12, c2=1.68e-12, r3=8.9e3, c3=0.29e-12)
    freq = np.logspace(3, 9, 61)
    y11, y21, y22 = filter_model(freq, truth.r1, truth.c1, truth.c2, truth.r3, truth.c3)
    result, worst = fit_filter(freq, y11, y21, y22)
    for name in ("r1", "c1", "c2", "r3", "c3"):
        assert getattr(result, name) == pytest.approx(getattr(truth, name), rel=1e-4)
    assert worst < 1e-6


def test_filter_fit_rejects_short_or_unlike_data():
    freq = np.logspace(3, 9, 61)
    y11, y21, y22 = filter_model(freq, 7e3, 60e-12, 1.5e-12, 8e3, 0.25e-12)
    with pytest.raises(FitError):
        fit_filter(freq, y11, y21[:-1], y22)
    with pytest.raises(FitError, match="misses"):
        fit_filter(freq, y11, y21, y22 * (1 + 0.5j))


# detector and monitor

def pulses(t, edges, width, vdd=1.2, edge=20e-12):
    v = np.zeros_like(t)
    for start in edges:
        v += vdd * (np.clip((t - start) / edge, 0, 1) - np.clip((t - start - width) / edge, 0, 1))
    return v


def test_cycle_edges_and_late_feedback():
    t = np.arange(0, 20e-9, 1e-12)
    ref = [1e-9 + k * 5e-9 for k in range(4)]
    fb = [r + 37e-12 for r in ref]
    starts = [r - 0.5e-9 for r in ref]
    ref_edges = cycle_edges(t, pulses(t, ref, 2.5e-9), 0.6, starts, 5e-9)
    fb_edges = cycle_edges(t, pulses(t, fb, 2.5e-9), 0.6, starts, 5e-9)
    assert fb_edges[:, 0] - ref_edges[:, 0] == pytest.approx([37e-12] * 4, abs=1e-13)
    assert ref_edges[:, 1] - ref_edges[:, 0] == pytest.approx([2.5e-9] * 4, abs=1e-13)


def test_cycle_edges_missing_edge_fails():
    t = np.arange(0, 20e-9, 1e-12)
    signal = pulses(t, [1e-9, 6e-9], 2.5e-9)
    with pytest.raises(FitError, match="0 rising"):
        cycle_edges(t, signal, 0.6, [0.5e-9, 5.5e-9, 10.5e-9], 5e-9)


def test_charge_and_zero_offset():
    # 150 uA for the offset plus a 20 uA x 100 ps leak: zero charge with fb 13.3 ps early
    t = np.arange(0, 30e-9, 1e-12)
    offsets = np.array([-25e-12, 0.0, 25e-12])
    current = np.zeros_like(t)
    starts = []
    for k, offset in enumerate(offsets):
        edge = 2e-9 + k * 5e-9
        starts.append(edge - 1e-9)
        current += 150e-6 * ((t >= edge) & (t < edge + offset)) - 150e-6 * ((t >= edge + offset) & (t < edge))
        current += 20e-6 * ((t >= edge + 1e-9) & (t < edge + 1.1e-9))
    charges = cycle_charge(t, current, starts, 5e-9)
    assert charges[1] == pytest.approx(2e-15, rel=1e-2)
    assert zero_charge_offset(offsets, charges) == pytest.approx(-2e-15 / 150e-6, rel=2e-2)
    assert zero_charge_offset(offsets[::-1], charges[::-1]) == pytest.approx(-2e-15 / 150e-6, rel=2e-2)
    with pytest.raises(FitError):
        zero_charge_offset(offsets, -charges)


def test_threshold_in_both_orders():
    offsets = np.array([80e-12, 90e-12, 100e-12, 110e-12, 120e-12])
    flagged = np.array([False, False, True, True, True])
    assert threshold(offsets, flagged) == pytest.approx(95e-12)
    assert threshold(offsets[::-1], flagged[::-1]) == pytest.approx(95e-12)
    assert threshold(-offsets, flagged) == pytest.approx(95e-12)


def test_threshold_must_switch_once_inside_the_sweep():
    offsets = np.array([80e-12, 90e-12, 100e-12])
    with pytest.raises(FitError, match="bracket"):
        threshold(offsets, np.array([True, True, True]))
    with pytest.raises(FitError, match="bracket"):
        threshold(offsets, np.array([False, False, False]))
    with pytest.raises(FitError, match="but not"):
        threshold(offsets, np.array([False, True, False]))


# parameter file

def test_params_round_trip(tmp_path):
    curve = fit_curve(2, known_points(), 0.35, 0.85)
    text = format_params({"corner": "tt", "vdd": 1.2, "expect_band_n31": 2, "r1_ohm": 7012.3456},
                         {2: curve}, ["fitted at tt"])
    path = tmp_path / "model.params"
    path.write_text(text)
    values = read_params(path)
    assert values["corner"] == "tt" and values["expect_band_n31"] == "2"
    assert float(values["r1_ohm"]) == pytest.approx(7012.3456)
    count = int(values["curve_b2_n"])
    volts = [float(values[f"curve_b2_v{k}"]) for k in range(count)]
    hertz = [float(values[f"curve_b2_f{k}"]) for k in range(count)]
    assert volts == sorted(volts) and volts[0] == pytest.approx(0.35) and volts[-1] == pytest.approx(0.85)
    assert hertz == pytest.approx([known_hertz(v) for v in volts], rel=1e-9)


def test_params_garbled_line_fails(tmp_path):
    path = tmp_path / "model.params"
    path.write_text("vdd 1.2\nr1_ohm 7000 extra\n")
    with pytest.raises(FitError, match=":2:"):
        read_params(path)
    path.write_text("vdd 1.2\nvdd 1.3\n")
    with pytest.raises(FitError):
        read_params(path)
    with pytest.raises(FitError):
        read_params(tmp_path / "absent.params")


# bench helpers

def test_curve_voltages_leave_the_middle_to_the_vmid_run():
    volts = bench.curve_voltages(1.2)
    assert len(volts) == 6
    assert volts[0] == pytest.approx(0.35) and volts[-1] == pytest.approx(0.85)
    assert 0.6 not in [round(v, 6) for v in volts]


def test_bands_to_fit_add_close_calls_in_both_orders():
    # N = 31 at Vmid: band 1 gives 397.4 counts and band 2 gives 403.0, both near the 400 target;
    # N = 32 lands on band 4 alone
    f_vmid = {0: 6.07e9, 1: 6.1596e9, 2: 6.2467e9, 3: 6.33e9, 4: 6.40e9, 5: 6.52e9, 6: 6.63e9, 7: 6.74e9}
    assert bench.bands_to_fit(f_vmid) == [1, 2, 4]
    assert bench.bands_to_fit(dict(reversed(list(f_vmid.items())))) == [1, 2, 4]


def test_varactor_load_interpolates_in_any_order():
    rows = [{"set": 0.35, "load": 600e-15}, {"set": 0.85, "load": 200e-15}, {"set": 0.6, "load": 400e-15}]
    assert bench.varactor_load(rows, 0.7) == pytest.approx(320e-15)
    assert bench.varactor_load(rows[::-1], 0.7) == pytest.approx(320e-15)


def test_detector_sources_place_fb_by_offset_less_skew():
    text = bench.detector_sources([0.0, 30e-12], 1.2, -40e-12)
    fb_line = text[text.index("Vfb"):text.index("Vclear")]
    times = [float(item[:-1]) for item in fb_line.replace("+", " ").split() if item.endswith("p")]
    # the source falls (fb rises) 40 ps and 70 ps after each ref edge, at 2 and 7 ns, with 50 ps edges
    assert times[1:3] == pytest.approx([2015.0, 2065.0])
    assert times[5:7] == pytest.approx([7045.0, 7095.0])


class PumpSim:
    """Stands in for the simulator, with a pump log of known currents."""

    def __init__(self, folder, figures):
        self.folder = folder
        self.figures = figures

    def run(self, name, deck, params=""):
        self.params = params
        lines = [f"{k} = {v}" for k, v in self.figures.items()]
        (self.folder / "run.log").write_text("\n".join(["Circuit: fit"] + lines) + "\n")
        return self.folder


def pump_log(order=range(7)):
    figures = pump_figures(order)
    figures.update({"v_mid_v": 0.5995, "v_minus_v": 0.47, "v_plus_v": 0.73, "pump_done": 1})
    return figures


def test_measure_pump_reads_the_table_and_forcing(tmp_path):
    sim = PumpSim(tmp_path, pump_log([6, 2, 4, 0, 3, 1, 5]))
    pump = bench.measure_pump(sim)
    assert "held_from=-0.3" in sim.params and "held_step=0.1" in sim.params and "held_points=7" in sim.params
    assert pump["up"][14] == pytest.approx(148.8e-6, rel=1e-9) and pump["down"][14] == pytest.approx(146.4e-6, rel=1e-9)
    # each side's current where the forcing holds it: up at V+ 146.87 uA, down at V- 142.59 uA
    assert pump["r_force"] == pytest.approx(0.26 / (146.8656e-6 + 142.5936e-6), rel=1e-9)
    assert pump["table"].current("dn", 31, 0.8) == pytest.approx(6.1e-6 * 41 * 1.04, rel=1e-9)


def test_measure_pump_forcing_beyond_the_table_takes_its_ends(tmp_path):
    # V- at 0.2 V and V+ at 1.0 V, as with a forcing resistance far too large: the sink's current at 0.3 V
    # (137.616 uA) and the source's at 0.9 V (144.336 uA) stand for them
    figures = pump_log()
    figures.update({"v_minus_v": 0.2, "v_plus_v": 1.0})
    pump = bench.measure_pump(PumpSim(tmp_path, figures))
    assert pump["r_force"] == pytest.approx(0.8 / (144.336e-6 + 137.616e-6), rel=1e-9)


def test_measure_pump_missing_or_garbled_line_fails(tmp_path):
    figures = pump_log()
    del figures["icp_up_c20_i5"]
    with pytest.raises(FitError, match="icp_up_c20_i5"):
        bench.measure_pump(PumpSim(tmp_path, figures))
    figures = pump_log()
    figures["icp_dn_c3_i1"] = "1.2.3e-4"
    with pytest.raises(FitError, match="not a number"):
        bench.measure_pump(PumpSim(tmp_path, figures))
    figures = pump_log()
    figures["icp_n"] = 6
    with pytest.raises(FitError, match="6 held voltages"):
        bench.measure_pump(PumpSim(tmp_path, figures))


def lock_blocks(tmp_path, table=None):
    pump = bench.measure_pump(PumpSim(tmp_path, pump_log()))
    if table is not None:
        pump["table"] = table
    rows = [{"set": v, "load": 0.2e-12} for v in (0.35, 0.6, 0.85)]
    return {"pump": pump, "points": {3: rows}, "detector": {"ripple": np.array([1e-6, 0.5e-6j])}}


def test_lock_point_takes_the_current_at_the_lock_voltage(tmp_path):
    # band 3 reaches 6.2 GHz at 0.75 V, where code 14 gives 146.568 uA up and 150.792 uA down
    blocks = lock_blocks(tmp_path)
    curves = {3: straight(3, 6.2e9 - 400e6 * 0.15, 400e6)}
    point = bench.lock_point(curves, blocks, 31, 3, 14)
    assert point["v_lock"] == pytest.approx(0.75, abs=1e-9)
    assert point["icp"] == pytest.approx(148.68e-6, rel=1e-9)
    assert point["icp_mid"] == pytest.approx(147.6e-6, rel=1e-9)

    # the pump's lines scale with the current at lock against the one at Vmid and the calibration code
    lines = bench.pump_lines(point, blocks)
    assert lines == pytest.approx(np.array([1e-6, 0.5e-6j]) * 148.68 / 147.6, rel=1e-9)


def test_lock_point_outside_the_pump_table_fails(tmp_path):
    up = np.array([[pump_up(c, v) for v in (0.5, 0.7)] for c in range(32)])
    down = np.array([[pump_down(c, v) for v in (0.5, 0.7)] for c in range(32)])
    blocks = lock_blocks(tmp_path, PumpTable(np.array([0.5, 0.7]), up, down))
    curves = {3: straight(3, 6.2e9 - 400e6 * 0.15, 400e6)}
    with pytest.raises(FitError, match="outside"):
        bench.lock_point(curves, blocks, 31, 3, 14)
