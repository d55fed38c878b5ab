import math
from collections.abc import Mapping

import numpy as np


class WindowError(ValueError):
    pass


# Flat-top window coefficients (same as scipy.signal.windows.flattop).
FLAT_TOP = (0.21557895, 0.41663158, 0.277263158, 0.083578947, 0.006947368)


# WINDOWING

def _clip(t, v, t0, t1):
    t = np.asarray(t, dtype=float)
    v = np.asarray(v)
    if t.ndim != 1 or t.shape != v.shape:
        raise WindowError(f"time and value arrays differ in shape ({t.shape} and {v.shape})")
    if not t1 > t0:
        raise WindowError(f"empty window {t0:.6g} s .. {t1:.6g} s")
    if len(t) < 2:
        raise WindowError("record holds fewer than two points")

    # Allow a hair of rounding at the record ends, then snap to them.
    slack = 1e-9 * (t1 - t0)
    if t0 < t[0] - slack or t1 > t[-1] + slack:
        raise WindowError(
            f"window {t0:.6g} s .. {t1:.6g} s is outside the record {t[0]:.6g} s .. {t[-1]:.6g} s"
        )
    t0 = max(t0, t[0])
    t1 = min(t1, t[-1])

    inside = (t > t0) & (t < t1)
    times = np.concatenate(([t0], t[inside], [t1]))
    values = np.concatenate(([np.interp(t0, t, v)], v[inside], [np.interp(t1, t, v)]))
    return times, values


def whole_periods(f, t0, t1, tolerance=1e-3):
    """Number of periods of f in the window, or WindowError if not whole."""
    cycles = f * (t1 - t0)
    count = round(cycles)
    if count < 1 or abs(cycles - count) > tolerance:
        raise WindowError(
            f"window of {t1 - t0:.6g} s holds {cycles:.4f} periods of {f:.6g} Hz, "
            "not a whole number"
        )
    return count


# TONE AT A KNOWN FREQUENCY

def _segment_weights(theta):
    """Integrals of (1-s) and s against exp(-j theta s) over s in 0..1."""
    a = -1j * theta
    first = np.empty_like(a)
    second = np.empty_like(a)

    # Short segments cancel badly in closed form, so use the series there.
    small = np.abs(theta) < 0.1
    if np.any(small):
        x = a[small]
        total = np.zeros_like(x)
        ramp = np.zeros_like(x)
        power = np.ones_like(x)
        for n in range(10):
            total += power / math.factorial(n + 1)
            ramp += power / (math.factorial(n) * (n + 2))
            power = power * x
        first[small] = total - ramp
        second[small] = ramp
    large = ~small
    if np.any(large):
        x = a[large]
        exp = np.exp(x)
        total = (exp - 1) / x
        ramp = exp / x - (exp - 1) / x**2
        first[large] = total - ramp
        second[large] = ramp
    return first, second


def tone(t, v, f, t0, t1, tolerance=1e-3):
    """Complex peak amplitude of v at f over [t0, t1].

    The waveform is taken as linear between samples and integrated exactly.
    The phase is that of a cosine referred to t0, so A*cos(w*(t-t0) + p)
    returns A*exp(j*p). Linear interpolation reads a tone low by about
    (2*pi*f*h)**2/12 for a time step h, so the deck must cap the step (4 ps
    keeps 2.44 GHz within 0.04 %).
    """
    if not f > 0:
        raise WindowError(f"tone frequency must be positive, got {f!r}")
    whole_periods(f, t0, t1, tolerance)
    times, values = _clip(t, v, t0, t1)

    omega = 2 * math.pi * f
    span = np.diff(times)
    first, second = _segment_weights(omega * span)
    phase = np.exp(-1j * omega * (times[:-1] - t0))
    integral = np.sum(phase * span * (values[:-1] * first + values[1:] * second))
    return 2 * integral / (times[-1] - times[0])


def mean(t, v, t0, t1):
    """Time-weighted mean of v over [t0, t1]."""
    times, values = _clip(t, v, t0, t1)
    area = np.sum(np.diff(times) * (values[:-1] + values[1:]) / 2)
    return float(area / (times[-1] - times[0]))


# LARGEST TONE IN A BAND

