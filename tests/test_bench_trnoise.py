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


# cell check
STAND_IN = CASES / "trnoise_cell.spice"
RUN_DECK = CASES / "trnoise_run.sp"


def test_header_stops_at_the_bench_netlist_and_drops_the_seed():
    header, temp, vdd = trnoise.read_header(RUN_DECK)
    assert (temp, vdd) == (27.0, 1.8)
    assert ".param corner_factor=1" in header
    assert "seed" not in header
    assert "cells.spice" not in header and "85" not in header


def test_header_keeps_absolute_includes(tmp_path):
    models = tmp_path / "models.spice"
    models.write_text("* no models\n")
    path = tmp_path / "header.sp"
    path.write_text(f"* header\n.include {models}\n.option seed=3 reltol=1e-3\n.temp -40\n.param vdd=1.62\n")
    header, temp, vdd = trnoise.read_header(path)
    assert f".include {models}" in header
    assert ".option reltol=1e-3" in header.replace("  ", " ")
    assert (temp, vdd) == (-40.0, 1.62)


@pytest.mark.parametrize("text, message", [
    (".param vdd=1.8\n", "one .temp"),
    (".temp 27\n.temp 85\n.param vdd=1.8\n", "one .temp"),
    (".temp 27\n", "one .param vdd"),
    (".temp 27\n.param vdd=1.8e-0\n", "exponent is cut short"),
    (".temp 27\n.param vdd=0\n", "vdd = 0 V"),
    ("* no header\n.subckt madpas_dac2c vdd vss vref clk rst d swap out\n.temp 27\n.param vdd=1.8\n", "one .temp"),
])
def test_garbled_header_fails(tmp_path, text, message):
    path = tmp_path / "run.sp"
    path.write_text(text)
    with pytest.raises(trnoise.BenchError, match=message):
        trnoise.read_header(path)


def test_missing_header_fails(tmp_path):
    with pytest.raises(trnoise.BenchError, match="does not exist"):
        trnoise.read_header(tmp_path / "run.sp")


def test_cell_gains_top_a_as_a_port():
    text = trnoise.cell_netlist(STAND_IN)
    assert ".subckt madpas_dac2c vdd vss vref clk rst d swap out top_a\n" in text
    assert text.count("top_a") == STAND_IN.read_text().count("top_a") + 1


@pytest.mark.parametrize("change, message", [
    (lambda text: text.replace(".subckt madpas_dac2c", ".subckt other"), "0 .subckt madpas_dac2c lines"),
    (lambda text: text + text, "2 .subckt madpas_dac2c lines"),
    (lambda text: text.replace("swap out", "out swap"), "has the ports"),
    (lambda text: text.replace(".ends madpas_dac2c", ""), "no .ends"),
    (lambda text: text.replace("top_a", "plate_a"), "no node top_a"),
    (lambda text: text.replace("xlr_s", "xlr.s"), "no node xlr_s"),
])
def test_garbled_cell_fails(tmp_path, change, message):
    path = tmp_path / "cell.spice"
    path.write_text(change(STAND_IN.read_text()))
    with pytest.raises(trnoise.BenchError, match=message):
        trnoise.cell_netlist(path)


def test_missing_cell_fails(tmp_path, capsys):
    missing = tmp_path / "madpas_dac2c.spice"
    assert trnoise.main(["--cell", str(missing), "--header", str(RUN_DECK)]) == 1
    assert f"trnoise: {missing} does not exist" in capsys.readouterr().err


def test_cell_and_header_go_together():
    with pytest.raises(SystemExit) as exit:
        trnoise.main(["--cell", str(STAND_IN)])
    assert exit.value.code == 2


def test_cell_sizing_from_the_density_at_the_source():
    resistance, kelvin = 400.0, 300.15
    half = rc_density(resistance, 0.65e-12, kelvin) / 2
    source = np.full_like(FREQUENCY, math.sqrt(4 * BOLTZMANN * kelvin / resistance))
    amplitude, step, tau, variance, impedance = trnoise.size_cell_source(FREQUENCY, half, source)
    assert impedance == pytest.approx(resistance, rel=1e-3)
    assert tau == pytest.approx(resistance * 0.65e-12, rel=1e-3)
    assert variance == pytest.approx(BOLTZMANN * kelvin / 0.65e-12 / 4, rel=1e-3)
    assert 2 * amplitude ** 2 * step == pytest.approx(source[0] ** 2)


def test_cell_sizing_refuses_a_sloped_source_density():
    half = rc_density(400.0, 0.65e-12) / 2
    source = half / 200 * (FREQUENCY / FREQUENCY[0]) ** -0.1
    with pytest.raises(trnoise.BenchError, match="density at the source is not flat"):
        trnoise.size_cell_source(FREQUENCY, half, source)


def write_spectrum(path, frequency, density):
    path.write_text("".join(f" {f:.8e}  {d:.8e} \n" for f, d in zip(frequency, density)))


def test_cell_spectra_on_other_frequencies_fail(tmp_path):
    write_spectrum(tmp_path / "output.txt", FREQUENCY, rc_density(400.0, 0.65e-12))
    write_spectrum(tmp_path / "input.txt", FREQUENCY * 1.001, np.full_like(FREQUENCY, 1e-11))
    with pytest.raises(trnoise.BenchError, match="same frequencies"):
        trnoise.read_cell_spectra(tmp_path)


