from pathlib import Path

import pytest

import settle_bench

ROOT = Path(__file__).resolve().parents[1]

BEHAVIOUR = "Xosc vtune band0 band1 band2 s0 s1 fb_pre vdd vss osc_divider k0=6.2e9"


def elements(text):
    return [line.split() for line in settle_bench.join_lines(text) if line.split()]


def test_settle_top_replaces_the_oscillator_path():
    top = (ROOT / "ip/ormeld.spice").read_text()
    result = elements(settle_bench.settle_top(top, BEHAVIOUR))
    names = [words[0] for words in result]
    header = next(words for words in result if words[0] == ".subckt")
    assert header[1] == "ormeld_settle"
    assert "out_p" not in header and "out_n" not in header
    assert not set(settle_bench.OSCILLATOR_PATH) & set(names)
    assert "Xosc" in names and names[-1] == ".ends"

    # every block that stays keeps its own line
    kept = [words[0] for words in elements(top) if words[0].startswith("X")
            and words[0] not in settle_bench.OSCILLATOR_PATH]
    assert kept and all(name in names for name in kept)

    # wire loads go with their nets, and fb_pre keeps its own
    loads = {words[1] for words in result if words[0].startswith("Cw_")}
    assert "fb_pre" in loads and "vtune" in loads
    assert not loads & {"tank_p", "tank_n", "pre_p", "pre_n", "obuf_p", "obuf_n", "pre_out", "mc"}


def test_settle_top_refuses_a_changed_top():
    top = (ROOT / "ip/ormeld.spice").read_text()
    with pytest.raises(settle_bench.BenchError):
        settle_bench.settle_top(top.replace("Xbufout", "Xbuffer2"), BEHAVIOUR)
    with pytest.raises(settle_bench.BenchError):
        settle_bench.settle_top(top.replace(".subckt ormeld ", ".subckt other "), BEHAVIOUR)


def preset_with(poly):
    from ormeld import fit

    curve = fit.Curve(2, poly, 0.4, 0.8, 2, [])
    return settle_bench.Preset(31, 2, 14, 0.6, curve, 0.4e-12, dict)


def test_behaviour_line_carries_every_term():
    from numpy.polynomial import Polynomial

    poly = Polynomial.fit([0.4, 0.5, 0.6, 0.7, 0.8], [6.10e9, 6.16e9, 6.20e9, 6.23e9, 6.25e9], 4)
    line = settle_bench.behaviour_line(preset_with(poly))
    params = dict(word.split("=") for word in line.split() if "=" in word)
    value = sum(float(params[f"k{k}"]) * 0.63 ** k for k in range(5))
    assert value == pytest.approx(float(poly(0.63)), abs=1.0)
    assert "k5" not in params and params["c_vtune"] == "4e-13"


def test_behaviour_line_refuses_a_long_polynomial():
    from numpy.polynomial import Polynomial

    with pytest.raises(settle_bench.BenchError):
        settle_bench.behaviour_line(preset_with(Polynomial([6.2e9, 4e8, 1e7, 1e6, 1e5, 1e4, 1e3])))
