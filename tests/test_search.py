import pytest

from dabtrim.search import linear_offset
from dabtrim.waveform import MeasureError

LSB = 1.30e-3


def test_linear_offset_from_two_codes():
    offset_at, step = linear_offset(-16 * LSB + 2e-3, 16 * LSB + 2e-3)
    assert step == pytest.approx(LSB)
    assert offset_at(32) == pytest.approx(2e-3)
    assert offset_at(29) == pytest.approx(2e-3 - 3 * LSB)


def test_codes_given_high_first():
    offset_at, step = linear_offset(30 * LSB, 10 * LSB, low_code=40, high_code=20)
    assert step == pytest.approx(LSB)
    assert offset_at(32) == pytest.approx(22 * LSB)


def test_wrong_sign_step_fails():
    with pytest.raises(MeasureError):
        linear_offset(10e-3, -10e-3)


def test_flat_step_fails():
    with pytest.raises(MeasureError):
        linear_offset(1e-3, 1e-3)
