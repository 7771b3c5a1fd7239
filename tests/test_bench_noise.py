import math
import shutil
from pathlib import Path

import numpy as np
import pytest

from madpas.benches import noise

CASES = Path(__file__).parent / "cases" / "benches"
BOLTZMANN = 1.380649e-23
TEMP = 27.0
KELVIN = TEMP + 273.15
PLATE = 1.2395e-12
RON = 1e3
FREQUENCY = np.logspace(-3, 12, 301)


def lorentzian(resistance, capacitance, frequency=FREQUENCY):
    return np.sqrt(4 * BOLTZMANN * KELVIN * resistance / (1 + (2 * math.pi * frequency * resistance * capacitance) ** 2))


def write_spectrum(path, density, frequency=FREQUENCY):
    np.savetxt(path, np.column_stack([frequency, density]))


def bench_folder(folder, share=None, charge_a=None, charge_b=None, total=None):
    # the pair's difference sees Ron against C/2
    share = lorentzian(RON, PLATE / 2) if share is None else share
    charge_a = lorentzian(RON, PLATE) if charge_a is None else charge_a
    charge_b = lorentzian(RON, PLATE) if charge_b is None else charge_b
    write_spectrum(folder / noise.SHARE, share)
    write_spectrum(folder / noise.CHARGE_PLATES[0], charge_a)
    write_spectrum(folder / noise.CHARGE_PLATES[1], charge_b)
    if total is None:
        total = math.sqrt(noise.integrate(FREQUENCY, share))
    (folder / noise.SHARE_TOTAL).write_text(f"0 {total:.10e}\n")
    (folder / noise.SHARE_AC).write_text(f"1.0e+06 {1 / (2 * math.pi * 1e6 * 2 * PLATE):.10e}\n")
    shutil.copy(CASES / "noise_share_op.txt", folder / noise.SHARE_OP)
    shutil.copy(CASES / "noise_charge_op.txt", folder / noise.CHARGE_OP)
    return folder


def test_ideal_switches_give_ktc(tmp_path):
    values = noise.figures(bench_folder(tmp_path), TEMP, 1.8)
    ktc = 1e6 * math.sqrt(BOLTZMANN * KELVIN / PLATE)
    assert values["sampled_uv"] == pytest.approx(ktc, rel=0.01)
    assert values["share_uv"] == pytest.approx(ktc / math.sqrt(2), rel=0.01)
    assert values["charge_uv"] == pytest.approx(ktc, rel=0.01)
    assert values["plate_pf"] == pytest.approx(1.2395, rel=1e-6)
    assert values["hand_ratio"] == pytest.approx(1.0, abs=0.01)


def test_recursion_holds_ktc_from_the_reset():
    ktc = 1.0
    for bits in (0, 1, 10):
        assert noise.sampled_variance(ktc / 2, ktc, bits) == pytest.approx(ktc)
    # a share term alone settles to 4/3 of itself
    assert noise.sampled_variance(1.0, 1e-30, 40) == pytest.approx(4 / 3)
    assert noise.sampled_variance(1e-30, 1.0, 40) == pytest.approx(1 / 3)


def test_recursion_refuses_zero():
    with pytest.raises(noise.BenchError):
        noise.sampled_variance(0.0, 1.0)


@pytest.mark.parametrize("larger", [0, 1])
def test_charge_term_takes_the_noisier_plate(tmp_path, larger):
    spectra = [lorentzian(RON, PLATE), lorentzian(RON, PLATE)]
    spectra[larger] = spectra[larger] * math.sqrt(1.2)
    values = noise.figures(bench_folder(tmp_path, charge_a=spectra[0], charge_b=spectra[1]), TEMP, 1.8)
    ktc = 1e6 * math.sqrt(BOLTZMANN * KELVIN / PLATE)
    assert values["charge_uv"] == pytest.approx(ktc * math.sqrt(1.2), rel=0.01)


