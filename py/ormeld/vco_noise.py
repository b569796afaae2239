"""Oscillator phase noise"""

# Conventions, used throughout:
# - x is the phase of the differential tank voltage tank_p - tank_n, 0 at its rising zero crossing.
# - Gamma is the impulse sensitivity of the phase to charge into tank_p: a charge dq at phase x advances the
#   phase by Gamma(x) dq / q_max radians. By symmetry tank_n has Gamma(x + pi).
# - q_max = C_diff V_diff, with V_diff the differential peak amplitude and C_diff = 1 / (w0^2 L_diff); this is
#   also C_node V_node of one side, so an ideal tank driven at one node has Gamma = cos(x) / 2.
# - A device whose noise reaches the held tank nodes as h_p and h_n times its own current has
#   Gamma_eff(x) = Gamma(x) h_p(x) + Gamma(x + pi) h_n(x), with the bias frozen at each point of the cycle.
# - S_phi(f) is the one-sided phase PSD in rad^2/Hz at offset f from the carrier, and L(f) = S_phi(f) / 2.
#   A noise current of one-sided PSD S_i (A^2/Hz) gives S_phi(f) = <Gamma_eff^2> S_i / (q_max^2 (2 pi f)^2)
#   when white, and Gamma_dc_eff^2 S_i(f) / (q_max^2 (2 pi f)^2) when flicker, where Gamma_dc_eff is the mean
#   of Gamma_eff over the cycle (Hajimiri and Lee, "A General Theory of Phase Noise in Electrical Oscillators",
#   IEEE JSSC 1998, sections on the impulse sensitivity function and on cyclostationary noise sources).
# Every figure is an estimate from simulated sensitivities and device noise: ngspice has no periodic noise
# analysis.

import math
import sys
from dataclasses import dataclass

import numpy as np

from ormeld import fit, varactor_bias
from ormeld.measure import crossings, read_wrdata

ISF_DECK = "noise_vco_isf.sp"
DEVICE_DECK = "noise_vco_device.sp"

# the coil cell's differential inductance: halves of 0.3333 nH coupled by 0.5
COIL_HENRY = 1.0e-9

STEP = 3e-12
SETTLE = 2.5e-9
START_KICK = 0.15

KICKS = 20
CHECKS = 4
KICK_SHARE = 0.01
CHECK_SHARE = -0.02
KICK_RISE = 3e-12
KICK_FLAT = 6e-12
SLOT_PERIODS = 10
WINDOW_PERIODS = 3
HARMONICS = 5
LINEARITY_LIMIT = 0.1
SETTLE_LIMIT = 0.05
GOLDEN = (math.sqrt(5) - 1) / 2

PUSH_STEP = 0.03
PUSH_STOP = 5e-9
TAIL_STEP = 0.05

POINTS = 24
LOW_START = 1e4
LOW_STOP = 1e7
# The tail current's spectrum is kept whole over the budget's offsets, with enough points a decade to follow a
# pole of the bias network's filter.
TAIL_STOP = 1e8
TAIL_PER_DECADE = 5

# sources by instance name in the vco cell; every device of the coil cell is the coil
SOURCES = (
    ("pair", ("xmpair_",)),
    ("tail", ("xmtail", "xmstep")),
    ("bias", ("xmref", "xmdeg", "xmmirror_", "xrdegen", "xrstart", "xcbias", "xrbias_filter")),
    ("varactor", ("xmvar_", "xmlow_", "xmslice", "xrvar_", "xrlow", "xrslice", "xcvar_", "xccouple_",
                  "xcslice", "xc3", "xmfollow", "xmsink", "xcshift", "xvaractor_ref")),
    ("bank", ("xmswitch", "xrbank", "xcbank", "xminv", "xcfixed")),
)

# sources whose slow current moves the tail current, taken through the measured df/dI of the tail
TAIL_SOURCES = ("tail", "bias")


class NoiseError(ValueError):
    pass


@dataclass(frozen=True)
class VcoNoise:
    """Open-loop phase noise of the oscillator at one band and vtune.

    sources holds each source's (white, flicker) coefficients of S_phi. tail_spectra holds, for the sources
    that move the tail current, that current's PSD (A^2/Hz) at tail_freq, which reaches the phase through
    hertz_per_amp with vtune held and through charge_per_amp, the charge that the varactors take from vtune
    per ampere of tail current, on the real filter. bias holds the frequency noise from the varactors' bias
    nodes (varactor_bias.BiasNoise).
    """
    carrier_hz: float
    sources: dict
    pushing_hz_per_v: float
    isf_rms: float
    isf_dc: float
    q_max_c: float
    tail_freq: np.ndarray = None
    tail_spectra: dict = None
    hertz_per_amp: float = 0.0
    charge_per_amp: float = 0.0
    bias: varactor_bias.BiasNoise = None


