import math
import os
import re
import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

from madpas.benches import delta, settle
from madpas.model import dac

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "benches"
IDEAL_CELL = CASES / "delta_ideal_cell.sp"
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
    write_wave(tmp_path / settle.WAVE, ideal_wave(settle.WORDS), delta.share_end(len(settle.WORDS) - 1, N) - 1e-9)
    assert settle.main([str(tmp_path)]) == 1


def slow_share_wave():
    return ideal_wave(settle.WORDS, share_tau=25e-9 / 9.0, largest=((0, N), 2e-9))


def test_whole_run_passes(tmp_path, capsys):
    write_wave(tmp_path / settle.WAVE, slow_share_wave(), delta.run_end(settle.WORDS))
    assert settle.main([str(tmp_path)]) == 0
    assert "error_lsb = " in capsys.readouterr().out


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


# hand checks on an ideal cell with a resistor as switch
def run_ideal(folder, rshare, rcharge, capacitance=1.2e-12):
    settle.write_pattern(folder)
    text = (ROOT / "xschem" / "benches" / "settle.sch").read_text()
    control = re.search(r'C \{code_shown\.sym\}.*?value="(.*?)"\}', text, re.S).group(1)
    deck = "\n".join([
        "settle bench on ideal capacitors with resistors as switches",
        f".include {IDEAL_CELL}",
        ".param vdd=1.8",
        "vdd vdd 0 {vdd}",
        "vss vss 0 0",
        "vref vref 0 1.0",
        f"xdut vdd vss vref clk rst d swap out madpas_dac2c c11={capacitance} c12={capacitance} "
        f"rcharge={rcharge} rshare={rshare}",
        control,
        ".end",
    ])
    (folder / "deck.sp").write_text(deck + "\n")
    (folder / ".spiceinit").write_text("set num_threads=1\n")
    done = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, capture_output=True, text=True,
                          env=dict(os.environ, SPICE_USERINIT_DIR=str(folder)), check=False)
    assert done.returncode == 0, done.stdout[-2000:] + done.stderr[-2000:]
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


def test_an_unsettled_share_still_reports_its_error():
    text = settle.report({"error_lsb": 12.5, "worst_code": 768, "worst_swap": -1, "step_v": 1.0, "share_settled": 0.0})
    assert "error_lsb = 12.5" in text and "share_settled = 0" in text
    assert "settle_ns" not in text


def test_post_without_a_folder_fails(monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert settle.main([]) == 2
