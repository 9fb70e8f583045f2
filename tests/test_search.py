import pytest

from dabtrim.search import count, linear_offset, search
from dabtrim.waveform import MeasureError

LSB = 1.30e-3


def ladder(untrimmed, step=LSB):
    return lambda code: untrimmed + (code - 32) * step


def test_count_scale():
    # 8192 cycles at 1.2 V: one count is 0.146 mV.
    assert count(0.586e-3, 1.2) == 4
    assert count(-0.586e-3, 1.2) == -4
    assert count(1.2e-3, 1.2) == 8


def test_positive_offset_ends_half_lsb_above_zero_at_most():
    # +4.0 mV untrimmed: code 29 leaves +0.10 mV; code 28 (-1.20 mV) was the old rule's pick.
    assert search(ladder(4.0e-3), 1.2) == 29


def test_negative_offset_side():
    assert search(ladder(-4.0e-3), 1.2) == 35


@pytest.mark.parametrize("residual, expected", [(0.55e-3, 31), (0.68e-3, 30)])
def test_code_boundary_at_four_counts(residual, expected):
    # Code 31 sits at the given residual: 3.75 counts rounds to 4 and is kept, 4.64 rounds to 5 and is not.
    assert search(lambda code: residual + (code - 31) * LSB, 1.2) == expected


def test_residual_within_half_lsb_both_sides():
    for tenth in range(-300, 301, 7):
        offset = ladder(tenth * 1e-4)
        code = search(offset, 1.2)
        assert -LSB + 0.586e-3 - 1e-4 < offset(code) <= 0.586e-3 + 1e-4


def test_range_ends():
    assert search(ladder(-50e-3), 1.2) == 63
    assert search(ladder(+50e-3), 1.2) == 0


def test_linear_offset_from_two_codes():
    offset_at, step = linear_offset(-16 * LSB + 2e-3, 16 * LSB + 2e-3)
    assert step == pytest.approx(LSB)
    assert offset_at(32) == pytest.approx(2e-3)


def test_wrong_sign_step_fails():
    with pytest.raises(MeasureError):
        linear_offset(10e-3, -10e-3)
