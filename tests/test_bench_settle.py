import math
import os
import re
import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

from madpas.benches import delta, oxide, ratio, settle
from madpas.model import dac
from madpas.model.sequencer import HOLD, SETUP
from test_ratio import synthetic_run, write_columns

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "benches"
IDEAL_CELL = CASES / "delta_ideal_cell.sp"
OXIDE_WAVE = ROOT / "tests" / "cases" / "oxide" / "hand_wave.txt"
N = settle.BITS
LSB = 1.0 / 2**N


def residual_vectors(share_bit=None, charge_bit=None, value=LSB):
    share, charge = np.zeros(N + 1), np.zeros(N + 1)
    if share_bit is not None:
        share[share_bit] = value
    if charge_bit is not None:
        charge[charge_bit] = value
    return share, charge


# weighting
@pytest.mark.parametrize("bit, expected", [(N, 1.0), (N - 1, 0.5), (N - 3, 0.125), (0, 2.0**-N)])
def test_share_residual_is_halved_by_every_later_share(bit, expected):
    assert settle.word_error(*residual_vectors(share_bit=bit), LSB) == pytest.approx(expected)


@pytest.mark.parametrize("bit, expected", [(N, 0.5), (N - 1, 0.25), (1, 2.0**-N)])
def test_charge_residual_passes_its_own_share(bit, expected):
    assert settle.word_error(*residual_vectors(charge_bit=bit), LSB) == pytest.approx(expected)


def test_magnitudes_add_whatever_their_sign():
    share, charge = residual_vectors(share_bit=N, value=-0.1 * LSB)
    charge[N] = 0.2 * LSB
    assert settle.word_error(share, charge, LSB) == pytest.approx(0.2)


@pytest.mark.parametrize("value, past", [(0.2499, False), (0.2501, True)])
def test_word_just_past_the_row(value, past):
    error = settle.word_error(*residual_vectors(share_bit=N, value=value * LSB), LSB)
    assert (error > 0.25) is past


@pytest.mark.parametrize("share, charge, lsb", [
    (np.zeros(N), np.zeros(N + 1), LSB),
    (np.full(N + 1, np.nan), np.zeros(N + 1), LSB),
    (np.zeros(N + 1), np.zeros(N + 1), 0.0),
])
def test_bad_residuals_fail(share, charge, lsb):
    with pytest.raises(settle.BenchError):
        settle.word_error(share, charge, lsb)


@pytest.mark.parametrize("errors, index", [([0.1, 0.3], 1), ([0.3, 0.1], 0), ([0.2, 0.2], 0)])
def test_worst_word_in_both_orders(errors, index):
    assert settle.worst(errors) == (index, errors[index])


@pytest.mark.parametrize("errors", [[], [0.1, math.nan]])
def test_worst_of_nothing_fails(errors):
    with pytest.raises(settle.BenchError):
        settle.worst(errors)


# time to threshold
def exponential(tau, start=1e-9, stop=25e-9, initial=0.5, step=0.01e-9):
    time = np.arange(0, stop + step / 2, step)
    residual = np.where(time < start, initial, initial * np.exp(-(time - start) / tau))
    return time, residual


def test_time_to_threshold_of_an_exponential():
    time, residual = exponential(2e-9)
    found = settle.time_to_threshold(time, residual, 0.0, 25e-9, 0.25 * LSB)
    assert found == pytest.approx(1e-9 + 2e-9 * math.log(0.5 / (0.25 * LSB)), rel=1e-3)


def test_time_to_threshold_just_settled_and_just_not():
    time, residual = exponential(2.3e-9)
    end = residual[-1]
    assert settle.time_to_threshold(time, residual, 0.0, 25e-9, end * 1.001) < 25e-9
    assert settle.time_to_threshold(time, residual, 0.0, 25e-9, end * 0.999) is None


def test_time_to_threshold_needs_points():
    with pytest.raises(settle.BenchError):
        settle.time_to_threshold([0.0, 1e-9], [0.0, 0.0], 2e-9, 3e-9, 1e-4)


