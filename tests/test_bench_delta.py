import importlib
import os
import re
import shutil
import subprocess
import tomllib
from pathlib import Path

import numpy as np
import pytest

from madpas.benches import delta, extracted
from madpas.model import dac

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "benches"
IDEAL_CELL = CASES / "delta_ideal_cell.sp"


def plate_steps(words, a_plus, a_minus, vref=1.0, held=None):
    """Both plates at the end of every phase of the words, from the exact recursion.

    held replaces the level of the held plate during the charge of one (word, bit).
    """
    bits, t = delta.pattern(words)
    times, top_a, out = [0.0], [0.0], [0.0]
    level = 0.0
    for word in range(bits.shape[0]):
        for bit in range(delta.BITS + 1):
            if bit == 0:
                a_plate, b_plate = 0.0, 0.0
            else:
                x = bits[word, bit - 1] * vref
                if t[word, bit - 1] > 0:
                    a_plate, b_plate = x, level
                else:
                    a_plate, b_plate = level, x
            if held and held[0] == (word, bit):
                if t[word, bit - 1] > 0:
                    b_plate = held[1]
                else:
                    a_plate = held[1]
            end = delta.charge_end(word, bit)
            times += [end - 24e-9, end - 1e-12]
            top_a += [a_plate] * 2
            out += [b_plate] * 2
            if bit == 0:
                level = 0.0
            else:
                a = a_plus if t[word, bit - 1] > 0 else a_minus
                level = a * x + (1 - a) * level
            finish = delta.share_end(word, bit)
            times += [finish - 24e-9, finish - 1e-12]
            top_a += [level] * 2
            out += [level] * 2
    return np.array(times), np.array(top_a), np.array(out)


def wave(held=None, **weights):
    """Columns of the bench, cut where the deck stops. weights maps a load to (a_plus, a_minus)."""
    found = {}
    for load in delta.LOADS:
        a_plus, a_minus = weights.get(load, (0.5005, 0.4995))
        time, top_a, out = plate_steps(delta.WORDS, a_plus, a_minus, held=held)
        found[f"top_a_{load}"], found[f"out_{load}"] = top_a, out
    found["time"] = time
    found["vref"] = np.ones_like(time)
    keep = time <= delta.run_end(delta.WORDS)
    return {name: values[keep] for name, values in found.items()}


def write_wave(path, columns):
    names = ["time", *delta.names()]
    rows = np.column_stack([columns[name] for name in names])
    lines = [" ".join(names)] + [" ".join(f"{value:.10e}" for value in row) for row in rows]
    path.write_text("\n".join(lines) + "\n")
    return path


# pattern
def test_pattern_has_the_three_words_and_a_closing_word(tmp_path):
    bits, t = delta.pattern(delta.WORDS)
    assert list(dac.from_bits(bits)) == [512, 512, 511, 0]
    assert np.all(t[0] == 1) and np.all(t[1] == -1) and np.all(t[2] == 1)
    [path] = delta.write_pattern(tmp_path)
    text = path.read_text()
    assert [line.split()[0] for line in text.splitlines() if not line.startswith("+")] == ["vclk", "vrst", "vd", "vswap"]


def test_pattern_covers_the_control_block_run():
    control = (ROOT / "xschem" / "benches" / "delta.sch").read_text()
    stop = float(re.search(r"tran \S+ (\d+)n", control).group(1)) * 1e-9
    assert delta.share_end(len(delta.WORDS) - 1, delta.BITS) < stop < delta.run_end(delta.WORDS)


# figures
def test_weights_and_delta_from_ideal_plates():
    values = delta.figures(wave())
    assert values["a_plus"] == pytest.approx(0.5005, abs=1e-9)
    assert values["a_minus"] == pytest.approx(0.4995, abs=1e-9)
    assert values["delta_pct"] == pytest.approx(0.1, abs=1e-6)
    assert values["carry_lsb"] == pytest.approx(values["carry_model_lsb"], abs=1e-6)


def test_equal_weights_give_a_unit_carry_step():
    values = delta.figures(wave(**{load: (0.5, 0.5) for load in delta.LOADS}))
    assert values["delta_abs_pct"] == pytest.approx(0.0, abs=1e-9)
    assert values["carry_lsb"] == pytest.approx(1.0, abs=1e-6)


