"""Measurements on simulated waveforms and responses."""

import math

import numpy as np

TARGET_POLE_HZ = 1.0e6

# cap_bank law: C(code) = fixed + code * unit. The drawn fixed section is 31 units of 5.65 pF plus about
# 5 pF of bottom plates and wiring, 31.5 units of the 5.73 pF bit unit in all.
BANK_FIXED_UNITS = 31.5
BANK_TOP_CODE = 63


class MeasurementError(ValueError):
    """A waveform or response that cannot give the figure asked for."""


def _clean(*arrays):
    out = []
    for array in arrays:
        values = np.asarray(array, dtype=complex if np.iscomplexobj(array) else float)
        if values.ndim != 1 or values.size == 0:
            raise MeasurementError("expected a non-empty one-dimensional array")
        if not np.all(np.isfinite(values)):
            raise MeasurementError("array holds a value that is not finite")
        out.append(values)
    if len({len(values) for values in out}) != 1:
        raise MeasurementError("arrays differ in length")
    return out


# STEP FIT

def fit_step(time, value, start):
    """Fit value = offset + gain * (1 - exp(-(time - start) / tau)) for time >= start.

    Returns (gain, pole_hz, offset). The fit is linear in offset and gain for each tau, so tau is
    searched on a log grid and then refined by golden section.
    """
    time, value = _clean(time, value)
    keep = time >= start
    if np.count_nonzero(keep) < 8:
        raise MeasurementError("fewer than eight samples after the step")
    elapsed = time[keep] - start
    samples = value[keep]
    span = elapsed[-1]
    if span <= 0:
        raise MeasurementError("no time after the step")

    def solve(tau):
        shape = 1.0 - np.exp(-elapsed / tau)
        basis = np.column_stack([np.ones_like(shape), shape])
        coefficients, *_ = np.linalg.lstsq(basis, samples, rcond=None)
        residual = samples - basis @ coefficients
        return float(residual @ residual), coefficients

    grid = np.geomspace(span / 200.0, span * 50.0, 241)
    errors = [solve(tau)[0] for tau in grid]
    best = int(np.argmin(errors))
    if best in (0, len(grid) - 1):
        raise MeasurementError("no exponential time constant fits the step within the record")
    low, high = math.log(grid[best - 1]), math.log(grid[best + 1])
    ratio = (math.sqrt(5.0) - 1.0) / 2.0
    for _ in range(80):
        left = high - ratio * (high - low)
        right = low + ratio * (high - low)
        if solve(math.exp(left))[0] < solve(math.exp(right))[0]:
            high = right
        else:
            low = left
    tau = math.exp(0.5 * (low + high))
    _, (offset, gain) = solve(tau)
    return float(gain), 1.0 / (2.0 * math.pi * tau), float(offset)


def sample_periodic(time, value, period, phase, start=None, stop=None):
    """Sample a waveform once a period at a fixed phase, by linear interpolation."""
    time, value = _clean(time, value)
    if period <= 0:
        raise MeasurementError("period must be positive")
    first = time[0] if start is None else start
    last = time[-1] if stop is None else stop
    count = int(math.floor((last - first - phase) / period)) + 1
    if count < 2:
        raise MeasurementError("record shorter than two periods")
    instants = first + phase + period * np.arange(count)
    instants = instants[instants <= time[-1]]
    return instants, np.interp(instants, time, value)


# TONES

def falling_crossings(time, value, level):
    """Instants where a waveform falls through a level, by linear interpolation."""
    time, value = _clean(time, value)
    above = value >= level
    edges = np.flatnonzero(above[:-1] & ~above[1:])
    fraction = (value[edges] - level) / (value[edges] - value[edges + 1])
    return time[edges] + fraction * (time[edges + 1] - time[edges])


def aligned_tone_phase(time, gate, level, frequency, tone_start, edges=8):
    """Phase in degrees of a sine tone starting at tone_start whose peak falls in the middle of the gate's
    high window, taken as a quarter period before each falling edge.

    Only the falling edges are used, because the duty control moves the rising edges alone.
    """
    if frequency <= 0:
        raise MeasurementError("frequency must be positive")
    crossings = falling_crossings(time, gate, level)
    if crossings.size < edges:
        raise MeasurementError(f"{crossings.size} falling edges through {level} V, {edges} needed")
    period = 1.0 / frequency
    angles = 2.0 * math.pi * frequency * (crossings[-edges:] - period / 4 - tone_start)
    centre = math.atan2(np.sin(angles).mean(), np.cos(angles).mean())
    return (90.0 - math.degrees(centre)) % 360.0



def tone_amplitude(time, value, frequency, start=None, span=None):
    """Peak amplitude of one tone by a least-squares fit of a constant, a sine and a cosine, over the
    whole periods of the record or, with span, over that many periods from start (half a period at
    least, since the three terms are nearly dependent over less)."""
    time, value = _clean(time, value)
    if frequency <= 0:
        raise MeasurementError("frequency must be positive")
    first = time[0] if start is None else start
    if span is None:
        periods = math.floor((time[-1] - first) * frequency + 1e-9)
        if periods < 1:
            raise MeasurementError("record shorter than one period of the tone")
    else:
        periods = span
        if periods < 0.5:
            raise MeasurementError("a fit needs half a period of the tone at least")
        if first + periods / frequency > time[-1] * (1 + 1e-9) or first < time[0]:
            raise MeasurementError("record shorter than the span asked for")
    points = max(64, int(round(64 * periods)))
    uniform = np.linspace(first, first + periods / frequency, points + 1)[:-1]
    samples = np.interp(uniform, time, value)
    angle = 2.0 * math.pi * frequency * uniform
    basis = np.column_stack([np.ones_like(angle), np.cos(angle), np.sin(angle)])
    coefficients, *_ = np.linalg.lstsq(basis, samples, rcond=None)
    return float(math.hypot(coefficients[1], coefficients[2]))