# whole words from ideal plates
def ideal_wave(words, share_tau=None, charge_tau=None, phase=24.9e-9, largest=None):
    """Plates of the exact recursion, each phase ending at its residual e^(-phase/tau) of the step."""
    bits, t = delta.pattern(words)
    share_left = math.exp(-phase / share_tau) if share_tau else 0.0
    charge_left = math.exp(-phase / charge_tau) if charge_tau else 0.0
    times, top_a, out = [0.0], [0.0], [0.0]
    a_level = b_level = 0.0
    for word in range(bits.shape[0]):
        for bit in range(N + 1):
            if bit == 0:
                a_level, b_level = a_level * charge_left, b_level * charge_left
            else:
                x = float(bits[word, bit - 1])
                if t[word, bit - 1] > 0:
                    a_level = x + (a_level - x) * charge_left
                else:
                    b_level = x + (b_level - x) * charge_left
            end = delta.charge_end(word, bit)
            times += [end - 24e-9, end - 1e-12]
            top_a += [a_level] * 2
            out += [b_level] * 2
            mean, half = (a_level + b_level) / 2, (a_level - b_level) / 2
            if largest and (word, bit) == largest[0]:
                # a slow share, settling from the clk edge with its own tau
                span = np.linspace(end, end + 24.9e-9, 2000)
                times += list(span[1:])
                top_a += list(mean + half * np.exp(-(span[1:] - end) / largest[1]))
                out += list(mean - half * np.exp(-(span[1:] - end) / largest[1]))
            a_level, b_level = mean + half * share_left, mean - half * share_left
            finish = delta.share_end(word, bit)
            times += [finish - 24e-9, finish - 1e-12]
            top_a += [a_level] * 2
            out += [b_level] * 2
    order = np.argsort(times, kind="stable")
    time = np.array(times)[order]
    keep = np.concatenate([[True], np.diff(time) > 0])
    columns = {"time": time[keep], "top_a": np.array(top_a)[order][keep], "out": np.array(out)[order][keep]}
    columns["vref"] = np.ones_like(columns["time"])
    return columns


def hand_error(code, share_left, charge_left=0.0):
    """Residual sum of one word when every phase leaves e^(-t/tau) of its own step."""
    x = (code >> np.arange(N)) & 1
    level, total = 0.0, 0.0
    for bit in range(1, N + 1):
        step = abs(x[bit - 1] - level)
        total += step * charge_left * 2.0 ** -(N - bit + 1) + step * (1 - charge_left) / 2 * share_left * 2.0 ** -(N - bit)
        level = (x[bit - 1] + level) / 2
    return total / LSB


def test_figures_of_ideal_words_match_the_hand_sum():
    words = ((512, 1), (682, -1))
    columns = ideal_wave(words, share_tau=25e-9 / 9.0, largest=(((0, N)), 2e-9))
    values = settle.figures(columns, words)
    left = math.exp(-24.9 / (25 / 9.0))
    assert values["worst_code"] == 682
    assert values["error_lsb"] == pytest.approx(hand_error(682, left), rel=0.05)
    assert values["settle_ns"] == pytest.approx(2 * math.log(0.5 / (0.25 * LSB)), rel=0.01)
    assert values["step_v"] == pytest.approx(1.0)


@pytest.mark.parametrize("words, index", [(((512, 1), (0, 1)), 0), (((0, 1), (512, 1)), 1)])
def test_largest_step_in_both_orders(words, index):
    (word, bit), gap = settle.largest_step(ideal_wave(words), words)
    assert (word, bit) == (index, N)
    assert gap == pytest.approx(1.0)


def test_pattern_holds_every_code_with_both_swaps(tmp_path):
    bits, t = delta.pattern(settle.WORDS)
    codes = list(dac.from_bits(bits))
    assert codes[-1] == 0
    for code in settle.CODES:
        assert {int(t[index, 0]) for index, value in enumerate(codes[:-1]) if value == code} == {1, -1}
    [path] = settle.write_pattern(tmp_path)
    assert path.name == "settle_pattern.sp"


# setup and hold window of the pattern
VDD = 1.8


