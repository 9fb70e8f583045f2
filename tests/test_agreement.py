import numpy as np
import pytest

from dabtrim import CARRIER_PERIOD, CLOCK_HZ, agreement
from dabtrim.measure import stream_mean
from dabtrim.waveform import MeasureError

TBIT = 1 / CLOCK_HZ


def test_window_error_sign():
    bits = np.array([1, 1, 1, 0])
    # the stream's own mean 0.75 asks for +0.45 V
    assert agreement.window_error(0.46, bits, 0, 4 * TBIT) == pytest.approx(0.01)
    assert agreement.window_error(0.44, bits, 0, 4 * TBIT) == pytest.approx(-0.01)


def test_agreement_takes_the_larger_in_either_order():
    figures, worst = agreement.agreement([1e-3, -2e-3], [1.9e-3, 4e-3])
    assert figures == pytest.approx([0.1, 2 / 3])
    assert worst == pytest.approx(2 / 3)
    _, swapped = agreement.agreement([-2e-3, 1e-3], [4e-3, 1.9e-3])
    assert swapped == pytest.approx(2 / 3)


def test_agreement_needs_both_sides():
    with pytest.raises(MeasureError):
        agreement.agreement([1e-3, 2e-3], [1e-3])
    with pytest.raises(MeasureError):
        agreement.agreement([], [])


def test_model_window_averages_whole_periods():
    starts = np.arange(40) * CARRIER_PERIOD
    averages = np.where(np.arange(40) < 13, 0.5, 0.45)
    average, start, stop = agreement.model_window(starts, averages, 13, 13)
    assert average == pytest.approx(0.45)
    assert (start, stop) == pytest.approx((13 * CARRIER_PERIOD, 26 * CARRIER_PERIOD))


def test_model_window_past_the_run_fails():
    starts = np.arange(20) * CARRIER_PERIOD
    with pytest.raises(MeasureError):
        agreement.model_window(starts, np.zeros(20), 13, 13)
    with pytest.raises(MeasureError):
        agreement.model_window(np.delete(np.arange(30) * CARRIER_PERIOD, 15), np.zeros(29), 13, 13)


def step_run(levels, stop=agreement.STOP, supply=1.2):
    """Bridge PWM of the step run with each carrier period's average from levels, C1 still."""
    points = []
    for period in range(int(stop / CARRIER_PERIOD) + 2):
        start = period * CARRIER_PERIOD
        level = [value for begin, value in levels if begin <= start + 1e-12][-1]
        fall = start + (level / supply + 1) / 2 * CARRIER_PERIOD
        points += [(start, -supply), (start + 1e-9, supply), (fall, supply), (fall + 1e-9, -supply)]
    time, wave = np.array(points).T
    inside = time <= stop
    return {"scale": time[inside], "bridge": wave[inside], "stored": np.zeros(inside.sum())}


def step_bits(stop=agreement.STOP):
    # irregular patterns, so some windows have quiet ends on one level
    low, high = [1, 1, 0, 0, 0, 0, 0, 0], [0, 0, 1, 1, 1, 1, 1, 1]
    step = int(round(agreement.STEP_AT * CLOCK_HZ))
    return np.array([(low if index < step else high)[index % 8] for index in range(int(stop * CLOCK_HZ) + 20)])


def test_transistor_windows_read_against_their_stream():
    bits = step_bits()
    table = step_run([(0, -0.45 + 2e-3), (agreement.STEP_AT, 0.45 - 3e-3)])
    found = agreement.transistor_windows(table, bits, 4e-6)
    assert len(found) == 2
    for (start, average, error), density, shift in zip(found, agreement.DENSITIES, (2e-3, -3e-3)):
        planned = agreement.WINDOWS[density]
        assert planned <= start <= planned + agreement.SEARCH
        stop = start + agreement.PERIODS * CARRIER_PERIOD
        assert error == pytest.approx(average - 0.9 * (2 * stream_mean(bits, start, stop) - 1), abs=1e-12)
        assert average == pytest.approx(0.9 * (2 * density - 1) + shift, abs=1e-5)
    assert found[0][0] + agreement.PERIODS * CARRIER_PERIOD < agreement.STEP_AT


def test_transistor_windows_without_switching_fail():
    table = step_run([(0, -0.45)])
    table["bridge"] = np.where(table["scale"] > agreement.STEP_AT, 1.2, table["bridge"])
    with pytest.raises(MeasureError):
        agreement.transistor_windows(table, step_bits(), 4e-6)


def test_transistor_windows_past_the_run_fail():
    inside_high_window = agreement.HIGH_START + agreement.PERIODS * CARRIER_PERIOD - 2e-6
    table = step_run([(0, -0.45), (agreement.STEP_AT, 0.45)], stop=inside_high_window)
    with pytest.raises(MeasureError):
        agreement.transistor_windows(table, step_bits(), 4e-6)