@pytest.mark.parametrize("ratio, passes", [(0.84, False), (0.86, True), (1.14, True), (1.16, False)])
def test_hand_check_limits(ratio, passes):
    if passes:
        assert noise.check_hand(ratio * 50.0, 50.0) == pytest.approx(ratio)
    else:
        with pytest.raises(noise.BenchError):
            noise.check_hand(ratio * 50.0, 50.0)


def test_hand_check_catches_a_doubled_share_term(tmp_path):
    share = lorentzian(RON, PLATE / 2) * math.sqrt(2)
    with pytest.raises(noise.BenchError, match="sqrt"):
        noise.figures(bench_folder(tmp_path, share=share), TEMP, 1.8)


def test_hand_value():
    assert noise.hand_uv(27.0, 1.2395e-12) == pytest.approx(57.82, abs=0.01)
    with pytest.raises(noise.BenchError):
        noise.hand_uv(27.0, 0.0)


def low_excess(spread):
    """A flat excess below 100 Hz that moves the band's integral by the given fraction."""
    base = lorentzian(RON, PLATE)
    step = np.where(FREQUENCY < 100, 1.0, 0.0)

    def moved(scale):
        density = np.sqrt(base ** 2 + scale * step)
        whole = noise.integrate(FREQUENCY, density)
        return (whole - noise.integrate(FREQUENCY, density, 1e3)) / whole

    unit = moved(1.0)
    scale = spread / (1 - spread) * (1 - unit) / unit
    assert moved(scale) == pytest.approx(spread, abs=2e-5)
    return np.sqrt(base ** 2 + scale * step)


@pytest.mark.parametrize("spread, passes", [(0.0095, True), (0.0105, False)])
def test_start_of_band_limit(tmp_path, spread, passes):
    path = tmp_path / "spectrum.txt"
    write_spectrum(path, low_excess(spread))
    if passes:
        noise.band_variance(path)
    else:
        with pytest.raises(noise.BenchError, match="1 mHz"):
            noise.band_variance(path)


def tail_fraction(resistance):
    density = lorentzian(resistance, PLATE)
    return noise.integrate(FREQUENCY, density, FREQUENCY[-1] / 10) / noise.integrate(FREQUENCY, density)


def resistance_for_tail(fraction):
    low, high = 1e-3, 1e3
    for _ in range(200):
        middle = math.sqrt(low * high)
        if tail_fraction(middle) > fraction:
            low = middle
        else:
            high = middle
    return math.sqrt(low * high)


@pytest.mark.parametrize("fraction, passes", [(0.019, True), (0.021, False)])
def test_end_of_band_limit(tmp_path, fraction, passes):
    path = tmp_path / "spectrum.txt"
    write_spectrum(path, lorentzian(resistance_for_tail(fraction), PLATE))
    if passes:
        noise.band_variance(path)
    else:
        with pytest.raises(noise.BenchError, match="too narrow"):
            noise.band_variance(path)


def test_total_must_match_ngspice(tmp_path):
    share = lorentzian(RON, PLATE / 2)
    total = 1.03 * math.sqrt(noise.integrate(FREQUENCY, share))
    with pytest.raises(noise.BenchError, match="ngspice"):
        noise.figures(bench_folder(tmp_path, total=total), TEMP, 1.8)


def test_wrong_switch_state_fails(tmp_path):
    folder = bench_folder(tmp_path)
    shutil.copy(CASES / "noise_charge_op.txt", folder / noise.SHARE_OP)
    with pytest.raises(noise.BenchError, match="share state"):
        noise.figures(folder, TEMP, 1.8)


def test_missing_spectrum_fails(tmp_path):
    folder = bench_folder(tmp_path)
    (folder / noise.CHARGE_PLATES[1]).unlink()
    with pytest.raises(noise.BenchError, match="not written"):
        noise.figures(folder, TEMP, 1.8)


