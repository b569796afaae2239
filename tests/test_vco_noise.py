"""Oscillator phase noise arithmetic tests"""

import math
from dataclasses import replace

import numpy as np
import pytest

from ormeld.vco_noise import (NoiseError, VcoNoise, control_vector, cycle_points, decade_points, device_psd,
                              flicker_amplitude, flicker_coefficient, fourier_fit, fourier_value, held_charge,
                              isf_dc, isf_rms, isf_samples, kick_centres, kick_schedule, kick_wave,
                              linearity_error, psd, read_noise, source_of, split_flicker, ssb_dbc, tail_parts,
                              tail_psd, tail_spectrum, tail_transfer, tank_charge, white_coefficient)

BOLTZMANN = 1.380649e-23
KELVIN = 300.0
F0 = 6.2e9
HENRY = 1e-9
AMPLITUDE = 0.56
STEP = 0.5e-12


def tank_capacitance():
    return 1 / ((2 * math.pi * F0) ** 2 * HENRY)


def kicked_tank(charges_at, c_node, end):
    """Ideal lossless differential tank, charge dq into one node at each time (dq, t).

    Between kicks the tank turns freely, so each kick moves its state by dq / c_node in the differential voltage.
    """
    omega = 2 * math.pi * F0
    time = np.arange(0, end, STEP)
    amplitude, phase = AMPLITUDE, 0.0
    tank = np.empty_like(time)
    edges = list(charges_at) + [(0.0, end + 1)]
    start = 0
    for charge, when in edges:
        stop = np.searchsorted(time, when)
        tank[start:stop] = amplitude * np.sin(omega * time[start:stop] + phase)
        if when < end:
            theta = omega * when + phase
            value = amplitude * math.sin(theta) + charge / c_node
            slope = amplitude * math.cos(theta)
            amplitude = math.hypot(value, slope)
            phase = math.atan2(value, slope) - omega * when
        start = stop
    return time, tank


# impulse sensitivity

def test_ideal_tank_kicked_at_one_node_gives_half_cosine():
    print("ideal tank: kicks into one node")
    c_diff = tank_capacitance()
    q_max = tank_charge(F0, AMPLITUDE, HENRY)
    assert q_max == pytest.approx(c_diff * AMPLITUDE)
    period = 1 / F0
    times, shares = kick_schedule(period, kicks=16, checks=0, slot_periods=6, start=1e-9)
    centres = kick_centres(times)
    charges = shares * q_max
    end = times[-1] + 6 * period
    ref_time, ref_tank = kicked_tank([], 2 * c_diff, end)
    time, tank = kicked_tank(list(zip(charges, centres)), 2 * c_diff, end)
    phases, gamma, residual = isf_samples(ref_time, ref_tank, time, tank, centres, charges, q_max, end)
    print(f"  Gamma at {len(gamma)} phases, peak {np.max(np.abs(gamma)):.4f}")
    assert gamma == pytest.approx(0.5 * np.cos(phases), abs=0.01)
    assert np.max(residual) < 1e-3
    coefficients = fourier_fit(phases, gamma, harmonics=3)
    assert isf_rms(coefficients) == pytest.approx(math.sqrt(0.125), rel=0.02)
    assert abs(isf_dc(coefficients)) < 0.005


def test_known_steps_give_known_isf_and_dc():
    print("sine with known phase steps")
    period = 1 / F0
    omega = 2 * math.pi * F0
    truth = [0.2, 0.4, -0.1]
    times, shares = kick_schedule(period, kicks=16, checks=0, slot_periods=5, start=1e-9)
    centres = kick_centres(times)
    q_max = 1e-13
    charges = shares * q_max
    time = np.arange(0, times[-1] + 5 * period, STEP)
    shift = np.zeros_like(time)
    expected_x, expected_gamma = [], []
    for centre, charge in zip(centres, charges):
        x = (omega * centre + np.interp(centre, time, shift)) % (2 * math.pi)
        gamma = truth[0] + truth[1] * math.cos(x) + truth[2] * math.sin(2 * x)
        shift[time >= centre] += gamma * charge / q_max
        expected_x.append(x)
        expected_gamma.append(gamma)
    phases, gamma, _ = isf_samples(time, np.sin(omega * time), time, np.sin(omega * time + shift), centres, charges,
                                   q_max, time[-1])
    assert phases == pytest.approx(np.array(expected_x), abs=1e-3)
    assert gamma == pytest.approx(np.array(expected_gamma), abs=2e-3)
    coefficients = fourier_fit(phases, gamma, harmonics=3)
    assert isf_dc(coefficients) == pytest.approx(0.2, abs=2e-3)
    assert isf_rms(coefficients) == pytest.approx(math.sqrt(0.04 + 0.08 + 0.005), rel=0.01)
    assert fourier_value(coefficients, [0.0])[0] == pytest.approx(0.6, abs=3e-3)


