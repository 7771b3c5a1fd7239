import math
import os
import re
import subprocess
import sys
from pathlib import Path

import pytest

from madpas.benches import extracted

CASES = Path(__file__).resolve().parent / "cases" / "extracted"
PDK = CASES / "pdk"


def run(name, *extra):
    netlist = CASES / name if isinstance(name, str) else name
    return subprocess.run(
        [sys.executable, "-m", "madpas.benches.extracted", str(netlist), "--pdk-root", str(PDK), *extra],
        capture_output=True, text=True)


def printed(result):
    values = {}
    for line in result.stdout.splitlines():
        if " = " in line:
            name, _, value = line.partition(" = ")
            values[name] = float(value)
    return values


# kit model

def test_case_kit_gives_two_ff_per_um2_and_150_nm_growth():
    area, grow = extracted.mim_model(PDK)
    assert area == pytest.approx(2e-15)
    assert grow == pytest.approx(0.15)


def test_installed_kit_typical_mim_coefficients():
    area, grow = extracted.mim_model(os.environ.get("PDK_ROOT", ""))
    assert area == pytest.approx(2e-15)
    assert grow == pytest.approx(0.15)
    # the kit's own test value for a 1 um x 1 um unit
    assert area * (1 + grow) ** 2 == pytest.approx(2.645e-15)


def test_missing_kit_fails(tmp_path):
    result = run("c11_larger.spice", "--pdk-root", str(tmp_path))
    assert result.returncode == 2
    assert "cannot read the sky130 models" in result.stderr


# values

@pytest.mark.parametrize("text, value", [
    ("8f", 8e-15), ("0.002p", 2e-15), ("5fF", 5e-15), ("30000a", 30e-15), ("1e-15", 1e-15),
    ("2.2n", 2.2e-9), ("3u", 3e-6), ("4m", 4e-3), ("1meg", 1e6), ("1.5E-3P", 1.5e-15),
])
def test_numbers_with_suffixes(text, value):
    assert extracted.number(text, "here") == pytest.approx(value)


@pytest.mark.parametrize("text", ["1.2x3f", "f", "", "1..2", "{cw}", "1e400", "1e400f"])
def test_garbled_numbers_fail(text):
    with pytest.raises(extracted.NetlistError):
        extracted.number(text, "here")


# both orders

def test_c11_larger():
    result = run("c11_larger.spice")
    assert result.returncode == 1, result.stderr
    values = printed(result)
    assert values["c11_ff"] == pytest.approx(1010, abs=1e-3)
    assert values["c12_ff"] == pytest.approx(1000, abs=1e-3)
    assert values["delta_pct"] == pytest.approx(100 * 10 / 2010, abs=1e-5)
    assert values["delta_abs_pct"] == pytest.approx(100 * 10 / 2010, abs=1e-5)
    assert values["cc_ff"] == 0
    assert values["c11_other_ff"] == pytest.approx(5, abs=1e-4)
    assert result.stdout.splitlines()[-1].startswith("EXTRACTED FAIL delta_abs_pct")


def test_c12_larger():
    result = run("c12_larger.spice")
    assert result.returncode == 1, result.stderr
    values = printed(result)
    assert values["c11_ff"] == pytest.approx(1000, abs=1e-3)
    assert values["c12_ff"] == pytest.approx(1030, abs=1e-3)
    assert values["delta_pct"] == pytest.approx(-100 * 30 / 2030, abs=1e-5)
    assert values["delta_abs_pct"] == pytest.approx(100 * 30 / 2030, abs=1e-5)
    assert values["c12_other_ff"] == pytest.approx(1, abs=1e-4)


# limits

@pytest.mark.parametrize("name, sign", [("limit_over_c11", 1), ("limit_over_c12", -1)])
def test_delta_just_over_the_limit_fails(name, sign):
    result = run(f"{name}.spice")
    assert result.returncode == 1
    values = printed(result)
    assert values["delta_pct"] == pytest.approx(sign * 100 * 4.02 / 2004.02, abs=1e-6)
    assert values["delta_abs_pct"] > 0.2
    assert result.stdout.splitlines()[-1].startswith("EXTRACTED FAIL delta_abs_pct 0.200597")