def read_sources(text):
    """{source: (times, levels)} of a pattern file, {vdd} read as VDD."""
    statements = {}
    for line in text.splitlines():
        if line.startswith("+"):
            statements[name] += " " + line[1:]
        else:
            name = line.split()[0]
            statements[name] = line
    sources = {}
    for name, statement in statements.items():
        tokens = statement[statement.index("pwl(") + 4:statement.rindex(")")].split()
        levels = [VDD if token == "{vdd}" else float(token) for token in tokens[1::2]]
        sources[name] = (np.array(tokens[0::2], dtype=float), np.array(levels))
    return sources


def rising_edges(times, levels):
    """50 % points of the rising clk ramps."""
    rises = np.nonzero(np.diff(levels) > 0)[0]
    return (times[rises] + times[rises + 1]) / 2


def input_states(words):
    bits, t = delta.pattern(words)
    zeros = np.zeros((bits.shape[0], 1), dtype=bool)
    return {
        "vrst": np.hstack([~zeros, np.zeros_like(bits, dtype=bool)]).ravel(),
        "vd": np.hstack([zeros, bits == 1]).ravel(),
        "vswap": np.hstack([zeros, t == -1]).ravel(),
    }


def window_levels(sources, source, step):
    """Levels just inside (step > 0) or just outside (step < 0) both limits of every window."""
    edges = rising_edges(*sources["vclk"])
    times, levels = sources[source]
    return np.interp(edges - SETUP + step, times, levels), np.interp(edges + HOLD - step, times, levels)


STEP = 1e-12


@pytest.mark.parametrize("source", ["vrst", "vd", "vswap"])
def test_settle_inputs_hold_their_values_only_inside_the_window(tmp_path, source):
    [path] = settle.write_pattern(tmp_path)
    sources = read_sources(path.read_text())
    states = input_states(settle.WORDS)[source]
    assert len(rising_edges(*sources["vclk"])) == states.size
    assert states.any() and not states.all()

    for step, expected in ((STEP, states), (-STEP, ~states)):
        opening, closing = window_levels(sources, source, step)
        assert np.array_equal(opening > VDD / 2, expected), (source, step)
        assert np.array_equal(closing > VDD / 2, expected), (source, step)

    edges = rising_edges(*sources["vclk"])
    assert np.array_equal(np.interp(edges, *sources[source]), np.where(states, VDD, 0.0))


@pytest.mark.parametrize("source", ["vrst", "vd", "vswap"])
def test_delta_inputs_keep_their_values_through_the_period(tmp_path, source):
    [path] = delta.write_pattern(tmp_path)
    sources = read_sources(path.read_text())
    states = input_states(delta.WORDS)[source]
    for step in (STEP, -STEP):
        opening, closing = window_levels(sources, source, step)
        assert np.array_equal(opening > VDD / 2, states) and np.array_equal(closing > VDD / 2, states)


def test_control_block_runs_past_the_last_share():
    text = (ROOT / "xschem" / "benches" / "settle.sch").read_text()
    stop = float(re.search(r"tran \S+ (\d+)n", text).group(1)) * 1e-9
    last = delta.share_end(len(settle.WORDS) - 1, N)
    assert last < stop < delta.run_end(settle.WORDS)


# input files
@pytest.mark.parametrize("case, message", [
    ("settle_time_backwards_wave.txt", "time does not rise"),
    ("settle_short_row_wave.txt", "line 3: 3 values, not 4"),
])
def test_garbled_file_fails(tmp_path, case, message, capsys):
    shutil.copy(CASES / case, tmp_path / settle.WAVE)
    assert settle.main([str(tmp_path)]) == 1
    error = capsys.readouterr().err
    assert error.startswith("settle bench:") and message in error


def test_missing_file_fails(tmp_path):
    assert settle.main([str(tmp_path)]) == 1


def write_wave(path, columns, stop, last=None):
    """Wave file of the columns up to stop, and a last row at the time text last if given."""
    names = ["time", *settle.NAMES]
    keep = columns["time"] <= stop
    rows = np.column_stack([columns[name][keep] for name in names])
    lines = [" ".join(names)] + [" ".join(f"{value:.10e}" for value in row) for row in rows]
    if last:
        lines.append(" ".join([last, *lines[-1].split()[1:]]))
    path.write_text("\n".join(lines) + "\n")