def log(message):
    print(f"vco noise: {message}", file=sys.stderr, flush=True)


# Phase noise

def psd(noise, freq_hz, transfer=None):
    """S_phi by source at the given offsets, rad^2/Hz one-sided.

    transfer is the frequency change per ampere of tail current at each offset (tail_transfer); without it
    the tail current counts with vtune held.
    """
    freq = np.asarray(freq_hz, dtype=float)
    if np.any(freq <= 0):
        raise NoiseError("offsets must be positive")
    result = {name: white / freq ** 2 + flicker / freq ** 3 for name, (white, flicker) in noise.sources.items()}
    if noise.tail_spectra:
        if transfer is None:
            transfer = np.full(freq.shape, noise.hertz_per_amp)
        for name, current in tail_psd(noise, freq).items():
            result[name] = result.get(name, 0.0) + np.abs(transfer) ** 2 * current / freq ** 2
    return result


def tail_psd(noise, freq_hz):
    """Tail current PSD (A^2/Hz) of each tail source at the given offsets, interpolated in log-log.

    The offsets must lie within the measured spectrum, which is never extended beyond its ends.
    """
    freq = np.asarray(freq_hz, dtype=float)
    measured = np.asarray(noise.tail_freq, dtype=float)
    if measured.ndim != 1 or measured.size < 2 or np.any(np.diff(measured) <= 0) or np.any(measured <= 0):
        raise NoiseError("the tail spectrum needs two or more rising positive frequencies")
    if np.min(freq) < measured[0] * (1 - 1e-6) or np.max(freq) > measured[-1] * (1 + 1e-6):
        raise NoiseError(f"offsets {np.min(freq):g} to {np.max(freq):g} Hz reach beyond the tail spectrum's "
                         f"{measured[0]:g} to {measured[-1]:g} Hz")
    result = {}
    for name, values in noise.tail_spectra.items():
        values = np.asarray(values, dtype=float)
        if values.shape != measured.shape or np.any(values <= 0) or not np.all(np.isfinite(values)):
            raise NoiseError(f"the tail spectrum of {name} must be finite and above zero at every frequency")
        result[name] = np.exp(np.interp(np.log(freq), np.log(measured), np.log(values)))
    return result


def tail_transfer(noise, freq_hz, vtune_impedance=None, kv_hz_per_v=0.0):
    """Frequency change per ampere of tail current (Hz/A, complex) at each offset.

    With vtune held the tail moves the frequency by hertz_per_amp. On the real filter the varactors also take
    charge_per_amp from vtune per ampere, so vtune moves by -Z(f) j 2 pi f charge_per_amp, where Z is vtune's
    impedance with the pump open, and the frequency by Kv times that. Both come from the same current, so
    they add with their signs.
    """
    freq = np.asarray(freq_hz, dtype=float)
    held = np.full(freq.shape, noise.hertz_per_amp, dtype=complex)
    if vtune_impedance is None:
        return held
    impedance = np.asarray(vtune_impedance, dtype=complex)
    if impedance.shape != freq.shape or not np.all(np.isfinite(impedance)):
        raise NoiseError("vtune's impedance must be finite at every offset")
    if not math.isfinite(kv_hz_per_v) or kv_hz_per_v <= 0:
        raise NoiseError(f"Kv {kv_hz_per_v!r} Hz/V")
    return held - kv_hz_per_v * impedance * 2j * math.pi * freq * noise.charge_per_amp


def ssb_dbc(s_phi):
    """L(f) in dBc/Hz from a one-sided phase PSD."""
    return 10 * np.log10(np.asarray(s_phi, dtype=float) / 2)


def tank_charge(carrier_hz, amplitude_v, henry=COIL_HENRY):
    """q_max of a tank that the coil tunes to carrier_hz, at the given differential peak."""
    if carrier_hz <= 0 or amplitude_v <= 0:
        raise NoiseError(f"no tank charge for {carrier_hz:g} Hz and {amplitude_v:g} V")
    return amplitude_v / ((2 * math.pi * carrier_hz) ** 2 * henry)


def white_coefficient(weighted_psd, q_max):
    """Coefficient of 1/f^2 from Gamma_eff^2 times the source's PSD (A^2/Hz) at points over the cycle."""
    values = np.asarray(weighted_psd, dtype=float)
    if values.size == 0 or np.any(values < 0) or not np.all(np.isfinite(values)):
        raise NoiseError("the weighted noise must be finite and not negative")
    return float(np.mean(values)) / (2 * math.pi * q_max) ** 2


def flicker_coefficient(gamma_dc_eff, q_max):
    """Coefficient of 1/f^3 from the DC value of Gamma_eff times the flicker amplitude (A)."""
    return float(gamma_dc_eff) ** 2 / (2 * math.pi * q_max) ** 2


