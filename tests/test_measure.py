import numpy as np
import pytest

from dabtrim import CARRIER_PERIOD, CLOCK_HZ
from dabtrim.measure import balanced_average, fundamental, integral, pairs_per_period, period_average, stream_mean
from dabtrim.waveform import MeasureError

PERIOD = CARRIER_PERIOD
TBIT = 1 / CLOCK_HZ


def pwm(duty, periods, offset=0.0, points=400):
    """A 0/1 PWM wave at the carrier, with sharp 1 ns edges."""
    time = np.linspace(0, periods * PERIOD, periods * points + 1)
    phase = (time / PERIOD + offset) % 1
    return time, (phase < duty).astype(float)


def test_integral_of_ramp():
    time = np.linspace(0, 2, 11)
    assert integral(time, time, 0.5, 1.5) == pytest.approx(1.0)


def test_average_of_pwm_duty():
    time, wave = pwm(0.75, 30)
    assert period_average(time, wave, 2 * PERIOD, 26) == pytest.approx(0.75, abs=2e-3)


def test_average_removes_beat_at_0384_of_carrier():
    # A ripple at 0.384 fc moves a 16- or 17-period average but hardly a 13-period one.
    time = np.linspace(0, 60 * PERIOD, 200001)
    ripple = 0.5e-3 + 1e-3 * np.sin(2 * np.pi * 0.384 / PERIOD * time + 0.3)
    assert period_average(time, ripple, 0, 13) == pytest.approx(0.5e-3, abs=1e-6)
    assert period_average(time, ripple, 0, 39) == pytest.approx(0.5e-3, abs=1e-6)
    for periods in (16, 17):
        other = period_average(time, ripple, 0, periods, multiple=1)
        assert abs(other - 0.5e-3) > 1e-5


def test_average_needs_multiple_of_13():
    time, wave = pwm(0.5, 30)
    with pytest.raises(MeasureError):
        period_average(time, wave, 0, 16)


def test_average_window_outside_run_fails():
    time, wave = pwm(0.5, 20)
    with pytest.raises(MeasureError):
        period_average(time, wave, 10 * PERIOD, 13)


def test_average_rejects_nan():
    time, wave = pwm(0.5, 30)
    wave[50] = np.nan
    with pytest.raises(MeasureError):
        period_average(time, wave, 0, 13)


def test_one_pair_per_period():
    time, wave = pwm(0.95, 12, offset=0.3)
    assert pairs_per_period(time, wave, 0.5, 1 * PERIOD, 10) == (1, 1)


def test_dropped_pulse_gives_zero():
    time, wave = pwm(0.95, 12, offset=0.3)
    gap = (time > 4.4 * PERIOD) & (time < 5.9 * PERIOD)
    wave[gap] = 1.0
    assert pairs_per_period(time, wave, 0.5, 1 * PERIOD, 10) == (0, 1)


def test_double_pulse_gives_two():
    time, wave = pwm(0.5, 12, offset=0.1)
    extra = (time > 3.3 * PERIOD) & (time < 3.35 * PERIOD)
    wave[extra] = 1 - wave[extra]
    least, most = pairs_per_period(time, wave, 0.5, 1 * PERIOD, 10)
    assert (least, most) == (1, 2)


def test_pairs_window_outside_run_fails():
    time, wave = pwm(0.5, 5)
    with pytest.raises(MeasureError):
        pairs_per_period(time, wave, 0.5, 0, 10)


def test_fundamental_amplitude_and_sign():
    frequency = 5e3
    time = np.linspace(0, 2 / frequency, 40001)
    wave = 0.45 * np.sin(2 * np.pi * frequency * time) + 0.05 * np.sin(6 * np.pi * frequency * time) + 0.1
    amplitude, phase = fundamental(time, wave, frequency, 0.5 / frequency)
    assert amplitude == pytest.approx(0.45, rel=1e-4)
    assert np.cos(phase + np.pi * 0.5 * 2) == pytest.approx(-1, abs=1e-3)
    inverted, inverted_phase = fundamental(time, -wave, frequency, 0.5 / frequency)
    assert inverted == pytest.approx(0.45, rel=1e-4)
    assert np.cos(inverted_phase - phase) == pytest.approx(-1, abs=1e-3)