def test_garbled_spectrum_fails(tmp_path):
    folder = bench_folder(tmp_path)
    shutil.copy(CASES / "noise_garbled.txt", folder / noise.SHARE)
    with pytest.raises(noise.BenchError):
        noise.figures(folder, TEMP, 1.8)


@pytest.mark.parametrize("change", ["negative", "short", "falling"])
def test_bad_spectrum_fails(tmp_path, change):
    density = lorentzian(RON, PLATE)
    frequency = FREQUENCY.copy()
    if change == "negative":
        density[100] = -density[100]
    elif change == "short":
        frequency, density = frequency[:20], density[:20]
    else:
        frequency[[10, 11]] = frequency[[11, 10]]
    path = tmp_path / "spectrum.txt"
    write_spectrum(path, density, frequency)
    with pytest.raises(noise.BenchError):
        noise.band_variance(path)


def test_main_without_environment_fails(monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert noise.main() == 1
    assert "SIGNOFF_DIR" in capsys.readouterr().err


def test_main_prints_figures(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(bench_folder(tmp_path)))
    monkeypatch.setenv("SIGNOFF_TEMP", "27")
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    assert noise.main() == 0
    assert "sampled_uv = " in capsys.readouterr().out


def shifted_share_op(folder, level):
    text = (CASES / "noise_share_op.txt").read_text().split()
    # top_a and out are the last two pairs
    text[7] = text[9] = f"{level:.6f}"
    (folder / noise.SHARE_OP).write_text(" ".join(text) + "\n")


@pytest.mark.parametrize("level, passes", [(0.549, True), (0.551, False), (0.451, True), (0.449, False)])
def test_share_plates_must_sit_at_mid(tmp_path, level, passes):
    folder = bench_folder(tmp_path)
    shifted_share_op(folder, level)
    if passes:
        noise.figures(folder, TEMP, 1.8)
    else:
        with pytest.raises(noise.BenchError, match="sits at"):
            noise.figures(folder, TEMP, 1.8)


def write_op(folder, case, target, levels):
    fields = (CASES / case).read_text().split()
    for name, level in levels.items():
        fields[2 * noise.OP_NAMES.index(name) + 1] = f"{level:.6e}"
    (folder / target).write_text(" ".join(fields) + "\n")


# At vdd = 1.8 V a switch is on above 1.62 V and off below 0.18 V.
@pytest.mark.parametrize("case, target, name, level, passes", [
    ("noise_share_op.txt", noise.SHARE_OP, "sn", 1.619, False),
    ("noise_share_op.txt", noise.SHARE_OP, "sn", 1.621, True),
    ("noise_share_op.txt", noise.SHARE_OP, "gz_a", 0.181, False),
    ("noise_share_op.txt", noise.SHARE_OP, "gz_a", 0.179, True),
    ("noise_share_op.txt", noise.SHARE_OP, "gz_b", 0.181, False),
    ("noise_share_op.txt", noise.SHARE_OP, "gz_b", 0.179, True),
    ("noise_charge_op.txt", noise.CHARGE_OP, "gz_a", 1.619, False),
    ("noise_charge_op.txt", noise.CHARGE_OP, "gz_a", 1.621, True),
    ("noise_charge_op.txt", noise.CHARGE_OP, "gz_b", 1.619, False),
    ("noise_charge_op.txt", noise.CHARGE_OP, "gz_b", 1.621, True),
    ("noise_charge_op.txt", noise.CHARGE_OP, "sn", 0.181, False),
    ("noise_charge_op.txt", noise.CHARGE_OP, "sn", 0.179, True),
])
def test_switch_just_past_its_limit_fails(tmp_path, case, target, name, level, passes):
    folder = bench_folder(tmp_path)
    write_op(folder, case, target, {name: level})
    if passes:
        noise.figures(folder, TEMP, 1.8)
    else:
        with pytest.raises(noise.BenchError, match=f"{name} is at {level:.3f} V"):
            noise.figures(folder, TEMP, 1.8)


@pytest.mark.parametrize("ratio, passes", [(0.979, False), (0.981, True), (1.019, True), (1.021, False)])
def test_total_spread_limits(tmp_path, ratio, passes):
    share = lorentzian(RON, PLATE / 2)
    total = math.sqrt(noise.integrate(FREQUENCY, share) / ratio)
    folder = bench_folder(tmp_path, total=total)
    if passes:
        noise.figures(folder, TEMP, 1.8)
    else:
        with pytest.raises(noise.BenchError, match="ngspice gives"):
            noise.figures(folder, TEMP, 1.8)


@pytest.mark.parametrize("points, passes", [(49, False), (50, True)])
def test_fewest_points(tmp_path, points, passes):
    frequency = np.logspace(-3, 12, points)
    path = tmp_path / "spectrum.txt"
    write_spectrum(path, lorentzian(RON, PLATE, frequency), frequency)
    if passes:
        noise.band_variance(path)
    else:
        with pytest.raises(noise.BenchError, match="fewer than 50"):
            noise.band_variance(path)


@pytest.mark.parametrize("start, passes", [(0.999e-3, True), (1.001e-3, False)])
def test_band_must_start_by_1_mhz(tmp_path, start, passes):
    frequency = np.logspace(math.log10(start), 12, 301)
    path = tmp_path / "spectrum.txt"
    write_spectrum(path, lorentzian(RON, PLATE, frequency), frequency)
    if passes:
        noise.band_variance(path)
    else:
        with pytest.raises(noise.BenchError, match="starts above"):
            noise.band_variance(path)


@pytest.mark.parametrize("name", [noise.SHARE_OP, noise.CHARGE_OP, noise.SHARE_TOTAL, noise.SHARE_AC])
def test_missing_op_or_total_file_fails(tmp_path, name):
    folder = bench_folder(tmp_path)
    (folder / name).unlink()
    with pytest.raises(noise.BenchError, match=f"{name} was not written"):
        noise.figures(folder, TEMP, 1.8)


def test_cut_exponent_in_op_file_fails(tmp_path):
    # 1.7999999920e+0 still reads as 1.8 V
    folder = bench_folder(tmp_path)
    shutil.copy(CASES / "noise_share_op_cut_exponent.txt", folder / noise.SHARE_OP)
    with pytest.raises(noise.BenchError, match="cut short"):
        noise.figures(folder, TEMP, 1.8)


@pytest.mark.parametrize("name, text", [
    ("SIGNOFF_TEMP", "hot"), ("SIGNOFF_TEMP", ""), ("SIGNOFF_TEMP", "nan"), ("SIGNOFF_TEMP", "inf"),
    ("SIGNOFF_TEMP", "2_7"), ("SIGNOFF_VDD", "1.8V"), ("SIGNOFF_VDD", ""), ("SIGNOFF_VDD", "nan"),
    ("SIGNOFF_VDD", "-inf"), ("SIGNOFF_VDD", "1_8"), ("SIGNOFF_VDD", "0"), ("SIGNOFF_VDD", "-1.8"),
])
def test_main_refuses_a_bad_temperature_or_supply(tmp_path, monkeypatch, capsys, name, text):
    monkeypatch.setenv("SIGNOFF_DIR", str(bench_folder(tmp_path)))
    monkeypatch.setenv("SIGNOFF_TEMP", "27")
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    monkeypatch.setenv(name, text)
    assert noise.main() == 1
    assert f"noise: {name}" in capsys.readouterr().err


@pytest.mark.parametrize("name", ["SIGNOFF_TEMP", "SIGNOFF_VDD"])
def test_main_without_temperature_or_supply_fails(tmp_path, monkeypatch, capsys, name):
    monkeypatch.setenv("SIGNOFF_DIR", str(bench_folder(tmp_path)))
    monkeypatch.setenv("SIGNOFF_TEMP", "27")
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    monkeypatch.delenv(name)
    assert noise.main() == 1
    assert f"noise: {name} is not set" in capsys.readouterr().err