def split_flicker(freq, psd_values):
    """White level (A^2/Hz) and flicker coefficient (A^2) of S = white + flicker / f, fitted in relative terms."""
    freq = np.asarray(freq, dtype=float)
    values = np.asarray(psd_values, dtype=float)
    if freq.shape != values.shape or freq.size < 2 or np.any(freq <= 0):
        raise NoiseError("a flicker fit needs two or more positive frequencies and as many values")
    if np.any(values < 0) or not np.all(np.isfinite(values)):
        raise NoiseError("noise PSD must be finite and not negative")
    if np.all(values == 0):
        return 0.0, 0.0
    scale = np.where(values > 0, values, np.max(values))
    design = np.column_stack([np.ones_like(freq), 1 / freq]) / scale[:, None]
    (white, flicker), *_ = np.linalg.lstsq(design, values / scale, rcond=None)
    return max(float(white), 0.0), max(float(flicker), 0.0)


def flicker_amplitude(gamma_p, gamma_n, flicker_p, flicker_n, flicker_sum):
    """DC value of Gamma_eff times the flicker amplitude of one source, over points of the cycle.

    flicker_p and flicker_n are the flicker coefficients of the source's current in each probe and
    flicker_sum that of their sum, so their cross term gives the relative sign of the two currents. The
    sign of each current is taken as fixed over the cycle.
    """
    arrays = [np.asarray(a, dtype=float) for a in (gamma_p, gamma_n, flicker_p, flicker_n, flicker_sum)]
    if len({a.shape for a in arrays}) != 1 or arrays[0].size == 0:
        raise NoiseError("the flicker arrays must have the same length")
    gamma_p, gamma_n, flicker_p, flicker_n, flicker_sum = arrays
    if np.any(flicker_p < 0) or np.any(flicker_n < 0):
        raise NoiseError("flicker coefficients must not be negative")
    cross = np.sum(flicker_sum - flicker_p - flicker_n)
    sign = -1.0 if cross < 0 else 1.0
    return float(np.mean(gamma_p * np.sqrt(flicker_p) + sign * gamma_n * np.sqrt(flicker_n)))


def tail_spectrum(spectra):
    """PSD (A^2/Hz) of one device's current into both tank nodes, from its PSD at each point of the cycle.

    The slow current follows the device's noise through the cycle, so its amplitude is the mean of the
    amplitude over the points (rows), at each frequency (columns).
    """
    values = np.asarray(spectra, dtype=float)
    if values.ndim != 2 or values.size == 0 or np.any(values < 0) or not np.all(np.isfinite(values)):
        raise NoiseError("the tail spectra must be a finite, not negative array of points by frequencies")
    return np.mean(np.sqrt(values), axis=0) ** 2


def tail_parts(freq, spectrum):
    """White and flicker parts of a tail current PSD, which add up to it at every frequency.

    The flicker part is the fitted flicker / f, held under the spectrum, and the white part the rest, so a
    pole of the bias network's filter stays in the white part.
    """
    freq = np.asarray(freq, dtype=float)
    values = np.asarray(spectrum, dtype=float)
    _, flicker = split_flicker(freq, values)
    slow = np.minimum(flicker / freq, values)
    return values - slow, slow


# Impulse sensitivity

def kick_schedule(period, kicks=KICKS, checks=CHECKS, slot_periods=SLOT_PERIODS, start=SETTLE):
    """Kick start times and charge shares: the main kicks, then the linearity checks.

    Kicks step by golden-ratio fractions of the period, which spreads their phases over the cycle even
    when the period is only roughly known.
    """
    if period <= 0:
        raise NoiseError(f"period {period:g} s")
    times, shares = [], []
    for k in range(kicks + checks):
        offset = (k * GOLDEN) % 1.0
        times.append(start + k * slot_periods * period + offset * period)
        shares.append(KICK_SHARE if k < kicks else CHECK_SHARE)
    return np.array(times), np.array(shares)


def kick_wave(times, charges, rise=KICK_RISE, flat=KICK_FLAT):
    """PWL voltage source for the kick wave: one trapezoid of the given charge (1 A/V) at each time."""
    times = np.asarray(times, dtype=float)
    charges = np.asarray(charges, dtype=float)
    if times.size == 0:
        return "Vkick kick_wave 0 0\n"
    width = 2 * rise + flat
    if times.shape != charges.shape or times[0] <= 0 or np.any(np.diff(times) <= width):
        raise NoiseError("kicks must be as many as their charges, after 0 and apart")
    points = [(0.0, 0.0)]
    for when, charge in zip(times, charges):
        level = charge / (rise + flat)
        points += [(when, 0.0), (when + rise, level), (when + rise + flat, level), (when + width, 0.0)]
    items = [f"{t * 1e12:.4f}p {v:.6e}" for t, v in points]
    lines = ["Vkick kick_wave 0 pwl("] + ["+ " + " ".join(items[k:k + 4]) for k in range(0, len(items), 4)]
    return "\n".join(lines) + "\n+ )\n"


