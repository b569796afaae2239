from dataclasses import replace

import numpy as np
import pytest

from filter_margin import margins
from ormeld.loop import Filter, Loop, filter_response, gain_for_bandwidth, unity_gain
from ormeld.measure import MeasureError


def write_response(path, loop):
    freq = np.logspace(5, 8, 121)
    z = filter_response(loop, freq)
    rows = "".join(f" {f:.10e} {v.real:.10e} {v.imag:.10e}\n" for f, v in zip(freq, z))
    path.write_text(" frequency zr zi\n" + rows)


def test_margins_of_a_known_filter(tmp_path):
    loop = Loop(c_varactor=0.57e-12)
    write_response(tmp_path / "lpf_ac.dat", loop)
    found = margins(tmp_path / "lpf_ac.dat")
    # the margin falls past the phase peak, so 2.4 MHz is the worst of the three
    assert found["min"] == found["high"]
    assert found["low"] > found["high"]
    for name, crossover in (("mid", 2.0e6), ("high", 2.4e6)):
        tuned = replace(loop, icp=gain_for_bandwidth(loop, crossover) / loop.kv_hz_per_v)
        assert found[name] == pytest.approx(unity_gain(tuned)[1], abs=0.05)


def test_margins_pick_the_lowest_whichever_crossover(tmp_path):
    # a zero near the crossovers leaves the phase still rising there, so 1.6 MHz is worst
    loop = Loop(loopfilter=Filter(r1=1e3, c1=60e-12, c2=1.5e-12, r3=8e3, c3=0.25e-12))
    write_response(tmp_path / "lpf_ac.dat", loop)
    found = margins(tmp_path / "lpf_ac.dat")
    assert found["min"] == found["low"] < found["high"]


def test_margins_refuse_missing_and_garbled_files(tmp_path):
    with pytest.raises(MeasureError):
        margins(tmp_path / "lpf_ac.dat")
    (tmp_path / "lpf_ac.dat").write_text(" frequency zr\n 1e5 1\n 1e6 2\n")
    with pytest.raises(MeasureError):
        margins(tmp_path / "lpf_ac.dat")