def largest_tone(t, v, t0, t1, f_min, f_max, step=1e-12, padding=8):
    """Frequency and peak amplitude of the largest tone between f_min and f_max.

    The window need not hold whole periods. A flat-top window keeps the
    amplitude within about 0.01 dB wherever the tone falls between bins.
    """
    if not 0 < f_min < f_max:
        raise WindowError(f"bad band {f_min!r} .. {f_max!r} Hz")
    if f_max >= 0.25 / step:
        raise WindowError(f"grid step {step:.3g} s is too coarse for {f_max:.3g} Hz")
    times, values = _clip(t, v, t0, t1)

    duration = times[-1] - times[0]
    count = int(math.ceil(duration / step))
    if count < 64:
        raise WindowError(f"window of {duration:.3g} s is too short for a spectrum")
    grid = times[0] + np.arange(count) * (duration / count)
    samples = np.interp(grid, times, values)
    samples = samples - samples.mean()

    angle = 2 * math.pi * np.arange(count) / count
    flat_top = sum(
        (-1) ** order * weight * np.cos(order * angle) for order, weight in enumerate(FLAT_TOP)
    )
    hann = 0.5 - 0.5 * np.cos(angle)
    size = 1 << int(math.ceil(math.log2(padding * count)))
    frequencies = np.fft.rfftfreq(size, duration / count)
    level = np.abs(np.fft.rfft(samples * flat_top, size)) * (2 / flat_top.sum())

    band = np.flatnonzero((frequencies >= f_min) & (frequencies <= f_max))
    if band.size == 0:
        raise WindowError(f"no spectral line between {f_min:.3g} and {f_max:.3g} Hz")
    peak = band[np.argmax(level[band])]
    amplitude = float(level[peak])

    # The flat top is too broad to place the tone, so take the frequency from
    # the sharper Hann peak within two bins of it.
    sharp = np.abs(np.fft.rfft(samples * hann, size))
    reach = 2 * padding
    low = max(peak - reach, 1)
    high = min(peak + reach + 1, len(sharp) - 1)
    centre = low + int(np.argmax(sharp[low:high]))
    frequency = frequencies[centre]
    left, middle, right = np.log(sharp[centre - 1 : centre + 2] + 1e-300)
    curvature = left - 2 * middle + right
    if curvature < 0:
        frequency += 0.5 * (left - right) / curvature * (frequencies[1] - frequencies[0])
    return float(frequency), amplitude


# FIGURE HELPERS

def dbv(peak):
    """Level in dBV (1 V rms) of a sine of the given peak amplitude."""
    peak = float(peak)
    if not (math.isfinite(peak) and peak > 0):
        raise ValueError(f"cannot express a peak of {peak!r} V in dBV")
    return 20 * math.log10(peak / math.sqrt(2))


def worst(values, key):
    """Worst of several values: key "largest" (leakage) or "smallest" (isolation).

    A mapping is reduced over its values. NaN is refused because max() and
    min() would then depend on the order of the inputs.
    """
    if isinstance(values, Mapping):
        values = values.values()
    numbers = [_real(value) for value in values]
    if not numbers:
        raise ValueError("worst of no values")
    if key == "largest":
        return max(numbers)
    if key == "smallest":
        return min(numbers)
    raise ValueError(f"worst key must be 'largest' or 'smallest', got {key!r}")


def _real(value):
    if isinstance(value, complex) or np.iscomplexobj(value):
        raise TypeError(f"worst compares real numbers, got {value!r} (take abs() first)")
    number = float(value)
    if math.isnan(number):
        raise ValueError("worst of a NaN value")
    return number


def compression_point(levels, gains_db, drop_db=1.0):
    """Level where gain is drop_db below the gain at the smallest level.

    Gain is interpolated linearly against log(level) between the two levels
    that bracket the drop. Returns (level, small-signal gain in dB).
    """
    levels = np.asarray(levels, dtype=float)
    gains_db = np.asarray(gains_db, dtype=float)
    if levels.shape != gains_db.shape or levels.size < 2:
        raise ValueError("compression needs at least two levels with one gain each")
    if not (np.all(np.isfinite(levels)) and np.all(np.isfinite(gains_db)) and np.all(levels > 0)):
        raise ValueError("compression levels and gains must be finite and levels positive")

    order = np.argsort(levels)
    levels = levels[order]
    gains_db = gains_db[order]
    if np.any(np.diff(levels) <= 0):
        raise ValueError("compression levels are not distinct")

    small_signal = gains_db[0]
    target = small_signal - drop_db
    below = np.flatnonzero(gains_db <= target)
    if below.size == 0:
        fall = small_signal - gains_db.min()
        raise ValueError(
            f"levels don't reach compression: gain falls at most {fall:.3f} dB "
            f"up to {levels[-1]:.6g}"
        )
    upper = below[0]
    lower = upper - 1
    fraction = (target - gains_db[lower]) / (gains_db[upper] - gains_db[lower])
    log_level = math.log(levels[lower]) + fraction * (
        math.log(levels[upper]) - math.log(levels[lower])
    )
    return math.exp(log_level), float(small_signal)
