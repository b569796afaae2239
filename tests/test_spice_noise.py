import numpy as np
import pytest

from ormeld import spice_noise
from ormeld.spice_noise import NoiseDataError

FREQ = [1e3, 1e6, 1e9]
R1 = [2e-9, 2e-9, 1e-9]
R3_BODY = [3e-9, 3e-9, 2e-9]
M1 = [4e-9, 1e-9, 1e-10]


def raw_text(vectors, points=3):
    lines = ["Title: * test", "Date: today", "Plotname: Noise Spectral Density Curves", "Flags: real",
             f"No. Variables: {len(vectors)}", f"No. Points: {points}", "Variables:"]
    lines += [f"\t{k}\t{name}\tvoltage-density" for k, (name, _) in enumerate(vectors)]
    lines.append("Values:")
    for point in range(points):
        lines.append(f" {point}\t{vectors[0][1][point]:.12e}")
        lines += [f"\t{values[point]:.12e}" for _, values in vectors[1:]]
        lines.append("")
    return "\n".join(lines) + "\n"


def vectors(total_scale=1.0):
    r3 = np.array(R3_BODY)
    m1 = np.array(M1)
    total = np.sqrt(np.array(R1) ** 2 + r3 ** 2 + m1 ** 2) * total_scale
    return [("frequency", FREQ), ("inoise_spectrum", [1.0, 1.0, 1.0]), ("onoise_spectrum", total),
            ("onoise_n.xlpf.xr1a.nr1", R1), ("onoise_n.xlpf.xr3.nr1", r3),
            ("onoise_n.xlpf.xr3.nr1_body", r3), ("onoise_n.xlpf.xr3.nr1_body", 0 * r3),
            ("onoise_n.xvforce.xmsw.nsg13_lv_pmos", m1), ("onoise_n.xvforce.xmsw.nsg13_lv_pmos_flicker", m1)]


def test_devices_and_groups(tmp_path):
    print("device totals found among their parts, summed into R1, R3 and the rest")
    path = tmp_path / "noise.raw"
    path.write_text(raw_text(vectors()))
    freq, devices = spice_noise.device_spectra(spice_noise.read_raw(path))
    assert list(freq) == FREQ
    assert sorted(devices) == ["n.xlpf.xr1a.nr1", "n.xlpf.xr3.nr1", "n.xvforce.xmsw.nsg13_lv_pmos"]
    groups = spice_noise.group(devices, [("R1", ["xlpf.xr1"]), ("R3", ["xlpf.xr3"])], "other")
    assert np.allclose(groups["R1"], np.array(R1) ** 2)
    assert np.allclose(groups["R3"], np.array(R3_BODY) ** 2)
    assert np.allclose(groups["other"], np.array(M1) ** 2)


def test_total_mismatch_and_garbled_files_raise(tmp_path):
    print("devices that miss the total, a truncated file and a missing file raise")
    path = tmp_path / "noise.raw"
    path.write_text(raw_text(vectors(total_scale=1.2)))
    with pytest.raises(NoiseDataError):
        spice_noise.device_spectra(spice_noise.read_raw(path))
    path.write_text(raw_text(vectors())[:-40])
    with pytest.raises(NoiseDataError):
        spice_noise.read_raw(path)
    path.write_text(raw_text(vectors()).replace("2.000000000000e-09", "x"))
    with pytest.raises(NoiseDataError):
        spice_noise.read_raw(path)
    with pytest.raises(NoiseDataError):
        spice_noise.read_raw(tmp_path / "missing.raw")
    only_total = [v for v in vectors() if not v[0].startswith("onoise_n")]
    path.write_text(raw_text(only_total))
    with pytest.raises(NoiseDataError):
        spice_noise.device_spectra(spice_noise.read_raw(path))