# The worst load is put in each of the three places, once with a positive and once with a
# negative delta, so that a pick by sign or by position fails.
@pytest.mark.parametrize("worst", delta.LOADS)
@pytest.mark.parametrize("weights", [(0.499, 0.501), (0.50101, 0.49899)])
def test_worst_load_sets_the_figures_in_every_place(worst, weights):
    loads = {load: (0.5005, 0.4995) if index % 2 else (0.4996, 0.5004) for index, load in enumerate(delta.LOADS)}
    loads[worst] = weights
    values = delta.figures(wave(**loads))
    expected = 100 * (weights[0] - weights[1])
    assert values["delta_pct"] == pytest.approx(expected, abs=1e-6)
    assert values["delta_abs_pct"] == pytest.approx(abs(expected), abs=1e-6)
    assert values["a_plus"] == pytest.approx(weights[0], abs=1e-9)
    assert values["a_minus"] == pytest.approx(weights[1], abs=1e-9)
    for load in delta.LOADS:
        assert values[f"delta_{load}_pct"] == pytest.approx(100 * (loads[load][0] - loads[load][1]), abs=1e-6)


@pytest.mark.parametrize("first, second", [((0.5005, 0.4995), (0.4995, 0.5005)), ((0.4995, 0.5005), (0.5005, 0.4995))])
def test_equal_abs_delta_takes_the_first_load(first, second):
    values = delta.figures(wave(**{delta.LOADS[0]: first, delta.LOADS[1]: second, delta.LOADS[2]: (0.5, 0.5)}))
    assert values["delta_pct"] == pytest.approx(100 * (first[0] - first[1]), abs=1e-6)


@pytest.mark.parametrize("load", delta.LOADS)
def test_delta_just_past_the_row_reads_past_it(load):
    values = delta.figures(wave(**{load: (0.50101, 0.49899)}))
    assert values["delta_abs_pct"] == pytest.approx(0.202, abs=1e-6)


@pytest.mark.parametrize("level, fails", [(0.0999, False), (0.1001, True)])
def test_held_plate_just_past_its_limit_fails(level, fails):
    columns = wave(held=((1, delta.BITS), level))
    if fails:
        with pytest.raises(delta.BenchError, match="swap did not move"):
            delta.figures(columns)
    else:
        delta.figures(columns)


@pytest.mark.parametrize("top_a, out, charged, fails", [
    (0.9001, 0.0, "C11", False), (0.8999, 0.0, "C11", True),
    (0.0, 0.9001, "C12", False), (0.0, 0.8999, "C12", True),
    (1.0, 1.0, "C12", True), (1.0, 0.0, "C12", True),
])
def test_swap_check_limits(top_a, out, charged, fails):
    if fails:
        with pytest.raises(delta.BenchError):
            delta.check_swap(top_a, out, 1.0, charged)
    else:
        delta.check_swap(top_a, out, 1.0, charged)


def test_stuck_swap_fails():
    columns = wave()
    stuck = wave()
    # word 1 as if C11 were charged again
    span = (columns["time"] > delta.charge_end(1, 0)) & (columns["time"] < delta.charge_end(1, delta.BITS) + 0.5e-9)
    for load in delta.LOADS:
        stuck[f"top_a_{load}"][span], stuck[f"out_{load}"][span] = columns[f"out_{load}"][span], columns[f"top_a_{load}"][span]
    with pytest.raises(delta.BenchError, match="swap did not move"):
        delta.figures(stuck)


@pytest.mark.parametrize("load", delta.LOADS)
@pytest.mark.parametrize("weight", ["a_plus", "a_minus"])
@pytest.mark.parametrize("value, passes", [
    (-1e-6, False), (0.0, False), (1e-6, True), (1 - 1e-6, True), (1.0, False), (1 + 1e-6, False),
])
def test_weight_just_outside_0_to_1_fails(load, weight, value, passes):
    weights = {"a_plus": 0.5005, "a_minus": 0.4995, weight: value}
    loads = {name: (0.5005, 0.4995) for name in delta.LOADS}
    loads[load] = (weights["a_plus"], weights["a_minus"])
    columns = wave(**loads)
    if passes:
        delta.figures(columns)
        assert delta.measure(columns, load)[weight] == pytest.approx(value, abs=1e-12)
    else:
        with pytest.raises(delta.BenchError, match="outside 0 to 1"):
            delta.figures(columns)