def test_missing_source_spectrum_fails(tmp_path):
    write_spectrum(tmp_path / "output.txt", FREQUENCY, rc_density(400.0, 0.65e-12))
    with pytest.raises(trnoise.BenchError, match="input.txt was not written"):
        trnoise.read_cell_spectra(tmp_path)


@pytest.mark.parametrize("power, ratio", [(2, 0.9835), (4, 0.9771)])
def test_source_shape_of_a_first_order_spectrum(power, ratio):
    frequency = np.logspace(3, 14, 1101)
    density = np.sqrt(1 / (1 + (2 * math.pi * frequency * 1e-9) ** 2))
    assert trnoise.source_shape(frequency, density, 1e-9 / 20, power) == pytest.approx(ratio, abs=5e-4)


# spread
def test_predicted_spread_of_the_record():
    assert trnoise.predicted_spread(1e-9, trnoise.RECORD_TAUS * 1e-9) == pytest.approx(0.0158, abs=1e-4)


@pytest.mark.parametrize("spread, passes", [(0.0199, True), (0.0201, False)])
def test_spread_limit(spread, passes):
    if passes:
        assert trnoise.check_spread(spread, "measured") == spread
    else:
        with pytest.raises(trnoise.BenchError, match="measured spread of the sampled variance is 2.01 %"):
            trnoise.check_spread(spread, "measured")


def first_order_record(taus, steps_per_tau=10, seed=5):
    step = 1.0 / steps_per_tau
    decay = math.exp(-step)
    drive = np.random.default_rng(seed).standard_normal(int(taus * steps_per_tau)) * math.sqrt(1 - decay ** 2)
    value = np.empty_like(drive)
    level = 0.0
    for index, kick in enumerate(drive):
        level = decay * level + kick
        value[index] = level
    return np.arange(len(value)) * step, value


def test_measured_spread_of_a_first_order_record():
    time, value = first_order_record(8000)
    spread = trnoise.measured_spread(time, value, 20)
    assert spread == pytest.approx(trnoise.predicted_spread(1, 7980), rel=0.25)


def test_measured_spread_of_a_short_record_fails():
    time, value = first_order_record(20)
    with pytest.raises(trnoise.BenchError, match="too few for 100 blocks"):
        trnoise.measured_spread(time, value, 1)


# repeats
def waveform():
    time = np.linspace(0, 1e-9, 11)
    return time, np.sin(time * 1e10)


def test_identical_runs_repeat():
    trnoise.check_repeat(waveform(), waveform())
    assert trnoise.repeat_difference(waveform(), waveform()) == 0


@pytest.mark.parametrize("index", [0, -1])
@pytest.mark.parametrize("swap", [False, True])
def test_runs_one_value_apart_do_not_repeat(index, swap):
    time, value = waveform()
    other = value.copy()
    other[index] = np.nextafter(other[index], 1)
    first, second = ((time, value), (time, other))[::-1 if swap else 1]
    with pytest.raises(trnoise.BenchError, match="trrandom did not repeat under the same seed: its runs differ"):
        trnoise.check_repeat(first, second)
    assert trnoise.repeat_difference(first, second) > 0


def test_runs_on_other_time_points_do_not_repeat():
    time, value = waveform()
    with pytest.raises(trnoise.BenchError, match="its time points differ"):
        trnoise.check_repeat((time, value), (time[:-1], value[:-1]))


@pytest.mark.parametrize("ratio, passes", [(0.89, False), (1.11, False), (1.09, True)])
def test_trrandom_agreement_limits(ratio, passes):
    if passes:
        trnoise.check_agreement(ratio * 3e-9, 3e-9, source="trrandom")
    else:
        with pytest.raises(trnoise.BenchError, match="trrandom variance"):
            trnoise.check_agreement(ratio * 3e-9, 3e-9, source="trrandom")


# runs on the stand-in cell
def test_cell_outside_the_share_state_fails(tmp_path):
    cell = tmp_path / "cell.spice"
    cell.write_text(STAND_IN.read_text().replace("rsn sn vdd 1k", "rsn sn vss 1k"))
    with pytest.raises(trnoise.BenchError, match="sn is at 0.000 V, so its switch is not on"):
        trnoise.check_cell(cell, RUN_DECK, folder=tmp_path / "runs")


def test_cell_check_on_the_stand_in(tmp_path):
    values = trnoise.check_cell(STAND_IN, RUN_DECK, folder=tmp_path)
    assert values["noise_uv"] == pytest.approx(1e6 * math.sqrt(BOLTZMANN * 300.15 / (2 * 1.3e-12)), rel=0.01)
    assert values["impedance_ohm"] == pytest.approx(400, rel=1e-3)
    assert values["record_taus"] == pytest.approx(trnoise.RECORD_TAUS, rel=1e-4)
    for source in ("trrandom", "trnoise"):
        assert abs(values[f"{source}_ratio"] - 1) <= trnoise.AGREEMENT
        assert values[f"{source}_spread_pct"] < 100 * trnoise.SPREAD
    assert values["trrandom_repeat_uv"] == 0
    assert values["trnoise_repeat_uv"] > 0
    assert "seed=1" in (tmp_path / "trrandom" / "deck.sp").read_text()