def test_delayed_edges_give_negative_steps():
    print("delayed edges lower the phase")
    omega = 2 * math.pi * F0
    time = np.arange(0, 4e-9, STEP)
    centre = 2e-9
    shift = np.where(time >= centre, -0.01, 0.0)
    _, gamma, _ = isf_samples(time, np.sin(omega * time), time, np.sin(omega * time + shift), [centre], [1e-15],
                              1e-13, time[-1])
    assert gamma[0] == pytest.approx(-1.0, rel=1e-3)


def test_reference_edge_at_the_end_of_the_run():
    print("the reference's last edge just before the end, the kicked run's just after")
    period = 1 / F0
    omega = 2 * math.pi * F0
    centre = 2e-9
    end = 24 * period + 0.008 * period
    time = np.arange(0, end, STEP)
    shift = np.where(time >= centre, -0.1, 0.0)
    ref = np.sin(omega * time)
    kicked = np.sin(omega * time + shift)
    _, gamma, _ = isf_samples(time, ref, time, kicked, [centre], [1e-15], 1e-13, end)
    assert gamma[0] == pytest.approx(-10.0, rel=1e-3)
    # an edge missing inside the run is still refused
    stopped = np.where((time > end - 2.5 * period) & (time < end - 1.5 * period), 1.0, kicked)
    with pytest.raises(NoiseError, match="no kicked edge"):
        isf_samples(time, ref, time, stopped, [centre], [1e-15], 1e-13, end)


def test_linearity_error_catches_a_doubled_response():
    x = np.linspace(0, 2 * math.pi, 20, endpoint=False)
    coefficients = fourier_fit(x, 0.5 * np.cos(x))
    assert linearity_error(coefficients, [0.3, 2.0], 0.5 * np.cos([0.3, 2.0])) < 1e-9
    assert linearity_error(coefficients, [0.0, 1.0], np.cos([0.0, 1.0])) == pytest.approx(1.0, rel=1e-6)


def test_fourier_fit_needs_cover_and_samples():
    with pytest.raises(NoiseError, match="gap"):
        fourier_fit(np.linspace(0, 3, 20), np.zeros(20))
    with pytest.raises(NoiseError, match="samples"):
        fourier_fit(np.linspace(0, 6, 8), np.zeros(8))


def test_kick_wave_carries_the_charge():
    text = kick_wave([1e-9, 2e-9], [4e-15, -8e-15])
    body = text.replace("Vkick kick_wave 0 pwl(", "").replace("+", "").replace(")", "").split()
    times = np.array([float(item[:-1]) * 1e-12 if item.endswith("p") else float(item) for item in body[0::2]])
    values = np.array([float(item) for item in body[1::2]])
    first = times < 1.5e-9
    assert np.trapezoid(values[first], times[first]) == pytest.approx(4e-15, rel=1e-4)
    assert np.trapezoid(values[~first], times[~first]) == pytest.approx(-8e-15, rel=1e-4)
    with pytest.raises(NoiseError):
        kick_wave([1e-9, 1.005e-9], [1e-15, 1e-15])


def test_control_vector_keeps_signs():
    lines = control_vector("point_gn", [0.5, -0.25, -1e-3]).splitlines()
    assert lines[0] == "let point_gn = vector(3)"
    assert [float(line.split("=")[1]) for line in lines[1:]] == [0.5, -0.25, -1e-3]


def test_kick_schedule_spreads_phases():
    period = 1 / F0
    times, shares = kick_schedule(period, kicks=20, checks=4)
    phases = np.sort((times % period) / period)
    assert np.max(np.diff(phases)) < 0.12
    assert list(shares[:20]) == [0.01] * 20 and list(shares[20:]) == [-0.02] * 4


# phase noise from the weighted device noise

