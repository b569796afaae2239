import subprocess
import sys

import pytest

from ormeld import cosim
from ormeld.measure import crossings, read_wrdata

VDD = 1.2


def log(message):
    print(f"test_cosim: {message}", file=sys.stderr, flush=True)


def test_build_command_takes_the_preset():
    command = cosim.build_command(5, 11, 32, ["logic.sv"])
    assert command[:3] == ["ngspice", "vlnggen", "--"]
    assert "-GBAND=5" in command and "-GCODE=11" in command and "-GN_SEL=1" in command
    assert "-march=native" not in " ".join(command)
    assert cosim.build_command(0, 0, 31, ["logic.sv"]).count("-GN_SEL=0") == 1


@pytest.mark.parametrize("band, code, n", [(8, 0, 31), (-1, 0, 31), (0, 32, 31), (0, 0, 30), (0, 0, 33)])
def test_build_command_refuses_out_of_range(band, code, n):
    with pytest.raises(cosim.CosimError):
        cosim.build_command(band, code, n, ["logic.sv"])


def test_sources_need_the_logic(tmp_path):
    (tmp_path / "other.sv").write_text("module other; endmodule\n")
    with pytest.raises(cosim.CosimError):
        cosim.sources(tmp_path)


def test_preset_levels_match_the_wrapper():
    bits = cosim.preset_levels(5, 11, 32)
    assert set(bits) == set(cosim.OUTPUTS)
    assert [bits[f"band{k}"] for k in range(3)] == [1, 0, 1]
    assert [bits[f"code{k}"] for k in range(5)] == [1, 1, 0, 1, 0]
    assert (bits["s0"], bits["s1"], bits["clear"], bits["pfd_en"]) == (0, 1, 1, 0)
    assert (cosim.preset_levels(0, 0, 31)["s0"], cosim.preset_levels(0, 0, 31)["s1"]) == (1, 0)


def test_deck_lines_order_and_hold():
    preset = cosim.preset_levels(5, 11, 32)
    lines = cosim.deck_lines(VDD, preset).splitlines()
    instance = next(line for line in lines if line.startswith("Alogic "))
    outputs = instance.split("] [")[1].rstrip("] ormeld_logic_cosim").split()
    assert outputs[0] == "d_band2" and outputs[-1] == "d_lock" and len(outputs) == 17
    assert "Rlogic_pfd_en pfd_en_cell pfd_en 1000" in lines
    assert "Bpreset_band2 band2_cell 0 v = time < 1e-10 ? 1.2 : v(band2_logic)" in lines
    assert "Bpreset_band1 band1_cell 0 v = time < 1e-10 ? 0 : v(band1_logic)" in lines
    assert any("delay=1e-11" in line for line in lines)
    assert any("in_low=0.6 in_high=0.6" in line for line in lines)

    held = cosim.deck_lines(VDD, preset, pfd_held=True).splitlines()
    assert not any(line.startswith("Rlogic_pfd_en") for line in held)
    assert "Rpfd_en_held pfd_en 0 1000" in held
    with pytest.raises(cosim.CosimError):
        cosim.deck_lines(VDD, {"band0": 1})


DECK = """d_cosim hookup
.include cosim.spice
Vclk clk_logic 0 pulse(0 {vdd} 2n 50p 50p 4.95n 10n)
Vflag_up flag_up 0 0
Vflag_dn flag_dn 0 0
Vcnt_clk cnt_clk 0 0
Vcnt_q0 cnt_q0 0 0
Vcnt_q1 cnt_q1 0 0
{loads}
.tran 10p 130n
.control
run
set wr_singlescale
set wr_vecnames
wrdata pins.dat {pins}
.endc
.end
"""


def test_logic_answers_through_the_bridges(tmp_path):
    pins = [f"band{k}" for k in range(3)] + [f"code{k}" for k in range(5)] + ["s0", "s1", "force", "pfd_en",
                                                                           "clear", "lock"]
    log("building the wrapper and the logic with band 5, code 11, N 32")
    library = cosim.build(tmp_path, 5, 11, 32, log=log)
    assert library.exists()
    (tmp_path / "cosim.spice").write_text(cosim.deck_lines(VDD, cosim.preset_levels(5, 11, 32)))
    loads = "\n".join(f"C{name} {name} 0 10f" for name in pins if name != "lock")
    (tmp_path / "hookup.sp").write_text(DECK.format(vdd=VDD, loads=loads,
                                                    pins=" ".join(f"v({p})" for p in pins)))
    log("running the hookup deck")
    result = subprocess.run(["ngspice", "-b", "hookup.sp"], cwd=tmp_path, capture_output=True, text=True)
    assert result.returncode == 0, result.stdout[-2000:]
    data = read_wrdata(tmp_path / "pins.dat")
    t = data["time"]

    # the preset holds from the operating point, with the monitor cleared
    expected = {"band0": 1, "band1": 0, "band2": 1, "code0": 1, "code1": 1, "code2": 0, "code3": 1,
                "code4": 0, "s0": 0, "s1": 1, "force": 0, "pfd_en": 0, "clear": 1}
    for when in (0.0, 0.5e-9, 1.5e-9):
        index = t.searchsorted(when)
        for name, bit in expected.items():
            assert (data[f"v({name})"][index] > VDD / 2) == bool(bit), (name, when)

    # the logic takes over with the same settings and enables the detector
    enables = crossings(t, data["v(pfd_en)"], VDD / 2)
    assert len(enables) == 1 and 40e-9 < enables[0] < 120e-9
    for name, bit in expected.items():
        if name not in ("pfd_en", "clear"):
            assert (data[f"v({name})"][-1] > VDD / 2) == bool(bit), name
    assert data["v(lock)"][-1] < VDD / 2