def kick_centres(times, rise=KICK_RISE, flat=KICK_FLAT):
    return np.asarray(times, dtype=float) + rise + flat / 2


def _edges(time, tank):
    rise = crossings(time, tank, 0.0, "rise")
    fall = crossings(time, tank, 0.0, "fall")
    return rise, fall


def _shift(ref, kicked, period, start, stop):
    """Mean phase advance (rad) of the kicked run's edges over the reference's edges in [start, stop]."""
    shifts = []
    for ref_edges, kick_edges in zip(ref, kicked):
        chosen = ref_edges[(ref_edges >= start) & (ref_edges <= stop)]
        if len(kick_edges) == 0:
            continue
        nearest = np.searchsorted(kick_edges, chosen)
        for k, edge in zip(nearest, chosen):
            pair = [kick_edges[j] for j in (k - 1, k) if 0 <= j < len(kick_edges)]
            match = min(pair, key=lambda t: abs(t - edge))
            if abs(match - edge) > period / 4:
                raise NoiseError(f"no kicked edge within a quarter period of {edge * 1e9:.4f} ns")
            shifts.append(-2 * math.pi * (match - edge) / period)
    if len(shifts) < 2:
        raise NoiseError(f"fewer than two edges from {start * 1e9:.3f} to {stop * 1e9:.3f} ns")
    return float(np.mean(shifts))


def isf_samples(ref_time, ref_tank, kicked_time, kicked_tank, centres, charges, q_max, end,
                window_periods=WINDOW_PERIODS, guard=KICK_RISE + KICK_FLAT / 2):
    """Phase x, Gamma and a settling residual for each kick, from a kicked run against its reference.

    The phase step of a kick is the kicked run's phase against the reference over the last periods
    before the next kick (or the end), less that over the periods before the kick. The settling residual
    is the change of phase between the two halves of that later window, over the largest step.
    """
    centres = np.asarray(centres, dtype=float)
    charges = np.asarray(charges, dtype=float)
    if centres.shape != charges.shape or centres.size == 0 or np.any(np.diff(centres) <= 0):
        raise NoiseError("kick centres must rise and match their charges")
    if q_max <= 0 or np.any(charges == 0):
        raise NoiseError("q_max and every kick charge must be non-zero")
    ref = _edges(ref_time, ref_tank)
    kicked = _edges(kicked_time, kicked_tank)
    rising = ref[0]
    if np.sum(rising >= centres[0]) < 3:
        raise NoiseError("the reference run has fewer than three rising edges after the first kick")
    period = float(np.mean(np.diff(rising[rising >= centres[0]])))
    window = window_periods * period
    # the last window stops a quarter period short of the end, so that a kicked edge moved by less than that
    # still lies inside the run
    stops = list(centres[1:] - guard) + [end - period / 4]
    phases, steps, residuals = [], [], []
    for centre, stop in zip(centres, stops):
        before = _shift(ref, kicked, period, centre - guard - window, centre - guard)
        after = _shift(ref, kicked, period, stop - window, stop)
        early = _shift(ref, kicked, period, stop - window, stop - window / 2)
        late = _shift(ref, kicked, period, stop - window / 2, stop)
        last = rising[rising <= centre]
        if len(last) == 0:
            raise NoiseError(f"no reference edge before the kick at {centre * 1e9:.4f} ns")
        phases.append((2 * math.pi * (centre - last[-1]) / period + before) % (2 * math.pi))
        steps.append(after - before)
        residuals.append(late - early)
    steps = np.array(steps)
    largest = np.max(np.abs(steps))
    if largest == 0:
        raise NoiseError("no kick moved the phase")
    return np.array(phases), steps * q_max / charges, np.abs(np.array(residuals)) / largest


def fourier_fit(x, gamma, harmonics=HARMONICS):
    """Coefficients [c0, a1, b1, a2, b2, ...] of Gamma(x) = c0 + sum a_n cos(n x) + b_n sin(n x)."""
    x = np.asarray(x, dtype=float)
    gamma = np.asarray(gamma, dtype=float)
    if x.shape != gamma.shape or x.size < 2 * harmonics + 3:
        raise NoiseError(f"{x.size} samples cannot fit {harmonics} harmonics with a check")
    ordered = np.sort(x % (2 * math.pi))
    gaps = np.diff(np.concatenate([ordered, [ordered[0] + 2 * math.pi]]))
    if np.max(gaps) > math.pi / 2:
        raise NoiseError(f"the kicks leave a gap of {math.degrees(np.max(gaps)):.0f} degrees in the cycle")
    coefficients, *_ = np.linalg.lstsq(_basis(x, harmonics), gamma, rcond=None)
    return coefficients


