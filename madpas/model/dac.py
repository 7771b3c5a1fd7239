"""Serial two-capacitor DAC, "Mismatch-Shaped Pseudo-Passive Two-Capacitor DAC", sections 2.1 and 3."""

import numpy as np


def weights(delta, coupling=0.0):
    """Charged-plate weights (a_plus for t = 1, a_minus for t = -1)."""
    # Coupling between the top plates raises the charged weight whichever plate is charged.
    return (1.0 + delta + coupling) / 2.0, (1.0 - delta + coupling) / 2.0


def to_bits(codes, bits):
    """Codes to an int8 bit matrix (words, bits), column 0 the LSB."""
    codes = np.asarray(codes)
    if codes.ndim != 1 or not np.issubdtype(codes.dtype, np.integer):
        raise ValueError("codes must be a 1-D integer array")
    if codes.size and (codes.min() < 0 or codes.max() > 2**bits - 1):
        raise ValueError(f"codes must lie in 0 .. {2**bits - 1}")
    return ((codes[:, None] >> np.arange(bits)) & 1).astype(np.int8)


def from_bits(bits):
    bits = np.asarray(bits, dtype=np.int64)
    return bits @ (1 << np.arange(bits.shape[1]))


def check_pattern(bits, t):
    bits = np.asarray(bits)
    t = np.asarray(t)
    if bits.ndim != 2 or bits.shape != t.shape or bits.shape[1] == 0:
        raise ValueError(f"bits and t must be 2-D arrays of one shape, got {bits.shape} and {t.shape}")
    if not np.all((bits == 0) | (bits == 1)):
        raise ValueError("bits must be 0 or 1")
    if not np.all((t == 1) | (t == -1)):
        raise ValueError("t must be +1 or -1")
    return bits, t


def check_weights(a_plus, a_minus):
    for name, value in (("a_plus", a_plus), ("a_minus", a_minus)):
        if not (np.isfinite(value) and 0.0 < value < 1.0):
            raise ValueError(f"{name} must lie between 0 and 1, got {value}")


def convert(bits, t, a_plus, a_minus, vref=1.0):
    """Output after the last share, v(n, N) of equation 1, for every word at once."""
    bits, t = check_pattern(bits, t)
    check_weights(a_plus, a_minus)

    v = np.zeros(bits.shape[0])
    for k in range(bits.shape[1]):
        a = np.where(t[:, k] > 0, a_plus, a_minus)
        v = a * bits[:, k] * vref + (1.0 - a) * v
    return v


def convert_per_sample(bits, t, a_plus, a_minus, vref=1.0):
    """The same recursion in plain Python, one word and one bit at a time."""
    bits, t = check_pattern(bits, t)
    check_weights(a_plus, a_minus)

    out = []
    for word_bits, word_swaps in zip(bits.tolist(), t.tolist()):
        v = 0.0
        for x, swap in zip(word_bits, word_swaps):
            a = a_plus if swap > 0 else a_minus
            v = a * x * vref + (1.0 - a) * v
        out.append(v)
    return np.array(out)


def ideal(bits, vref=1.0):
    """Perfect DAC, equation 4: vref times the code over 2**N."""
    bits = np.asarray(bits)
    return vref * from_bits(bits) / 2.0 ** bits.shape[1]


def first_order_error(bits, t, delta, vref=1.0, coupling=0.0):
    """e(n) of equation 6 (equation 5 for t = 1), terms in delta squared left out."""
    # Coupling enters beside t * delta and is never shaped by the swap.
    bits, t = check_pattern(bits, t)
    n_bits = bits.shape[1]

    error = np.zeros(bits.shape[0])
    lower = np.zeros(bits.shape[0])
    for k in range(n_bits):
        step = bits[:, k] - lower
        error += (t[:, k] * delta + coupling) * step * 2.0 ** (k + 1 - n_bits)
        lower = (lower + bits[:, k]) / 2.0
    return vref / 2.0 * error
