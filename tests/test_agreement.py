import numpy as np
import pytest

from dabtrim import CARRIER_PERIOD, CLOCK_HZ, agreement
from dabtrim.waveform import MeasureError

TBIT = 1 / CLOCK_HZ


def test_stream_mean_counts_partial_bits():
    bits = np.array([1, 0, 1, 1, 0, 0, 1, 0])
    assert agreement.stream_mean(bits, 0, 8 * TBIT) == pytest.approx(0.5)
    # half of bit 0 (high), bit 1 (low), a quarter of bit 2 (high)
    assert agreement.stream_mean(bits, 0.5 * TBIT, 2.25 * TBIT) == pytest.approx(0.75 / 1.75)


def test_window_outside_stream_fails():
    with pytest.raises(MeasureError):
        agreement.stream_mean(np.ones(4), 0, 5 * TBIT)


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