def test_tank_resistance_gives_textbook_phase_noise():
    print("LC tank with its parallel resistance alone")
    resistance = 415.0
    c_diff = tank_capacitance()
    q_max = tank_charge(F0, AMPLITUDE, HENRY)
    x = np.linspace(0, 2 * math.pi, 24, endpoint=False)

    # differential noise current, into tank_p and out of tank_n
    gamma_p, gamma_n = 0.5 * np.cos(x), 0.5 * np.cos(x + math.pi)
    density = 4 * BOLTZMANN * KELVIN / resistance
    white = white_coefficient((gamma_p - gamma_n) ** 2 * density, q_max)
    noise = VcoNoise(F0, {"tank": (white, 0.0)}, 0.0, 0.0, 0.0, q_max)
    offset = 1e6
    quality = resistance * 2 * math.pi * F0 * c_diff
    textbook = BOLTZMANN * KELVIN * resistance / AMPLITUDE ** 2 * (F0 / (quality * offset)) ** 2
    assert psd(noise, offset)["tank"] / 2 == pytest.approx(textbook, rel=1e-9)
    assert ssb_dbc(psd(noise, [offset])["tank"])[0] == pytest.approx(10 * math.log10(textbook), abs=1e-9)


def test_flicker_through_the_isf_dc_value():
    print("flicker of a tail-like and a pair-like source")
    x = np.linspace(0, 2 * math.pi, 24, endpoint=False)
    gamma_p = 0.1 + 0.5 * np.cos(x)
    gamma_n = 0.1 + 0.5 * np.cos(x + math.pi)
    coefficient = 4e-18

    # same sign into both nodes: half the current each
    ones = np.ones_like(x)
    tail = flicker_amplitude(gamma_p, gamma_n, 0.25 * coefficient * ones, 0.25 * coefficient * ones,
                             coefficient * ones)
    assert tail == pytest.approx(0.1 * math.sqrt(coefficient), rel=1e-9)

    # opposite signs, unequal, in both orders
    pair = flicker_amplitude(gamma_p, gamma_n, coefficient * ones, 0.25 * coefficient * ones,
                             0.25 * coefficient * ones)
    assert pair == pytest.approx(0.05 * math.sqrt(coefficient), rel=1e-9)
    swapped = flicker_amplitude(gamma_p, gamma_n, 0.25 * coefficient * ones, coefficient * ones,
                                0.25 * coefficient * ones)
    assert swapped == pytest.approx(-0.05 * math.sqrt(coefficient), rel=1e-9)

    q_max = 3.7e-13
    noise = VcoNoise(F0, {"tail": (0.0, flicker_coefficient(tail, q_max))}, 0.0, 0.0, 0.0, q_max)
    offset = 1e5
    expected = 0.01 * (coefficient / offset) / (q_max ** 2 * (2 * math.pi * offset) ** 2)
    assert psd(noise, offset)["tail"] == pytest.approx(expected, rel=1e-9)


def tail_noise(spectrum, hertz_per_amp=-2.7e9, charge_per_amp=0.0, white=0.0):
    freq = np.logspace(4, 8, 21)
    return VcoNoise(F0, {"bias": (white, 0.0)}, 0.0, 0.0, 0.0, 3.76e-13, tail_freq=freq,
                    tail_spectra={"bias": spectrum(freq)}, hertz_per_amp=hertz_per_amp,
                    charge_per_amp=charge_per_amp)


def test_tail_current_is_frequency_modulation_white_and_flicker():
    print("the tail current's whole spectrum through df/dI, white floor included")
    floor, coefficient = 7e-20, 4e-14
    noise = tail_noise(lambda f: floor + coefficient / f, white=1e-3)
    for offset in (1e4, 3.3e5, 1e8):
        frequency_noise = 2.7e9 ** 2 * (floor + coefficient / offset)
        expected = 1e-3 / offset ** 2 + frequency_noise / offset ** 2
        assert psd(noise, [offset])["bias"][0] == pytest.approx(expected, rel=1e-9)

    # the white floor alone sets the spectrum far above the flicker corner
    at_top = psd(noise, [1e8])["bias"][0] - 1e-3 / 1e16
    assert at_top == pytest.approx(2.7e9 ** 2 * floor / 1e16, rel=0.01)


def test_tail_spectrum_is_interpolated_and_never_extended():
    noise = tail_noise(lambda f: 1e-18 * (1e4 / f) ** 2)
    middle = tail_psd(noise, [3e6])["bias"][0]
    assert middle == pytest.approx(1e-18 * (1e4 / 3e6) ** 2, rel=1e-6)
    with pytest.raises(NoiseError, match="beyond"):
        tail_psd(noise, [1e4, 2e8])
    with pytest.raises(NoiseError, match="beyond"):
        tail_psd(noise, [5e3, 1e6])
    with pytest.raises(NoiseError):
        tail_psd(replace(noise, tail_spectra={"bias": np.zeros(21)}), [1e6])
    with pytest.raises(NoiseError):
        tail_psd(replace(noise, tail_spectra={"bias": np.ones(20)}), [1e6])
    with pytest.raises(NoiseError):
        tail_psd(replace(noise, tail_freq=np.logspace(8, 4, 21)), [1e6])


