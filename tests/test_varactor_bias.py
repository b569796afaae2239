"""Varactor bias noise arithmetic tests"""

import math
import re

import numpy as np
import pytest

from ormeld import varactor_bias
from ormeld.varactor_bias import BiasError, BiasNoise, NODES

SENSITIVITY = {"shift": 180e6, "shift_low": 380e6, "ref": -84e6, "low_ref": -340e6, "slice_bias": -63e6,
               "slice_low_bias": -2e6}


def stepped_volts():
    """Node changes of one run per input, each near 10 mV on its own input with unequal leaks to the others."""
    leaks = np.arange(1, 37).reshape(6, 6) * 1e-6
    return 0.01 * np.eye(6) + leaks - np.diag(np.diag(leaks)) + np.diag([0.4e-3, 2.3e-3, 0, 0, -0.3e-3, 0])


def test_sensitivities_recover_known_values():
    print("frequency steps made from known sensitivities give them back, with their signs")
    volts = stepped_volts()
    hertz = volts @ np.array([SENSITIVITY[name] for name in NODES])
    found = varactor_bias.sensitivities(volts, hertz)
    for name in NODES:
        assert found[name] == pytest.approx(SENSITIVITY[name], rel=1e-9)
    doubled = varactor_bias.sensitivities(volts, 2 * hertz)
    assert doubled["shift_low"] == pytest.approx(2 * SENSITIVITY["shift_low"], rel=1e-9)


def test_sensitivities_fail_on_bad_runs():
    print("a missing run, a value that is not finite, a step of the wrong size or sign and dependent runs fail")
    volts = stepped_volts()
    hertz = np.ones(6) * 1e6
    with pytest.raises(BiasError):
        varactor_bias.sensitivities(volts[:5], hertz[:5])
    garbled = volts.copy()
    garbled[2, 3] = np.nan
    with pytest.raises(BiasError):
        varactor_bias.sensitivities(garbled, hertz)
    for own in (0.1e-3, -0.01, 0.05):
        wrong = volts.copy()
        wrong[3, 3] = own
        with pytest.raises(BiasError, match="low_ref"):
            varactor_bias.sensitivities(wrong, hertz)
    dependent = volts.copy()
    dependent[4, 4:] = 0.0097
    dependent[5] = dependent[4]
    dependent[5, 5] += 1e-6
    with pytest.raises(BiasError, match="dependent"):
        varactor_bias.sensitivities(dependent, hertz)


def test_injections_move_each_input_alone():
    print("currents from an unequal impedance matrix move their own input by 10 mV and no other")
    impedance = np.diag([2.3e3, 4.3e3, 1.9e5, 1.8e5, 2.1e5, 2.1e5])
    impedance[2, 3], impedance[3, 2] = 8.0e4, 6.0e4
    impedance[4, 5], impedance[5, 4] = 1.76e5, 1.70e5
    impedance[0, 2] = 0.6
    currents = varactor_bias.injections(impedance)
    assert len(currents) == 6
    for k, run in enumerate(currents):
        amps = np.array([run[name] for name in NODES])
        assert impedance.T @ amps == pytest.approx(0.01 * np.eye(6)[k], abs=1e-12)
    assert currents[0]["shift"] == pytest.approx(0.01 / 2.3e3, rel=1e-3)
    with pytest.raises(BiasError):
        varactor_bias.injections(impedance[:5, :5])
    singular = impedance.copy()
    singular[5] = singular[4]
    with pytest.raises(BiasError):
        varactor_bias.injections(singular)
    with pytest.raises(BiasError):
        varactor_bias.injections(-impedance)


def test_injection_lines_drive_the_named_nodes():
    text = varactor_bias.injection_lines({"shift": 4.2e-6, "ref": -1.5e-8})
    assert text == "Iinject0 0 xvco.shift dc 4.200000e-06\nIinject1 0 xvco.ref dc -1.500000e-08\n"
    assert varactor_bias.injection_lines({}) == ""


def test_leaf_weights_share_each_sensitivity_among_its_gates():
    print("a group's two gates carry half its feed's sensitivity each, a channel all of it")
    weights = varactor_bias.leaf_weights(SENSITIVITY)
    assert weights["var_p"] == weights["var_n"] == pytest.approx(-42e6)
    assert weights["shift_low"] == pytest.approx(380e6)
    assert weights["slice_low_p"] == pytest.approx(-1e6)

    # with every gate at its feed's level the sum moves as the inputs do
    moves = dict(zip(NODES, [3e-3, -1e-3, 2e-3, 5e-3, -4e-3, 1e-3]))
    leaf_moves = {leaf: moves[name] for name, leaves in varactor_bias.LEAVES.items() for leaf in leaves}
    total = sum(weights[leaf] * leaf_moves[leaf] for leaf in weights)
    assert total == pytest.approx(sum(SENSITIVITY[name] * moves[name] for name in NODES))
    with pytest.raises(BiasError):
        varactor_bias.leaf_weights({k: v for k, v in SENSITIVITY.items() if k != "ref"})
    with pytest.raises(BiasError):
        varactor_bias.leaf_weights(dict(SENSITIVITY, ref=float("nan")))


def test_sum_runs_weigh_each_gate_in_gigahertz_per_volt():
    print("the bench sum's expression evaluates to the weighted sum over 1 GHz")
    text = varactor_bias.sum_runs(varactor_bias.leaf_weights(SENSITIVITY))
    expression = re.search(r"^Bsum bias_sum 0 v = (.*)$", text, re.M).group(1)
    volts = {leaf: 0.1 * (k + 1) for k, leaf in enumerate(varactor_bias.leaf_weights(SENSITIVITY))}
    value = eval(re.sub(r"v\(xvco\.(\w+)\)", lambda m: repr(volts[m.group(1)]), expression))
    weights = varactor_bias.leaf_weights(SENSITIVITY)
    assert value == pytest.approx(sum(weights[leaf] * volts[leaf] for leaf in weights) / 1e9, rel=1e-8)
    assert "noise v(bias_sum) vtune dec 10 10000 1e+08 1" in text