def test_fundamental_of_pwm_stream():
    # A PWM whose duty follows a sine: the fundamental of the 0/1 wave is half the duty swing.
    frequency = 5e3
    time = np.linspace(0, 1 / frequency, 2_000_001)
    duty = 0.5 + 0.25 * np.sin(2 * np.pi * frequency * time)
    wave = ((time / PERIOD) % 1 < duty).astype(float)
    amplitude, _ = fundamental(time, wave, frequency, 0)
    assert amplitude == pytest.approx(0.25, rel=5e-3)


def test_fundamental_window_outside_fails():
    time = np.linspace(0, 1e-4, 100)
    with pytest.raises(MeasureError):
        fundamental(time, np.sin(time), 5e3, 0)


def test_balanced_average_takes_off_stored_charge():
    # Bridge 1 mV with a slow wander that a state of the integrator carries.
    time = np.linspace(0, 40 * PERIOD, 40001)
    state = 0.02 * np.sin(2 * np.pi * time / (37 * PERIOD))
    time_constant = 4e-6
    bridge = 1e-3 + time_constant * np.gradient(state, time)
    raw = period_average(time, bridge, 5 * PERIOD, 13)
    assert abs(raw - 1e-3) > 1e-4
    assert balanced_average(time, bridge, state, 5 * PERIOD, 13, time_constant) == pytest.approx(1e-3, abs=2e-6)


def test_balanced_average_needs_matching_state():
    time, wave = pwm(0.5, 30)
    with pytest.raises(MeasureError):
        balanced_average(time, wave, wave[:-1], 0, 13, 4e-6)


def test_balanced_average_is_a_plain_float():
    time, wave = pwm(0.5, 30)
    value = balanced_average(time, wave, wave * 0, 0, 13, 4e-6)
    assert type(value) is float and float(repr(value)) == value


# idle stream 0101... at 20.48 MHz, as the trim bench drives it: 1 ns edges, high for half a period
STREAM_PERIOD = 97.65625e-9
EDGE = 1e-9
SWING = 0.9


def idle_stream(stop, offset):
    """Bridge-like wave: offset plus the stream at +-SWING, sampled on every corner of its edges."""
    corners = []
    for cycle in range(int(stop / STREAM_PERIOD) + 1):
        rise = cycle * STREAM_PERIOD
        fall = rise + STREAM_PERIOD / 2
        corners += [(rise, -1), (rise + EDGE, 1), (fall, 1), (fall + EDGE, -1)]
    corner_time, corner_level = np.array(corners).T
    time = np.union1d(corner_time, np.linspace(0, stop, 20001))
    time = time[time <= stop]
    return time, offset + SWING * np.interp(time, corner_time, corner_level)


def filtered_stream(stop, offset, delay, time_constant):
    """The stream with instant edges, late by delay and through one RC, in its periodic steady state."""
    time = np.linspace(0, stop, int(stop / 20e-12) + 1)
    half = STREAM_PERIOD / 2
    since = (time - delay) % STREAM_PERIOD
    high = since < half
    since = np.where(high, since, since - half)
    level = 1 - 2 * np.exp(-since / time_constant) / (1 + np.exp(-half / time_constant))
    return time, offset + SWING * np.where(high, level, -level)


def test_stream_balanced_short_window_reads_offset():
    time, bridge = idle_stream(12 * PERIOD, 1.5e-3)
    still = np.zeros_like(time)
    for periods in (5, 8):
        for shift in np.linspace(0, STREAM_PERIOD, 9):
            start = PERIOD + shift
            value = balanced_average(time, bridge, still, start, periods, 4e-6, stream_period=STREAM_PERIOD)
            assert value == pytest.approx(1.5e-3, abs=1e-7)


