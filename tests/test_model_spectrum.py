import math

import numpy as np
import pytest

from madpas.model import spectrum

M = 4096
FS = 4096.0
J = 101


def tone(index, amplitude=1.0, phase=0.3):
    return amplitude * np.sin(2 * np.pi * index * np.arange(M) / M + phase)


def with_harmonic(index, level_db):
    fundamental = tone(J)
    return fundamental + tone(index, 10 ** (level_db / 20), phase=1.1), fundamental


# THD row and harmonic THD on test signals

def test_known_harmonic_reads_its_level():
    y, clean = with_harmonic(3 * J, -80.0)
    assert spectrum.in_band_error_db(y, clean, FS, 1000.0, J) == pytest.approx(-80.0, abs=0.5)
    assert spectrum.harmonic_thd_db(y, FS, J, 10) == pytest.approx(-80.0, abs=0.5)


def test_pure_gain_error_reads_far_below_a_harmonic():
    clean = tone(J) + 0.5
    assert spectrum.in_band_error_db(1.001 * clean, clean, FS, 1000.0, J) < -200.0
    assert spectrum.harmonic_thd_db(1.001 * clean, FS, J, 10) < -200.0


@pytest.mark.parametrize(
    "fb, counted",
    [(4 * J, True), (4 * J + 0.5, True), (4 * J - 0.5, False), (4 * J - 1.0, False)],
)
def test_band_edge_counts_a_harmonic_just_inside_and_not_just_outside(fb, counted):
    y, clean = with_harmonic(4 * J, -80.0)
    reading = spectrum.in_band_error_db(y, clean, FS, fb, J)
    if counted:
        assert reading == pytest.approx(-80.0, abs=0.5)
    else:
        assert reading < -200.0


def test_aliased_harmonics_are_found_on_both_sides_of_half_fs():
    # 7 * 101 = 707 lies below M / 2 and 23 * 101 = 2323 above it, which aliases to 1773
    y = tone(J) + tone(7 * J, 1e-4) + tone(M - 23 * J, 1e-4)
    assert spectrum.harmonic_thd_db(y, FS, J, 6) < -200.0
    assert spectrum.harmonic_thd_db(y, FS, J, 7) == pytest.approx(-80.0, abs=0.5)
    assert spectrum.harmonic_thd_db(y, FS, J, 22) == pytest.approx(-80.0, abs=0.5)
    assert spectrum.harmonic_thd_db(y, FS, J, 23) == pytest.approx(-80.0 + 10 * math.log10(2), abs=0.5)


def test_sndr_and_sqnr_of_test_signals():
    clean = tone(J)
    spur = tone(250, 1e-3)
    assert spectrum.sndr_db(clean + spur + 0.5, FS, 400.0, J) == pytest.approx(60.0, abs=0.1)
    assert spectrum.sndr_db(clean + spur, FS, 200.0, J) > 200.0
    assert spectrum.sqnr_db(clean, clean + spur, FS, 400.0, J) == pytest.approx(60.0, abs=0.1)


# Error slope

def slope_of(order, circular, seed=2):
    noise = np.random.default_rng(seed).standard_normal(2**16)
    for _ in range(order):
        noise = noise - np.roll(noise, 1) if circular else np.diff(noise, prepend=0.0)
    return spectrum.error_slope(noise, 2.0**16, 2.0**16 / 20, 655.0, low=0.02, bands=12)


@pytest.mark.parametrize("order, expected", [(0, 0.0), (1, 20.0), (2, 40.0)])
def test_slope_of_circularly_differenced_white_noise(order, expected):
    assert slope_of(order, circular=True) == pytest.approx(expected, abs=2.0)


@pytest.mark.parametrize(
    "order, expected",
    [
        (1, 20.0),
        pytest.param(
            2,
            40.0,
            marks=pytest.mark.xfail(
                strict=True,
                reason="without a window the step at the ends of a non-circular record leaks above a second-order floor",
            ),
        ),
    ],
)
def test_slope_of_differenced_white_noise(order, expected):
    assert slope_of(order, circular=False) == pytest.approx(expected, abs=2.0)


@pytest.mark.parametrize("low, bands", [(0.0, 12), (1.0, 12), (0.02, 2), (0.02, 12.0)])
def test_bad_slope_settings_are_refused(low, bands):
    with pytest.raises(ValueError):
        spectrum.error_slope(tone(J), FS, 1000.0, J, low=low, bands=bands)


def test_slope_needs_bins_in_every_band():
    with pytest.raises(ValueError):
        spectrum.error_slope(tone(J), FS, 1000.0, J, low=0.001, bands=40)


# Garbled input

@pytest.mark.parametrize(
    "call",
    [
        lambda y: spectrum.in_band_error_db(y, y[:-1], FS, 400.0, J),
        lambda y: spectrum.in_band_error_db(np.where(np.arange(M) == 5, np.nan, y), y, FS, 400.0, J),
        lambda y: spectrum.in_band_error_db(y, y, FS, 400.0, J + 0.5),
        lambda y: spectrum.in_band_error_db(y, y, FS, FS / 2 + 1, J),
        lambda y: spectrum.in_band_error_db(y, y, FS, 0.0, J),
        lambda y: spectrum.in_band_error_db(y, y, -FS, 400.0, J),
        lambda y: spectrum.in_band_error_db(np.zeros(M), y, FS, 400.0, J),
        lambda y: spectrum.harmonic_thd_db(y[:8], FS, J),
        lambda y: spectrum.harmonic_thd_db(np.vstack([y, y]), FS, J),
        lambda y: spectrum.harmonic_thd_db(y, FS, J, 1),
        lambda y: spectrum.harmonic_thd_db(y, FS, 0.0),
        lambda y: spectrum.harmonic_thd_db(y, FS, FS / 2),
        lambda y: spectrum.sndr_db(None, FS, 400.0, J),
        lambda y: spectrum.sqnr_db(y, y[:-2], FS, 400.0, J),
        lambda y: spectrum.sqnr_db(y, y, FS, float("nan"), J),
    ],
)
def test_garbled_input_is_refused(call):
    with pytest.raises(ValueError):
        call(tone(J))
