import itertools
import math

import numpy as np
from scipy.optimize import brentq, least_squares, minimize_scalar

from fantrace import search


class FitError(Exception):
    pass


def _band(freq, values, fmin, fmax):
    keep = np.ones(freq.shape, dtype=bool)
    if fmin is not None:
        keep &= freq >= fmin
    if fmax is not None:
        keep &= freq <= fmax
    return freq[keep], values[keep]


# RATIONAL RESPONSE WITH REAL ROOTS
def response(freq, gain, zeros=(), poles=()):
    """gain * prod(1 + s/wz) / prod(1 + s/wp), roots in Hz; a negative zero is in the right half-plane."""
    times = [1 / (2 * math.pi * zero) for zero in zeros]
    return gain * _shape(np.asarray(freq, dtype=float), times, poles)


def _shape(freq, times, poles):
    s = 2j * math.pi * freq
    value = np.ones(s.shape, dtype=complex)
    for tau in times:
        value = value * (1 + s * tau)
    for pole in poles:
        value = value / (1 + s / (2 * math.pi * pole))
    return value


def _best_gain(shape, data, weight):
    """Real gain that fits shape to data in the weighted least-squares sense."""
    numerator = np.sum(weight**2 * np.real(np.conj(shape) * data))
    denominator = np.sum(weight**2 * np.abs(shape)**2)
    return numerator / denominator


def fit_response(freq, data, zeros=0, poles=2, fmin=None, fmax=None, gain=None):
    """Fit a real gain, real zeros and real poles to a complex frequency response.

    The error is relative, so every frequency counts alike. A given gain is held,
    otherwise it is fitted too. Returns a dict with gain, zeros (Hz, signed, a
    negative one in the right half-plane), poles (Hz, rising) and error (rms
    relative error).
    """
    freq = np.asarray(freq, dtype=float)
    data = np.asarray(data, dtype=complex)
    if freq.shape != data.shape or freq.ndim != 1:
        raise FitError("frequency and response differ in shape")
    freq, data = _band(freq, data, fmin, fmax)
    if len(freq) < 2 * (zeros + poles) + 2:
        raise FitError(f"{len(freq)} points are too few for {zeros} zeros and {poles} poles")
    if not np.all(np.isfinite(data)) or np.any(data == 0):
        raise FitError("the response has a zero or a non-finite point")
    weight = 1 / np.abs(data)
    low, high = math.log10(freq[0]), math.log10(freq[-1])
    scale = 1 / (2 * math.pi * 10**((low + high) / 2))

    # zero time constants are scaled to the band's middle, poles are fitted as log10(Hz)
    def unpack(x):
        return x[:zeros] * scale, 10**x[zeros:]

    def fitted(x):
        times, pole_values = unpack(x)
        shape = _shape(freq, times, pole_values)
        return shape * (gain if gain is not None else _best_gain(shape, data, weight))

    def residual(x):
        with np.errstate(all="ignore"):
            error = (fitted(x) - data) * weight
        if not np.all(np.isfinite(error)):
            return np.full(2 * len(freq), 1e6)
        return np.concatenate([error.real, error.imag])

    pole_starts = itertools.combinations_with_replacement(np.linspace(low - 1, high + 1, 4), poles)
    zero_starts = list(itertools.combinations_with_replacement([0.0, 1.0, -1.0, 30.0, -30.0], zeros))
    best = None
    for pole_start in pole_starts:
        for zero_start in zero_starts:
            start = np.array([*zero_start, *pole_start])
            found = least_squares(residual, start, method="lm", max_nfev=2000)
            if best is None or found.cost < best.cost:
                best = found
    times, pole_values = unpack(best.x)
    error = math.sqrt(np.mean(np.abs((fitted(best.x) - data) * weight)**2))
    if not math.isfinite(error):
        raise FitError("no start converged")
    shape = _shape(freq, times, pole_values)
    held = gain if gain is not None else _best_gain(shape, data, weight)
    zero_values = sorted((1 / (2 * math.pi * tau) if tau != 0 else math.inf for tau in times), key=abs)
    return {"gain": float(held), "zeros": [float(z) for z in zero_values],
            "poles": sorted(float(p) for p in pole_values), "error": float(error)}


