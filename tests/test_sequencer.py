import os
import re
import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

from madpas.model.sequencer import HOLD, SETUP, WINDOW, pwl_sources

CASES = Path(__file__).resolve().parent / "cases" / "sequencer"
SUFFIXES = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}
NAMES = {"vclk": "clk", "vrst": "rst", "vd": "d", "vswap": "swap"}


def spice_number(token):
    match = re.fullmatch(r"([-+]?[0-9.]+(?:e[-+]?[0-9]+)?)(meg|[fpnumkg])?", token.lower())
    if match is None:
        raise ValueError(f"not a SPICE number: {token}")
    return float(match.group(1)) * SUFFIXES.get(match.group(2), 1.0)


def parse_sources(text):
    statements = []
    for line in text.splitlines():
        if not line.strip() or line.startswith("*"):
            continue
        if line.startswith("+"):
            statements[-1] += " " + line[1:]
        else:
            statements.append(line)

    sources = {}
    for statement in statements:
        match = re.fullmatch(r"(\S+) (\S+) 0 pwl\((.*)\)\s*", statement)
        assert match, statement
        tokens = match.group(3).split()
        assert len(tokens) % 2 == 0, statement
        points = [(spice_number(tokens[i]), tokens[i + 1]) for i in range(0, len(tokens), 2)]
        sources[match.group(1)] = (match.group(2), points)
    return sources


def level_value(token, high):
    return high if token == "{vdd}" else spice_number(token)


def sample(points, times, high=1.8):
    x = [time for time, _ in points]
    y = [level_value(value, high) for _, value in points]
    return np.interp(times, x, y)


def random_pattern(seed, words, resolution):
    generator = np.random.default_rng(seed)
    bits = generator.integers(0, 2, size=(words, resolution)).astype(np.int8)
    t = np.where(generator.integers(0, 2, size=(words, resolution)) == 1, 1, -1).astype(np.int8)
    return bits, t


# hand-written pattern

def test_two_words_against_hand_written_case():
    bits = np.array([[1, 0, 1], [0, 1, 1]], dtype=np.int8)
    t = np.array([[1, -1, -1], [-1, 1, -1]], dtype=np.int8)
    expected = parse_sources((CASES / "two_words.sp").read_text())
    produced = parse_sources(pwl_sources(bits, t, 20e6))

    assert list(produced) == list(expected) == list(NAMES)
    for name, (node, points) in expected.items():
        produced_node, produced_points = produced[name]
        assert produced_node == node == NAMES[name]
        assert len(produced_points) == len(points), name
        for (time, value), (produced_time, produced_value) in zip(points, produced_points):
            assert produced_time == pytest.approx(time, rel=1e-12, abs=1e-21), name
            assert produced_value == value, name


# properties on a random pattern

FA = 20e6
START = 10e-9
EDGE = 0.2e-9
WORDS = 6
RESOLUTION = 5


@pytest.fixture(scope="module")
def random_case():
    bits, t = random_pattern(7, WORDS, RESOLUTION)
    sources = parse_sources(pwl_sources(bits, t, FA, level=1.8, edge=EDGE, start=START))
    period = 1 / FA
    starts = START + period * np.arange(WORDS * (RESOLUTION + 1))
    return bits, t, sources, starts, period


def test_clock_rises_at_middle_of_every_period(random_case):
    _, _, sources, starts, period = random_case
    points = sources["vclk"][1]
    rises = [points[i][0] for i in range(1, len(points)) if points[i - 1][1] == "0" and points[i][1] == "1.8"]
    falls = [points[i - 1][0] for i in range(1, len(points)) if points[i - 1][1] == "1.8" and points[i][1] == "0"]

    assert len(rises) == len(starts)
    assert np.allclose(np.array(rises) - EDGE, starts + period / 2, rtol=0, atol=1e-18)
    assert np.allclose(falls, starts[1:], rtol=0, atol=1e-18)
    assert points[0] == (START, "0")


def test_inputs_change_only_at_period_starts(random_case):
    _, _, sources, starts, _ = random_case
    for name in ("vrst", "vd", "vswap"):
        points = sources[name][1]
        changes = [i for i in range(1, len(points)) if points[i - 1][1] != points[i][1]]
        assert changes, name
        for i in changes:
            begin = points[i - 1][0]
            assert np.isclose(starts, begin, rtol=0, atol=1e-18).any(), (name, begin)
            assert points[i][0] - begin == pytest.approx(EDGE, rel=1e-6), name


def test_values_latched_at_each_rising_edge(random_case):
    bits, t, sources, starts, period = random_case
    latch = (starts + period / 2).reshape(WORDS, RESOLUTION + 1)
    rst = sample(sources["vrst"][1], latch) > 0.9
    d = sample(sources["vd"][1], latch) > 0.9
    swap = sample(sources["vswap"][1], latch) > 0.9

    assert rst[:, 0].all() and not rst[:, 1:].any()
    assert not d[:, 0].any() and not swap[:, 0].any()
    assert (d[:, 1:] == (bits == 1)).all()
    assert (swap[:, 1:] == (t == -1)).all()

    # a swapped and an unswapped bit must both be present for this to mean anything
    assert swap[:, 1:].any() and not swap[:, 1:].all()


# bad input

GOOD_BITS = [[1, 0], [0, 1]]
GOOD_T = [[1, -1], [-1, 1]]
LIMIT_FA = 0.5 / (1e-9 + 0.1e-9)


