import math

import numpy as np
import pytest

from madpas.model.loop import run
from madpas.model.requantiser import error_feedback, input_limits, requantise


def hand_sqnr(bits, osr):
    # Second-order NTF, white error of LSB**2 / 12, -1 dBFS tone:
    # SQNR = 6.02 N + 1.76 - 10 log10(pi**4 / 5) + 50 log10(OSR) - 1 dB.
    # The tone's peaks stay 56 LSB inside the input limits at 10 bits, so limiting costs nothing.
    return 6.02 * bits + 1.76 - 10 * math.log10(math.pi**4 / 5) + 50 * math.log10(osr) - 1


@pytest.mark.parametrize("bits, osr", [(10, 10), (8, 10), (10, 32)])
def test_in_band_sqnr_matches_the_hand_calculation(bits, osr):
    result = run(bits=bits, osr=osr, shaping=0, delta=0.0)
    assert result.figures["sqnr_db"][0] == pytest.approx(hand_sqnr(bits, osr), abs=2.0)


def test_second_order_shaping_requantises_at_the_held_rate():
    # At shaping 2 the requantiser keeps N - 1 bits at OSR / 3
    result = run(bits=10, osr=30, shaping=2, delta=0.0)
    assert result.figures["sqnr_db"][0] == pytest.approx(hand_sqnr(9, 10), abs=2.0)


def test_full_scale_input_never_leaves_the_output_range():
    bits = 10
    ramp = np.arange(2**16)
    sine = np.round(32767.5 + 32767.5 * np.sin(2 * np.pi * 7 * np.arange(2**14) / 2**14)).astype(np.int64)
    held_ends = np.repeat([0, 65535, 0, 65535], 64)
    for words in (ramp, ramp[::-1], sine, held_ends):
        codes, target = requantise(words, bits)
        assert codes.min() >= 0 and codes.max() <= 2**bits - 1
        assert target.min() >= 1 and target.max() <= 2**bits - 2

    assert requantise(np.array([0, 65535]), 2)[1].tolist() == [1.0, 2.0]


def worst_codes(level, above, trials=200, seed=11):
    """Extreme output of the loop over noisy inputs that touch `level` from one side."""
    rng = np.random.default_rng(seed)
    extreme = None
    for _ in range(trials):
        spread = rng.random(4000) * rng.random() * 3
        target = level - spread if above else level + spread
        codes = error_feedback(target)
        value = codes.max() if above else codes.min()
        extreme = value if extreme is None else (max(extreme, value) if above else min(extreme, value))
    return extreme


def test_input_limits_hold_and_a_quarter_lsb_past_them_does_not():
    bits = 10
    low, high = input_limits(bits)
    assert worst_codes(high, above=True) <= 2**bits - 1
    assert worst_codes(high + 0.25, above=True) > 2**bits - 1
    assert worst_codes(low, above=False) >= 0
    assert worst_codes(low - 0.25, above=False) < 0


def test_error_is_shaped_by_the_second_difference():
    target = np.random.default_rng(12).random(5000) * 500 + 100
    codes = error_feedback(target)
    error = codes - target
    # e(n) = v(n) - w(n) is recovered from the output error by undoing (1 - z^-1)^2
    quantiser_error = np.cumsum(np.cumsum(error))
    assert np.max(np.abs(quantiser_error)) <= 0.5 + 1e-9


@pytest.mark.parametrize(
    "words, bits",
    [
        (np.array([0, 65536]), 10),
        (np.array([-1, 5]), 10),
        (np.array([1.5, 2.0]), 10),
        (np.array([np.nan, 2.0]), 10),
        (np.array([]), 10),
        (np.array([[1, 2]]), 10),
        (np.array(["1", "2"]), 10),
        (np.array([1, 2]), 1),
        (np.array([1, 2]), 17),
        (np.array([1, 2]), 10.0),
    ],
)
def test_garbled_input_is_refused(words, bits):
    with pytest.raises(ValueError):
        requantise(words, bits)