# INPUT NOISE
def _noise_terms(freq, power, exponent):
    basis = np.column_stack([np.ones_like(freq), freq**-exponent]) / power[:, None]
    terms, *_ = np.linalg.lstsq(basis, np.ones_like(freq), rcond=None)
    error = basis @ terms - 1
    return terms, float(np.dot(error, error))


def fit_noise(freq, density, fmin=None, fmax=None):
    """White density, flicker coefficient kf and exponent of density^2 = white^2 + kf / f^exponent,
    by least squares on the relative error of the squared density."""
    freq = np.asarray(freq, dtype=float)
    power = np.asarray(density, dtype=float)**2
    freq, power = _band(freq, power, fmin, fmax)
    if len(freq) < 4:
        raise FitError(f"{len(freq)} noise points are too few")
    if not np.all(np.isfinite(power)) or np.any(power <= 0):
        raise FitError("the noise density has a non-positive or non-finite point")
    found = minimize_scalar(lambda exponent: _noise_terms(freq, power, exponent)[1],
                            bounds=(0.3, 2.0), method="bounded", options={"xatol": 1e-5})
    exponent = float(found.x)
    (white_power, flicker), _ = _noise_terms(freq, power, exponent)
    if white_power < 0 or flicker < 0:
        raise FitError(f"noise fit gave a negative term ({white_power:.3g} V^2/Hz, {flicker:.3g})")
    return {"white": float(math.sqrt(white_power)), "flicker": float(flicker), "exponent": exponent}


def noise_density(freq, white, flicker, exponent):
    return np.sqrt(white**2 + flicker / np.asarray(freq, dtype=float)**exponent)


def band_rms(freq, density, low, high):
    """rms of a density over [low, high], log-log interpolated onto a fine grid."""
    freq = np.asarray(freq, dtype=float)
    density = np.asarray(density, dtype=float)
    if freq[0] > low or freq[-1] < high:
        raise FitError(f"noise sweep {freq[0]:g} to {freq[-1]:g} Hz does not cover {low:g} to {high:g} Hz")
    if np.any(density <= 0) or not np.all(np.isfinite(density)):
        raise FitError("the noise density has a non-positive or non-finite point")
    grid = np.geomspace(low, high, 4000)
    power = np.exp(np.interp(np.log(grid), np.log(freq), np.log(density**2)))
    return float(math.sqrt(np.trapezoid(power, grid)))


# OFFSET AGAINST TRIM CODE
def bit_codes():
    return [0] + [1 << bit for bit in range(search.BITS)]


def offset_terms(offsets, tref):
    """Offset parameters from (OUT - REF) / gain, in volts, at trim codes and temperatures.

    offsets maps a temperature to {code: offset}. At tref it must hold code 0 and each
    bit's own code. At two other temperatures or more it must hold codes 0, 64 and 127.
    Returns the mid-code offset with its linear and square terms in temperature, each
    bit's weight at tref, and the linear and square terms of the full-scale step's
    change with temperature.
    """
    if tref not in offsets:
        raise FitError(f"no offsets at {tref:g} C")
    here = offsets[tref]
    missing = [code for code in bit_codes() if code not in here]
    if missing:
        raise FitError(f"no offset at {tref:g} C for codes {missing}")
    weights = [here[1 << bit] - here[0] for bit in range(search.BITS)]
    if any(weight <= 0 for weight in weights):
        raise FitError("a bit's weight is not positive: " + ", ".join(f"{w * 1e6:.2f} uV" for w in weights))

    others = sorted(temp for temp in offsets if temp != tref)
    if len(others) < 2:
        raise FitError("the temperature terms need offsets at two more temperatures")
    full = search.MID_CODE * 2 - 1
    temps, mids, spans = [], [], []
    for temp in [tref, *others]:
        table = offsets[temp]
        if any(code not in table for code in (0, search.MID_CODE, full)):
            raise FitError(f"no offset at {temp:g} C for codes 0, {search.MID_CODE} and {full}")
        temps.append(temp - tref)
        mids.append(table[search.MID_CODE])
        spans.append(table[full] - table[0])
    temps, mids, spans = map(np.array, (temps, mids, spans))
    bow, drift, mid = np.polyfit(temps, mids, 2)
    # span(T) = span(tref) (1 + a dt + b dt^2), through the point at tref
    ratio = spans[1:] / spans[0] - 1
    basis = np.column_stack([temps[1:], temps[1:]**2])
    (step_tc, step_bow), *_ = np.linalg.lstsq(basis, ratio, rcond=None)
    return {"offset_mid": float(mid), "offset_drift": float(drift), "offset_bow": float(bow),
            "weights": [float(w) for w in weights], "step_tc": float(step_tc),
            "step_bow": float(step_bow)}


