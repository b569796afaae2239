import math

import numpy as np
import pytest

from ormeld import spur
from ormeld.spur import SpurError

PERIOD = 5e-9


def pulse_train(amplitude, width, delay, periods=3, step=1e-12):
    """Samples of a rectangular pulse each period, with sharp edges placed between samples."""
    time = np.arange(0, periods * PERIOD + step / 2, step)
    phase = np.mod(time, PERIOD)
    current = np.where((phase >= delay) & (phase < delay + width), amplitude, 0.0)
    return time, current


def test_rectangular_pulse_fundamental():
    print("a 150 ps pulse of 100 uA each 5 ns: first harmonic 2 A / pi sin(pi w / T)")
    amplitude, width = 100e-6, 150e-12
    time, current = pulse_train(amplitude, width, 1e-9)
    wave = spur.cycle_waveform(time, current, PERIOD, PERIOD)
    lines = spur.harmonics(wave, 3)
    for m, line in enumerate(lines, 1):
        exact = 2 * amplitude / (math.pi * m) * math.sin(math.pi * m * width / PERIOD)
        assert abs(line) == pytest.approx(exact, rel=0.01)
    assert np.mean(wave) * PERIOD == pytest.approx(amplitude * width, rel=0.01)


def test_harmonic_is_a_peak_not_a_double_sided_half():
    print("a sine of 3 uA peak at the reference frequency gives exactly 3 uA")
    time = np.linspace(0, 2 * PERIOD, 20001)
    current = 3e-6 * np.cos(2 * math.pi * time / PERIOD + 0.4)
    line = spur.harmonics(spur.cycle_waveform(time, current, 0.0, PERIOD), 2)
    assert abs(line[0]) == pytest.approx(3e-6, rel=1e-3)
    assert abs(line[1]) < 1e-9
    assert np.angle(line[0]) == pytest.approx(0.4, abs=1e-3)


def test_opposite_pulses_cancel_at_zero_offset_and_sign_follows_the_lead():
    print("an up and a down pulse of equal charge: the ripple grows with their offset, its sign with the lead")
    amplitude, width = 100e-6, 150e-12
    waves, offsets = [], []
    for offset in (-20e-12, -20e-12, 0.0, 0.0, 20e-12, 20e-12):
        time, up = pulse_train(amplitude, width, 1.0005e-9)
        _, down = pulse_train(amplitude, width, 1.0005e-9 + offset)
        waves.append(spur.cycle_waveform(time, up - down, PERIOD, PERIOD))
        offsets.append(offset)
    middle = spur.zero_charge_waveform(waves, offsets, 0.0)
    assert np.max(np.abs(middle)) < 1e-3 * amplitude
    late = spur.harmonics(spur.zero_charge_waveform(waves, offsets, 10e-12), 1)[0]
    early = spur.harmonics(spur.zero_charge_waveform(waves, offsets, -10e-12), 1)[0]
    assert abs(late) == pytest.approx(abs(early), rel=1e-6)
    assert np.real(late * np.conj(early)) < 0
    # half way to the 20 ps cycles, so half their ripple
    assert abs(late) == pytest.approx(abs(spur.harmonics(waves[4], 1)[0]) / 2, rel=1e-6)


def test_spur_level():
    print("1 mV of ripple on 400 MHz/V at 200 MHz: beta / 2 = 1e-3, -60 dBc")
    assert spur.spur_dbc(400e6, 1e-3, 200e6) == pytest.approx(-60.0)
    assert spur.spur_dbc(400e6, 2e-3, 200e6) == pytest.approx(-60.0 + 20 * math.log10(2))



def test_supply_ripple_adds_its_deviation_at_either_sign():
    print("4 kHz from the pump and 3.3 MHz from 10 mV on -330 MHz/V: the magnitudes add")
    expected = 20 * math.log10((400e6 * 1e-5 + 330e6 * 1e-2) / 400e6)
    assert spur.supply_spur_dbc(400e6, 1e-5, -330e6, 10e-3, 200e6) == pytest.approx(expected)
    assert spur.supply_spur_dbc(400e6, 1e-5, 330e6, 10e-3, 200e6) == pytest.approx(expected)
    doubled = 20 * math.log10((400e6 * 1e-5 + 330e6 * 2e-2) / 400e6)
    assert spur.supply_spur_dbc(400e6, 1e-5, -330e6, 20e-3, 200e6) == pytest.approx(doubled)
    assert doubled - expected == pytest.approx(6.0, abs=0.02)

    # with the larger deviation on either side, the sum is the same
    pump_first = spur.supply_spur_dbc(400e6, 1e-2, -1e5, 1e-2, 200e6)
    supply_first = spur.supply_spur_dbc(400e6, 1e-5, -4e8, 1e-2, 200e6)
    assert pump_first == pytest.approx(20 * math.log10((4e6 + 1e3) / 4e8))
    assert supply_first == pytest.approx(20 * math.log10((4e3 + 4e6) / 4e8))

    # with no ripple on vdd it is the pump's own spur
    assert spur.supply_spur_dbc(400e6, 1e-3, -330e6, 0.0, 200e6) == pytest.approx(spur.spur_dbc(400e6, 1e-3, 200e6))
    assert spur.sideband_dbc(4e5, 200e6) == pytest.approx(-60.0)


def test_garbled_supply_inputs_raise():
    for args in [(400e6, 1e-5, float("nan"), 1e-2, 200e6), (0.0, 1e-5, -330e6, 1e-2, 200e6),
                 (400e6, -1e-5, -330e6, 1e-2, 200e6), (400e6, 1e-5, -330e6, -1e-2, 200e6),
                 (400e6, 0.0, -330e6, 0.0, 200e6), (400e6, 1e-5, -330e6, 1e-2, 0.0)]:
        with pytest.raises(SpurError):
            spur.supply_spur_dbc(*args)


def test_garbled_inputs_raise():
    print("a period outside the run, a bad waveform and an offset outside the runs raise")
    time, current = pulse_train(100e-6, 150e-12, 1e-9)
    with pytest.raises(SpurError):
        spur.cycle_waveform(time, current, 2.5 * PERIOD, PERIOD)
    with pytest.raises(SpurError):
        spur.cycle_waveform(time[::-1], current, PERIOD, PERIOD)
    with pytest.raises(SpurError):
        spur.cycle_waveform(time, current * np.nan, PERIOD, PERIOD)
    with pytest.raises(SpurError):
        spur.harmonics(np.zeros(8), 3)
    wave = spur.cycle_waveform(time, current, PERIOD, PERIOD)
    with pytest.raises(SpurError):
        spur.zero_charge_waveform([wave, wave], [0.0, 20e-12], 30e-12)
    with pytest.raises(SpurError):
        spur.zero_charge_waveform([wave], [0.0, 20e-12], 10e-12)
    with pytest.raises(SpurError):
        spur.spur_dbc(400e6, 0.0, 200e6)
