"""Logic co-simulation in ngspice through d_cosim"""

import shutil
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
WRAPPER = ROOT / "bench/cosim/ormeld_cosim.sv"
RTL = ROOT / "rtl"
LIBRARY = "ormeld_cosim.so"

# Node order of the two d_cosim vectors, top bit first
INPUTS = ("clk_logic", "flag_up", "flag_dn", "cnt_clk", "cnt_q0", "cnt_q1")
OUTPUTS = ("band2", "band1", "band0", "code4", "code3", "code2", "code1", "code0", "s1", "s0",
           "force", "cal_up", "cal_dn", "pfd_en", "gate", "clear", "lock")

# A size-2 logic buffer: about 1 kOhm out, 50 ps edges into its pin load
CELL_OHM = 1e3
EDGE_S = 50e-12
BRIDGE_DELAY_S = 10e-12
COSIM_DELAY_S = 10e-12

# d_cosim answers only after the first time step, so the operating point is
# solved with the outputs at their preset levels, held for this long
PRESET_HOLD_S = 100e-12

# Pin loads of the logic's inputs, clock tree included
INPUT_LOAD_F = {"clk_logic": 20e-15}
DEFAULT_INPUT_LOAD_F = 5e-15


class CosimError(RuntimeError):
    pass


def sources(rtl=RTL):
    """The logic's SystemVerilog files."""
    found = sorted(Path(rtl).glob("*.sv"))
    if not any(path.name == "ormeld_logic.sv" for path in found):
        raise CosimError(f"no ormeld_logic.sv in {rtl}")
    return found


def build_command(band, code, n, files):
    if not 0 <= band <= 7 or not 0 <= code <= 31:
        raise CosimError(f"band {band} or code {code} is out of range")
    if n not in (31, 32):
        raise CosimError(f"N must be 31 or 32, not {n}")
    return ["ngspice", "vlnggen", "--", "--top-module", "ormeld_cosim",
            f"-GBAND={band}", f"-GCODE={code}", f"-GN_SEL={n - 31}",
            str(WRAPPER), *map(str, files)]


def build(folder, band, code, n, files=None, log=None):
    """Compile the wrapper and the logic into a d_cosim library in folder."""
    folder = Path(folder)
    files = sources() if files is None else list(files)
    command = build_command(band, code, n, files)

    # build in a clean folder of its own
    work = folder / "cosim_build"
    shutil.rmtree(work, ignore_errors=True)
    work.mkdir(parents=True)
    with open(folder / "cosim_build.log", "w") as out:
        result = subprocess.run(command, cwd=work, stdout=out, stderr=subprocess.STDOUT)

    # vlnggen names its library after the first file ending in .v, so a .sv
    # wrapper leaves it as a bare ".so"
    built = work / ".so"
    if result.returncode != 0 or not built.exists():
        raise CosimError(f"vlnggen failed; see {folder / 'cosim_build.log'}")
    library = folder / LIBRARY
    built.replace(library)
    if log:
        log(f"cosim: built {library.name} with band {band}, code {code}, N {n}")
    return library


def preset_levels(band, code, n):
    """Output bits that the wrapper holds until the logic enables the detector."""
    bits = {f"band{k}": band >> k & 1 for k in range(3)}
    bits.update({f"code{k}": code >> k & 1 for k in range(5)})
    bits.update({"s0": int(n == 31), "s1": int(n == 32), "force": 0, "cal_up": 0, "cal_dn": 0,
                 "pfd_en": 0, "gate": 0, "clear": 1, "lock": 0})
    return bits


def deck_lines(vdd, preset, library=LIBRARY, pfd_held=False):
    """Bridges, the d_cosim instance and pin loads, as SPICE lines.

    The logic's outputs appear on nodes NAME_logic and drive nets named as the
    ports of ormeld through a logic cell's resistance. The lock output drives
    the node lock. preset holds each output's level (from preset_levels) for
    the operating point and the first PRESET_HOLD_S of the run. With pfd_held
    the detector's enable pin is held low while the logic's own enable still
    shows on pfd_en_logic.
    """
    if set(preset) != set(OUTPUTS):
        raise CosimError("the preset must give every output of the logic")
    digital_in = [f"d_{name}" for name in INPUTS]
    digital_out = [f"d_{name}" for name in OUTPUTS]
    driven = [f"{name}_logic" for name in OUTPUTS]
    lines = ["* logic in d_cosim, behavioural bench wrapper",
             f".model ormeld_logic_cosim d_cosim simulation=\"./{library}\" delay={COSIM_DELAY_S:g}",
             f"Alogic [{' '.join(digital_in)}] [{' '.join(digital_out)}] ormeld_logic_cosim",
             "",
             "* analog to logic at half the supply",
             f".model logic_in adc_bridge in_low={vdd / 2:.6g} in_high={vdd / 2:.6g}"
             f" rise_delay={BRIDGE_DELAY_S:g} fall_delay={BRIDGE_DELAY_S:g}",
             f"Alogic_in [{' '.join(INPUTS)}] [{' '.join(digital_in)}] logic_in",
             "",
             "* logic to analog through the edges of a logic cell",
             f".model logic_out dac_bridge out_low=0 out_high={vdd:.6g} out_undef={vdd / 2:.6g}"
             f" t_rise={EDGE_S:g} t_fall={EDGE_S:g}",
             f"Alogic_out [{' '.join(digital_out)}] [{' '.join(driven)}] logic_out",
             "",
             "* preset levels for the operating point, then the logic",
             *(f"Bpreset_{name} {name}_cell 0 v = time < {PRESET_HOLD_S:g} ? {preset[name] * vdd:.6g} "
               f": v({name}_logic)" for name in OUTPUTS),
             "",
             "* output resistance of the logic cells"]
    for name in OUTPUTS:
        if name == "pfd_en" and pfd_held:
            lines += [f"Rpfd_en_held pfd_en 0 {CELL_OHM:g}", "Cpfd_en_logic pfd_en_logic 0 5f"]
        else:
            lines.append(f"Rlogic_{name} {name}_cell {name} {CELL_OHM:g}")
    lines += ["Clock lock 0 5f", "", "* input pins of the logic"]
    for name in INPUTS:
        lines.append(f"Clogic_{name} {name} 0 {INPUT_LOAD_F.get(name, DEFAULT_INPUT_LOAD_F):g}")
    return "\n".join(lines) + "\n"
