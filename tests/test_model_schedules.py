import numpy as np
import pytest

from madpas.model import dac, schedules
from madpas.model.loop import run

N = 10


@pytest.fixture(scope="module")
def second_order():
    return run(shaping=2, delta=0.001, words=3 * 2**12)


def draw(words, shaping, seed=4):
    return schedules.swap_schedule(words, N, shaping, np.random.default_rng(seed))


def test_unshaped_schedule_keeps_c11():
    t = draw(64, 0)
    assert t.dtype == np.int8 and t.shape == (64, N)
    assert np.all(t == 1)


# Equation 10

def test_first_order_pairs_are_opposite_in_every_bit():
    t = run(shaping=1, words=2**12).t
    assert np.all(t[0::2] == -t[1::2])


def test_first_order_draws_are_random_per_pair_and_bit():
    t = draw(2**12, 1)
    first = t[0::2]
    assert 0.45 < np.mean(first == 1) < 0.55
    assert not np.all(first == first[:, :1])
    assert not np.all(first[1:] == first[:-1])


def test_same_seed_same_schedule_other_seed_other_schedule():
    assert np.array_equal(draw(256, 1, seed=3), draw(256, 1, seed=3))
    assert not np.array_equal(draw(256, 1, seed=3), draw(256, 1, seed=4))


# Equation 13

def test_second_order_schedule_follows_equation_13(second_order):
    t = second_order.t
    first, middle, third = t[0::3], t[1::3], t[2::3]
    assert np.all(first[:, N - 1] == 1)
    assert np.all(middle[:, 1:] == -first[:, :-1])
    assert np.all(third == first)
    assert 0.45 < np.mean(first[:, : N - 1] == 1) < 0.55


def test_halved_words_carry_half_the_code_with_a_zero_msb(second_order):
    codes = dac.from_bits(second_order.bits)
    first, middle, third = codes[0::3], codes[1::3], codes[2::3]
    assert np.all(middle % 2 == 0)
    assert np.all(2 * first == middle)
    assert np.all(third == first)
    assert np.all(second_order.bits[0::3, N - 1] == 0)


def test_halving_step_is_the_gain_left_in_y_ideal(second_order):
    a_plus, _ = dac.weights(0.001)
    ideal = dac.ideal(second_order.bits)
    assert np.allclose(second_order.y_ideal[0::3], 2 * (1 - a_plus) * ideal[0::3], rtol=1e-15, atol=0)
    assert np.allclose(second_order.y_ideal[1::3], ideal[1::3], rtol=1e-15, atol=0)


def test_second_order_error_sequence_is_one_minus_two_one(second_order):
    delta = 0.001
    error = dac.first_order_error(second_order.bits, second_order.t, delta)

    # The fixed share of bit N puts -delta times the ideal value on a halved word, a gain
    ideal = dac.ideal(second_order.bits)
    first = error[0::3] + delta * ideal[0::3]
    middle = error[1::3]
    third = error[2::3] + delta * ideal[2::3]

    assert np.max(np.abs(middle)) > 1e-6
    assert np.max(np.abs(first - third)) < 1e-15
    assert np.max(np.abs(2 * first + middle)) < 1e-15


# Hold and garbled input

def test_hold_repeats_and_halves():
    held, halved = schedules.hold(np.array([4, 10]), 2)
    assert held.tolist() == [2, 4, 2, 5, 10, 5]
    assert halved.tolist() == [True, False, True] * 2
    held, halved = schedules.hold(np.array([3, 7]), 1)
    assert held.tolist() == [3, 3, 7, 7]
    assert not halved.any()


def test_odd_codes_cannot_be_halved():
    with pytest.raises(ValueError):
        schedules.hold(np.array([4, 5]), 2)


@pytest.mark.parametrize("shaping, words", [(1, 63), (2, 64), (3, 64), (-1, 64), (True, 64), (1, 0)])
def test_bad_schedule_requests_are_refused(shaping, words):
    with pytest.raises(ValueError):
        draw(words, shaping)