def intercept_dbv(input_dbv, fundamental_dbv, third_dbv):
    """Input-referred third-order intercept from one two-tone point (all in dBV)."""
    for number in (input_dbv, fundamental_dbv, third_dbv):
        if not math.isfinite(number):
            raise MeasurementError("level is not finite")
    if third_dbv >= fundamental_dbv:
        raise MeasurementError("third-order product not below the fundamental")
    return input_dbv + 0.5 * (fundamental_dbv - third_dbv)


# RESPONSES

def combined_response(frequency, mixer_gain, mixer_pole_hz, biquad):
    """Mixer's real pole times the biquad's complex response."""
    frequency, biquad = _clean(frequency, np.asarray(biquad, dtype=complex))
    if mixer_pole_hz <= 0:
        raise MeasurementError("pole must be positive")
    return mixer_gain / (1.0 + 1j * frequency / mixer_pole_hz) * biquad


def gain_db_at(frequency, response, at):
    frequency, response = _clean(frequency, np.asarray(response, dtype=complex))
    if not frequency[0] <= at <= frequency[-1]:
        raise MeasurementError(f"{at} Hz lies outside the response")
    magnitude = np.interp(math.log(at), np.log(frequency), np.abs(response))
    return 20.0 * math.log10(magnitude)


def corner_hz(frequency, response, drop_db=3.0):
    """First frequency where the response falls drop_db below its low-frequency level."""
    frequency, response = _clean(frequency, np.asarray(response, dtype=complex))
    level = 20.0 * np.log10(np.abs(response))
    below = np.nonzero(level <= level[0] - drop_db)[0]
    if below.size == 0 or below[0] == 0:
        raise MeasurementError("response never falls by the given drop")
    index = below[0]
    target = level[0] - drop_db
    fraction = (level[index - 1] - target) / (level[index - 1] - level[index])
    log_frequency = np.log(frequency[index - 1]) + fraction * (np.log(frequency[index])
                                                               - np.log(frequency[index - 1]))
    return float(np.exp(log_frequency))


def rejection_db(frequency, response, in_band=500e3, offset=5e6):
    """How far the response at the offset lies below the in-band gain."""
    return gain_db_at(frequency, response, in_band) - gain_db_at(frequency, response, offset)


# LOOPS

def phase_margin(frequency, loop):
    """Phase margin in degrees of a loop gain L (positive real at low frequency when negative feedback).

    A loop whose low-frequency gain has a negative real part feeds back positively and gets -180. A loop
    that never reaches unity gain gets 180.
    """
    frequency, loop = _clean(frequency, np.asarray(loop, dtype=complex))
    if np.any(np.diff(frequency) <= 0):
        raise MeasurementError("frequencies must rise")
    if loop[0].real <= 0:
        return -180.0
    magnitude = np.abs(loop)
    if magnitude[0] < 1.0:
        return 180.0
    crossing = np.nonzero(magnitude < 1.0)[0]
    if crossing.size == 0:
        raise MeasurementError("loop gain stays above unity over the whole sweep")
    index = crossing[0]
    phase = np.unwrap(np.angle(loop))
    fraction = math.log(magnitude[index - 1]) / (math.log(magnitude[index - 1]) - math.log(magnitude[index]))
    phase_at = phase[index - 1] + fraction * (phase[index] - phase[index - 1])
    return 180.0 + math.degrees(phase_at)


# WORST CASES

def worst(values, sense):
    """The worst of named values: sense 'min' for a figure with a lower limit, 'max' for an upper one."""
    if sense not in ("min", "max"):
        raise MeasurementError("sense must be 'min' or 'max'")
    items = list(values.items()) if isinstance(values, dict) else list(enumerate(values))
    if not items:
        raise MeasurementError("no values")
    for _, number in items:
        if not isinstance(number, (int, float)) or not math.isfinite(number):
            raise MeasurementError(f"value {number!r} is not a finite number")
    pick = min if sense == "min" else max
    return pick(items, key=lambda item: item[1])


# CODES

def bank_capacitance(code, fixed_units=BANK_FIXED_UNITS):
    """Bank capacitance in units of one LSB."""
    if not 0 <= code <= BANK_TOP_CODE:
        raise MeasurementError(f"code {code} outside 0..{BANK_TOP_CODE}")
    return fixed_units + code


def target_code(pole_hz, code, target_hz=TARGET_POLE_HZ, fixed_units=BANK_FIXED_UNITS):
    """The code whose pole lies nearest the target, from the pole fitted at one code."""
    if not pole_hz > 0 or not math.isfinite(pole_hz):
        raise MeasurementError("pole must be a positive number")
    return min(range(BANK_TOP_CODE + 1),
               key=lambda trial: abs(pole_at_code(pole_hz, code, trial, fixed_units) - target_hz))


def pole_at_code(pole_hz, code, new_code, fixed_units=BANK_FIXED_UNITS):
    return pole_hz * bank_capacitance(code, fixed_units) / bank_capacitance(new_code, fixed_units)