@pytest.mark.parametrize("name, sign", [("limit_under_c11", 1), ("limit_under_c12", -1)])
def test_delta_just_under_the_limit_passes(name, sign):
    result = run(f"{name}.spice")
    assert result.returncode == 0, result.stdout + result.stderr
    values = printed(result)
    assert values["delta_pct"] == pytest.approx(sign * 100 * 4 / 2004, abs=1e-6)
    assert result.stdout.splitlines()[-1] == "EXTRACTED PASS"


def test_coupling_over_budget_fails():
    result = run("coupling_over.spice")
    assert result.returncode == extracted.CC_ALONE_FAILS == 3
    values = printed(result)
    assert values["cc_ff"] == pytest.approx(0.3, abs=1e-4)
    assert values["delta_pct"] == 0
    assert values["c11_ff"] == pytest.approx(1000, abs=1e-3)
    assert result.stdout.splitlines()[-1] == "EXTRACTED FAIL cc_ff 0.3000 over 0.25 fF"


def test_delta_and_coupling_over_fail_as_delta():
    result = run("delta_and_coupling_over.spice")
    assert result.returncode == extracted.DELTA_FAILS == 1
    values = printed(result)
    assert values["delta_abs_pct"] == pytest.approx(100 * 4.02 / 2004.02, abs=1e-6)
    assert values["cc_ff"] == pytest.approx(0.3, abs=1e-4)
    assert result.stdout.splitlines()[-1] == (
        "EXTRACTED FAIL delta_abs_pct 0.200597 over 0.2 %, cc_ff 0.3000 over 0.25 fF")


@pytest.mark.parametrize("over, status", [
    ({}, 0), ({"delta": ""}, 1), ({"cc": ""}, 3), ({"delta": "", "cc": ""}, 1), ({"cc": "", "delta": ""}, 1),
])
def test_exit_status_puts_delta_ahead_of_cc(over, status):
    assert extracted.exit_status(over) == status


def test_coupling_under_budget_passes():
    result = run("coupling_under.spice")
    assert result.returncode == 0
    assert printed(result)["cc_ff"] == pytest.approx(0.24, abs=1e-4)


def test_extra_ground_net_is_counted():
    values = printed(run("c11_larger.spice", "--ground", "GA"))
    assert values["c11_ff"] == pytest.approx(1015, abs=1e-3)
    assert values["c11_other_ff"] == 0


def test_quoted_expressions_and_multipliers():
    result = run("flat_expressions.spice")
    assert result.returncode == 0, result.stderr
    values = printed(result)
    assert values["c11_ff"] == pytest.approx(1000, abs=1e-3)
    assert values["c12_ff"] == pytest.approx(1000, abs=1e-3)


def test_unit_sides_at_the_limit_pass():
    result = run("min_side_at.spice")
    assert result.returncode == 0, result.stderr
    values = printed(result)
    assert values["c11_ff"] == pytest.approx(1013, abs=1e-3)
    assert values["c12_ff"] == pytest.approx(1013, abs=1e-3)


# one unit against ngspice

def test_unit_capacitance_matches_ngspice(tmp_path):
    """The check's unit, from the kit's area and edge terms, against an AC run of the kit model."""
    pdk_root = os.environ.get("PDK_ROOT", "")
    netlist = CASES / "unit_against_ngspice.spice"
    elements = extracted.capacitors(netlist, extracted.mim_model(pdk_root))
    by_plate = {first: value for first, second, value in elements}
    assert sorted(by_plate) == ["out", "top_a"]

    # the deck adds a unit with mult=5, which the kit reads as one unit
    frequency = 1e6
    deck = tmp_path / "unit_ac.spice"
    deck.write_text(f"""* cap_mim_m3_1 units in AC at {frequency:g} Hz
.lib {pdk_root}/sky130A/libs.tech/combined/sky130.lib.spice tt
.include {netlist}
xcell top_a out 0 madpas_dac2c
va top_a 0 dc 0 ac 1
vb out 0 dc 0 ac 1
vmult plate_mult 0 dc 0 ac 1
xmult plate_mult 0 sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85 mult=5
.control
set num_threads=1
ac lin 1 {frequency:g} {frequency:g}
let c_top_a = abs(imag(i(va))) / (2 * pi * {frequency:g})
let c_out = abs(imag(i(vb))) / (2 * pi * {frequency:g})
let c_mult = abs(imag(i(vmult))) / (2 * pi * {frequency:g})
print c_top_a c_out c_mult
.endc
.end
""")
    result = subprocess.run(
        ["ngspice", "-b", deck.name], cwd=tmp_path, capture_output=True, text=True, timeout=300,
        env={**os.environ, "OMP_NUM_THREADS": "1"})
    assert result.returncode == 0, result.stdout + result.stderr
    simulated = {name: float(value) for name, value in
                 re.findall(r"^(c_\w+) = (\S+)$", result.stdout, re.M)}
    assert sorted(simulated) == ["c_mult", "c_out", "c_top_a"], result.stdout + result.stderr
    assert all(math.isfinite(value) and value > 0 for value in simulated.values())

    assert by_plate["top_a"] == pytest.approx(200e-15, rel=1e-9)
    assert by_plate["top_a"] == pytest.approx(simulated["c_top_a"], rel=0.02)
    assert by_plate["out"] == pytest.approx(simulated["c_out"], rel=0.02)
    assert simulated["c_mult"] == pytest.approx(simulated["c_top_a"], rel=0.02)


