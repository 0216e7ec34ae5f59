# ==============================================================================
# measure.py             ring-down fit, sine fit and FFT tones
# ==============================================================================

import csv
import math
from dataclasses import dataclass
from pathlib import Path

import numpy as np


class MeasureError(ValueError):
    """The record can't give the figure: too short, flat, garbled or not finite."""


def _clean(values, name, least=8):
    array = np.asarray(values, dtype=float)
    if array.ndim != 1 or array.size < least:
        raise MeasureError(f"{name} needs at least {least} samples, got {array.size}")
    if not np.all(np.isfinite(array)):
        raise MeasureError(f"{name} holds a value that is not finite")
    return array


# ------------------------------------------------------------------ waveform files

def value_rows(path):
    """The lines of a sign-off's values.csv, each with its row, where and value."""
    with open(path, newline="") as handle:
        reader = csv.DictReader(handle)
        if not reader.fieldnames or not {"row", "where", "value"} <= set(reader.fieldnames):
            raise MeasureError(f"{path} has no row, where and value columns")
        return list(reader)


def read_columns(path, names):
    """Columns of an ngspice wrdata file written with wr_singlescale and wr_vecnames."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"no waveform file {path}")
    lines = path.read_text().split("\n")
    header = lines[0].split()
    if not header or header[0] != "time":
        raise MeasureError(f"{path} has no header line that starts with time")
    missing = [name for name in names if name not in header]
    if missing:
        raise MeasureError(f"{path} lacks the vectors {', '.join(missing)}")
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        if not line.strip():
            continue
        words = line.split()
        if len(words) != len(header):
            raise MeasureError(f"{path} line {number} has {len(words)} fields, not {len(header)}")
        try:
            rows.append([float(word) for word in words])
        except ValueError:
            raise MeasureError(f"{path} line {number} is not numeric") from None
    if len(rows) < 2:
        raise MeasureError(f"{path} holds no data")
    table = np.array(rows)
    if not np.all(np.isfinite(table)) or np.any(np.diff(table[:, 0]) < 0):
        raise MeasureError(f"{path} has a value that is not finite or a time that runs back")
    return {name: table[:, header.index(name)] for name in ["time", *names]}


def falling_edges(time, signal, level):
    """Times where signal falls through level, by linear interpolation."""
    time, signal = _clean(time, "time", 2), _clean(signal, "clock", 2)
    above = signal > level
    index = np.nonzero(above[:-1] & ~above[1:])[0]
    share = (signal[index] - level) / (signal[index] - signal[index + 1])
    return time[index] + share * (time[index + 1] - time[index])


def sample(time, signal, instants):
    """Values of signal at the instants, by linear interpolation."""
    time, signal = _clean(time, "time", 2), _clean(signal, "signal", 2)
    instants = np.asarray(instants, dtype=float)
    if instants.size and (instants.min() < time[0] or instants.max() > time[-1]):
        raise MeasureError("an instant lies outside the record")
    return np.interp(instants, time, signal)


# ------------------------------------------------------------------ ring-down

@dataclass
class Ring:
    natural_hz: float
    damped_hz: float
    quality: float
    decay_s: float


def ringdown(samples, rate):
    """Natural frequency and Q of one decaying tone in uniform samples, with any DC.

    Linear prediction gives the pole pair, then its frequency and decay.
    """
    values = _clean(samples, "ring-down")
    if np.ptp(values) == 0:
        raise MeasureError("ring-down record is flat")
    values = values - values[-1]
    # y[n] = c1 y[n-1] + c2 y[n-2] + c3 y[n-3], poles z, z* and 1 for the DC
    history = np.column_stack([values[2:-1], values[1:-2], values[:-3]])
    coefficients, *_ = np.linalg.lstsq(history, values[3:], rcond=None)
    roots = np.roots([1.0, -coefficients[0], -coefficients[1], -coefficients[2]])
    complex_roots = [root for root in roots if root.imag > 1e-9]
    if not complex_roots:
        raise MeasureError("ring-down record holds no oscillation")
    pole = complex_roots[0]
    if not 0 < abs(pole) < 1:
        raise MeasureError(f"ring-down pole {pole:.4f} does not decay")
    decay = -rate * math.log(abs(pole))
    damped = rate * math.atan2(pole.imag, pole.real) / (2 * math.pi)
    natural = math.hypot(damped, decay / (2 * math.pi))
    return Ring(natural, damped, math.pi * natural / decay, 1 / decay)


# ------------------------------------------------------------------ sine fit with the filter's ring

RING_SPAN = 0.1           # searched ring frequency, either side of the start
RING_Q = (3.0, 12.0)      # searched ring Q
WIDE_SPAN = 0.5           # wider search that judges a ring held at a limit
WIDE_Q = (0.6, 1e3)
RING_LEAST = 2.0          # shortest record, in decay times of the start ring
RING_CLEAR = 25.0         # drop in squared error, over residual variance, that counts


@dataclass
class Tone:
    amplitude: float
    phase: float
    offset: float
    residual: float
    harmonics: tuple = ()
    ring: Ring = None


def _ring(damped, quality):
    decay = math.sqrt(quality**2 - 0.25) / (math.pi * damped)
    return Ring(quality / (math.pi * decay), damped, quality, decay)


def _prepare(time, values, frequency):
    time, values = _clean(time, "time"), _clean(values, "tone")
    if time.size != values.size:
        raise MeasureError("time and tone records differ in length")
    if frequency <= 0:
        raise MeasureError("tone frequency must be positive")
    return time - time[0], values


def _solve(moment, values, frequency, ring, harmonics):
    columns = [np.ones_like(moment)]
    for order in range(1, harmonics + 1):
        angle = 2 * math.pi * frequency * order * moment
        columns += [np.cos(angle), np.sin(angle)]
    if ring is not None:
        damped, decay = ring
        envelope = np.exp(-moment / decay)
        angle = 2 * math.pi * damped * moment
        columns += [envelope * np.cos(angle), envelope * np.sin(angle)]
    basis = np.column_stack(columns)
    if basis.shape[1] > values.size:
        raise MeasureError("too few samples for the fit")
    weights, *_ = np.linalg.lstsq(basis, values, rcond=None)
    return basis, weights, values - basis @ weights


def _tone(weights, error, harmonics, ring=None):
    residual = float(np.sqrt(np.mean(error**2)))
    amplitudes = tuple(math.hypot(weights[2 * order - 1], weights[2 * order]) for order in range(1, harmonics + 1))
    phase = math.atan2(-weights[2], weights[1])
    return Tone(amplitudes[0], phase, float(weights[0]), residual, amplitudes, ring)


def sine_fit(time, values, frequency, ring=None, harmonics=1):
    """Least-squares tone at a known frequency, with DC and its harmonics.

    ring = (damped Hz, decay s) adds a decaying tone at the filter's pole, so a
    start-up ring still in the record does not move the fitted amplitude.
    """
    moment, values = _prepare(time, values, frequency)
    _, weights, error = _solve(moment, values, frequency, ring, harmonics)
    return _tone(weights, error, harmonics)


def _descend(error, point, low, high):
    """Levenberg-Marquardt, clipped to a box: the point, its squared error and whether it converged."""
    now = error(point)
    damping = 1e-3
    for _ in range(200):
        jacobian = np.column_stack([(error(point + step) - now) / 1e-6 for step in np.eye(point.size) * 1e-6])
        gradient = jacobian.T @ now
        normal = jacobian.T @ jacobian
        system = normal + damping * np.diag(np.diag(normal))
        trial = np.clip(point - np.linalg.lstsq(system, gradient, rcond=None)[0], low, high)
        after = error(trial)
        move = trial - point
        predicted = -2 * move @ gradient - move @ normal @ move
        actual = now @ now - after @ after
        if predicted <= 1e-12 * (now @ now) or damping > 1e10:
            return point, now @ now, True
        ratio = actual / predicted
        damping *= 1 / 3 if ratio > 0.75 else 4 if ratio < 0.25 else 1
        if actual > 0:
            point, now = trial, after
            if np.abs(move).max() < 1e-7:
                return point, now @ now, True
    return point, now @ now, False


def tone_with_ring(time, values, frequency, ring, harmonics=1):
    """As sine_fit, with the ring's frequency and Q fitted as well, starting from ring.

    The amplitudes enter linearly, so every trial ring is solved exactly and the
    search moves the ring's frequency (kHz) and Q alone.
    """
    moment, values = _prepare(time, values, frequency)
    damped, decay = ring
    start = _ring(damped, math.pi * math.hypot(damped, 1 / (2 * math.pi * decay)) * decay)
    if moment[-1] < RING_LEAST * start.decay_s:
        raise MeasureError(f"a record of {moment[-1] * 1e6:.1f} us can't tell the ring from the tone")

    def error(point):
        trial = _ring(point[0] * 1e3, point[1])
        return _solve(moment, values, frequency, (trial.damped_hz, trial.decay_s), harmonics)[2]

    # search within the limits
    centre = start.damped_hz / 1e3
    low = np.array([centre * (1 - RING_SPAN), RING_Q[0]])
    high = np.array([centre * (1 + RING_SPAN), RING_Q[1]])
    point, cost, converged = _descend(error, np.array([centre, start.quality]), low, high)
    if not converged:
        raise MeasureError("the ring fit does not converge")

    # A ring held at a limit, which fits far better beyond it, is not the filter's.
    # The wider search only has to find a better point, so it need not converge.
    if np.any((point <= low) | (point >= high)):
        outer = np.array([centre * (1 - WIDE_SPAN), WIDE_Q[0]]), np.array([centre * (1 + WIDE_SPAN), WIDE_Q[1]])
        wide, least, _ = _descend(error, point, *outer)
        spread = least / max(values.size - 2 * harmonics - 5, 1)
        if cost - least > RING_CLEAR * spread:
            found = _ring(wide[0] * 1e3, wide[1])
            raise MeasureError(f"the record rings at {found.damped_hz / 1e3:.2f} kHz with Q {found.quality:.3g}, outside the search")

    fitted = _ring(point[0] * 1e3, point[1])
    _, weights, error = _solve(moment, values, frequency, (fitted.damped_hz, fitted.decay_s), harmonics)
    return _tone(weights, error, harmonics, fitted)


# ------------------------------------------------------------------ FFT tones

def coherent_cycles(size, rate, frequency):
    """Whole cycles of a frequency in a record of size samples; broken cycles fail."""
    cycles = size * frequency / rate
    if abs(cycles - round(cycles)) > 1e-6 or round(cycles) < 1:
        raise MeasureError(f"record of {size} samples holds {cycles:.4f} cycles "
                           f"of {frequency / 1e3:g} kHz, not a whole number")
    return round(cycles)


def folded(size, index):
    """The bin, DC to Nyquist, that a line of index cycles lands on."""
    index %= size
    return min(index, size - index)


def amplitudes(samples, window=None):
    """Peak amplitude in each bin of a real record, DC to Nyquist.

    A window, if given, weights the record first, and the scale follows its
    sum, so a tone on a bin still reads its own amplitude.
    """
    values = _clean(samples, "FFT record", 16)
    weights = np.ones_like(values) if window is None else np.asarray(window, dtype=float)
    if weights.shape != values.shape:
        raise MeasureError("window and record differ in length")
    found = np.abs(np.fft.rfft(values * weights)) * 2 / weights.sum()
    # DC and Nyquist have no mirror bin, so they carry half the scale
    found[0] /= 2
    if values.size % 2 == 0:
        found[-1] /= 2
    return found


def hann(size):
    """Periodic Hann window, whose leak from a tone on a bin stays in its two neighbours."""
    return 0.5 - 0.5 * np.cos(2 * math.pi * np.arange(size) / size)


def fft_tones(samples, rate, frequency, harmonics=3, window=None):
    """Amplitudes of a tone and its harmonics from a coherent record (whole cycles only)."""
    values = _clean(samples, "FFT record", 16)
    cycles = coherent_cycles(values.size, rate, frequency)
    if window is not None and cycles < 2:
        raise MeasureError("a windowed record needs two cycles at least, or the tone leaks onto its harmonics")
    found = amplitudes(values - values.mean(), window)
    return [float(found[folded(values.size, order * cycles)]) for order in range(1, harmonics + 1)]


def decibels(ratio):
    if not ratio > 0 or not math.isfinite(ratio):
        raise MeasureError(f"ratio {ratio!r} has no value in decibels")
    return 20 * math.log10(ratio)