def _basis(x, harmonics):
    columns = [np.ones_like(x)]
    for n in range(1, harmonics + 1):
        columns += [np.cos(n * x), np.sin(n * x)]
    return np.column_stack(columns)


def fourier_value(coefficients, x):
    x = np.asarray(x, dtype=float)
    harmonics = (len(coefficients) - 1) // 2
    return _basis(np.atleast_1d(x), harmonics) @ np.asarray(coefficients)


def isf_rms(coefficients):
    c = np.asarray(coefficients, dtype=float)
    return float(math.sqrt(c[0] ** 2 + np.sum(c[1:] ** 2) / 2))


def isf_dc(coefficients):
    return float(coefficients[0])


def linearity_error(coefficients, x, gamma):
    """Largest difference of Gamma samples from the fit, over the fit's peak."""
    fitted = fourier_value(coefficients, x)
    peak = np.max(np.abs(fourier_value(coefficients, np.linspace(0, 2 * math.pi, 361))))
    return float(np.max(np.abs(np.asarray(gamma, dtype=float) - fitted)) / peak)


def cycle_points(time, tank, columns, count=POINTS):
    """Phases and column values at count points over the last whole period of a run."""
    rising = crossings(time, tank, 0.0, "rise")
    if len(rising) < 2:
        raise NoiseError("fewer than two rising edges for the cycle's points")
    start, stop = rising[-2], rising[-1]
    phases = 2 * math.pi * np.arange(count) / count
    when = start + (stop - start) * np.arange(count) / count
    return phases, {name: np.interp(when, time, values) for name, values in columns.items()}


# Noise files

def read_noise(path):
    """Spectra of an ngspice ASCII raw file: frequency and each vector's noise density (V/sqrt(Hz))."""
    try:
        lines = open(path).read().splitlines()
    except OSError as error:
        raise NoiseError(f"cannot read {path}: {error}") from error
    try:
        start = lines.index("Variables:")
        values_at = lines.index("Values:")
        header = {line.split(":", 1)[0]: line.split(":", 1)[1].strip() for line in lines[:start] if ":" in line}
        count = int(header["No. Variables"])
        points = int(header["No. Points"])
        names = [line.split("\t")[2] for line in lines[start + 1:values_at]]
        numbers = [float(line.split()[-1]) for line in lines[values_at + 1:] if line.strip()]
    except (ValueError, KeyError, IndexError) as error:
        raise NoiseError(f"{path} is not an ASCII raw file of noise spectra: {error}") from error
    if len(names) != count or len(numbers) != count * points or points == 0:
        raise NoiseError(f"{path}: {count} vectors of {points} points, found {len(names)} and {len(numbers)} values")
    data = np.array(numbers).reshape(points, count)
    if not np.all(np.isfinite(data)) or names[0] != "frequency" or "onoise_spectrum" not in names:
        raise NoiseError(f"{path} lacks frequency or onoise_spectrum, or holds a value that is not finite")
    vectors = {}
    for k, name in enumerate(names):
        vectors.setdefault(name, data[:, k])
    return vectors


def device_psd(vectors, tolerance=0.01):
    """PSD (V^2/Hz) of each device's contribution, checked against the total output noise."""
    names = [n for n in vectors if n.startswith("onoise_") and n != "onoise_spectrum"]
    present = set(names)
    devices = {}
    for name in names:
        # a device's parts carry its name and a suffix, and add up to its own vector
        if any(name.startswith(other + "_") for other in present if other != name):
            continue
        devices[name[len("onoise_"):]] = vectors[name] ** 2
    if not devices:
        raise NoiseError("no device contributions in the noise file")
    total = vectors["onoise_spectrum"] ** 2
    summed = sum(devices.values())
    if np.any(np.abs(summed - total) > tolerance * total):
        raise NoiseError("the device contributions do not add up to the output noise")
    return devices


def source_of(device):
    """Source name of a device path such as n.xvco.xmpair_p.nsg13_lv_nmos."""
    parts = device.split(".")
    if len(parts) < 3:
        return "other"
    if parts[1] == "xcoil":
        return "coil"
    if parts[1] != "xvco":
        return "other"
    for source, prefixes in SOURCES:
        if parts[2].startswith(prefixes):
            return source
    return "other"


# Simulations

def _bits(band):
    return f"b0={band & 1} b1={band >> 1 & 1} b2={band >> 2 & 1}"


def control_vector(name, values):
    """Control lines that set a vector element by element, since compose reads "0.5 -0.3" as one difference."""
    lines = [f"let {name} = vector({len(values)})"]
    lines += [f"let {name}[{k}] = {value:.9g}" for k, value in enumerate(values)]
    return "\n".join(lines) + "\n"