def test_run_cut_short_fails(tmp_path):
    shutil.copy(OXIDE_WAVE, tmp_path / oxide.WAVE)
    write_wave(tmp_path / settle.WAVE, ideal_wave(settle.WORDS), delta.share_end(len(settle.WORDS) - 1, N) - 1e-9)
    assert settle.main([str(tmp_path)]) == 1


def slow_share_wave():
    return ideal_wave(settle.WORDS, share_tau=25e-9 / 9.0, largest=((0, N), 2e-9))


def write_run(folder, keepers=None):
    """Settle and oxide waves of a synthetic run, the keeper columns renamed as in keepers.

    The gates follow the two rows of the hand wave, whose figures stay the largest
    because the synthetic gates swing only between the rails.
    """
    wave, gates = synthetic_run(settle.WORDS)
    write_columns(folder / settle.WAVE, wave, settle.NAMES)
    hand = OXIDE_WAVE.read_text().rstrip("\n").split("\n")
    names = hand[0].split()
    later = gates["time"] > 1e-9
    rows = np.column_stack([gates[name][later] for name in names])
    rows = "\n".join(" ".join(f"{value:.10e}" for value in row) for row in rows)
    header = " ".join((keepers or {}).get(name, name) for name in names)
    (folder / oxide.WAVE).write_text("\n".join([header, *hand[1:], rows]) + "\n")
    return folder


SCHEMATIC_KEEPERS = {"xsa_h": "xdut.xsa.h", "xsb_h": "xdut.xsb.h", "xss_h": "xdut.xss.h"}


@pytest.mark.parametrize("keepers, cells", [
    (None, None),
    (None, "cells_extracted.spice"),
    (SCHEMATIC_KEEPERS, None),
    (SCHEMATIC_KEEPERS, "cells_schematic.spice"),
])
def test_whole_run_passes(tmp_path, capsys, monkeypatch, keepers, cells):
    write_run(tmp_path, keepers)
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    if cells:
        monkeypatch.setenv("SIGNOFF_NETLIST", str(OXIDE_WAVE.parent / cells))
    else:
        monkeypatch.delenv("SIGNOFF_NETLIST", raising=False)

    assert settle.main([str(tmp_path)]) == 0
    lines = capsys.readouterr().out.splitlines()
    assert lines[0].startswith("error_lsb = ")
    assert "oxide_v = 1.9" in lines and "oxide_share_p_v = 1.85" in lines
    assert [line.split(" = ")[0] for line in lines if line.startswith("oxide_")] == oxide.names()
    assert [line.split(" = ")[0] for line in lines[-len(ratio.names()):]] == ratio.names()


@pytest.mark.parametrize("keepers, cells, message", [
    (None, "cells_schematic.spice", "keeper nodes of the extracted cell in a run on the schematic cell"),
    (SCHEMATIC_KEEPERS, "cells_extracted.spice", "keeper nodes of the schematic cell in a run on the extracted cell"),
    ({"xsa_h": "xdut.xsa.h"}, None, "keeper nodes of both the extracted and the schematic cell"),
    ({"xsa_h": "ha", "xsb_h": "hb", "xss_h": "hs"}, None, "no keeper node of either netlist"),
])
def test_run_with_the_wrong_keeper_names_fails(tmp_path, capsys, monkeypatch, keepers, cells, message):
    write_run(tmp_path, keepers)
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    if cells:
        monkeypatch.setenv("SIGNOFF_NETLIST", str(OXIDE_WAVE.parent / cells))
    else:
        monkeypatch.delenv("SIGNOFF_NETLIST", raising=False)
    assert settle.main([str(tmp_path)]) == 1
    assert message in capsys.readouterr().err


@pytest.mark.parametrize("case, message", [
    (None, f"{oxide.WAVE}: no such file"),
    ("missing_node_wave.txt", "no column xss_h"),
])
def test_run_without_every_oxide_node_fails(tmp_path, capsys, case, message):
    write_wave(tmp_path / settle.WAVE, slow_share_wave(), delta.run_end(settle.WORDS))
    if case:
        shutil.copy(OXIDE_WAVE.parent / case, tmp_path / oxide.WAVE)
    assert settle.main([str(tmp_path)]) == 1
    assert message in capsys.readouterr().err


