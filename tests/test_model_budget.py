import math
import re
from dataclasses import dataclass, replace

import numpy as np
import pytest

from ormeld import budget, calibration, spur
from ormeld.loop import Filter, vtune_impedance
from ormeld.varactor_bias import BiasError, BiasNoise

import model_bench as bench


BIAS_FREQ = np.logspace(4, 8, 41)
# 2 Hz/sqrt(Hz) of frequency noise from the varactor bias, with a flicker corner at 100 kHz
BIAS = BiasNoise(BIAS_FREQ, 4.0 * (1 + 1e5 / BIAS_FREQ), {"shift": 1.8e8}, {})


@dataclass(frozen=True)
class StubOscillator:
    carrier_hz: float
    sources: dict
    pushing_hz_per_v: float
    isf_rms: float = 0.36
    isf_dc: float = 0.0
    q_max_c: float = 3.8e-13
    tail_freq: np.ndarray = None
    tail_spectra: dict = None
    hertz_per_amp: float = 0.0
    charge_per_amp: float = 0.0
    bias: BiasNoise = BIAS


def test_edge_runs_hold_each_node_only_during_its_own_runs():
    print("every held node gets a probe and a hold, closed for its edge's run and opened after")
    text = bench.edge_runs(2, 1.2)
    sources, edges = bench.EDGE_PARTS[2]
    holds = dict(re.findall(r"^Vp(\d+) (\S+) hn\d+ 0$", text, re.M))
    assert sorted(holds.values()) == sorted({n for _, _, node, h in edges for n in [node, *h] if n not in sources})
    for name, _, node, held in edges:
        run = text.split(f"* {name}\n")[1].split("\n\n")[0]
        k = next(k for k, n in holds.items() if n == node)
        assert f"alter vh{k} dc = 0.6" in run and f"noise v(hm{k}) vh{k}" in run
        closed = re.findall(r"alter rh(\d+) = 1e-3", run)
        opened = re.findall(r"alter rh(\d+) = 1e12", run)
        assert sorted(closed) == sorted(opened) and len(closed) == len([n for n in held if n not in sources]) + 1
    assert "alter vpre dc = 1.2" in text.split("* counter_q0\n")[1].split("\n\n")[0]


def budget_inputs(bench):
    freq = np.logspace(3, 11, 81)
    blocks = {"edges": [], "filter": Filter(r1=7e3, c1=60e-12, c2=1.5e-12, r3=8e3, c3=0.01e-12),
              "detector": {"reset": 150e-12}}
    point = {"n": 31, "band": 3, "code": 11, "v_lock": 0.6, "kv": 430e6, "icp": 140e-6, "load": 0.69e-12}
    pump = (freq, {"pump": np.full(freq.shape, 1e-22)})
    loop_filter = (freq, {"R1": np.full(freq.shape, 1e-16)})
    oscillator = StubOscillator(6.2e9, {"pair": (5.0, 4.0)}, -330e6)
    return blocks, point, pump, loop_filter, oscillator


def test_budget_weights_the_pump_by_its_duty_and_takes_the_oscillator_as_measured():
    print("white pump noise counts times t_reset / T_ref; oscillator and pushing enter behind 1/(1+G)")
    blocks, point, pump, loop_filter, oscillator = budget_inputs(bench)
    result = bench.noise_budget(point, blocks, pump, loop_filter, oscillator)
    rows = {row.name: row for row in result.rows}
    assert set(rows) == {"reference -150 dBc/Hz assumed", "pump", "R1", "oscillator pair", "supply pushing",
                         "varactor bias"}
    loop = bench.locked_loop(point, blocks)
    freq = result.freq
    duty = 150e-12 * 200e6
    expected = budget.shaping(loop, freq, budget.INPUT) * 1e-22 * duty * (2 * math.pi / 140e-6) ** 2
    # the gate's 100 harmonics hold 97 % of a white spectrum's share
    assert rows["pump"].variance == pytest.approx(budget.integrate(freq, expected), rel=0.05)
    assert rows["pump"].variance < budget.integrate(freq, expected)
    behind = budget.shaping(loop, freq, budget.OSCILLATOR)
    assert rows["oscillator pair"].variance == pytest.approx(
        budget.integrate(freq, behind * (5.0 / freq ** 2 + 4.0 / freq ** 3)))
    assert rows["supply pushing"].variance == pytest.approx(
        budget.integrate(freq, behind * (330e6 * 30e-9 / freq) ** 2))
    assert result.carrier_hz == pytest.approx(31 * 200e6)


def test_budget_takes_the_varactor_bias_as_frequency_noise(capsys):
    print("the bias's frequency noise S_f enters behind 1/(1+G) as S_f / f^2, and the item fails without it")
    blocks, point, pump, loop_filter, oscillator = budget_inputs(bench)
    result = bench.noise_budget(point, blocks, pump, loop_filter, oscillator)
    rows = {row.name: row for row in result.rows}
    freq = result.freq
    behind = budget.shaping(bench.locked_loop(point, blocks), freq, budget.OSCILLATOR)
    expected = budget.integrate(freq, behind * 4.0 * (1 + 1e5 / freq) / freq ** 2)
    assert rows["varactor bias"].variance == pytest.approx(expected, rel=1e-3)
    assert rows["varactor bias"].kind == budget.OSCILLATOR

    # the item and the jitter without it, from a budget whose other rows are known
    bench.report_varactor_bias({31: result})
    figures = dict(line.split(" = ") for line in capsys.readouterr().out.split("\n") if " = " in line)
    assert float(figures["varactor_bias_n31_fs"]) == pytest.approx(rows["varactor bias"].jitter_s * 1e15, abs=0.006)
    others = sum(row.variance for row in result.rows if row.name != "varactor bias")
    assert math.sqrt(others) / (2 * math.pi * result.carrier_hz) == pytest.approx(
        result.jitter_s * math.sqrt(1 - rows["varactor bias"].share), rel=1e-9)

    with pytest.raises(BiasError):
        bench.noise_budget(point, blocks, pump, loop_filter, replace(oscillator, bias=None))
    stripped = replace(result, rows=[row for row in result.rows if row.name != "varactor bias"])
    with pytest.raises(bench.SimulationError):
        bench.report_varactor_bias({31: stripped})


