import math

import numpy as np
import pytest

from madpas.model import dac, spectrum
from madpas.model.loop import HARMONICS, Result, nearest_tone_bin, run

FIGURES = ["thd_db", "harmonic_thd_db", "sndr_db", "sqnr_db", "delta_pct", "words"]


def paper_line(delta):
    return -5.0 + 20.0 * math.log10(delta)


@pytest.fixture(scope="module")
def unshaped():
    return {delta: run(shaping=0, delta=delta) for delta in (0.0005, 0.001, 0.01)}


@pytest.fixture(scope="module")
def first_order():
    return run(shaping=1, delta=0.001)


# Result

def test_result_fields(first_order):
    result = first_order
    assert isinstance(result, Result)
    assert list(result.figures) == FIGURES
    assert all(isinstance(value, float) and isinstance(unit, str) for value, unit in result.figures.values())
    assert result.figures["delta_pct"] == (0.1, "%")
    assert result.figures["words"] == (65536.0, "1")
    assert result.bits.dtype == np.int8 and result.bits.shape == (2**16, 10)
    assert result.t.dtype == np.int8 and result.t.shape == (2**16, 10)
    assert result.y.shape == result.y_ideal.shape == (2**16,)
    assert result.fs == pytest.approx(20e6 / 11)
    assert result.fb == pytest.approx(result.fs / 20)
    assert result.f0 == pytest.approx(result.fb / 5, rel=0.01)
    assert np.array_equal(result.y, dac.convert(result.bits, result.t, *dac.weights(0.001)))


def test_tone_is_coherent_odd_and_prime_to_the_record(first_order):
    index = round(first_order.f0 * 2**16 / first_order.fs)
    assert index * first_order.fs / 2**16 == pytest.approx(first_order.f0, rel=1e-12)
    assert index % 2 == 1 and math.gcd(index, 2**16) == 1


@pytest.mark.parametrize("target, expected", [(6.8, 7), (8.2, 9), (7.9, 7), (8.0, 7), (9.6, 9), (10.4, 11)])
def test_nearest_tone_bin_from_either_side(target, expected):
    assert nearest_tone_bin(target, 1024) == expected


def test_nearest_tone_bin_skips_bins_sharing_a_factor():
    # 3 and 9 share a factor with 2**10 * 3
    assert nearest_tone_bin(3.2, 3072) in (1, 5)
    assert nearest_tone_bin(8.6, 3072) == 7


def test_record_is_rounded_up_to_whole_triples():
    result = run(shaping=2, words=2**12)
    assert result.y.size == 4098
    assert result.figures["words"][0] == 4098.0


# Reproduction of the paper, section 2.1

@pytest.mark.parametrize("delta", [0.0005, 0.001, 0.01])
def test_unshaped_harmonic_thd_follows_the_paper(unshaped, delta):
    assert unshaped[delta].figures["harmonic_thd_db"][0] == pytest.approx(paper_line(delta), abs=3.0)


def gain_only_reading(result, delta):
    gain_only = (1.0 + delta) * result.y_ideal
    return spectrum.harmonic_thd_db(gain_only, result.fs, result.f0, HARMONICS)


NOISE_FLOOR = "the requantiser's noise in the harmonic bins reads about -81 dB, so a gain loop lies only 10 to 16 dB below the line"


@pytest.mark.parametrize(
    "delta",
    [
        pytest.param(0.0005, marks=pytest.mark.xfail(strict=True, reason=NOISE_FLOOR)),
        pytest.param(0.001, marks=pytest.mark.xfail(strict=True, reason=NOISE_FLOOR)),
        0.01,
    ],
)
def test_a_pure_gain_loop_reads_20_db_below_the_line(unshaped, delta):
    assert gain_only_reading(unshaped[delta], delta) < paper_line(delta) - 20.0


@pytest.mark.parametrize("delta", [0.0005, 0.001, 0.01])
def test_a_pure_gain_loop_fails_the_reproduction(unshaped, delta):
    reading = gain_only_reading(unshaped[delta], delta)
    assert reading < paper_line(delta) - 6.0
    # A gain error makes no harmonic, so the reading does not move with delta
    assert reading == pytest.approx(gain_only_reading(unshaped[delta], 0.0), abs=0.01)


