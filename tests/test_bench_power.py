from pathlib import Path

import copy
import re

import numpy as np
import pytest

from madpas.benches import power

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).parent / "cases" / "benches"


@pytest.fixture
def params():
    return power.read_params(ROOT / power.PARAMS)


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


@pytest.mark.parametrize("ratio, passes", [(0.64, False), (0.66, True), (0.89, True), (0.91, False)])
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


def test_unit_as_in_the_plate_load_table(params):
    # the 7 um unit by corner, as the study's AC runs read it
    for corner, farad in [("typ", 102.25e-15), ("high", 117.05e-15), ("low", 88.60e-15)]:
        assert power.mim_farad(params, "unit", corner) == pytest.approx(farad, abs=0.01e-15)


def test_plate_by_passive_corner(params):
    assert power.plate_farad(params, "typ") == pytest.approx(12 * 2e-15 * 7.15 ** 2 + 75e-15)
    assert power.plate_farad(params, "high") > power.plate_farad(params, "typ") > power.plate_farad(params, "low")
    with pytest.raises(power.BenchError):
        power.plate_farad(params, "")
    with pytest.raises(power.BenchError, match="nokit"):
        power.plate_farad(params, "nokit")


def test_clock_load_by_hand(params):
    # 17 logic, 7 driver and 2 delay inputs, the share NMOS, the share Cg and three Ch, in fF
    logic = 8.3 * (0.42 + 0.84) * 0.15 + 0.5 * (0.42 + 0.84)
    driver = 8.3 * (1.26 + 2.52) * 0.15 + 0.5 * (1.26 + 2.52)
    delay = 8.3 * 0.84 * 1.2 + 0.5 * 0.84
    share = 8.3 * 5.0 * 0.15 + 0.5 * 5.0
    coupling = 2.0 * 9.15 ** 2 + 3 * 2.0 * 2.15 ** 2
    expected = 17 * logic + 7 * driver + 2 * delay + share + coupling
    assert expected == pytest.approx(305.03, abs=0.01)
    assert power.clock_farad(params, "typ") == pytest.approx(expected * 1e-15)


def test_clock_inputs_as_in_the_cell_schematic():
    text = (ROOT / "madpas" / "templates" / "sky130" / "madpas_dac2c.sch.j2").read_text()
    inputs = {"inv": "a", "dly": "a", "drv": "a", "nor2": "a b", "nand2": "a b", "nor3": "a b c", "latch": "en en_n"}
    sizes = {"inv": "logic", "nor2": "logic", "nor3": "logic", "latch": "logic",
             "nand2": "driver", "drv": "driver", "dly": "delay"}
    counts = dict.fromkeys(power.CLOCK_INPUTS, 0)
    for kind, pins in re.findall(r'cell\("(\w+)", "\w+",([^)]*)\)', text):
        nets = dict(re.findall(r'(\w+)="(\w+)"', pins))
        for pin in inputs.get(kind, "").split():
            counts[sizes[kind]] += nets[pin] in power.CLOCK_NETS
    assert counts == power.CLOCK_INPUTS


def test_estimate_follows_the_cg_sides(params):
    codes = np.random.default_rng(3).integers(0, 2, size=(4, 10))
    clocks = 4 * 11
    ones = int(codes.sum())
    smaller = copy.deepcopy(params)
    smaller["cg_share"].update(w=4.5, l=4.5)
    drop = power.vdd_energy(codes, 1.8, params, "typ") - power.vdd_energy(codes, 1.8, smaller, "typ")
    assert drop == pytest.approx(1.8 ** 2 * clocks * 2e-15 * (9.15 ** 2 - 4.65 ** 2))

    smaller["cg_vref"].update(w=4.0)
    drop = power.vdd_energy(codes, 1.8, params, "typ") - power.vdd_energy(codes, 1.8, smaller, "typ")
    expected = clocks * 2e-15 * (9.15 ** 2 - 4.65 ** 2) + ones * 2e-15 * (8.15 - 4.15) * 8.15
    assert drop == pytest.approx(1.8 ** 2 * expected)