def model_offset(terms, code, temp, tref):
    """The model's offset equation, as model/fantrace.va writes it."""
    dt = temp - tref
    code_sum = sum(weight for bit, weight in enumerate(terms["weights"]) if code >> bit & 1)
    return (terms["offset_mid"] + terms["offset_drift"] * dt + terms["offset_bow"] * dt * dt
            + (code_sum - terms["weights"][-1]) * (1 + terms["step_tc"] * dt + terms["step_bow"] * dt * dt))


# POWER-DOWN AND WAKE-UP
def _crossing(time, value, index, level):
    """Time at which value passes level between points index and index + 1, linearly."""
    first, second = value[index] - level, value[index + 1] - level
    if first == second:
        return float(time[index + 1])
    return float(time[index] + (time[index + 1] - time[index]) * first / (first - second))


def _after(time, value, start):
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if time.shape != value.shape or time.ndim != 1:
        raise FitError("time and waveform differ in shape")
    if not np.all(np.isfinite(value)):
        raise FitError("the waveform has a non-finite point")
    if np.count_nonzero(time > start) < 2:
        raise FitError(f"the waveform ends before {start * 1e6:g} us")
    return time, value


def wake_time(time, value, start, band, window, drift):
    """Time from start to the last exit of value from +-band about its final value.

    A value that moves by more than drift over the last window has not settled, and a value
    that never leaves the band reads 0.
    """
    time, value = _after(time, value, start)
    final = value[-1]
    before = np.flatnonzero(time <= time[-1] - window)
    if not len(before) or time[before[-1]] < start:
        raise FitError(f"the waveform is shorter than {window * 1e6:g} us after {start * 1e6:g} us")
    if abs(value[before[-1]] - final) > drift:
        raise FitError(f"the output still moves by {abs(value[before[-1]] - final) * 1e3:.3f} mV "
                       f"over the last {window * 1e6:g} us")
    distance = np.abs(value - final) - band
    outside = np.flatnonzero((time >= start) & (distance > 0))
    if not len(outside):
        return 0.0
    return _crossing(time, distance, outside[-1], 0.0) - start


def window_mean(time, value, low, high):
    """Time average of value from low to high, trapezoidal, interpolated at both ends."""
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if time.shape != value.shape or time.ndim != 1:
        raise FitError("time and waveform differ in shape")
    if not high > low or time[0] > low or time[-1] < high:
        raise FitError(f"the waveform does not cover {low * 1e6:g} to {high * 1e6:g} us")
    inside = (time > low) & (time < high)
    if not np.all(np.isfinite(value)):
        raise FitError("the waveform has a non-finite point")
    grid = np.concatenate([[low], time[inside], [high]])
    return float(np.trapezoid(np.interp(grid, time, value), grid) / (high - low))


def settled_mean(time, value, low, high, relative, absolute):
    """Mean over the second half of low to high, which must agree with the first half
    within relative of itself or within absolute, whichever is larger."""
    middle = (low + high) / 2
    first = window_mean(time, value, low, middle)
    second = window_mean(time, value, middle, high)
    if abs(second - first) > max(relative * abs(second), absolute):
        raise FitError(f"the mean moves from {first:.4g} to {second:.4g} between the halves "
                       f"of {low * 1e6:g} to {high * 1e6:g} us")
    return second


def enable_state(time, pole):
    """The model's enable state after EN rises from a long power-down, two equal poles in Hz."""
    scaled = 2 * math.pi * pole * np.asarray(time, dtype=float)
    return 1 - (1 + scaled) * np.exp(-scaled)


def enable_factor(state, threshold, width):
    """The model's enable factor, as model/fantrace.va writes it."""
    low = math.tanh(-threshold / width)
    high = math.tanh((1 - threshold) / width)
    return (np.tanh((np.asarray(state, dtype=float) - threshold) / width) - low) / (high - low)


