import math

import numpy as np
import pytest

from ormeld.cycles import correction, count_errors, cycle_counts, vctrl_levels
from ormeld.measure import MeasureError

import cycles_bench

F_OSC = 6.2e9
STEP = 3.2e-12
DELAY = 37e-12


def tank(stop, f=F_OSC):
    t = np.arange(0, stop, STEP)
    return t, 0.8 * np.sin(2 * math.pi * f * t)


def divided(periods, first=8, f=F_OSC):
    """fb edges a fixed delay after the given counts of tank cycles."""
    cycles = first + np.concatenate(([0], np.cumsum(periods)))
    return cycles / f + DELAY


def test_counts_every_cycle():
    t, v = tank(60e-9)
    edges = divided([31] * 10)
    counts = cycle_counts(t, v, edges)
    assert list(counts) == [31] * 10
    assert count_errors(counts, 31) == 0
    assert count_errors(counts, 32) == 10


def test_counts_n32():
    t, v = tank(60e-9, 6.4e9)
    counts = cycle_counts(t, v, divided([32] * 10, f=6.4e9))
    assert list(counts) == [32] * 10


def test_count_off_by_one_is_caught():
    t, v = tank(60e-9)
    counts = cycle_counts(t, v, divided([31, 31, 32, 31, 31, 30, 31, 31, 31, 31]))
    assert list(counts) == [31, 31, 32, 31, 31, 30, 31, 31, 31, 31]
    assert count_errors(counts, 31) == 2


def test_edge_on_a_crossing_counts_stably():
    # the divider delay puts each fb edge within a picosecond of a tank crossing
    t, v = tank(60e-9)
    edges = (8 + np.arange(11) * 31) / F_OSC + np.array([0.5, -0.5] * 5 + [0.5]) * 1e-12
    assert list(cycle_counts(t, v, edges)) == [31] * 10


def test_swapped_edges_fail():
    t, v = tank(60e-9)
    edges = divided([31] * 10)
    edges[[3, 4]] = edges[[4, 3]]
    with pytest.raises(MeasureError):
        cycle_counts(t, v, edges)


def test_edges_not_divided_from_tank_fail():
    t, v = tank(60e-9, 6.25e9)
    edges = 1e-9 + np.arange(11) * 5.0e-9
    with pytest.raises(MeasureError):
        cycle_counts(t, v, edges)