def run_oscillator(sim, name, band, vctrl, runs, kicks=""):
    """Columns of each oscillator run of (kick gain, supply, stop time, tail width factor, currents into the bias
    nodes), run side by side."""
    def one(item):
        k, (gain, supply, stop, tail, currents) = item
        run = f"{name}_r{k}"
        params = (f".param {_bits(band)} vc={vctrl:.6f} supply={supply:.6f} start={START_KICK} kick_gain={gain:g}\n"
                  f".csparam step_s={STEP} stop_s={stop:.9g} tail_factor={tail:g}\n")
        extra = {"kicks.spice": kicks or kick_wave([], []),
                 "inject.spice": varactor_bias.injection_lines(currents) or "* no currents into the bias nodes\n"}
        work = sim.run(run, ISF_DECK, params, extra)
        log(f"{run}: {sim.cpu[run]:.1f} CPU s")
        try:
            fit.read_figures(work / "run.log", ["run_done"])
        except fit.FitError as error:
            raise NoiseError(str(error)) from error
        columns = read_wrdata(work / "run.dat")
        bias = read_wrdata(work / "bias.dat")
        if not np.array_equal(bias["time"], columns["time"]):
            raise NoiseError(f"{run}: the bias nodes and the tank were written at different times")
        return {**bias, **columns}

    return sim.each(one, enumerate(runs))


def _frequency(run):
    try:
        return fit.tank_frequency(run["time"], run["tank"], run["v(vtune)"], SETTLE)
    except fit.FitError as error:
        raise NoiseError(str(error)) from error


def _amplitude(run):
    settled = run["time"] >= SETTLE
    return float(np.max(run["tank"][settled]) - np.min(run["tank"][settled])) / 2


def _supply_current(run):
    """Mean current drawn from the supply after the settling time."""
    time, current = run["time"], -run["i(vdd)"]
    settled = time >= SETTLE
    return float(np.trapezoid(current[settled], time[settled]) / (time[settled][-1] - time[settled][0]))


def held_charge(time, current, settle=SETTLE):
    """Charge that a holding source has put into its node since the start, averaged after the settling time.

    current is the source's own current (ngspice's sign, out of the node into the source). The mean over the
    settled part removes the ripple at the oscillator's harmonics.
    """
    time = np.asarray(time, dtype=float)
    current = np.asarray(current, dtype=float)
    if time.ndim != 1 or time.shape != current.shape or np.any(np.diff(time) <= 0):
        raise NoiseError("time must rise and match the current")
    if not np.all(np.isfinite(current)):
        raise NoiseError("the holding current must be finite")
    settled = time >= settle
    if np.count_nonzero(settled) < 2:
        raise NoiseError(f"fewer than two points after {settle * 1e9:.2f} ns")
    charge = np.concatenate(([0.0], np.cumsum(-np.diff(time) * (current[1:] + current[:-1]) / 2)))
    return float(np.trapezoid(charge[settled], time[settled]) / (time[settled][-1] - time[settled][0]))


def measure_isf(sim, name, band, vctrl, vdd, period_guess, q_guess):
    times, shares = kick_schedule(period_guess)
    charges = shares * q_guess
    stop = times[-1] + SLOT_PERIODS * period_guess
    reference, kicked = run_oscillator(sim, name, band, vctrl, [(0, vdd, stop, 1, {}), (1, vdd, stop, 1, {})],
                                       kick_wave(times, charges))
    _, carrier = _frequency(reference)
    q_max = tank_charge(carrier, _amplitude(reference))
    phases, gamma, residual = isf_samples(reference["time"], reference["tank"], kicked["time"], kicked["tank"],
                                          kick_centres(times), charges, q_max, stop)
    main = shares == KICK_SHARE
    coefficients = fourier_fit(phases[main], gamma[main])
    error = linearity_error(coefficients, phases[~main], gamma[~main])
    log(f"{name}: {carrier / 1e9:.5f} GHz, q_max {q_max * 1e15:.1f} fC, Gamma rms {isf_rms(coefficients):.4f} "
        f"and dc {isf_dc(coefficients):+.4f}, linearity error {error * 100:.1f} %, "
        f"settling residual {np.max(residual) * 100:.2f} %")
    if error > LINEARITY_LIMIT:
        raise NoiseError(f"{name}: kicks of {CHECK_SHARE * 100:+.0f} % differ from the fit by {error * 100:.1f} % "
                         f"of its peak, more than {LINEARITY_LIMIT * 100:.0f} %")
    if np.max(residual) > SETTLE_LIMIT:
        raise NoiseError(f"{name}: the phase still moves by {np.max(residual) * 100:.1f} % of the largest step "
                         "at the end of a kick's slot")
    return reference, carrier, q_max, coefficients