# inputs that must fail

@pytest.mark.parametrize("name, message", [
    ("missing.spice", "no such file"),
    ("garbled_value.spice", "'1.2x3f' is not a number"),
    ("garbled_short.spice", "needs two nodes"),
    ("garbled_ends.spice", "has no .ends"),
    ("garbled_units.spice", "is not a size in um"),
    ("garbled_binary.spice", "not a text netlist"),
    ("garbled_quote.spice", "unbalanced quote or brace"),
    ("garbled_negative.spice", "is negative"),
    ("not_flat.spice", "not flat"),
    ("no_top_a.spice", "no capacitor on plate top_a"),
    ("garbled_mult.spice", "has mult other than 1"),
    ("garbled_mf.spice", "has mf other than 1"),
    ("garbled_m_fraction.spice", "m=4.5, not a whole number of units"),
    ("garbled_m_zero.spice", "m=0, not a whole number of units"),
    ("garbled_infinite.spice", "'1e400f' is not a finite number"),
    ("min_side_under_w.spice", "w=0.495 l=9.85 is not a size in um"),
    ("min_side_under_l.spice", "w=9.85 l=0.495 is not a size in um"),
])
def test_bad_input_fails_with_one_line(name, message):
    result = run(name)
    assert result.returncode == 2
    assert result.stdout == ""
    assert message in result.stderr
    assert len(result.stderr.strip().splitlines()) == 1


def test_folder_instead_of_netlist_fails():
    result = run(CASES)
    assert result.returncode == 2
    assert len(result.stderr.strip().splitlines()) == 1


@pytest.mark.parametrize("cc_ff, over", [(0.25, set()), (0.2501, {"cc"}), (0.2499, set())])
def test_coupling_just_past_its_budget(cc_ff, over):
    assert set(extracted.verdict({"delta_abs_pct": 0.0, "cc_ff": cc_ff})) == over


@pytest.mark.parametrize("delta_abs_pct, over", [(0.2, set()), (0.2001, {"delta"})])
def test_delta_just_past_its_limit(delta_abs_pct, over):
    assert set(extracted.verdict({"delta_abs_pct": delta_abs_pct, "cc_ff": 0.0})) == over


def test_garbled_figure_fails_the_verdict():
    assert set(extracted.verdict({"delta_abs_pct": float("nan"), "cc_ff": float("nan")})) == {"delta", "cc"}


# the following stage's input on out
def test_out_load_adds_to_c12_only():
    bare = printed(run("c11_larger.spice"))
    loaded = printed(run("c11_larger.spice", "--out-load", "3f"))
    assert loaded["c12_ff"] == pytest.approx(bare["c12_ff"] + 3, abs=1e-3)
    assert loaded["c11_ff"] == pytest.approx(bare["c11_ff"], abs=1e-6)
    assert loaded["cc_ff"] == pytest.approx(bare["cc_ff"], abs=1e-6)


@pytest.mark.parametrize("load", ["-1f", "abc", "nan"])
def test_bad_out_load_fails(load):
    result = run("c11_larger.spice", "--out-load", load)
    assert result.returncode == extracted.CANNOT_RUN
    assert "out-load" in result.stderr or "load on out" in result.stderr, result.stderr