# A time that lost its last exponent digit (5.96e-0) reads as 5.96 s with float(), which
# stretches the run over the words that are missing.
@pytest.mark.parametrize("last, message", [
    ("5.96e-0", "'5.96e-0' is not a number, or its exponent is cut short"),
    ("5.96e+00", "time runs from 0 to 5.96 s, outside the run"),
])
def test_time_outside_the_run_fails(tmp_path, capsys, last, message):
    write_wave(tmp_path / settle.WAVE, slow_share_wave(), 5.96e-6, last)
    assert settle.main([str(tmp_path)]) == 1
    assert message in capsys.readouterr().err


# the deck on a flat and a hierarchical cell
def control_block():
    text = (ROOT / "xschem" / "benches" / "settle.sch").read_text()
    return re.search(r'C \{code_shown\.sym\}.*?value="(.*?)"\}', text, re.S).group(1)


def run_deck(folder, deck):
    (folder / "deck.sp").write_text(deck + "\n")
    (folder / ".spiceinit").write_text("set num_threads=1\nset numdgt=10\n")
    done = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, capture_output=True, text=True,
                          env=dict(os.environ, SPICE_USERINIT_DIR=str(folder)), check=False)
    log = done.stdout + done.stderr
    assert done.returncode == 0, log[-2000:]
    assert not re.search(r"^\s*error", log, re.M | re.I), log[-2000:]


@pytest.mark.parametrize("cell, netlist", [
    ("settle_flat_cell.sp", "extracted"),
    ("settle_hierarchical_cell.sp", "schematic"),
])
def test_deck_writes_the_keeper_nodes_of_either_netlist(tmp_path, cell, netlist):
    settle.write_pattern(tmp_path)
    run_deck(tmp_path, "\n".join([
        "settle bench control block on a cell of resistors",
        f".include {CASES / cell}",
        ".param vdd=1.8",
        "vdd vdd 0 {vdd}",
        "vss vss 0 0",
        "vref vref 0 1.0",
        "xdut vdd vss vref clk rst d swap out madpas_dac2c",
        control_block(),
        ".end",
    ]))
    end = delta.run_end(settle.WORDS)
    header = (tmp_path / oxide.WAVE).read_text().split("\n", 1)[0].split()
    assert oxide.wave_netlist(tmp_path / oxide.WAVE, header) == netlist
    gates = oxide.read(tmp_path, end, netlist=netlist)
    for node, level in {"xsa_h": 0.5, "xsb_h": 0.75, "xss_h": 0.25, "ga": 1.0, "sn": 1.8, "gz_a": 0.0}.items():
        assert np.allclose(gates[node], level, atol=1e-6), node
    assert set(delta.read_wave(tmp_path / settle.WAVE, settle.NAMES, end)) == {"time", *settle.NAMES}


# hand checks on an ideal cell with a resistor as switch
def delay(source, target, seconds):
    if seconds == 0:
        return f"v{target} {target} {source} 0"
    return f"t{target} {source} 0 {target} 0 z0=50 td={seconds:g}\nr{target} {target} 0 50"


