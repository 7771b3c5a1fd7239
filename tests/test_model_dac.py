from pathlib import Path

import numpy as np
import pytest

from madpas.model import dac

CASES = Path(__file__).parent / "cases" / "model"
N = 10


def random_codes(count, seed=5):
    return np.random.default_rng(seed).integers(0, 2**N, size=count)


def swap_patterns():
    rows = np.loadtxt(CASES / "swap_patterns.txt", dtype=np.int64, comments="#")
    return dac.to_bits(rows[:, 0], N), rows[:, 1:].astype(np.int8)


# Weights and bit order

def test_weights_split_by_delta_and_shift_by_coupling():
    a_plus, a_minus = dac.weights(0.002, 0.0005)
    assert a_plus - a_minus == pytest.approx(0.002)
    assert a_plus + a_minus == pytest.approx(1.0005)


def test_bits_are_lsb_first_and_round_trip():
    bits = dac.to_bits(np.array([1, 512, 1023]), N)
    assert bits.dtype == np.int8
    assert bits[0].tolist() == [1] + [0] * 9
    assert bits[1].tolist() == [0] * 9 + [1]
    assert dac.from_bits(bits).tolist() == [1, 512, 1023]


def test_codes_past_the_range_are_refused():
    with pytest.raises(ValueError):
        dac.to_bits(np.array([1024]), N)
    with pytest.raises(ValueError):
        dac.to_bits(np.array([-1]), N)


# Recursion

def test_hand_case_of_three_bits():
    a_plus, a_minus = 0.6, 0.4
    bits = np.array([[1, 0, 1]], dtype=np.int8)
    t = np.array([[1, -1, 1]], dtype=np.int8)
    v1 = a_plus * 1.0
    v2 = (1 - a_minus) * v1
    v3 = a_plus * 1.0 + (1 - a_plus) * v2
    assert dac.convert(bits, t, a_plus, a_minus)[0] == pytest.approx(v3, abs=1e-15)


def test_matched_pair_is_the_ideal_dac():
    codes = random_codes(2000)
    bits = dac.to_bits(codes, N)
    t = np.where(np.random.default_rng(6).random(bits.shape) < 0.5, 1, -1).astype(np.int8)
    y = dac.convert(bits, t, 0.5, 0.5, vref=1.2)
    assert np.max(np.abs(y - 1.2 * codes / 2**N)) < 1e-14
    assert dac.ideal(dac.to_bits(np.array([512]), N))[0] == 0.5


def test_vectorised_recursion_equals_the_per_sample_one():
    bits = dac.to_bits(random_codes(500), N)
    t = np.where(np.random.default_rng(7).random(bits.shape) < 0.5, 1, -1).astype(np.int8)
    fast = dac.convert(bits, t, 0.5013, 0.4987)
    slow = dac.convert_per_sample(bits, t, 0.5013, 0.4987)
    assert np.max(np.abs(fast - slow)) < 1e-15


# First-order error against the exact recursion

def test_recursion_agrees_with_equation_5_to_second_order():
    delta = 1e-5
    bits = dac.to_bits(random_codes(4000), N)
    t = np.ones_like(bits)
    y = dac.convert(bits, t, *dac.weights(delta))
    first = dac.first_order_error(bits, t, delta)

    assert np.max(np.abs(first)) > 100 * delta**2
    assert np.max(np.abs(y - dac.ideal(bits) - first)) < 2 * delta**2


def test_recursion_agrees_with_equation_6_on_given_patterns():
    delta = 1e-5
    bits, t = swap_patterns()
    y = dac.convert(bits, t, *dac.weights(delta), vref=1.0)
    first = dac.first_order_error(bits, t, delta, vref=1.0)
    assert np.max(np.abs(y - dac.ideal(bits) - first)) < 2 * delta**2

    # Inverting every t inverts the first-order error
    assert np.allclose(dac.first_order_error(bits, -t, delta), -first, rtol=0, atol=1e-18)


def test_recursion_agrees_with_equation_6_on_random_swaps():
    delta = 1e-5
    bits = dac.to_bits(random_codes(4000), N)
    t = np.where(np.random.default_rng(8).random(bits.shape) < 0.5, 1, -1).astype(np.int8)
    y = dac.convert(bits, t, *dac.weights(delta), vref=1.0)
    residual = y - dac.ideal(bits) - dac.first_order_error(bits, t, delta)
    assert np.max(np.abs(residual)) < 2 * delta**2


def test_first_order_error_with_coupling():
    delta, coupling = 1e-5, 4e-6
    bits = dac.to_bits(random_codes(2000), N)
    t = np.where(np.random.default_rng(9).random(bits.shape) < 0.5, 1, -1).astype(np.int8)
    y = dac.convert(bits, t, *dac.weights(delta, coupling))
    first = dac.first_order_error(bits, t, delta, coupling=coupling)
    assert np.max(np.abs(y - dac.ideal(bits) - first)) < 2 * (delta + coupling) ** 2


# Garbled input

@pytest.mark.parametrize(
    "bits, t",
    [
        (np.array([[0, 2]]), np.array([[1, 1]])),
        (np.array([[0, 1]]), np.array([[1, 0]])),
        (np.array([[0, 1]]), np.array([[1, 1, 1]])),
        (np.array([0, 1]), np.array([1, 1])),
        (np.zeros((3, 0)), np.zeros((3, 0))),
    ],
)
def test_bad_patterns_are_refused(bits, t):
    with pytest.raises(ValueError):
        dac.convert(bits, t, 0.5, 0.5)
    with pytest.raises(ValueError):
        dac.first_order_error(bits, t, 0.001)


@pytest.mark.parametrize("a_plus, a_minus", [(1.0, 0.5), (0.5, 0.0), (float("nan"), 0.5)])
def test_weights_outside_zero_to_one_are_refused(a_plus, a_minus):
    bits = np.ones((2, 3), dtype=np.int8)
    with pytest.raises(ValueError):
        dac.convert(bits, bits, a_plus, a_minus)
