"""Second-order error-feedback requantiser, NTF = (1 - z^-1)^2."""

import math

import numpy as np

INPUT_BITS = 16


def input_limits(bits):
    """Lowest and highest input, in output LSB, for which the output stays in 0 .. 2**bits - 1."""
    # The fed-back error moves the quantiser input by less than 1.5 LSB either way,
    # and rounding is half up, so one LSB of headroom below and two above are enough.
    return 1.0, float(2**bits - 2)


def scale_input(words, bits):
    """16-bit words as output LSB, limited to input_limits(bits)."""
    if isinstance(bits, bool) or not isinstance(bits, (int, np.integer)):
        raise ValueError(f"requantiser bits must be an integer, got {bits!r}")
    if not 2 <= bits <= INPUT_BITS:
        raise ValueError(f"requantiser bits must be 2 to {INPUT_BITS}, got {bits}")

    words = np.asarray(words)
    if words.ndim != 1 or words.size == 0:
        raise ValueError("requantiser input must be a non-empty 1-D array of 16-bit words")
    if not np.issubdtype(words.dtype, np.number) or not np.all(np.isfinite(words)):
        raise ValueError("requantiser input holds a value that is not a finite number")
    if np.any(words != np.round(words)) or words.min() < 0 or words.max() > 2**INPUT_BITS - 1:
        raise ValueError("requantiser input must be integers from 0 to 65535")

    low, high = input_limits(bits)
    return np.clip(words.astype(float) / 2.0 ** (INPUT_BITS - bits), low, high)


def error_feedback(target):
    """Round with the error fed back through 2 z^-1 - z^-2, so that V = U + (1 - z^-1)^2 E."""
    codes = []
    e1 = e2 = 0.0
    for value in np.asarray(target, dtype=float).tolist():
        w = value - 2.0 * e1 + e2
        q = math.floor(w + 0.5)
        e2 = e1
        e1 = q - w
        codes.append(q)
    return np.array(codes, dtype=np.int64)


def requantise(words, bits):
    """Cut 16-bit words to `bits` bits. Returns (codes, target), target being the limited input in output LSB."""
    target = scale_input(words, bits)
    codes = error_feedback(target)
    if codes.min() < 0 or codes.max() > 2**bits - 1:
        raise RuntimeError("requantiser output left its range, the input limit is wrong")
    return codes, target