def test_tail_spectrum_takes_the_mean_amplitude_over_the_cycle():
    print("slow current over the cycle: mean of the amplitude, not of the PSD")
    rows = np.array([[4e-20, 9e-20], [0.0, 1e-20]])
    assert tail_spectrum(rows) == pytest.approx([1e-20, 4e-20], rel=1e-12)
    with pytest.raises(NoiseError):
        tail_spectrum(np.array([[1e-20, -1e-20]]))
    with pytest.raises(NoiseError):
        tail_spectrum(np.array([1e-20, 1e-20]))
    with pytest.raises(NoiseError):
        tail_spectrum(np.array([[np.nan, 1e-20]]))


def test_tail_parts_add_up_to_the_spectrum():
    freq = np.logspace(4, 8, 21)
    white, flicker = tail_parts(freq, 2e-20 + 3e-14 / freq)
    assert white == pytest.approx(np.full(21, 2e-20), rel=1e-6)
    assert flicker == pytest.approx(3e-14 / freq, rel=1e-6)

    # a pole of the bias filter stays in the white part, and the parts still add up
    spectrum = 2e-20 / (1 + (freq / 3e4) ** 2) + 3e-16 / freq
    white, flicker = tail_parts(freq, spectrum)
    assert white + flicker == pytest.approx(spectrum, rel=1e-12)
    assert np.all(white >= 0) and np.all(flicker <= spectrum)


def test_tail_transfer_adds_the_path_through_vtune_with_its_sign():
    print("the varactors' charge on a capacitor: Kv q / C against df/dI, in both signs")
    freq = np.logspace(4, 8, 5)
    capacitor = 1 / (2j * math.pi * freq * 1e-12)
    taken = tail_noise(lambda f: np.full(f.shape, 1e-20), hertz_per_amp=1e9, charge_per_amp=1e-12)
    assert tail_transfer(taken, freq, capacitor, 4e8) == pytest.approx(np.full(5, 6e8))
    given = replace(taken, charge_per_amp=-1e-12)
    assert tail_transfer(given, freq, capacitor, 4e8) == pytest.approx(np.full(5, 1.4e9))
    assert tail_transfer(taken, freq) == pytest.approx(np.full(5, 1e9))

    # the sum's magnitude reaches the phase
    expected = 6e8 ** 2 * 1e-20 / freq ** 2
    assert psd(taken, freq, tail_transfer(taken, freq, capacitor, 4e8))["bias"] == pytest.approx(expected)
    with pytest.raises(NoiseError):
        tail_transfer(taken, freq, capacitor[:3], 4e8)
    with pytest.raises(NoiseError):
        tail_transfer(taken, freq, capacitor, -4e8)


def test_held_charge_follows_the_source_current():
    print("a source that pushes 2 fC into its node and then carries ripple")
    time = np.arange(0, 5e-9, 1e-12)
    current = np.where(time < 1e-9, -2e-6, 0.0) + 1e-4 * np.sin(2 * math.pi * 12.4e9 * time) * (time > 2e-9)
    assert held_charge(time, current, 2.5e-9) == pytest.approx(2e-15, rel=0.01)
    assert held_charge(time, -current, 2.5e-9) == pytest.approx(-2e-15, rel=0.01)
    with pytest.raises(NoiseError):
        held_charge(time[::-1], current, 2.5e-9)
    with pytest.raises(NoiseError):
        held_charge(time, np.where(time > 3e-9, np.nan, current), 2.5e-9)
    with pytest.raises(NoiseError):
        held_charge(time, current, 6e-9)


def test_decade_points_find_the_probe_offsets():
    freq = 1e4 * 10 ** (np.arange(21) / 5) * (1 + 1e-9)
    assert list(decade_points(freq, [1e4, 1e5, 1e6, 1e7])) == [0, 5, 10, 15]
    with pytest.raises(NoiseError):
        decade_points(freq, [1e4, 2e9])


def test_split_flicker_recovers_both_parts():
    freq = np.array([1e4, 1e5, 1e6, 1e7])
    white, flicker = split_flicker(freq, 2e-24 + 3e-19 / freq)
    assert white == pytest.approx(2e-24, rel=1e-6)
    assert flicker == pytest.approx(3e-19, rel=1e-6)
    assert split_flicker(freq, np.full(4, 5e-24)) == pytest.approx((5e-24, 0.0), abs=1e-30)
    with pytest.raises(NoiseError):
        split_flicker(freq, [1, 2, -1, 3])