def measure_devices(sim, name, band, vdd, carrier, reference, coefficients):
    """Each device's Gamma_eff^2 S at the carrier, its flicker coefficients into tank_p, tank_n and both, and
    the PSD of its current into both tank nodes over the budget's offsets.

    Each is an array over the points of the cycle: the flicker rows hold the three coefficients and the
    spectrum rows the PSD at each of the frequencies returned first.
    """
    phases, values = cycle_points(reference["time"], reference["tank"],
                                  {"vp": reference["v(tank_p)"], "vn": reference["v(tank_n)"],
                                   "vt": reference["v(vtune)"]})
    gamma_p = fourier_value(coefficients, phases)
    gamma_n = fourier_value(coefficients, phases + math.pi)
    params = (f".param {_bits(band)} supply={vdd:.6f} vp={values['vp'][0]:.6f} vn={values['vn'][0]:.6f} "
              f"vt={values['vt'][0]:.6f} gp=0 gn=0\n"
              f".csparam points={len(phases)} carrier={carrier:.6e} low_start={LOW_START:g} low_stop={LOW_STOP:g}\n"
              f".csparam tail_stop={TAIL_STOP:g} tail_per_decade={TAIL_PER_DECADE}\n"
              ".control\n"
              + control_vector("point_vp", values["vp"]) + control_vector("point_vn", values["vn"])
              + control_vector("point_vt", values["vt"])
              + control_vector("point_gp", gamma_p) + control_vector("point_gn", gamma_n)
              + ".endc\n")
    work = sim.run(name, DEVICE_DECK, params)
    log(f"{name}: {sim.cpu[name]:.1f} CPU s")
    try:
        figures = fit.read_figures(work / "run.log", ["points_done"])
    except fit.FitError as error:
        raise NoiseError(str(error)) from error
    if figures["points_done"] != len(phases):
        raise NoiseError(f"{name}: {figures['points_done']:g} of {len(phases)} points ran")

    weighted, flicker, whole = {}, {}, {}
    tail_freq = None
    for k in range(len(phases)):
        for device, density in device_psd(read_noise(work / f"point{k}_w.raw")).items():
            weighted.setdefault(device, []).append(float(density[0]))
        spectra = {}
        for out in "pns":
            vectors = read_noise(work / f"point{k}_{out}.raw")
            spectra[out] = (vectors["frequency"], device_psd(vectors))
        tail_freq = spectra["s"][0]

        # fit the sum's flicker on the probes' own offsets, so that every source's sign comes from one grid
        low = decade_points(tail_freq, spectra["p"][0])
        for device in spectra["p"][1]:
            row = [split_flicker(spectra[out][0], spectra[out][1][device])[1] for out in "pn"]
            row.append(split_flicker(tail_freq[low], spectra["s"][1][device][low])[1])
            flicker.setdefault(device, []).append(row)
            whole.setdefault(device, []).append(spectra["s"][1][device])
    if set(weighted) != set(flicker):
        raise NoiseError(f"{name}: the carrier and low-offset runs name different devices")
    return (gamma_p, gamma_n, {d: np.array(v) for d, v in weighted.items()},
            {d: np.array(v) for d, v in flicker.items()}, tail_freq, {d: np.array(v) for d, v in whole.items()})


def decade_points(freq, wanted):
    """Indices of freq that match each of the wanted frequencies."""
    freq = np.asarray(freq, dtype=float)
    index = []
    for value in np.asarray(wanted, dtype=float):
        k = int(np.argmin(np.abs(freq - value)))
        if abs(freq[k] - value) > 1e-3 * value:
            raise NoiseError(f"the tail spectrum has no point at {value:g} Hz")
        index.append(k)
    return np.array(index)


