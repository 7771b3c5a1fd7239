"""P-fold hold and swap schedules t(n, k) for shaping 0, 1 and 2."""

import numpy as np


def check_shaping(shaping):
    if isinstance(shaping, bool) or shaping not in (0, 1, 2):
        raise ValueError(f"shaping must be 0, 1 or 2, got {shaping!r}")
    return int(shaping)


def hold(codes, shaping):
    """Hold every requantised code P = shaping + 1 times.

    At shaping 2 the codes must be even, and the first and third word of every
    three carry half the code ("Mismatch-Shaped Pseudo-Passive Two-Capacitor DAC",
    section 3.2.2, equation 12). Returns the held codes and a mask of the halved words.
    """
    shaping = check_shaping(shaping)
    codes = np.asarray(codes)
    if codes.ndim != 1 or not np.issubdtype(codes.dtype, np.integer):
        raise ValueError("codes must be a 1-D integer array")

    repeats = shaping + 1
    held = np.repeat(codes, repeats)
    halved = np.zeros(held.size, dtype=bool)
    if shaping == 2:
        if np.any(codes % 2):
            raise ValueError("shaping 2 needs even codes, so that halving loses no bit")
        halved[0::3] = True
        halved[2::3] = True
        held[halved] //= 2
    return held, halved


def swap_schedule(words, bits, shaping, rng):
    """t(n, k) as an int8 matrix (words, bits), +1 charging C11.

    Shaping 0 keeps t = 1. Shaping 1 follows equation 10 of "Mismatch-Shaped
    Pseudo-Passive Two-Capacitor DAC" (section 3.2.1) with one random bit per pair
    and bit k. Shaping 2 follows equation 13 (section 3.2.2) with one random bit
    per three words and bit k below N.
    """
    shaping = check_shaping(shaping)
    repeats = shaping + 1
    if words <= 0 or words % repeats:
        raise ValueError(f"words must be a positive multiple of {repeats} at shaping {shaping}, got {words}")

    if shaping == 0:
        return np.ones((words, bits), dtype=np.int8)

    draws = (2 * rng.integers(0, 2, size=(words // repeats, bits)) - 1).astype(np.int8)
    t = np.empty((words, bits), dtype=np.int8)

    # Equation 10
    if shaping == 1:
        t[0::2] = draws
        t[1::2] = -draws
        return t

    # Equation 13
    first = draws
    first[:, -1] = 1
    middle = np.empty_like(first)
    middle[:, 1:] = -first[:, :-1]
    # Bit 1 of the middle word is always 0 and meets an empty plate, so its t changes nothing.
    middle[:, 0] = -1
    t[0::3] = first
    t[1::3] = middle
    t[2::3] = first
    return t