@pytest.mark.parametrize(
    "bits, t, arguments",
    [
        pytest.param(GOOD_BITS, [[1, -1]], {}, id="shapes_differ"),
        pytest.param([1, 0], [1, -1], {}, id="one_dimensional"),
        pytest.param(np.zeros((0, 3)), np.zeros((0, 3)), {}, id="no_word"),
        pytest.param([[1, 2], [0, 1]], GOOD_T, {}, id="bit_two"),
        pytest.param([[1, 0.5], [0, 1]], GOOD_T, {}, id="bit_half"),
        pytest.param(GOOD_BITS, [[1, 0], [-1, 1]], {}, id="t_zero"),
        pytest.param(GOOD_BITS, [[1, -1], [-1, float("nan")]], {}, id="t_nan"),
        pytest.param(GOOD_BITS, GOOD_T, {"fa": 0.0}, id="fa_zero"),
        pytest.param(GOOD_BITS, GOOD_T, {"fa": float("nan")}, id="fa_nan"),
        pytest.param(GOOD_BITS, GOOD_T, {"fa": LIMIT_FA * 1.001}, id="fa_past_hold"),
        pytest.param(GOOD_BITS, GOOD_T, {"edge": 0.0}, id="edge_zero"),
        pytest.param(GOOD_BITS, GOOD_T, {"start": -1e-12}, id="start_negative"),
        pytest.param(GOOD_BITS, GOOD_T, {"level": "{ vdd }"}, id="level_spaced"),
        pytest.param(GOOD_BITS, GOOD_T, {"level": -1.8}, id="level_negative"),
    ],
)
def test_bad_input_raises(bits, t, arguments):
    arguments = {"fa": 20e6, **arguments}
    with pytest.raises(ValueError):
        pwl_sources(bits, t, **arguments)


def test_fastest_clock_within_hold():
    text = pwl_sources(GOOD_BITS, GOOD_T, LIMIT_FA * 0.999)
    assert len(parse_sources(text)) == 4


# setup and hold window

# At 20 MHz with 0.1 ns edges each side of the window must stay below 24.9 ns.
@pytest.mark.parametrize(
    "window, message",
    [
        pytest.param((0.0, HOLD), "setup of the window", id="setup_zero"),
        pytest.param((SETUP, 0.0), "hold of the window", id="hold_zero"),
        pytest.param((-SETUP, HOLD), "setup of the window", id="setup_negative"),
        pytest.param((SETUP, float("nan")), "hold of the window", id="hold_nan"),
        pytest.param((True, HOLD), "setup of the window", id="setup_bool"),
        pytest.param((SETUP,), "pair", id="one_value"),
        pytest.param("0.5n 1n", "pair", id="text"),
        pytest.param((30e-9, 20e-9), "not shorter than the clock period", id="as_wide_as_period"),
        pytest.param((30e-9, 25e-9), "not shorter than the clock period", id="wider_than_period"),
        pytest.param((24.9e-9, HOLD), "must each stay below", id="setup_meets_period_start"),
        pytest.param((SETUP, 24.9e-9), "must each stay below", id="hold_meets_period_start"),
    ],
)
def test_garbled_window_raises(window, message):
    with pytest.raises(ValueError, match=message):
        pwl_sources(GOOD_BITS, GOOD_T, 20e6, window=window)


def test_widest_window_that_fits():
    sources = parse_sources(pwl_sources(GOOD_BITS, GOOD_T, 20e6, window=(24.89e-9, 24.89e-9)))
    for _, points in sources.values():
        times = [time for time, _ in points]
        assert all(later > earlier for earlier, later in zip(times, times[1:]))


def test_window_constants():
    assert WINDOW == (SETUP, HOLD) == (0.5e-9, 1e-9)


# ngspice reads the text

def test_ngspice_reads_sources(tmp_path):
    ngspice = shutil.which("ngspice")
    assert ngspice is not None, "ngspice is not on PATH"

    bits = np.array([[1, 0, 1], [0, 1, 1]], dtype=np.int8)
    t = np.array([[1, -1, -1], [-1, 1, -1]], dtype=np.int8)
    probes = {
        "rst_word2": ("rst", 237.5e-9, 1.8),
        "d_bit1": ("d", 87.5e-9, 1.8),
        "d_bit2": ("d", 137.5e-9, 0.0),
        "swap_bit2": ("swap", 137.5e-9, 1.8),
        "swap_word2_bit2": ("swap", 337.5e-9, 0.0),
        "clk_low": ("clk", 312.5e-9, 0.0),
    }
    measures = "\n".join(f"meas tran {name} find v({node}) at={time:g}" for name, (node, time, _) in probes.items())
    deck = (
        "sequencer sources into resistors\n"
        ".param vdd=1.8\n"
        f"{pwl_sources(bits, t, 20e6)}"
        "rclk clk 0 1meg\nrrst rst 0 1meg\nrd d 0 1meg\nrswap swap 0 1meg\n"
        ".control\n"
        "tran 0.1n 400n\n"
        f"{measures}\n"
        "quit\n"
        ".endc\n"
        ".end\n"
    )
    (tmp_path / "deck.sp").write_text(deck)
    (tmp_path / ".spiceinit").write_text("set num_threads=1\n")
    environment = dict(os.environ, OMP_NUM_THREADS="1", SPICE_USERINIT_DIR=str(tmp_path))
    result = subprocess.run(
        [ngspice, "-b", "deck.sp"], cwd=tmp_path, env=environment, capture_output=True, text=True, timeout=120
    )

    output = result.stdout + result.stderr
    assert result.returncode == 0, output
    for name, (_, _, expected) in probes.items():
        match = re.search(rf"^{name}\s*=\s*(\S+)", output, re.MULTILINE)
        assert match, f"{name} missing from ngspice output:\n{output}"
        assert float(match.group(1)) == pytest.approx(expected, abs=1e-6), name
