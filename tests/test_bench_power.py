from pathlib import Path

import numpy as np
import pytest

from madpas.benches import power

CASES = Path(__file__).parent / "cases" / "benches"


def test_pattern_holds_the_lead_and_sixteen_words(tmp_path):
    paths = power.write_pattern(tmp_path)
    assert paths == [tmp_path / power.PATTERN]
    text = paths[0].read_text()
    for source in ("vclk clk", "vrst rst", "vd d", "vswap swap"):
        assert f"\n{source} 0 pwl(" in text

    # one rising clk edge per bit clock, and the same words on every call
    clock = text.split("vrst")[0]
    assert clock.count(" {vdd}") == 2 * (power.WORDS + power.LEAD_WORDS) * (power.BITS + 1)
    first, _ = power.pattern_words()
    second, _ = power.pattern_words()
    assert np.array_equal(first, second)


def test_energies_to_powers():
    energies = power.read_energies(CASES / "power_energy.txt")
    assert list(energies) == list(power.SOURCES)
    values = power.powers_uw(energies, power.window_seconds())
    assert power.window_seconds() == pytest.approx(8.8e-6)
    assert values["power_vref_uw"] == pytest.approx(1e6 * 6.21813e-11 / 8.8e-6)
    parts = sum(value for name, value in values.items() if name != "power_uw")
    assert values["power_uw"] == pytest.approx(parts)


def test_no_power_at_all_fails():
    with pytest.raises(power.BenchError):
        power.powers_uw(dict.fromkeys(power.SOURCES, 0.0), 1e-6)


@pytest.mark.parametrize("name", ["power_energy_short.txt", "power_energy_garbled.txt", "missing.txt"])
def test_bad_energy_file_fails(name):
    with pytest.raises(power.BenchError):
        power.read_energies(CASES / name)


def test_not_finite_energy_fails(tmp_path):
    path = tmp_path / "energy.txt"
    path.write_text("1e-10 nan 1e-12 1e-12 1e-12 1e-12\n")
    with pytest.raises(power.BenchError, match="finite"):
        power.read_energies(path)


def test_cut_exponent_in_energy_file_fails():
    with pytest.raises(power.BenchError, match="'6.21813E-1' is not a number, or its exponent is cut short"):
        power.read_energies(CASES / "power_energy_cut_exponent.txt")


@pytest.mark.parametrize("ratio, passes", [(0.59, False), (0.61, True), (1.59, True), (1.61, False)])
def test_hand_check_limits(ratio, passes):
    if passes:
        assert power.check_hand(ratio * 20.0, 20.0) == pytest.approx(ratio)
    else:
        with pytest.raises(power.BenchError):
            power.check_hand(ratio * 20.0, 20.0)


def test_vref_energy_of_one_full_word():
    # every bit charges the plate from the last shared level, 0, 1/2, 3/4, ...
    capacitance = 1e-12
    energy = power.vref_energy(np.ones((1, 10)), capacitance)
    assert energy == pytest.approx(capacitance * 2 * (1 - 2.0 ** -10))
    assert power.vref_energy(np.zeros((1, 10)), capacitance) == 0.0


def test_vref_power_of_random_words():
    # C vref^2 f_a / 4 holds once the plates sit near vref / 2; after each reset the early
    # bits charge from lower levels, which adds 2 (1 - 2^-N) / N over the word.
    codes = np.random.default_rng(1).integers(0, 2, size=(4000, 10))
    capacitance = 1.3e-12
    seconds = codes.shape[0] * 11 / power.FA
    steady = capacitance * power.VREF ** 2 * power.FA / 4 * 10 / 11
    simulated = power.vref_energy(codes, capacitance) / seconds
    assert simulated == pytest.approx(steady * (1 + 2 * (1 - 2.0 ** -10) / 10), rel=0.03)


def test_plate_by_passive_corner():
    assert power.plate_farad("typ") == pytest.approx(12 * 102.25e-15 + 75e-15)
    assert power.plate_farad("high") > power.plate_farad("typ") > power.plate_farad("low")
    with pytest.raises(power.BenchError):
        power.plate_farad("")


def test_wiring_on_clock_and_data_nets():
    wiring = power.read_wiring(CASES / "power_wiring.spice")
    assert len(wiring) == 4
    # the capacitor between phi_a and phi_b counts once
    assert power.wiring_farad(wiring, power.CLOCK_NETS) == pytest.approx(12e-15)
    assert power.wiring_farad(wiring, power.DATA_NETS) == pytest.approx(4e-15)
    codes = np.zeros((2, 10))
    expected = 1.8 ** 2 * 22 * (12e-15 + power.DATA_ACTIVITY * 4e-15)
    assert power.wiring_energy(wiring, codes, 1.8) == pytest.approx(expected)


@pytest.mark.parametrize("name", ["power_wiring_garbled.spice", "missing.spice"])
def test_bad_wiring_fails(name):
    with pytest.raises(power.BenchError):
        power.read_wiring(CASES / name)


def test_main_without_netlist_fails(tmp_path, monkeypatch, capsys):
    (tmp_path / power.ENERGY).write_text((CASES / "power_energy.txt").read_text())
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    monkeypatch.setenv("SIGNOFF_CAP", "typ")
    monkeypatch.delenv("SIGNOFF_NETLIST", raising=False)
    assert power.main() == 1
    assert "SIGNOFF_NETLIST" in capsys.readouterr().err


def test_main_prints_every_source(tmp_path, monkeypatch, capsys):
    (tmp_path / power.ENERGY).write_text((CASES / "power_energy.txt").read_text())
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    monkeypatch.setenv("SIGNOFF_CAP", "typ")
    monkeypatch.setenv("SIGNOFF_NETLIST", str(CASES / "power_wiring.spice"))
    assert power.main() == 0
    output = capsys.readouterr().out
    for source in power.SOURCES:
        assert f"power_{source}_uw = " in output
    assert "\npower_uw = " in output


@pytest.mark.parametrize("text", ["1.8V", "", "nan", "inf", "1_8", "1.8e+0", "0", "-1.8"])
def test_main_refuses_a_bad_supply(tmp_path, monkeypatch, capsys, text):
    (tmp_path / power.ENERGY).write_text((CASES / "power_energy.txt").read_text())
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", text)
    monkeypatch.setenv("SIGNOFF_CAP", "typ")
    monkeypatch.setenv("SIGNOFF_NETLIST", str(CASES / "power_wiring.spice"))
    assert power.main() == 1
    assert "power: SIGNOFF_VDD" in capsys.readouterr().err
