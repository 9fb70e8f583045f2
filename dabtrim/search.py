"""The trim engine's search rule, applied to measured offsets."""

import numpy as np

from .waveform import MeasureError

BITS = 6
WINDOW = 8192
KEEP = 4
LOW_CODE, HIGH_CODE = 16, 48


def count(offset, supply, window=WINDOW):
    """The engine's count of SENSP minus SENSM over the window for an output offset."""
    return int(np.rint(offset * window / supply))


def search(offset_at, supply, bits=BITS, keep=KEEP):
    """Binary search MSB first: keep a bit while the trial code's count is at most keep.

    A larger code moves OUTP-OUTM up, so this ends on the largest code whose
    offset is at most half an LSB positive.
    """
    code = 0
    for bit in reversed(range(bits)):
        trial = code | 1 << bit
        if count(offset_at(trial), supply) <= keep:
            code = trial
    return code


def linear_offset(low_offset, high_offset, low_code=LOW_CODE, high_code=HIGH_CODE):
    """Offset at any code from two measured codes, and the step per code."""
    step = (high_offset - low_offset) / (high_code - low_code)
    if not np.isfinite(step) or step <= 0:
        raise MeasureError(f"the trim step {step * 1e3:.4g} mV per code is not positive")
    return (lambda code: low_offset + (code - low_code) * step), step
