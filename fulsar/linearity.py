# ==============================================================================
# linearity.py
# Code error after best-fit gain and offset
# ==============================================================================

import dataclasses
import math

import numpy as np

GAIN_RANGE = (0.9, 1.1)


class LinearityError(Exception):
    """The codes can't come from a working converter."""


@dataclasses.dataclass
class Fit:
    gain: float
    offset: float
    code_error_lsb: float
    ideal_error_lsb: float


def code_centre(code, bits=8):
    """Differential input in LSB at the centre of a code (offset binary)."""
    return code - 2 ** (bits - 1) + 0.5


def ideal_codes(inputs_lsb, gain=1.0, offset=0.0, bits=8):
    """An ideal quantiser: code c covers (c - 128) to (c - 127) LSB at unit gain."""
    levels = np.floor(gain * np.asarray(inputs_lsb, float) + 2 ** (bits - 1) + offset)
    return np.clip(levels, 0, 2 ** bits - 1).astype(int)


def fit(inputs_lsb, codes, bits=8):
    """Least-squares gain and offset of codes against input, and the largest residual."""
    inputs = np.asarray(inputs_lsb, float)
    codes = np.asarray(codes, float)
    if inputs.shape != codes.shape or inputs.size < 3:
        raise LinearityError("the fit needs at least three inputs, each with one code")
    if np.any((codes != np.floor(codes)) | (codes < 0) | (codes >= 2 ** bits)):
        raise LinearityError(f"a code is not an integer from 0 to {2 ** bits - 1}: {codes.tolist()}")

    # Sort by input first, because the bench applies the inputs in alternating order
    order = np.argsort(inputs)
    inputs, codes = inputs[order], codes[order]
    if np.any(np.diff(codes) <= 0):
        raise LinearityError(f"the codes do not rise strictly with the input: {codes.astype(int).tolist()}")

    gain, intercept = np.polyfit(inputs, codes, 1)
    if not GAIN_RANGE[0] <= gain <= GAIN_RANGE[1]:
        raise LinearityError(f"the fitted gain {gain:.4f} code/LSB lies outside {GAIN_RANGE[0]} to {GAIN_RANGE[1]}")
    line = gain * inputs + intercept
    code_error = float(np.max(np.abs(codes - line)))

    # An ideal quantiser at the same gain and offset shows how much of the error is quantisation
    ideal = np.floor(line + 0.5)
    ideal_error = float(np.max(np.abs(ideal - line)))
    offset = intercept - (2 ** (bits - 1) - 0.5)
    if not all(map(math.isfinite, (gain, offset, code_error, ideal_error))):
        raise LinearityError("the fit is not finite")
    return Fit(float(gain), float(offset), code_error, ideal_error)