def test_network_runs_take_every_impedance_and_node():
    text = varactor_bias.network_runs()
    assert len(re.findall(r"^Iz\d+ 0 xvco\.\w+ dc 0 ac 0$", text, re.M)) == 6
    assert len(re.findall(r"^echo z_\d_\d = \$&z$", text, re.M)) == 36
    for name in list(NODES) + ["var_p", "low_n", "slice_low_p", "sink_bias", "slice_ref"]:
        assert f"noise v(xvco.{name}) vtune" in text
    figures = {f"z_{k}_{j}": float(k == j) + 0.1 * k for k in range(6) for j in range(6)}
    assert varactor_bias.impedance_matrix(figures, 6)[2, 0] == pytest.approx(0.2)
    del figures["z_4_1"]
    with pytest.raises(BiasError):
        varactor_bias.impedance_matrix(figures, 6)


def test_node_means_weigh_by_time():
    print("a node at 1 V on dense points, then 3 V on sparse points, has a mean of 2 V")
    time = np.concatenate([np.linspace(0, 1e-9, 101), np.linspace(1.1e-9, 2e-9, 10)])
    run = {"time": time}
    for k, name in enumerate(NODES):
        run[f"v(xvco.{name})"] = np.where(time <= 1e-9, 1.0, 3.0) + k
    means = varactor_bias.node_means(run, 0.0)
    assert means == pytest.approx(2.0 + np.arange(6), abs=0.06)
    del run["v(xvco.low_ref)"]
    with pytest.raises(BiasError):
        varactor_bias.node_means(run, 0.0)
    with pytest.raises(BiasError):
        varactor_bias.node_means({"time": time}, 3e-9)


def flat_bias(level=16.0):
    freq = np.logspace(4, 8, 41)
    return BiasNoise(freq, np.full(freq.shape, level), SENSITIVITY, {})


def test_phase_psd_is_frequency_noise_over_offset_squared():
    print("4 Hz/sqrt(Hz) of frequency noise gives S_phi = 16 / f^2")
    freq = np.array([1e4, 3e5, 1e8])
    assert varactor_bias.phase_psd(flat_bias(), freq) == pytest.approx(16.0 / freq ** 2, rel=1e-9)
    rising = BiasNoise(np.array([1e4, 1e8]), np.array([1.0, 1e4]), SENSITIVITY, {})
    assert varactor_bias.phase_psd(rising, [1e6])[0] == pytest.approx(100.0 / 1e12, rel=1e-9)


def test_phase_psd_fails_without_a_whole_spectrum():
    with pytest.raises(BiasError):
        varactor_bias.phase_psd(None, [1e6])
    with pytest.raises(BiasError):
        varactor_bias.phase_psd(flat_bias(), [1e3, 1e6])
    with pytest.raises(BiasError):
        varactor_bias.phase_psd(flat_bias(), [1e6, 2e8])
    bias = flat_bias()
    garbled = BiasNoise(bias.freq, np.where(bias.freq > 1e6, np.nan, 1.0), SENSITIVITY, {})
    with pytest.raises(BiasError):
        varactor_bias.phase_psd(garbled, [1e6])
    with pytest.raises(BiasError):
        varactor_bias.phase_psd(BiasNoise(bias.freq, np.zeros(bias.freq.shape), SENSITIVITY, {}), [1e6])


def test_largest_devices_in_either_order():
    freq = np.array([1e5, 1e6, 1e7])
    small, large = np.array([1.0, 1.0, 1.0]), np.array([1.0, 3.0, 1.0])
    for parts in ({"a": small, "b": large}, {"b": large, "a": small}):
        shares = varactor_bias.largest_devices(parts, freq, 1e6)
        assert [device for device, _ in shares] == ["b", "a"]
        assert shares[0][1] == pytest.approx(0.75)
    with pytest.raises(BiasError):
        varactor_bias.largest_devices({"a": np.zeros(3)}, freq, 1e6)
    assert math.isclose(varactor_bias.at(freq, large, [1e6])[0], 3.0)


def test_device_shares_follow_the_row_over_its_offsets():
    print("a device that dominates where the row's output lies takes the larger share, in either order")
    freq = np.logspace(4, 8, 401)
    measured = np.logspace(4, 8, 41)
    flat = np.ones(measured.shape)
    low = np.where(measured < 1e6, 3.0, 1 / 3)
    for parts in ({"flat": flat, "low": low}, {"low": low, "flat": flat}):
        bias = BiasNoise(measured, flat + low, SENSITIVITY, {}, parts)
        even = dict(varactor_bias.device_shares(bias, freq, 1 / freq))
        assert even["low"] == pytest.approx(0.5, abs=0.02)
        below = dict(varactor_bias.device_shares(bias, freq, np.where(freq < 1e5, 1 / freq, 0.0)))
        assert below["low"] == pytest.approx(0.75, rel=1e-6)
        assert [device for device, _ in varactor_bias.device_shares(bias, freq, np.where(freq > 2e6, 1.0, 0.0))] \
            == ["flat", "low"]
    with pytest.raises(BiasError):
        varactor_bias.device_shares(BiasNoise(measured, flat, SENSITIVITY, {}), freq, 1 / freq)
    with pytest.raises(BiasError):
        varactor_bias.device_shares(bias, freq, np.full(freq.shape, np.nan))
    with pytest.raises(BiasError):
        varactor_bias.device_shares(bias, freq, np.zeros(freq.shape))