def measure(sim, band: int, vctrl: float, vdd: float, name: str = "vco_noise") -> VcoNoise:
    """Open-loop phase noise by source, supply pushing and carrier of the oscillator at one band and vctrl."""

    # find the bias nodes' impedances and noise with vtune held, which size the currents into them
    impedance, bias_freq, densities = varactor_bias.measure_network(sim, f"{name}_bias", band, vctrl, vdd)
    currents = varactor_bias.injections(impedance)

    # step the supply, the tail and each bias node, which also gives the period for the kicks
    runs = [(0, vdd - PUSH_STEP, PUSH_STOP, 1, {}), (0, vdd + PUSH_STEP, PUSH_STOP, 1, {}),
            (0, vdd, PUSH_STOP, 1, {}), (0, vdd, PUSH_STOP, 1 + TAIL_STEP, {})]
    runs += [(0, vdd, PUSH_STOP, 1, step) for step in currents]
    low, high, middle, wide, *stepped = run_oscillator(sim, f"{name}_push", band, vctrl, runs)
    f_low, f_high, f_middle, f_wide = (_frequency(run)[1] for run in (low, high, middle, wide))
    pushing = (f_high - f_low) / (2 * PUSH_STEP)
    tail_current = _supply_current(wide) - _supply_current(middle)
    if tail_current <= 0:
        raise NoiseError(f"{name}: a wider tail drew {tail_current * 1e6:.1f} uA more")
    hertz_per_amp = (f_wide - f_middle) / tail_current
    charge_per_amp = (held_charge(wide["time"], wide["i(vtune)"])
                      - held_charge(middle["time"], middle["i(vtune)"])) / tail_current
    log(f"{name}: {f_low / 1e9:.5f} and {f_high / 1e9:.5f} GHz at {vdd - PUSH_STEP:.3f} and "
        f"{vdd + PUSH_STEP:.3f} V, pushing {pushing / 1e6:.1f} MHz/V; tail {tail_current * 1e6:+.1f} uA moves "
        f"{(f_wide - f_middle) / 1e6:+.3f} MHz and puts {charge_per_amp * tail_current * 1e15:+.4f} fC "
        "into the varactors from vtune")

    # weigh the bias nodes by the frequency's sensitivity to each and take the noise of their sum
    base = varactor_bias.node_means(middle, SETTLE)
    sensitivity = varactor_bias.sensitivities([varactor_bias.node_means(run, SETTLE) - base for run in stepped],
                                              [_frequency(run)[1] - f_middle for run in stepped])
    sum_freq, frequency_psd, parts = varactor_bias.measure_sum(sim, f"{name}_bias_sum", band, vctrl, vdd,
                                                               sensitivity)
    bias = varactor_bias.BiasNoise(sum_freq, frequency_psd, sensitivity, densities, parts)
    log_bias(name, bias, bias_freq)

    # find the impulse sensitivity from kicks into tank_p
    q_guess = tank_charge(f_middle, _amplitude(middle))
    reference, carrier, q_max, coefficients = measure_isf(sim, f"{name}_isf", band, vctrl, vdd, 1 / f_middle,
                                                          q_guess)

    # weigh each device's noise over the cycle and group the devices into sources
    gamma_p, gamma_n, weighted, flicker, tail_freq, whole = measure_devices(sim, f"{name}_device", band, vdd,
                                                                            carrier, reference, coefficients)
    sources, tail_spectra = {}, {}
    for device in weighted:
        source = source_of(device)
        white, flicker_sum = sources.get(source, (0.0, 0.0))
        white += white_coefficient(weighted[device], q_max)

        # take a tail source's slow current whole through df/dI, the others' flicker through Gamma_dc_eff
        if source in TAIL_SOURCES:
            tail_spectra[source] = tail_spectra.get(source, 0.0) + tail_spectrum(whole[device])
        else:
            rows = flicker[device]
            gamma_dc = flicker_amplitude(gamma_p, gamma_n, rows[:, 0], rows[:, 1], rows[:, 2])
            flicker_sum += flicker_coefficient(gamma_dc, q_max)
        sources[source] = (white, flicker_sum)
    noise = VcoNoise(carrier_hz=carrier, sources=sources, pushing_hz_per_v=pushing, isf_rms=isf_rms(coefficients),
                     isf_dc=isf_dc(coefficients), q_max_c=q_max, tail_freq=tail_freq, tail_spectra=tail_spectra,
                     hertz_per_amp=hertz_per_amp, charge_per_amp=charge_per_amp, bias=bias)
    for source, values in sorted(psd(noise, [1e6, 1e7]).items()):
        log(f"{name}: {source} {ssb_dbc(values[0]):.1f} dBc/Hz at 1 MHz and {ssb_dbc(values[1]):.1f} at 10 MHz "
            "with vtune held (estimate)")
    for source, values in sorted(tail_psd(noise, [1e5, 1e7, TAIL_STOP]).items()):
        log(f"{name}: {source} current into the tank " + ", ".join(
            f"{math.sqrt(v) * 1e12:.1f}" for v in values) + " pA/sqrt(Hz) at 100 kHz, 10 MHz and 100 MHz")
    return noise


def log_bias(name, bias, node_freq):
    log(f"{name}: frequency per volt on the varactor bias, " + ", ".join(
        f"{node} {value / 1e6:+.1f}" for node, value in bias.sensitivity.items()) + " MHz/V")
    for node, values in bias.densities.items():
        log(f"{name}: {node} " + ", ".join(f"{math.sqrt(v) * 1e9:.2f}" for v in varactor_bias.at(node_freq, values))
            + " nV/sqrt(Hz) at 100 kHz, 1 MHz and 10 MHz with vtune held")
    log(f"{name}: varactor bias moves the frequency by " + ", ".join(
        f"{math.sqrt(v):.1f}" for v in varactor_bias.at(bias.freq, bias.frequency_psd))
        + " Hz/sqrt(Hz) at 100 kHz, 1 MHz and 10 MHz (estimate)")
    for wanted in varactor_bias.REPORT_AT:
        log(f"{name}: largest parts of the bias noise at {wanted / 1e6:g} MHz: " + ", ".join(
            f"{device} {share * 100:.0f} %" for device, share in varactor_bias.largest_devices(bias.parts, bias.freq,
                                                                                              wanted)))