def test_missing_tank_or_edges_fail():
    t, v = tank(60e-9)
    edges = divided([31] * 10)
    with pytest.raises(MeasureError):
        cycle_counts(t, np.zeros_like(v), edges)
    with pytest.raises(MeasureError):
        cycle_counts(t, np.full_like(v, np.nan), edges)
    with pytest.raises(MeasureError):
        cycle_counts(t, v, edges[:1])
    with pytest.raises(MeasureError):
        cycle_counts(t[: len(t) // 2], v[: len(t) // 2], edges)
    with pytest.raises(MeasureError):
        count_errors([], 31)


def steps_at(t, events, heights, tau=10e-9):
    """vctrl with a step at each event that decays towards the integrator."""
    v = np.full_like(t, 0.6)
    for when, height in zip(events, heights):
        later = t >= when
        v[later] += height * (0.05 + 0.95 * np.exp(-(t[later] - when) / tau))
    return v


def test_levels_follow_charge_sign():
    t = np.arange(0, 30e-9, 5e-12)
    ref = 2e-9 + np.arange(5) * 5e-9
    fb = ref + 60e-12
    v = steps_at(t, fb + 0.1e-9, [6e-3, -4e-3, 5e-3, -3e-3, 2e-3])
    before, after = vctrl_levels(t, v, ref, fb, 0.4e-9, 0.5e-9)
    assert np.sign(after - before).tolist() == [1, -1, 1, -1, 1]
    assert after[0] - before[0] == pytest.approx(6e-3 * 0.96, rel=0.05)


def test_levels_need_room():
    t = np.arange(0, 30e-9, 5e-12)
    ref = 2e-9 + np.arange(5) * 5e-9
    with pytest.raises(MeasureError):
        vctrl_levels(t, np.full_like(t, 0.6), ref - 1.9e-9, ref - 1.9e-9, 0.4e-9, 0.5e-9)
    with pytest.raises(MeasureError):
        vctrl_levels(t, np.full_like(t, 0.6), ref, ref[:-1], 0.4e-9, 0.5e-9)
    with pytest.raises(MeasureError):
        vctrl_levels(t, np.full_like(t, 0.6), ref, ref + 4.8e-9, 0.4e-9, 0.5e-9)


def test_lag_driven_back():
    offsets = np.array([60, 56, 52, 49, 46]) * 1e-12
    before = np.array([0.600, 0.604, 0.607, 0.609, 0.611])
    after = before + 0.005
    result = correction(offsets, before, after, 1, 1e-12)
    assert not result.failed
    assert result.start == pytest.approx(60e-12)
    assert result.end == pytest.approx(46e-12)
    assert result.vctrl_change == pytest.approx(0.016)


def test_lead_driven_back():
    offsets = np.array([-60, -57, -53, -50, -47]) * 1e-12
    before = np.array([0.611, 0.607, 0.604, 0.601, 0.599])
    after = before - 0.005
    assert not correction(offsets, before, after, 1, 1e-12).failed


def test_wrong_sign_is_caught():
    offsets = np.array([60, 56, 52, 49, 46]) * 1e-12
    before = np.full(5, 0.6)
    after = before - 0.005
    result = correction(offsets, before, after, 1, 1e-12)
    assert result.failed and result.wrong_steps == 5
    assert not correction(offsets, before, after, -1, 1e-12).failed
    after[2] = 0.605
    assert correction(offsets, before, after, -1, 1e-12).wrong_steps == 1


def test_growth_both_orders():
    before = np.full(5, 0.6)
    up = before + 0.005
    down = before - 0.005
    assert not correction(np.array([60, 58, 57, 55, 50]) * 1e-12, before, up, 1, 1e-12).failed
    assert correction(np.array([50, 55, 57, 58, 60]) * 1e-12, before, up, 1, 1e-12).grows
    assert not correction(np.array([-60, -58, -57, -55, -50]) * 1e-12, before, down, 1, 1e-12).failed
    assert correction(np.array([-50, -55, -57, -58, -60]) * 1e-12, before, down, 1, 1e-12).grows
    assert not correction(np.array([50, 50.5]) * 1e-12, before[:2], up[:2], 1, 1e-12).grows


def test_garbled_correction_input_fails():
    before = np.full(5, 0.6)
    with pytest.raises(MeasureError):
        correction(np.zeros(5), before, before + 0.005, 1, 1e-12)
    with pytest.raises(MeasureError):
        correction(np.full(4, 60e-12), before, before + 0.005, 1, 1e-12)
    with pytest.raises(MeasureError):
        correction(np.full(5, 60e-12), before, before + 0.005, 0, 1e-12)
    with pytest.raises(MeasureError):
        correction(np.full(1, 60e-12), before[:1], before[:1], 1, 1e-12)


# bench helpers

CELLS = """
* cells
.subckt lpf vctrl vtune vss
XR1 vctrl zero vss rppd w=1u
+ l=6u
XC1 zero vss cap_cmim w=10u l=10u ; main capacitor
Cw_zero zero vss 4f
.ends lpf
.subckt coil p n ct vss
Lhalf_p p mid_p 0.33n
Lhalf_n mid_n n 0.33n
Rhalf_p mid_p ct 1.9
Rhalf_n ct mid_n 1.9
.ends coil
.subckt vco vtune tank_p tank_n vdd vss
XMpair tank_p tank_n tail vss sg13_lv_nmos w=9u l=0.13u
.ends vco
"""
TOP = """
.subckt ormeld vdd vss
Xlpf vctrl vtune vss lpf
Xcoil tank_p tank_n vdd vss coil
Xvco vtune tank_p tank_n vdd vss vco
.ends ormeld
"""


def test_netlist_reader():
    cells = cycles_bench.read_subckts(CELLS)
    assert cells["lpf"]["ports"] == ["vctrl", "vtune", "vss"]
    assert cells["lpf"]["inner"] == {"zero"}
    assert cells["coil"]["inductors"] == [("p", "mid_p"), ("mid_n", "n")]
    assert cells["vco"]["inner"] == {"tail"}
    top = cycles_bench.read_subckts(TOP)["ormeld"]
    assert ("xlpf", "lpf", ["vctrl", "vtune", "vss"]) in top["instances"]


def test_design_names():
    design = cycles_bench.Design(CELLS, TOP)
    assert design.filter_nodes == ["xdut.vctrl", "xdut.vtune", "xdut.xlpf.zero"]
    assert design.unpinned == {"xdut.xcoil.mid_p", "xdut.xcoil.mid_n"}
    assert ("xdut.tank_p", "xdut.xcoil.mid_p") in design.inductors
    assert design.oscillator_nodes == {"xdut.xvco.tail"}
    assert "xdut.tank_n" in design.nodes


def test_design_refuses_unknown_tank():
    with pytest.raises(RuntimeError):
        cycles_bench.Design(CELLS.replace("Lhalf_p p mid_p", "Lhalf_p p n"), TOP)
    with pytest.raises(RuntimeError):
        cycles_bench.Design(CELLS, TOP.replace("Xlpf vctrl vtune vss lpf\n", ""))
    with pytest.raises(RuntimeError):
        cycles_bench.Design(CELLS, TOP.replace(" vco\n", " nokit\n"))


def coil_run(first, second):
    """Coil voltages that dip towards zero at 1 ns and at 2 ns, by the given depths."""
    t = np.arange(0, 3e-9, 3.2e-12)
    dip = np.where(t < 1.5e-9, first, second) + 0.4 * np.abs(np.sin(math.pi * (t - 1e-9) / 1e-9))
    return {"time": t, "xdut.tank_p": dip, "xdut.xcoil.mid_p": np.zeros_like(t),
            "v(xdut.xcoil.mid_n)": np.zeros_like(t), "xdut.tank_n": -dip}


def test_quiet_instant_takes_the_deepest_dip_either_order():
    pairs = [("xdut.tank_p", "xdut.xcoil.mid_p"), ("xdut.xcoil.mid_n", "xdut.tank_n")]
    assert cycles_bench.quiet_instant(coil_run(0.0, 0.05), pairs, 0.5e-9, 2.5e-9) == pytest.approx(1e-9, abs=2e-12)
    assert cycles_bench.quiet_instant(coil_run(0.05, 0.0), pairs, 0.5e-9, 2.5e-9) == pytest.approx(2e-9, abs=2e-12)
    with pytest.raises(MeasureError):
        cycles_bench.quiet_instant(coil_run(0.0, 0.0), pairs, 3.5e-9, 4e-9)
    with pytest.raises(MeasureError):
        cycles_bench.quiet_instant({"time": np.arange(3) * 1e-9}, pairs, 0, 2e-9)