def test_short_window_without_stream_is_refused():
    time, bridge = idle_stream(12 * PERIOD, 1.5e-3)
    with pytest.raises(MeasureError):
        balanced_average(time, bridge, np.zeros_like(time), PERIOD, 8, 4e-6)


def test_unbalanced_window_reads_partial_cycle():
    # 8 periods hold 131.072 stream periods. From a mid-rise the extra 0.072 of a cycle is
    # high but for half the edge: 6.78125 ns at SWING over 12.8 us, +0.4768 mV.
    time, bridge = idle_stream(12 * PERIOD, 1.5e-3)
    bias = SWING * 6.78125e-9 / (8 * PERIOD)
    cycle = 10 * STREAM_PERIOD
    from_rise = period_average(time, bridge, cycle + EDGE / 2, 8, multiple=1)
    from_fall = period_average(time, bridge, cycle + STREAM_PERIOD / 2 + EDGE / 2, 8, multiple=1)
    assert from_rise - 1.5e-3 == pytest.approx(bias, rel=1e-6)
    assert from_fall - 1.5e-3 == pytest.approx(-bias, rel=1e-6)
    centred = cycle + EDGE / 2 - 0.036 * STREAM_PERIOD
    assert period_average(time, bridge, centred, 8, multiple=1) == pytest.approx(1.5e-3, abs=1e-9)


def test_stream_balance_holds_whatever_the_path_delay():
    # A window centred on the source's edge is off once the input current lags it; the pair is not.
    time, bridge = filtered_stream(10 * PERIOD, -2e-3, 3e-9, 2e-9)
    still = np.zeros_like(time)
    centred = 20 * STREAM_PERIOD - 0.036 * STREAM_PERIOD
    assert abs(period_average(time, bridge, centred, 8, multiple=1) + 2e-3) > 1e-4
    for start in (centred, centred + 0.3 * STREAM_PERIOD):
        value = balanced_average(time, bridge, still, start, 8, 4e-6, stream_period=STREAM_PERIOD)
        assert value == pytest.approx(-2e-3, abs=1e-6)


def test_stream_balanced_window_takes_off_stored_charge():
    time, stream = idle_stream(14 * PERIOD, 0.0)
    state = 0.02 * np.sin(2 * np.pi * time / (37 * PERIOD))
    bridge = 1e-3 + stream + 4e-6 * np.gradient(state, time)
    value = balanced_average(time, bridge, state, 3 * PERIOD, 8, 4e-6, stream_period=STREAM_PERIOD)
    assert value == pytest.approx(1e-3, abs=2e-6)
    plain = balanced_average(time, bridge - stream, state * 0, 3 * PERIOD, 8, 4e-6, stream_period=STREAM_PERIOD)
    assert abs(plain - 1e-3) > 1e-4


def test_stream_balance_needs_the_later_window():
    time, bridge = idle_stream(8 * PERIOD + 20e-9, 1.5e-3)
    with pytest.raises(MeasureError):
        balanced_average(time, bridge, np.zeros_like(time), 0, 8, 4e-6, stream_period=STREAM_PERIOD)


@pytest.mark.parametrize("stream_period", [0.0, -STREAM_PERIOD, np.nan, np.inf, 2 * PERIOD])
def test_stream_balance_rejects_garbled_period(stream_period):
    time, bridge = idle_stream(12 * PERIOD, 1.5e-3)
    with pytest.raises(MeasureError):
        balanced_average(time, bridge, np.zeros_like(time), PERIOD, 8, 4e-6, stream_period=stream_period)



def test_stream_mean_counts_partial_bits():
    bits = np.array([1, 0, 1, 1, 0, 0, 1, 0])
    assert stream_mean(bits, 0, 8 * TBIT) == pytest.approx(0.5)
    # half of bit 0 (high), bit 1 (low), a quarter of bit 2 (high)
    assert stream_mean(bits, 0.5 * TBIT, 2.25 * TBIT) == pytest.approx(0.75 / 1.75)


def test_stream_window_outside_stream_fails():
    with pytest.raises(MeasureError):
        stream_mean(np.ones(4), 0, 5 * TBIT)
