import numpy as np


def _vectors(*arrays, minimum=2):
    result = []
    for array in arrays:
        vector = np.asarray(array, dtype=float)
        if vector.ndim != 1 or vector.size < minimum:
            raise ValueError(f"expected a vector of at least {minimum} points")
        if not np.all(np.isfinite(vector)):
            raise ValueError("vector holds a value that is not finite")
        result.append(vector)
    if len({vector.size for vector in result}) != 1:
        raise ValueError("vectors differ in length")
    return result


def _ascending(freq):
    if np.any(freq <= 0) or np.any(np.diff(freq) <= 0):
        raise ValueError("frequencies must be positive and ascending")


def bandwidth(freq, magnitude):
    """-3 dB frequency of an AC sweep, relative to its first point."""
    freq, magnitude = _vectors(freq, magnitude)
    _ascending(freq)
    magnitude = np.abs(magnitude)
    if magnitude[0] <= 0:
        raise ValueError("the sweep starts at zero gain")
    level = magnitude[0] / np.sqrt(2)
    below = np.nonzero(magnitude < level)[0]
    if below.size == 0:
        raise ValueError("the response never falls 3 dB within the sweep")
    index = below[0]

    # interpolate in log frequency and dB
    f0, f1 = np.log10(freq[index - 1]), np.log10(freq[index])
    g0, g1 = 20 * np.log10(magnitude[index - 1]), 20 * np.log10(magnitude[index])
    target = 20 * np.log10(level)
    return 10 ** (f0 + (target - g0) * (f1 - f0) / (g1 - g0))


def phase_margin(freq, loop_gain):
    """Phase margin in degrees of a complex loop gain T, closed loop T/(1+T)."""
    freq = _vectors(freq)[0]
    loop_gain = np.asarray(loop_gain, dtype=complex)
    if loop_gain.shape != freq.shape or not np.all(np.isfinite(loop_gain)):
        raise ValueError("loop gain must be a finite complex vector as long as the frequencies")
    _ascending(freq)
    magnitude_db = 20 * np.log10(np.abs(loop_gain))
    if magnitude_db[0] <= 0:
        raise ValueError("the loop gain starts below unity")
    below = np.nonzero(magnitude_db < 0)[0]
    if below.size == 0:
        raise ValueError("the loop gain never crosses unity within the sweep")
    index = below[0]
    phase = np.degrees(np.unwrap(np.angle(loop_gain)))

    # crossover by linear interpolation of dB against log frequency
    x0, x1 = np.log10(freq[index - 1]), np.log10(freq[index])
    share = magnitude_db[index - 1] / (magnitude_db[index - 1] - magnitude_db[index])
    crossing = x0 + share * (x1 - x0)
    phase_at = np.interp(crossing, [x0, x1], phase[index - 1:index + 1])
    return 180.0 + phase_at


def best_fit_deviation(x, y):
    """Largest magnitude of y's deviation from its least-squares line."""
    x, y = _vectors(x, y, minimum=3)
    if np.ptp(x) == 0:
        raise ValueError("x does not vary")
    slope, intercept = np.polyfit(x, y, 1)
    return float(np.max(np.abs(y - (slope * x + intercept))))


def plateau_offset(time, signal, reference, start, stop):
    """Mean of signal less reference over a time window."""
    time, signal, reference = _vectors(time, signal, reference)
    if np.any(np.diff(time) < 0):
        raise ValueError("time must not run backwards")
    if not start < stop:
        raise ValueError("the window is empty")
    inside = (time >= start) & (time <= stop)
    if np.count_nonzero(inside) < 2:
        raise ValueError("the window holds fewer than two samples")
    difference = signal - reference

    # time-weighted, so uneven transient steps count by their length
    window = time[inside]
    return float(np.trapezoid(difference[inside], window) / (window[-1] - window[0]))


def rms_noise(freq, density, f_low, f_high):
    """rms of a spectral density (per root hertz) integrated from f_low to f_high."""
    freq, density = _vectors(freq, density)
    _ascending(freq)
    if np.any(density < 0):
        raise ValueError("a density cannot be negative")
    if not (freq[0] <= f_low < f_high <= freq[-1] * (1 + 1e-9)):
        raise ValueError("the band lies outside the density's frequencies")
    f_high = min(f_high, freq[-1])

    # The power density is taken as a power law between points, which integrates white and
    # 1/f noise exactly on any grid.
    log_f = np.log(freq)
    log_p = np.log(np.maximum(density, 1e-300) ** 2)
    edges = np.unique(np.concatenate(([f_low, f_high], freq[(freq > f_low) & (freq < f_high)])))
    power = np.exp(np.interp(np.log(edges), log_f, log_p))
    total = 0.0
    for f0, f1, p0, p1 in zip(edges[:-1], edges[1:], power[:-1], power[1:]):
        if p0 == 0 or p1 == 0:
            total += 0.5 * (p0 + p1) * (f1 - f0)
            continue
        exponent = np.log(p1 / p0) / np.log(f1 / f0)
        if abs(exponent + 1) < 1e-9:
            total += p0 * f0 * np.log(f1 / f0)
        else:
            total += p0 * f0 / (exponent + 1) * ((f1 / f0) ** (exponent + 1) - 1)
    return float(np.sqrt(total))


def rising_edges(time, signal, level):
    """Times at which signal rises through level, interpolated linearly."""
    time, signal = _vectors(time, signal)
    if np.any(np.diff(time) < 0):
        raise ValueError("time must not run backwards")
    above = signal >= level
    index = np.nonzero(~above[:-1] & above[1:])[0]
    share = (level - signal[index]) / (signal[index + 1] - signal[index])
    return time[index] + share * (time[index + 1] - time[index])


def sample_at(time, signal, times):
    """signal at each of times, interpolated linearly; every time must lie inside the record."""
    time, signal = _vectors(time, signal)
    if np.any(np.diff(time) < 0):
        raise ValueError("time must not run backwards")
    times = np.atleast_1d(np.asarray(times, dtype=float))
    if times.size == 0 or not np.all(np.isfinite(times)):
        raise ValueError("no finite sampling times")
    if np.any(times < time[0]) or np.any(times > time[-1]):
        raise ValueError("a sampling time lies outside the record")
    return np.interp(times, time, signal)


def zero_crossing(x, y, span=0.6):
    """Slope of y against x and the x where the line through them crosses zero.

    Points with |y| at or beyond span (V) are left out, since the output there has left its
    linear range. y must rise with x.
    """
    x, y = _vectors(x, y)
    inside = np.abs(y) < span
    if np.count_nonzero(inside) < 2:
        raise ValueError("fewer than two points inside the linear range")
    if np.ptp(x[inside]) == 0:
        raise ValueError("x does not vary inside the linear range")
    slope, intercept = np.polyfit(x[inside], y[inside], 1)
    if slope <= 0:
        raise ValueError("y does not rise with x")
    return float(slope), float(-intercept / slope)


def mean_and_sigma(values):
    """Mean and sample standard deviation."""
    values = _vectors(values)[0]
    return float(values.mean()), float(values.std(ddof=1))