def run_ideal(folder, rshare, rcharge, capacitance=1.2e-12, latch_delay=0.0, input_delay=0.0):
    """The ideal cell reads its inputs through ideal latches that close as clk, delayed by latch_delay, crosses vdd / 2."""
    settle.write_pattern(folder)
    text = (ROOT / "xschem" / "benches" / "settle.sch").read_text()
    control = re.search(r'C \{code_shown\.sym\}.*?value="(.*?)"\}', text, re.S).group(1).splitlines()

    # The ideal cell has no switch gates, so its deck stops after the settle wave.
    last = next(index for index, line in enumerate(control) if line.startswith(f"wrdata {settle.WAVE} "))
    control = control[:last + 1] + [".endc"]

    latches = [delay("clk", "clk_latch", latch_delay), "bopen open 0 v = u(0.5 * v(vdd) - v(clk_latch))"]
    for node in ("rst", "d", "swap"):
        latches += [delay(node, f"{node}_late", input_delay), f"s{node} {node}_late {node}_latched open 0 latch",
                    f"c{node} {node}_latched 0 1f"]
    deck = "\n".join([
        "settle bench on ideal capacitors with resistors as switches, behind ideal latches",
        f".include {IDEAL_CELL}",
        ".param vdd=1.8",
        "vdd vdd 0 {vdd}",
        "vss vss 0 0",
        "vref vref 0 1.0",
        *latches,
        ".model latch sw vt=0.5 vh=0.1 ron=1k roff=1e15",
        f"xdut vdd vss vref clk rst_latched d_latched swap_latched out madpas_dac2c c11={capacitance} c12={capacitance} "
        f"rcharge={rcharge} rshare={rshare}",
        *control,
        ".end",
    ])
    (folder / "deck.sp").write_text(deck + "\n")
    # Print ten digits as signoff does, because with ngspice's default of eight the short
    # steps at a latch edge can put two points on one printed time.
    (folder / ".spiceinit").write_text("set num_threads=1\nset numdgt=10\n")
    done = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, capture_output=True, text=True,
                          env=dict(os.environ, SPICE_USERINIT_DIR=str(folder)), check=False)
    assert done.returncode == 0, done.stdout[-2000:] + done.stderr[-2000:]
    assert not re.search(r"^\s*error", done.stdout + done.stderr, re.M | re.I), done.stdout[-2000:] + done.stderr[-2000:]
    return settle.figures(delta.read_wave(folder / settle.WAVE, settle.NAMES, delta.run_end(settle.WORDS)))


def test_hand_check_share_settling(tmp_path):
    # tau = R C / 2 = 3 ns for the share; the charge switches settle far faster
    tau = 5e3 * 1.2e-12 / 2
    values = run_ideal(tmp_path, rshare=5e3, rcharge=100)

    # The ideal share switch closes as clk crosses a quarter of vdd, 0.075 ns after the edge.
    assert values["settle_ns"] * 1e-9 == pytest.approx(0.075e-9 + tau * math.log(0.5 / (0.25 * LSB)), rel=0.02)
    assert 0.5 < values["settle_ns"] * 1e-9 / (tau * math.log(4096)) < 1.5

    # The switch is on from 0.075 ns after the falling edge to the read 0.1 ns before the rising one.
    left = math.exp(-(24.9e-9 - 0.075e-9) / tau)
    expected = max(hand_error(code, left) for code in settle.CODES)
    assert values["error_lsb"] == pytest.approx(expected, rel=0.1)


def test_hand_check_charge_settling(tmp_path):
    # tau = R C = 3 ns for the charge; the share settles far faster
    tau = 2.5e3 * 1.2e-12
    values = run_ideal(tmp_path, rshare=100, rcharge=2.5e3)
    # The ideal charge switch closes as clk crosses three quarters of vdd, 0.075 ns after the edge.
    left = math.exp(-(24.9e-9 - 0.075e-9) / tau)
    expected = max(hand_error(code, 0.0, left) for code in settle.CODES)
    assert values["error_lsb"] == pytest.approx(expected, rel=0.1)


# Inputs delayed past the setup limit, or latches that close past the hold limit, load the
# complements, and the word error shows it. The 0.2 ns margins stay clear of the 0.1 ns
# input edges and of the simulator's steps at the latch.
@pytest.mark.parametrize("latch_delay, input_delay, taken", [
    pytest.param(HOLD - 0.2e-9, 0.0, True, id="hold_met"),
    pytest.param(HOLD + 0.2e-9, 0.0, False, id="hold_missed"),
    pytest.param(0.0, SETUP - 0.2e-9, True, id="setup_met"),
    pytest.param(0.0, SETUP + 0.2e-9, False, id="setup_missed"),
])
def test_capture_outside_the_window_shows_in_the_error(tmp_path, latch_delay, input_delay, taken):
    values = run_ideal(tmp_path, rshare=100, rcharge=100, latch_delay=latch_delay, input_delay=input_delay)
    if taken:
        assert values["error_lsb"] < 0.01
    else:
        assert values["error_lsb"] > 10


def test_an_unsettled_share_still_reports_its_error():
    text = settle.report({"error_lsb": 12.5, "worst_code": 768, "worst_swap": -1, "step_v": 1.0, "share_settled": 0.0})
    assert "error_lsb = 12.5" in text and "share_settled = 0" in text
    assert "settle_ns" not in text


def test_post_without_a_folder_fails(monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert settle.main([]) == 2
