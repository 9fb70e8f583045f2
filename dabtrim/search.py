"""Offset at any trim code from two measured codes."""

import numpy as np

from .waveform import MeasureError

LOW_CODE, HIGH_CODE = 16, 48


def linear_offset(low_offset, high_offset, low_code=LOW_CODE, high_code=HIGH_CODE):
    """Offset at any code from two measured codes, and the step per code."""
    step = (high_offset - low_offset) / (high_code - low_code)
    if not np.isfinite(step) or step <= 0:
        raise MeasureError(f"the trim step {step * 1e3:.4g} mV per code is not positive")
    return (lambda code: low_offset + (code - low_code) * step), step