# Mismatch shaping, section 3.2

def test_first_order_error_rises_20_db_per_decade(first_order):
    error = first_order.y - first_order.y_ideal
    slope = spectrum.error_slope(error, first_order.fs, first_order.fb, first_order.f0)
    assert slope == pytest.approx(20.0, abs=3.0)


def test_second_order_error_rises_40_db_per_decade():
    # At delta = 0.1 % the terms in delta squared, which no schedule shapes, lie above
    # the shaped error below about fb / 5, so the slope is fitted at 1e-5.
    result = run(shaping=2, delta=1e-5)
    error = result.y - result.y_ideal
    assert spectrum.error_slope(error, result.fs, result.fb, result.f0) == pytest.approx(40.0, abs=3.0)


def test_thd_row_improves_with_the_order_of_shaping(unshaped, first_order):
    flat = unshaped[0.001].figures["thd_db"][0]
    shaped = first_order.figures["thd_db"][0]
    second = run(shaping=2, delta=0.001).figures["thd_db"][0]
    assert flat == pytest.approx(-70.6, abs=1.5)
    assert shaped < -85.0
    assert shaped < flat - 15.0
    assert second < shaped - 10.0


def test_stuck_swap_reads_at_least_15_db_worse(first_order):
    stuck = np.ones_like(first_order.t)
    y = dac.convert(first_order.bits, stuck, *dac.weights(0.001))
    reading = spectrum.in_band_error_db(y, first_order.y_ideal, first_order.fs, first_order.fb, first_order.f0)
    assert reading >= first_order.figures["thd_db"][0] + 15.0


def test_plate_coupling_is_not_shaped():
    # 1 fF between the top plates on 1.2 pF
    coupling = 1.0 / 1200
    shaped = run(shaping=1, delta=0.0, coupling=coupling).figures["thd_db"][0]
    flat = run(shaping=0, delta=0.0, coupling=coupling).figures["thd_db"][0]
    assert shaped == pytest.approx(flat, abs=1.0)
    assert shaped > -75.0


def test_matched_pair_leaves_no_error():
    result = run(shaping=1, delta=0.0, words=2**12)
    assert result.figures["thd_db"][0] < -250.0


# Arguments

@pytest.mark.parametrize(
    "arguments",
    [
        {"bits": 1},
        {"bits": 17},
        {"bits": 10.0},
        {"delta": -0.001},
        {"delta": float("nan")},
        {"delta": 0.1},
        {"delta": "0.001x"},
        {"delta": None},
        {"osr": 1},
        {"osr": float("inf")},
        {"shaping": 3},
        {"shaping": 2, "bits": 2},
        {"words": 2**10 - 1},
        {"seed": -1},
        {"coupling": 0.1},
        {"vref": 0.0},
        {"fa": float("nan")},
        {"osr": 1e6, "words": 2**10},
    ],
)
def test_bad_arguments_are_refused_in_one_line(arguments):
    with pytest.raises(ValueError) as caught:
        run(**arguments)
    assert "\n" not in str(caught.value)


@pytest.mark.parametrize(
    "arguments",
    [
        {"bits": 2, "shaping": 0},
        pytest.param(
            {"bits": 16, "shaping": 1},
            marks=pytest.mark.xfail(strict=True, reason="16-bit words pass the requantiser unchanged, so its SQNR is +inf"),
        ),
        {"bits": 3, "shaping": 2},
        {"delta": 0.0999},
        {"delta": 0.0},
        {"osr": 2, "shaping": 2},
        {"words": 2**10, "shaping": 1},
    ],
)
def test_arguments_at_their_limits_run(arguments):
    result = run(**{"words": 2**10, **arguments})
    assert all(math.isfinite(result.figures[name][0]) for name in ("harmonic_thd_db", "delta_pct", "words"))
    assert math.isfinite(result.figures["sqnr_db"][0])


def test_sixteen_bits_pass_the_requantiser_unchanged():
    result = run(bits=16, shaping=1, words=2**10)
    assert result.figures["sqnr_db"][0] == math.inf