# input files
def test_main_prints_every_figure(tmp_path, capsys):
    write_wave(tmp_path / delta.WAVE, wave())
    assert delta.main([str(tmp_path)]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert set(printed) >= {"delta_pct", "delta_abs_pct", "a_plus", "a_minus", "carry_lsb",
                            "delta_nominal_pct", "delta_upper_pct", "delta_swing_pct"}
    assert float(printed["delta_pct"]) == pytest.approx(0.1, abs=1e-5)


@pytest.mark.parametrize("case, message", [("delta_garbled_wave.txt", "nan-ish"),
                                           ("delta_missing_column_wave.txt", "no column out_swing")])
def test_garbled_or_short_file_fails(tmp_path, case, message, capsys):
    shutil.copy(CASES / case, tmp_path / delta.WAVE)
    assert delta.main([str(tmp_path)]) == 1
    error = capsys.readouterr().err
    assert "delta bench:" in error and message in error


def test_missing_file_fails(tmp_path):
    assert delta.main([str(tmp_path)]) == 1


def test_missing_folder_fails(tmp_path):
    assert delta.main([str(tmp_path / "absent")]) == 2


def test_run_cut_short_fails(tmp_path):
    columns = wave()
    keep = columns["time"] < delta.share_end(2, delta.BITS) - 1e-9
    write_wave(tmp_path / delta.WAVE, {name: values[keep] for name, values in columns.items()})
    assert delta.main([str(tmp_path)]) == 1


# hand check on ideal capacitors and switches
def control_block(bench):
    text = (ROOT / "xschem" / "benches" / f"{bench}.sch").read_text()
    return re.search(r'C \{code_shown\.sym\}.*?value="(.*?)"\}', text, re.S).group(1)


def run_ideal(folder, instances, bench="delta"):
    importlib.import_module(f"madpas.benches.{bench}").write_pattern(folder)
    deck = "\n".join([
        f"{bench} bench on ideal capacitors and switches",
        f".include {IDEAL_CELL}",
        ".param vdd=1.8",
        "vdd vdd 0 {vdd}",
        "vss vss 0 0",
        "vref vref 0 1.0",
        *instances,
        control_block(bench),
        ".end",
    ])
    (folder / "deck.sp").write_text(deck + "\n")
    (folder / ".spiceinit").write_text("set num_threads=1\n")
    done = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, capture_output=True, text=True,
                          env=dict(os.environ, SPICE_USERINIT_DIR=str(folder)), check=False)
    assert done.returncode == 0, done.stdout[-2000:] + done.stderr[-2000:]


@pytest.mark.parametrize("c11, c12", [(1.2024e-12, 1.2e-12), (1.2e-12, 1.2024e-12)])
def test_hand_check_delta_of_known_capacitors(tmp_path, c11, c12):
    run_ideal(tmp_path, [
        *[f"x{load} vdd vss vref clk rst d swap out_{load} madpas_dac2c c11={c11} c12={c12}" for load in delta.LOADS],
    ])
    values = delta.figures(delta.read_wave(tmp_path / delta.WAVE, delta.names(), delta.run_end(delta.WORDS)))
    expected = 100 * (c11 - c12) / (c11 + c12)
    assert values["delta_pct"] == pytest.approx(expected, rel=0.01)
    assert values["delta_abs_pct"] == pytest.approx(abs(expected), rel=0.01)
    assert values["a_plus"] == pytest.approx(c11 / (c11 + c12), rel=1e-4)
    assert values["a_minus"] == pytest.approx(c12 / (c11 + c12), rel=1e-4)
    assert values["carry_lsb"] == pytest.approx(values["carry_model_lsb"], abs=0.02)


def test_hand_check_stuck_swap_voids_the_run(tmp_path):
    run_ideal(tmp_path, [
        *[f"x{load} vdd vss vref clk rst d swap out_{load} madpas_dac2c stuck=1" for load in delta.LOADS],
    ])
    assert delta.main([str(tmp_path)]) == 1


def write_last_time(path, text):
    """The wave file with the time of its last row replaced by text."""
    lines = path.read_text().splitlines()
    lines[-1] = " ".join([text, *lines[-1].split()[1:]])
    path.write_text("\n".join(lines) + "\n")


@pytest.mark.parametrize("time, message", [
    ("1.6760000000e-0", "'1.6760000000e-0' is not a number, or its exponent is cut short"),
    ("1.6760000000e+00", "time runs from 0 to 1.676 s, outside the run"),
    ("2.2000000000e-06", "time runs from 0 to 2.2e-06 s, outside the run"),
])
def test_time_column_outside_the_run_fails(tmp_path, capsys, time, message):
    write_wave(tmp_path / delta.WAVE, wave())
    assert delta.main([str(tmp_path)]) == 0
    capsys.readouterr()
    write_last_time(tmp_path / delta.WAVE, time)
    assert delta.main([str(tmp_path)]) == 1
    assert message in capsys.readouterr().err