def test_psd_rejects_zero_offset():
    noise = VcoNoise(F0, {"pair": (1.0, 1.0)}, 0.0, 0.0, 0.0, 1e-13)
    with pytest.raises(NoiseError):
        psd(noise, [0.0, 1e6])


def test_weighted_noise_must_be_valid():
    with pytest.raises(NoiseError):
        white_coefficient([], 1e-13)
    with pytest.raises(NoiseError):
        white_coefficient([1e-24, -1e-24], 1e-13)


def test_cycle_points_follow_one_period():
    time = np.arange(0, 2e-9, STEP)
    omega = 2 * math.pi * F0
    tank = np.sin(omega * time)
    phases, values = cycle_points(time, tank, {"cos": np.cos(omega * time)}, count=8)
    assert phases == pytest.approx(np.arange(8) * math.pi / 4)
    assert values["cos"] == pytest.approx(np.cos(phases), abs=1e-4)


# noise files

RAW = """Title: * Ormeld oscillator noise: device noise at points of the cycle
Date: Mon Dec 21 09:01:59  2026
Plotname: Noise Spectral Density Curves
Flags: real
No. Variables: 6
No. Points: 2
Variables:
\t0\tfrequency\tfrequency
\t1\tonoise_n.xvco.xmpair_p.nsg13_lv_nmos\tvoltage-density
\t2\tonoise_n.xvco.xmpair_p.nsg13_lv_nmos_idid\tvoltage-density
\t3\tonoise_r.xcoil.rhalf_p\tvoltage-density
\t4\tonoise_r.xcoil.rhalf_p_thermal\tvoltage-density
\t5\tonoise_spectrum\tvoltage-density
Values:
 0\t1.0e4
\t3.0e-12
\t3.0e-12
\t4.0e-12
\t4.0e-12
\t5.0e-12
 1\t1.0e7
\t6.0e-12
\t6.0e-12
\t8.0e-12
\t8.0e-12
\t1.0e-11
"""


def test_noise_file_gives_device_contributions(tmp_path):
    path = tmp_path / "point0_p.raw"
    path.write_text(RAW)
    vectors = read_noise(path)
    assert vectors["frequency"] == pytest.approx([1e4, 1e7])
    devices = device_psd(vectors)
    assert set(devices) == {"n.xvco.xmpair_p.nsg13_lv_nmos", "r.xcoil.rhalf_p"}
    assert devices["r.xcoil.rhalf_p"] == pytest.approx([16e-24, 64e-24])


def test_noise_file_missing_or_garbled_fails(tmp_path):
    with pytest.raises(NoiseError):
        read_noise(tmp_path / "absent.raw")
    path = tmp_path / "garbled.raw"
    path.write_text(RAW.replace("\t8.0e-12\n\t8.0e-12", "\t8.0e-12\n\teight"))
    with pytest.raises(NoiseError):
        read_noise(path)
    path.write_text(RAW.replace("No. Points: 2", "No. Points: 3"))
    with pytest.raises(NoiseError):
        read_noise(path)
    path.write_text(RAW.split("Values:")[0])
    with pytest.raises(NoiseError):
        read_noise(path)


def test_contributions_must_add_up(tmp_path):
    path = tmp_path / "short.raw"
    path.write_text(RAW.replace("\t5.0e-12\n 1", "\t7.0e-12\n 1"))
    with pytest.raises(NoiseError, match="add up"):
        device_psd(read_noise(path))


def test_devices_map_to_sources():
    assert source_of("n.xvco.xmpair_n.nsg13_lv_nmos") == "pair"
    assert source_of("n.xvco.xmstep2_sw.nsg13_lv_nmos") == "tail"
    assert source_of("n.xvco.xmref.nsg13_lv_nmos") == "bias"
    assert source_of("n.xvco.xrslice_low_p.nr1") == "varactor"
    assert source_of("n.xvco.xmfollow_low.nsg13_lv_nmos") == "varactor"
    assert source_of("n.xvco.xvaractor_ref.xmref.nsg13_lv_nmos") == "varactor"
    assert source_of("n.xvco.xmdrop.nsg13_lv_nmos") == "other"
    assert source_of("r.xvco.xcbank2_p.r1") == "bank"
    assert source_of("r.xcoil.rsub_n") == "coil"
    assert source_of("n.xvco.xmnew.nsg13_lv_nmos") == "other"
