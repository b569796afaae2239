"""Noise analysis results of ngspice by device"""

import numpy as np

TOTAL = "onoise_spectrum"
PREFIX = "onoise_"
TOLERANCE = 0.01


class NoiseDataError(ValueError):
    pass


def read_raw(path):
    """Vectors of an ASCII raw file of one real plot, in file order as (name, values) pairs.

    Names may repeat, because ngspice lists some noise parts of a device twice.
    """
    try:
        text = open(path).read()
    except OSError as error:
        raise NoiseDataError(f"cannot read {path}: {error}") from error
    if "\nValues:\n" not in text or "\nVariables:\n" not in text:
        raise NoiseDataError(f"{path} is not an ASCII raw file")
    head, values = text.split("\nValues:\n", 1)
    fields = dict(line.split(":", 1) for line in head.split("\nVariables:\n")[0].splitlines() if ":" in line)
    try:
        count = int(fields["No. Variables"])
        points = int(fields["No. Points"])
    except (KeyError, ValueError) as error:
        raise NoiseDataError(f"{path}: no variable or point count") from error
    if "complex" in fields.get("Flags", ""):
        raise NoiseDataError(f"{path} holds complex data")
    lines = head.split("\nVariables:\n")[1].splitlines()
    names = [line.split()[1] for line in lines if line.strip()]
    if len(names) != count:
        raise NoiseDataError(f"{path}: {len(names)} variables listed, {count} announced")
    try:
        numbers = np.array(values.split(), dtype=float)
    except ValueError as error:
        raise NoiseDataError(f"{path}: a value is not a number") from error
    if numbers.size != points * (count + 1) or points < 2:
        raise NoiseDataError(f"{path}: {numbers.size} numbers for {points} points of {count} variables")
    table = numbers.reshape(points, count + 1)
    if np.any(table[:, 0] != np.arange(points)):
        raise NoiseDataError(f"{path}: the points are not numbered in order")
    table = table[:, 1:]
    if not np.all(np.isfinite(table)):
        raise NoiseDataError(f"{path} holds a value that is not finite")
    return [(name, table[:, k]) for k, name in enumerate(names)]


def device_spectra(vectors):
    """Frequency and each device's output noise PSD (squared units per Hz), checked against the total.

    A device's own vector is the one whose name no other vector extends; its parts carry a suffix
    after an underscore.
    """
    named = dict(vectors)
    if "frequency" not in named or TOTAL not in named:
        raise NoiseDataError("the noise data hold no frequency or no total output noise")
    freq = named["frequency"]
    if np.any(freq <= 0) or np.any(np.diff(freq) <= 0):
        raise NoiseDataError("the noise frequencies do not rise from above zero")
    names = {name for name, _ in vectors if name.startswith(PREFIX) and name != TOTAL}
    devices = {}
    for name in sorted(names):
        if any(name.startswith(other + "_") for other in names if other != name):
            continue
        devices[name[len(PREFIX):]] = named[name] ** 2
    if not devices:
        raise NoiseDataError("the noise data name no device; run the analysis with a summary count")
    total = named[TOTAL] ** 2
    summed = sum(devices.values())
    worst = float(np.max(np.abs(summed - total) / np.maximum(total, 1e-300)))
    if worst > TOLERANCE:
        raise NoiseDataError(f"the devices' noise misses the total by {worst * 100:.1f} %")
    return freq, devices


def instance_path(device):
    """Instance names of a device's noise vector, the element letter of a kit model dropped."""
    parts = device.split(".")
    if len(parts) > 1 and len(parts[0]) == 1:
        parts = parts[1:]
    return parts


def group(devices, rules, rest):
    """Sum the devices' PSDs into groups; rules are (label, instance prefixes) tried in order."""
    groups = {}
    for device, values in devices.items():
        path = ".".join(instance_path(device))
        label = next((label for label, prefixes in rules if any(path.startswith(p) for p in prefixes)), rest)
        groups[label] = groups.get(label, 0) + values
    return groups
