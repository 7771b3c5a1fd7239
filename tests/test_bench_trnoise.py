import math
from pathlib import Path

import numpy as np
import pytest

from madpas.benches import trnoise

CASES = Path(__file__).parent / "cases" / "benches"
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


# One of the five low-end points lies below or above the others by the given spread.
@pytest.mark.parametrize("index, low", [(0, True), (4, False)])
@pytest.mark.parametrize("spread, passes", [(0.0099, True), (0.0101, False)])
def test_flat_spread_limits(index, low, spread, passes):
    density = rc_density(1e3, 1.3e-12)
    density[index] *= math.sqrt(1 - spread) if low else math.sqrt(1 / (1 - spread))
    flat = density[:trnoise.FLAT_POINTS] ** 2
    assert (flat.max() - flat.min()) / flat.max() == pytest.approx(spread, abs=1e-6)
    if passes:
        trnoise.size_source(FREQUENCY, density)
    else:
        with pytest.raises(trnoise.BenchError, match="not flat"):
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


def test_transient_file():
    time, value = trnoise.read_transient(CASES / "trnoise_tran.txt", 5e-12)
    assert list(time) == pytest.approx([0, 1e-12, 2e-12, 3e-12, 4e-12, 5e-12])
    assert value[2] == pytest.approx(-3.1e-5)


@pytest.mark.parametrize("case, message", [
    ("trnoise_cut_exponent_tran.txt", "'5.00000000e-1' is not a number, or its exponent is cut short"),
    ("trnoise_past_stop_tran.txt", "time runs from 0 to 5 s, outside the run"),
    ("trnoise_backwards_tran.txt", "time does not rise"),
    ("trnoise_short_tran.txt", "ends at 4e-12 s, before the run's stop"),
    ("missing_tran.txt", "was not written"),
])
def test_bad_transient_file_fails(case, message):
    with pytest.raises(trnoise.BenchError, match=message):
        trnoise.read_transient(CASES / case, 5e-12)


# failing ngspice runs
GOOD_DECK = trnoise.noise_deck(1e3, 1.3e-12, 27.0)


@pytest.mark.parametrize("deck, message", [
    (GOOD_DECK.replace("c1 out 0 1.3e-12", "c1 out 0 zz"), "exited with 1"),
    (GOOD_DECK.replace("wrdata rc_noise.txt onoise_spectrum", "wrdata rc_noise.txt nothere"), "no such vector"),
])
def test_failing_ngspice_run_fails(tmp_path, deck, message):
    assert deck != GOOD_DECK
    with pytest.raises(trnoise.BenchError, match=message):
        trnoise.run_ngspice(deck, tmp_path)


def test_good_deck_runs(tmp_path):
    trnoise.run_ngspice(GOOD_DECK, tmp_path)
    assert (tmp_path / "rc_noise.txt").is_file()


def test_ngspice_time_out_fails(tmp_path):
    deck = GOOD_DECK.replace("noise v(out) vin dec 20 1k 1T", "tran 1f 1m")
    with pytest.raises(trnoise.BenchError, match="did not finish"):
        trnoise.run_ngspice(deck, tmp_path, seconds=1)


def test_missing_ngspice_fails(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(trnoise.BenchError, match="ngspice could not be run"):
        trnoise.run_ngspice(GOOD_DECK, tmp_path)
    assert trnoise.main([]) == 1
    assert "trnoise: ngspice could not be run" in capsys.readouterr().err


def test_trnoise_matches_noise_on_known_rc():
    values = trnoise.check()
    assert abs(values["ratio"] - 1) <= trnoise.AGREEMENT
    assert values["noise_uv"] == pytest.approx(values["ktc_uv"], rel=0.01)