# The threshold and width are held, which puts the factor's half-way point at 0.69 of the
# wake-up time. A1's output returns at 0.66 to 0.71 of it at the three corners.
ENABLE_THRESHOLD = 0.5
ENABLE_WIDTH = 0.063


def _state_time(state):
    """Time in units of 1 / (2 pi pole) at which the enable state reaches state."""
    return brentq(lambda scaled: 1 - (1 + scaled) * math.exp(-scaled) - state, 0.0, 100.0, xtol=1e-14)


def fit_enable(wake, band, threshold=ENABLE_THRESHOLD, width=ENABLE_WIDTH):
    """Poles of the enable state from the macro's wake-up time.

    OUT leaves the band for the last time when the enable factor reaches 1 - band, band being
    the band's fraction of the output's swing from VSS. Returns the pole in Hz (both alike),
    the threshold and width as held, and the dead time, where the factor is one half.
    """
    if not wake > 0:
        raise FitError(f"wake-up of {wake * 1e6:g} us is not positive")
    if not 0 < band < 0.5:
        raise FitError(f"band of {band:g} of the swing is out of range")

    def factor(state):
        return float(enable_factor(state, threshold, width))

    settled = brentq(lambda state: factor(state) - (1 - band), 0.0, 1.0, xtol=1e-15)
    pole = _state_time(settled) / (2 * math.pi * wake)
    half = brentq(lambda state: factor(state) - 0.5, 0.0, 1.0, xtol=1e-15)
    dead = _state_time(half) / (2 * math.pi * pole)
    return {"pole": pole, "threshold": threshold, "width": width, "dead": dead}


# LEAD-OFF DETECTION
def _sweep(level, value):
    level = np.asarray(level, dtype=float)
    value = np.asarray(value, dtype=float)
    if level.shape != value.shape or level.ndim != 1 or len(level) < 2:
        raise FitError("sweep and reading differ in shape")
    if not np.all(np.isfinite(level)) or not np.all(np.isfinite(value)):
        raise FitError("the sweep has a non-finite point")
    if np.any(np.diff(level) <= 0):
        raise FitError("the sweep does not rise")
    return level, value


def rising_threshold(level, flag, vdd):
    """Input level, as a fraction of vdd, at which a flag read along a rising sweep passes vdd / 2.

    The flag must start below a tenth of vdd, end above nine tenths and pass the half once.
    """
    level, flag = _sweep(level, flag)
    if not vdd > 0:
        raise FitError(f"supply of {vdd:g} V")
    if flag[0] > 0.1 * vdd or flag[-1] < 0.9 * vdd:
        raise FitError(f"the flag runs from {flag[0]:.3f} to {flag[-1]:.3f} V, not from low to high")
    above = flag > 0.5 * vdd
    passes = np.flatnonzero(above[1:] != above[:-1])
    if len(passes) != 1:
        raise FitError(f"the flag passes half the supply {len(passes)} times")
    return _crossing(level, flag, passes[0], 0.5 * vdd) / vdd


def source_saturation(level, current, vdd):
    """Saturation voltage of I0 tanh((vdd - V) / Vsat) that halves the current where the sweep does.

    I0 is the current at the sweep's first point, and the first fall below I0 / 2 counts.
    """
    level, current = _sweep(level, current)
    if not current[0] > 0:
        raise FitError(f"the source's current starts at {current[0] * 1e9:.4g} nA")
    below = np.flatnonzero(current < 0.5 * current[0])
    if not len(below):
        raise FitError(f"the source's current does not halve by {level[-1]:.3f} V")
    half = _crossing(level, current, below[0] - 1, 0.5 * current[0])
    if not half < vdd:
        raise FitError(f"the source's current halves at {half:.3f} V, above the {vdd:g} V supply")
    return (vdd - half) / math.atanh(0.5)


# MODEL CARD
def card(name, parameters):
    """A .model card for the compiled Verilog-A module fantrace."""
    lines = [f".model {name} fantrace"]
    lines += [f"+ {key}={value:.9g}" for key, value in parameters.items()]
    return "\n".join(lines) + "\n"