def test_check_nodes_refuses_a_node_that_the_cell_lacks(tmp_path):
    print("an internal node that the cell holds passes, a renamed one fails")
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt counters pre_out s0 s1 mc fb_pre vdd vss\nXMd7 p1 dy vdd vdd sg13_lv_pmos w=0.6u\n"
                       ".ends counters\n.subckt cp up vctrl vdd vss\nXMa replica vbnc vss vss sg13_lv_nmos\n.ends cp\n")
    bench.check_nodes(netlist, ["xcnt.dy", "xcnt.p1", "fb_pre", "xcp.replica", "xcp.vbnc"])
    with pytest.raises(bench.SimulationError):
        bench.check_nodes(netlist, ["xcnt.d"])
    with pytest.raises(bench.SimulationError):
        bench.check_nodes(netlist, ["xpfd.upb_core"])


def tail_oscillator(charge_per_amp):
    freq = np.logspace(4, 8, 41)
    return StubOscillator(6.2e9, {"bias": (1e-3, 0.0)}, -330e6, tail_freq=freq,
                          tail_spectra={"bias": 5e-20 + 2e-14 / freq}, hertz_per_amp=-2e9,
                          charge_per_amp=charge_per_amp)


def test_budget_carries_the_tail_current_through_both_paths():
    print("the tail current's whole spectrum through df/dI and through vtune's filter, summed with its sign")
    blocks, point, pump, loop_filter, _ = budget_inputs(bench)
    oscillator = tail_oscillator(2e-13)
    result = bench.noise_budget(point, blocks, pump, loop_filter, oscillator)
    rows = {row.name: row for row in result.rows}
    loop = bench.locked_loop(point, blocks)
    freq = result.freq
    transfer = -2e9 - 430e6 * vtune_impedance(loop, freq) * 2j * math.pi * freq * 2e-13
    current = 5e-20 + 2e-14 / freq
    expected = budget.shaping(loop, freq, budget.OSCILLATOR) * (1e-3 + np.abs(transfer) ** 2 * current) / freq ** 2
    assert rows["oscillator bias"].variance == pytest.approx(budget.integrate(freq, expected), rel=2e-3)

    # held alone, the white and flicker parts add up to the whole
    held = bench.tail_budget(point, blocks, replace(oscillator, charge_per_amp=0.0))
    assert held["white"] ** 2 + held["flicker"] ** 2 == pytest.approx(held["total"] ** 2, rel=1e-9)
    assert held["vtune"] == 0.0

    # charge that the varactors take from vtune lowers it and the frequency, so it adds to a negative df/dI
    taken = bench.tail_budget(point, blocks, oscillator)
    given = bench.tail_budget(point, blocks, replace(oscillator, charge_per_amp=-2e-13))
    assert taken["vtune"] == pytest.approx(given["vtune"], rel=1e-9) and taken["vtune"] > 0
    assert given["total"] < held["total"] < taken["total"]


def test_tail_budget_fails_without_tail_sources():
    blocks, point, _, _, oscillator = budget_inputs(bench)
    with pytest.raises(Exception):
        bench.tail_budget(point, blocks, replace(tail_oscillator(0.0), tail_spectra={}))
    with pytest.raises(Exception):
        bench.tail_budget(point, blocks, oscillator)


def test_supply_spur_takes_the_worse_n_in_either_order(capsys):
    print("10 mV on vdd through each N's pushing beside the pump's ripple; the worse N is printed last")
    blocks, point, _, _, _ = budget_inputs(bench)
    code = calibration.CAL_CODE
    blocks["pump"] = {"up": {code: 140e-6}, "down": {code: 140e-6}}
    blocks["detector"]["ripple"] = np.array([0.06e-6, 0.1e-6, 0.1e-6])
    points = {31: point, 32: dict(point, n=32, kv=380e6)}
    for pushing in ((-330e6, -280e6), (-280e6, -330e6)):
        noise = {("oscillator", n): tail_oscillator(0.0) for n in points}
        noise = {key: replace(value, pushing_hz_per_v=pushing[key[1] - 31]) for key, value in noise.items()}
        bench.report_supply_spur(points, blocks, noise)
        figures = dict(line.split(" = ") for line in capsys.readouterr().out.split("\n") if " = " in line)
        levels = {}
        for n, p in points.items():
            ripple = abs(0.06e-6 * bench.filter_response(bench.locked_loop(p, blocks), 200e6))
            levels[n] = spur.supply_spur_dbc(p["kv"], ripple, pushing[n - 31], 10e-3, 200e6)
            assert float(figures[f"spur_supply_n{n}_dbc"]) == pytest.approx(levels[n], abs=0.006)
        assert float(figures["spur_supply_dbc"]) == pytest.approx(max(levels.values()), abs=0.006)
        assert levels[31 if pushing[0] == -330e6 else 32] == max(levels.values())
        assert max(levels.values()) == pytest.approx(20 * math.log10(3.3e6 / 4e8), abs=0.05)
