import math
import shutil

import numpy as np
import pytest

from madpas.benches import trnoise

BOLTZMANN = 1.380649e-23
FREQUENCY = np.logspace(3, 12, 181)


def rc_density(resistance, capacitance, kelvin=300.15):
    tau = resistance * capacitance
    return np.sqrt(4 * BOLTZMANN * kelvin * resistance / (1 + (2 * math.pi * FREQUENCY * tau) ** 2))


def test_sizing_recovers_tau_and_density():
    density = rc_density(1e3, 1.3e-12)
    amplitude, step, tau, variance = trnoise.size_source(FREQUENCY, density)
    assert tau == pytest.approx(1.3e-9, rel=1e-3)
    assert variance == pytest.approx(BOLTZMANN * 300.15 / 1.3e-12, rel=1e-3)
    assert step == pytest.approx(tau / trnoise.STEPS_PER_TAU)
    assert 2 * amplitude ** 2 * step == pytest.approx(density[0] ** 2, rel=1e-3)


def test_sizing_refuses_a_sloped_low_end():
    density = rc_density(1e3, 1.3e-12) * (FREQUENCY / FREQUENCY[0]) ** -0.1
    with pytest.raises(trnoise.BenchError, match="flat"):
        trnoise.size_source(FREQUENCY, density)


@pytest.mark.parametrize("ratio, passes", [(0.89, False), (0.91, True), (1.09, True), (1.11, False)])
def test_agreement_limits(ratio, passes):
    if passes:
        assert trnoise.check_agreement(ratio * 3e-9, 3e-9) == pytest.approx(ratio)
    else:
        with pytest.raises(trnoise.BenchError):
            trnoise.check_agreement(ratio * 3e-9, 3e-9)


def test_sampled_variance_of_a_square_wave():
    time = np.linspace(0, 1e-6, 100001)
    value = np.where(np.sin(2 * math.pi * 10e6 * time) >= 0, 1e-3, -1e-3)
    assert trnoise.sampled_variance(time, value, 1e-7) == pytest.approx(1e-6, rel=0.01)


@pytest.mark.parametrize("change", ["nan", "late", "empty"])
def test_bad_waveform_fails(change):
    time = np.linspace(0, 1e-6, 101)
    value = np.zeros_like(time)
    settle = 1e-7
    if change == "nan":
        value[50] = np.nan
    elif change == "late":
        settle = 2e-6
    else:
        time, value = time[:0], value[:0]
    with pytest.raises(trnoise.BenchError):
        trnoise.sampled_variance(time, value, settle)


@pytest.mark.skipif(shutil.which("ngspice") is None, reason="ngspice is not installed")
def test_trnoise_matches_noise_on_known_rc():
    values = trnoise.check()
    assert abs(values["ratio"] - 1) <= trnoise.AGREEMENT
    assert values["noise_uv"] == pytest.approx(values["ktc_uv"], rel=0.01)
