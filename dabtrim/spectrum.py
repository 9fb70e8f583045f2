"""Harmonic distortion and noise of a record over whole signal periods."""

import numpy as np

from .waveform import MeasureError


def whole_window(time, frequency, start, periods=None, hold=False):
    """Stop of the longest window of whole signal periods from start (or of the given count).

    A held record reaches one hold step past its last point.
    """
    time = np.asarray(time, dtype=float)
    if time.ndim != 1 or len(time) < 2:
        raise MeasureError("the record holds fewer than two points")
    if not frequency > 0:
        raise MeasureError(f"a signal frequency of {frequency} Hz has no period")
    end = time[-1] + (time[-1] - time[-2] if hold else 0.0)
    available = int(np.floor((end - start) * frequency * (1 + 1e-9)))
    count = available if periods is None else periods
    if start < time[0] or count < 1 or count > available:
        raise MeasureError(f"the record from {start:.4g} s holds {available} whole periods of {frequency:.6g} Hz,"
                           f" not {count}")
    return start + count / frequency


def fourier(time, values, frequencies, start, stop, hold=False):
    """Complex peak amplitudes at the given frequencies over start to stop.

    The record is linear between its points, or with hold set held from each
    point to the next (a record of step averages). The integrals are exact for
    either form.
    """
    time = np.asarray(time, dtype=float)
    values = np.asarray(values, dtype=float)
    if time.ndim != 1 or time.shape != values.shape or len(time) < 2:
        raise MeasureError("time and values must be equal 1-D arrays of two or more points")
    if np.any(np.diff(time) <= 0) or not np.all(np.isfinite(values)):
        raise MeasureError("time must rise and values must be finite")
    frequencies = np.atleast_1d(np.asarray(frequencies, dtype=float))
    if np.any(frequencies <= 0):
        raise MeasureError("frequencies must be positive")

    if hold:
        edges = np.append(time, time[-1] + (time[-1] - time[-2]))
        if start < edges[0] or stop > edges[-1] * (1 + 1e-12) or stop <= start:
            raise MeasureError(f"the window {start:.4g} to {stop:.4g} s is not inside the record")
        lower = np.clip(edges[:-1], start, stop)
        upper = np.clip(edges[1:], start, stop)
        keep = upper > lower
        lower, upper, levels = lower[keep], upper[keep], values[keep]
        # a few frequencies at a time, to bound the memory of long records
        result = []
        for first in range(0, len(frequencies), max(1, 2_000_000 // len(levels))):
            omega = 2j * np.pi * frequencies[first:first + max(1, 2_000_000 // len(levels)), None]
            terms = levels * (np.exp(-omega * lower) - np.exp(-omega * upper)) / omega
            result.append(terms.sum(axis=1))
        return 2 * np.concatenate(result) / (stop - start)

    if start < time[0] or stop > time[-1] or stop <= start:
        raise MeasureError(f"the window {start:.4g} to {stop:.4g} s is not inside the record")
    inside = (time > start) & (time < stop)
    points = np.concatenate(([start], time[inside], [stop]))
    levels = np.interp(points, time, values)
    width = np.diff(points)
    slope = np.diff(levels) / width
    result = []
    for frequency in frequencies:
        omega = 2j * np.pi * frequency
        turn = np.exp(-omega * points)
        # integral of (a + s (t - t0)) exp(-w t) over each piece, in closed form
        base = (turn[:-1] - turn[1:]) / omega
        ramp = (turn[:-1] - turn[1:]) / omega**2 - width * turn[1:] / omega
        result.append(np.sum(levels[:-1] * base + slope * ramp))
    return 2 * np.array(result) / (stop - start)


def harmonics(time, values, frequency, start, periods=None, count=10, hold=False):
    """Peak amplitudes of harmonics 1 to count over whole signal periods from start."""
    stop = whole_window(time, frequency, start, periods, hold)
    return np.abs(fourier(time, values, frequency * np.arange(1, count + 1), start, stop, hold))


def thd_db(time, values, frequency, start, periods=None, hold=False, last=10):
    """Harmonics 2 to last against the fundamental, in dB."""
    amplitudes = harmonics(time, values, frequency, start, periods, last, hold)
    if amplitudes[0] <= 0:
        raise MeasureError("the record holds no fundamental")
    distortion = np.sum(amplitudes[1:] ** 2)
    if distortion <= 0:
        raise MeasureError("the record holds no harmonic at all, so its THD has no value in dB")
    return float(10 * np.log10(distortion / amplitudes[0] ** 2))


def thd_n_db(time, values, frequency, start, periods=None, hold=False, low=20.0, high=20e3):
    """Everything but the fundamental from low to high, against the fundamental, in dB.

    The bins are the multiples of the window's own frequency, so the window of
    whole signal periods sets the resolution and the lowest bin.
    """
    stop = whole_window(time, frequency, start, periods, hold)
    resolution = 1 / (stop - start)
    bins = np.arange(1, int(np.floor(high / resolution * (1 + 1e-9))) + 1) * resolution
    bins = bins[bins >= low * (1 - 1e-9)]
    signal = np.isclose(bins, frequency, rtol=1e-9)
    if not np.any(signal):
        raise MeasureError(f"{frequency:.6g} Hz is not inside {low:g} to {high:g} Hz")
    amplitudes = np.abs(fourier(time, values, bins, start, stop, hold))
    rest = np.sum(amplitudes[~signal] ** 2)
    if rest <= 0:
        raise MeasureError("the record holds nothing beside the fundamental in the band")
    return float(10 * np.log10(rest / amplitudes[signal][0] ** 2))


def band_rms(time, values, start, stop, low=20.0, high=20e3, hold=False):
    """Rms over the bins of the window from low to high, and the frequency and rms of the largest bin."""
    resolution = 1 / (stop - start)
    bins = np.arange(1, int(np.floor(high / resolution * (1 + 1e-9))) + 1) * resolution
    bins = bins[bins >= low * (1 - 1e-9)]
    if not len(bins):
        raise MeasureError("the window has no bin in the band")
    amplitudes = np.abs(fourier(time, values, bins, start, stop, hold))
    largest = int(np.argmax(amplitudes))
    return float(np.sqrt(np.sum(amplitudes**2) / 2)), float(bins[largest]), float(amplitudes[largest] / np.sqrt(2))
