"""Averages, edge counts and Fourier amplitudes of simulated waveforms."""

import numpy as np

from . import BEAT_PERIODS, CARRIER_PERIOD, CLOCK_HZ
from .waveform import MeasureError


def _check(time, values):
    time = np.asarray(time, dtype=float)
    values = np.asarray(values)
    if time.ndim != 1 or time.shape != values.shape or len(time) < 2:
        raise MeasureError("time and values must be equal 1-D arrays of two or more points")
    if np.any(np.diff(time) <= 0):
        raise MeasureError("time must rise")
    if not np.all(np.isfinite(values)):
        raise MeasureError("values hold nan or inf")
    return time, values


def integral(time, values, start, stop):
    """Integral of a piecewise-linear waveform from start to stop."""
    time, values = _check(time, values)
    if start < time[0] or stop > time[-1] or stop <= start:
        raise MeasureError(f"window {start:.4g} to {stop:.4g} s is not inside the run ({time[0]:.4g} to {time[-1]:.4g} s)")
    inside = (time > start) & (time < stop)
    points = np.concatenate(([start], time[inside], [stop]))
    levels = np.interp(points, time, values.real) + (1j * np.interp(points, time, values.imag) if np.iscomplexobj(values) else 0)
    return np.sum(np.diff(points) * (levels[1:] + levels[:-1]) / 2)


def period_average(time, values, start, periods, period=CARRIER_PERIOD, multiple=BEAT_PERIODS):
    """Average over a whole number of carrier periods from start.

    The count must be a multiple of 13, so the idle stream's beat with the
    carrier averages out.
    """
    if periods <= 0 or periods % multiple:
        raise MeasureError(f"{periods} periods is not a multiple of {multiple}")
    stop = start + periods * period
    return float(np.real(integral(time, values, start, stop))) / (stop - start)


def balanced_average(time, values, state, start, periods, time_constant, period=CARRIER_PERIOD, multiple=BEAT_PERIODS,
                     stream_period=None):
    """Average over whole carrier periods, less the charge that the window left on C1.

    The charge balance at the virtual grounds holds over any window of length T:
    mean(bridge) = Rfb * (mean input current) + Rfb * C1 * (s(stop) - s(start)) / T,
    where s is the differential voltage across C1 and Rfb * C1 the time constant.
    With the second term taken off, a short window reads what a long one does.

    The input current still carries the idle stream's partial cycle at the window's
    ends. With stream_period given (a square stream), the window is averaged with
    the one half a stream period later, so the partial cycles are high for as long
    as they are low whatever the path delay, and any whole number of periods will do.
    """
    if stream_period is None:
        return _corrected_average(time, values, state, start, periods, time_constant, period, multiple)
    if not (np.isfinite(stream_period) and 0 < stream_period < period):
        raise MeasureError(f"a stream period of {stream_period:.4g} s cannot balance a window of {period:.4g} s periods")
    pair = [_corrected_average(time, values, state, start + shift, periods, time_constant, period, 1)
            for shift in (0, stream_period / 2)]
    return float(sum(pair) / 2)


def _corrected_average(time, values, state, start, periods, time_constant, period, multiple):
    average = period_average(time, values, start, periods, period, multiple)
    time, state = _check(time, state)
    stop = start + periods * period
    stored = np.interp(stop, time, state) - np.interp(start, time, state)
    return float(average - time_constant * stored / (stop - start))


def stream_mean(bits, start, stop, clock=CLOCK_HZ):
    """Share of the time from start to stop that the stream is high, partial bits counted."""
    bits = np.asarray(bits, dtype=float)
    if not 0 <= start < stop <= len(bits) / clock:
        raise MeasureError(f"the window {start:.4g} to {stop:.4g} s is not inside the stream")
    edges = np.arange(len(bits) + 1) / clock
    overlap = np.clip(np.minimum(edges[1:], stop) - np.maximum(edges[:-1], start), 0, None)
    return float(np.sum(overlap * bits) / (stop - start))


def edges(time, values, threshold):
    """Times of rising and falling crossings of a threshold, linearly interpolated."""
    time, values = _check(time, values)
    above = values > threshold
    change = np.nonzero(above[1:] != above[:-1])[0]
    crossings = time[change] + (threshold - values[change]) * (time[change + 1] - time[change]) / (values[change + 1] - values[change])
    rising = above[change + 1]
    return crossings[rising], crossings[~rising]


def pairs_per_period(time, values, threshold, start, periods, period=CARRIER_PERIOD):
    """Least and most transition pairs in any carrier period of the window.

    A period with one rising and one falling edge holds one pair. The least
    counts the scarcer edge of each period and the most the commoner one, so a
    dropped pulse gives 0 and a doubled one 2.
    """
    rising, falling = edges(time, values, threshold)
    if start < time[0] or start + periods * period > time[-1] or periods < 1:
        raise MeasureError("the window of periods is not inside the run")
    least, most = None, None
    for number in range(periods):
        low, high = start + number * period, start + (number + 1) * period
        rises = int(np.count_nonzero((rising >= low) & (rising < high)))
        falls = int(np.count_nonzero((falling >= low) & (falling < high)))
        least = min(rises, falls) if least is None else min(least, rises, falls)
        most = max(rises, falls) if most is None else max(most, rises, falls)
    return least, most


def fundamental(time, values, frequency, start, cycles=1):
    """Amplitude and phase (radians, of a sine) of one frequency over whole cycles."""
    stop = start + cycles / frequency
    time, values = _check(time, values)
    if start < time[0] or stop > time[-1]:
        raise MeasureError("the window of whole cycles is not inside the run")
    # Integrate on the simulator's own points, refined so the sinusoid stays exact.
    grid = np.union1d(time[(time > start) & (time < stop)], np.linspace(start, stop, 64 * cycles + 1))
    levels = np.interp(grid, time, values)
    turn = np.exp(-2j * np.pi * frequency * grid)
    product = levels * turn
    coefficient = 2 * np.sum(np.diff(grid) * (product[1:] + product[:-1]) / 2) / (stop - start)
    # For a*sin(wt + p) the coefficient is a * exp(j(p - pi/2)).
    return float(abs(coefficient)), float(np.angle(coefficient) + np.pi / 2)