def test_time_before_the_run_fails(tmp_path, capsys):
    path = write_wave(tmp_path / delta.WAVE, wave())
    lines = path.read_text().splitlines()
    lines[1] = " ".join(["-1.0000000000e-12", *lines[1].split()[1:]])
    path.write_text("\n".join(lines) + "\n")
    assert delta.main([str(tmp_path)]) == 1
    assert "time runs from -1e-12 to" in capsys.readouterr().err


# loads on out
def bench_devices(bench):
    """Device symbols of a bench schematic with their attributes, and the nets of their pins."""
    text = (ROOT / "xschem" / "benches" / f"{bench}.sch").read_text()
    devices = {}
    for symbol, attributes in re.findall(r"^C \{(\S+?)\} \S+ \S+ \S+ \S+ \{(.*?)\}", text, re.M):
        fields = dict(re.findall(r"(\w+)=(\S+)", attributes))
        devices[fields["name"]] = (symbol, fields)
    nets = {}
    for name, (symbol, fields) in devices.items():
        if symbol == "lab_pin.sym":
            owner, _, pin = fields["name"].removeprefix("l_").rpartition("_")
            nets[(owner, pin)] = fields["lab"]
    return devices, nets


def params_side():
    with (ROOT / "params" / "sky130.toml").open("rb") as handle:
        load = tomllib.load(handle)["load_c"]
    assert load["w"] == load["l"]
    return load["w"]


IDEAL_SYMBOLS = {"capa.sym", "res.sym", "ind.sym", "vcvs.sym", "vccs.sym"}

BENCH_LOADS = {
    "delta": {"CLNOMINAL": ("mim", "nominal", "out_nominal"), "CLUPPER": ("mim", "upper", "out_upper"),
              "MLSWING": ("gate", delta.SWING_GATE_UM, "out_swing")},
    "settle": {"CLUPPER": ("mim", "upper", "out")},
    "power": {"CLUPPER": ("mim", "upper", "out")},
    "noise": {"CLNOMINAL": ("mim", "nominal", "out")},
}


@pytest.mark.parametrize("bench", sorted(BENCH_LOADS))
def test_bench_netlist_carries_its_loads(bench):
    devices, nets = bench_devices(bench)
    on_out = {name for (owner, pin), net in nets.items() if net.startswith("out") for name in [owner]
              if name in devices and devices[name][0] != "madpas_dac2c.sym"}
    # the noise bench's current probe and its 1 Meg to the DC level of out are no loads
    assert on_out == set(BENCH_LOADS[bench]) | ({"iprobe", "rmid"} if bench == "noise" else set())
    for name, (kind, size, out) in BENCH_LOADS[bench].items():
        symbol, fields = devices[name]
        if kind == "mim":
            assert symbol == "sky130_fd_pr/cap_mim_m3_1.sym"
            assert float(fields["W"]) == float(fields["L"]) == delta.MIM_SIDE_UM[size]
            assert nets[(name, "c0")] == out
        else:
            assert symbol == "sky130_fd_pr/nfet_01v8.sym"
            assert (float(fields["W"]), float(fields["L"])) == size
            assert nets[(name, "g")] == out
            assert {nets[(name, pin)] for pin in "dsb"} <= {"vss", "0"}
    ideal = {name for name, (symbol, _) in devices.items() if symbol in IDEAL_SYMBOLS}
    assert ideal == ({"rmid"} if bench == "noise" else set())


def test_nominal_load_matches_the_dummy_on_top_a():
    assert delta.MIM_SIDE_UM["nominal"] == params_side()


@pytest.mark.parametrize("load, farad", [("nominal", 3.0e-15), ("upper", 4.0e-15)])
def test_mim_load_by_hand_from_the_kit_coefficients(load, farad):
    """Area term on the side grown by the kit's edge term, as the extracted check counts a unit."""
    area, grow = extracted.mim_model(os.environ.get("PDK_ROOT", ""))
    side = delta.MIM_SIDE_UM[load]
    assert area * (side + grow) ** 2 == pytest.approx(farad, rel=2e-3)
    assert round(side / 0.005) * 0.005 == pytest.approx(side, abs=1e-9)
