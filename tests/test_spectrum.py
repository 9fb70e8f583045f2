import numpy as np
import pytest

from dabtrim.spectrum import band_rms, fourier, harmonics, thd_db, thd_n_db, whole_window
from dabtrim.waveform import MeasureError

FREQUENCY = 1e3
# 2nd at -40 dB and 3rd at -50 dB: THD = 10 log10(1e-4 + 1e-5)
SECOND, THIRD = 1e-2, 10 ** (-50 / 20)
EXPECTED = 10 * np.log10(SECOND**2 + THIRD**2)


def tone(time, second=SECOND, third=THIRD, phase=0.3):
    angle = 2 * np.pi * FREQUENCY * time
    return 0.6 * (np.sin(angle + phase) + second * np.sin(2 * angle) + third * np.cos(3 * angle + 1.0)) + 0.05


def uneven_grid(stop, points):
    rng = np.random.default_rng(3)
    steps = rng.uniform(0.5, 1.5, points)
    time = np.concatenate(([0.0], np.cumsum(steps) / np.sum(steps) * stop))
    time[-1] = stop
    return time


def test_thd_of_known_harmonics_on_uneven_points():
    time = uneven_grid(3e-3, 30000)
    assert thd_db(time, tone(time), FREQUENCY, 0.0) == pytest.approx(EXPECTED, abs=0.1)


def test_thd_of_held_step_averages():
    step = 1 / 20.48e6
    time = np.arange(int(round(2e-3 / step))) * step
    # exact average of the tone over each step, from its integral
    fine = np.linspace(0, 2e-3, 16 * len(time) + 1)
    averages = tone(fine[:-1] + (fine[1] - fine[0]) / 2).reshape(len(time), 16).mean(axis=1)
    assert thd_db(time, averages, FREQUENCY, 0.0, hold=True) == pytest.approx(EXPECTED, abs=0.1)


def test_amplitudes_and_sign_of_harmonics():
    time = uneven_grid(2e-3, 20000)
    amplitudes = harmonics(time, tone(time), FREQUENCY, 0.0, count=4)
    assert amplitudes == pytest.approx([0.6, 0.6 * SECOND, 0.6 * THIRD, 0.0], abs=1e-6)
    # a sine at zero phase has its coefficient at -90 degrees
    coefficient = fourier(time, np.sin(2 * np.pi * FREQUENCY * time), [FREQUENCY], 0.0, 2e-3)[0]
    assert np.angle(coefficient) == pytest.approx(-np.pi / 2, abs=1e-6)


def test_larger_harmonic_reads_larger_thd():
    time = uneven_grid(2e-3, 20000)
    small = thd_db(time, tone(time, second=1e-3, third=0), FREQUENCY, 0.0)
    large = thd_db(time, tone(time, second=2e-3, third=0), FREQUENCY, 0.0)
    assert large - small == pytest.approx(20 * np.log10(2), abs=0.01)


def test_partial_period_is_cut_to_whole_periods():
    time = uneven_grid(2.5e-3, 25000)
    assert whole_window(time, FREQUENCY, 0.0) == pytest.approx(2e-3)
    assert thd_db(time, tone(time), FREQUENCY, 0.0) == pytest.approx(EXPECTED, abs=0.1)
    with pytest.raises(MeasureError):
        thd_db(time, tone(time), FREQUENCY, 0.0, periods=3)
    with pytest.raises(MeasureError):
        thd_db(time[time < 0.9e-3], tone(time[time < 0.9e-3]), FREQUENCY, 0.0)


def test_thd_n_counts_a_tone_between_harmonics():
    time = uneven_grid(2e-3, 40000)
    # bins fall every 500 Hz over 2 ms, so 5.5 kHz is one of them
    values = tone(time) + 0.6 * 10 ** (-30 / 20) * np.sin(2 * np.pi * 5.5e3 * time)
    expected = 10 * np.log10(SECOND**2 + THIRD**2 + 1e-3)
    assert thd_n_db(time, values, FREQUENCY, 0.0) == pytest.approx(expected, abs=0.1)
    # above the band it is left out
    values = tone(time) + 0.6 * 10 ** (-30 / 20) * np.sin(2 * np.pi * 25e3 * time)
    assert thd_n_db(time, values, FREQUENCY, 0.0) == pytest.approx(EXPECTED, abs=0.1)


def test_band_rms_and_largest_bin():
    time = uneven_grid(2e-3, 40000)
    values = 0.3 * np.sin(2 * np.pi * 3e3 * time) + 0.1 * np.sin(2 * np.pi * 7e3 * time) + 0.2
    rms, where, largest = band_rms(time, values, 0.0, 2e-3)
    assert rms == pytest.approx(np.sqrt((0.3**2 + 0.1**2) / 2), rel=1e-4)
    assert (where, largest) == (pytest.approx(3e3), pytest.approx(0.3 / np.sqrt(2), rel=1e-4))


def test_empty_or_garbled_record_fails():
    with pytest.raises(MeasureError):
        thd_db(np.array([]), np.array([]), FREQUENCY, 0.0)
    time = uneven_grid(2e-3, 1000)
    values = tone(time)
    values[10] = np.nan
    with pytest.raises(MeasureError):
        thd_db(time, values, FREQUENCY, 0.0)
    with pytest.raises(MeasureError):
        thd_db(time, np.zeros_like(time), FREQUENCY, 0.0)