def test_vdd_power_of_the_pattern_by_hand(params):
    # clock load in all 176 clocks, the vref shifter's Cg per one, the vss NMOS per zero and reset
    codes, _ = power.pattern_words()
    codes = codes[power.LEAD_WORDS:]
    ones = int(codes.sum())
    nmos = 8.3e-15 * 4.3 * 0.15 + 0.5e-15 * 4.3
    energy = 1.8 ** 2 * (176 * 305.029e-15 + ones * 2e-15 * 8.15 ** 2 + nmos * (160 - ones + 32))
    assert power.vdd_energy(codes, 1.8, params, "typ") == pytest.approx(energy, rel=1e-5)


@pytest.mark.parametrize("name", ["power_params_no_cg_share.toml", "power_params_garbled.toml", "missing.toml"])
def test_bad_params_fail(name):
    with pytest.raises(power.BenchError):
        params = power.read_params(CASES / name)
        power.clock_farad(params, "typ")


@pytest.mark.parametrize("value", [0.0, -9.0])
def test_side_not_above_zero_fails(params, value):
    params["cg_share"]["w"] = value
    with pytest.raises(power.BenchError, match="cg_share.w"):
        power.clock_farad(params, "typ")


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
    monkeypatch.chdir(ROOT)
    (tmp_path / power.ENERGY).write_text((CASES / "power_energy.txt").read_text())
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    monkeypatch.setenv("SIGNOFF_CAP", "typ")
    monkeypatch.delenv("SIGNOFF_NETLIST", raising=False)
    assert power.main() == 1
    assert "SIGNOFF_NETLIST" in capsys.readouterr().err


def test_main_prints_every_source(tmp_path, monkeypatch, capsys):
    monkeypatch.chdir(ROOT)
    (tmp_path / power.ENERGY).write_text((CASES / "power_energy.txt").read_text())
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    monkeypatch.setenv("SIGNOFF_CAP", "typ")
    monkeypatch.setenv("SIGNOFF_NETLIST", str(CASES / "power_wiring_clock.spice"))
    assert power.main() == 0
    output = capsys.readouterr().out
    for source in power.SOURCES:
        assert f"power_{source}_uw = " in output
    assert "\npower_uw = " in output

    # 28.743 uW against 31.788 uW of the cut plus 90 fF toggled 176 times at 1.8 V
    assert "\nhand_ratio = 0.764" in output


def test_main_fails_outside_the_hand_window(tmp_path, monkeypatch, capsys):
    monkeypatch.chdir(ROOT)
    (tmp_path / power.ENERGY).write_text((CASES / "power_energy.txt").read_text())
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    monkeypatch.setenv("SIGNOFF_CAP", "typ")
    monkeypatch.setenv("SIGNOFF_NETLIST", str(CASES / "power_wiring.spice"))
    assert power.main() == 1
    assert "0.904 times the hand estimate" in capsys.readouterr().err


@pytest.mark.parametrize("text", ["1.8V", "", "nan", "inf", "1_8", "1.8e+0", "0", "-1.8"])
def test_main_refuses_a_bad_supply(tmp_path, monkeypatch, capsys, text):
    monkeypatch.chdir(ROOT)
    (tmp_path / power.ENERGY).write_text((CASES / "power_energy.txt").read_text())
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", text)
    monkeypatch.setenv("SIGNOFF_CAP", "typ")
    monkeypatch.setenv("SIGNOFF_NETLIST", str(CASES / "power_wiring.spice"))
    assert power.main() == 1
    assert "power: SIGNOFF_VDD" in capsys.readouterr().err


def test_main_outside_the_project_fails(tmp_path, monkeypatch, capsys):
    (tmp_path / power.ENERGY).write_text((CASES / "power_energy.txt").read_text())
    monkeypatch.chdir(tmp_path)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    monkeypatch.setenv("SIGNOFF_CAP", "typ")
    monkeypatch.setenv("SIGNOFF_NETLIST", str(CASES / "power_wiring.spice"))
    assert power.main() == 1
    assert "pyproject.toml" in capsys.readouterr().err
