import argparse
import functools
import json
import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from madpas.project import CommandError

REPOSITORY = Path(__file__).resolve().parents[1]
NAMES = ["thd_db", "harmonic_thd_db", "sndr_db", "sqnr_db", "delta_pct", "words"]
UNITS = ["dB", "dB", "dB", "dB", "%", "1"]


def madpas(args, cwd):
    python_path = os.pathsep.join(filter(None, [str(REPOSITORY), os.environ.get("PYTHONPATH")]))
    environment = dict(os.environ, PYTHONPATH=python_path, MPLBACKEND="Agg")
    return subprocess.run(
        [sys.executable, "-m", "madpas", "model", *args],
        cwd=cwd,
        env=environment,
        capture_output=True,
        text=True,
        timeout=300,
    )


def parse_table(stdout):
    rows = {}
    for line in stdout.splitlines():
        name, value, unit = line.split()
        rows[name] = (float(value), unit)
    return rows


# good runs

def test_table_and_json(tmp_path):
    result = madpas(
        ["--bits", "10", "--delta", "0.001", "--osr", "10", "--shaping", "1", "--words", "1024",
         "--json", "figures.json"],
        tmp_path,
    )
    assert result.returncode == 0, result.stderr
    assert result.stderr == ""

    lines = result.stdout.splitlines()
    rows = parse_table(result.stdout)
    assert list(rows)[: len(NAMES)] == NAMES
    assert [unit for _, unit in list(rows.values())[: len(UNITS)]] == UNITS
    assert rows["delta_pct"][0] == pytest.approx(0.1)
    assert rows["words"][0] == 1024
    assert -130 < rows["thd_db"][0] < -60

    # values right-aligned in one column
    ends = {line.index(line.split()[1], len(line.split()[0])) + len(line.split()[1]) for line in lines}
    assert len(ends) == 1

    document = json.loads((tmp_path / "figures.json").read_text())
    assert list(document["figures"]) == list(rows)
    for name, (value, unit) in rows.items():
        assert document["figures"][name]["unit"] == unit
        assert document["figures"][name]["value"] == pytest.approx(value, rel=1e-5, abs=1e-9)
    arguments = document["arguments"]
    assert (arguments["bits"], arguments["delta"], arguments["osr"], arguments["shaping"]) == (10, 0.001, 10, 1)
    assert arguments["words"] == 1024 and arguments["seed"] == 1 and arguments["coupling"] == 0


def test_plot_written(tmp_path):
    result = madpas(["--words", "1024", "--shaping", "2", "--plot", "spectrum.png"], tmp_path)
    assert result.returncode == 0, result.stderr
    assert (tmp_path / "spectrum.png").read_bytes()[:8] == b"\x89PNG\r\n\x1a\n"
    assert sorted(path.name for path in tmp_path.iterdir()) == ["spectrum.png"]


@pytest.mark.parametrize(
    "option, value",
    [("--bits", "2"), ("--bits", "16"), ("--delta", "0.0999"), ("--osr", "2"), ("--shaping", "0"), ("--words", "1024")],
)
def test_limits_accepted(tmp_path, option, value):
    arguments = {"--words": "1024", option: value}
    result = madpas([text for pair in arguments.items() for text in pair], tmp_path)
    assert result.returncode == 0, result.stderr
    assert list(parse_table(result.stdout))[: len(NAMES)] == NAMES


def test_exact_dac_reads_minus_infinity(tmp_path):
    result = madpas(["--words", "1024", "--delta", "0", "--json", "figures.json"], tmp_path)
    assert result.returncode == 0, result.stderr
    assert parse_table(result.stdout)["thd_db"][0] == -np.inf
    document = json.loads((tmp_path / "figures.json").read_text())
    assert document["figures"]["thd_db"]["value"] == "-inf"


def test_dbfs_scale():
    from madpas.model.command import spectrum_dbfs

    length, index, vref = 1024, 37, 1.0
    amplitude = vref / 2 * 10 ** (-1 / 20)
    y = vref / 2 + amplitude * np.sin(2 * np.pi * index * np.arange(length) / length)
    frequencies, levels = spectrum_dbfs(y, 1e6, vref)

    assert np.argmax(levels) == index - 1
    assert frequencies[index - 1] == pytest.approx(index * 1e6 / length)
    assert levels[index - 1] == pytest.approx(-1.0, abs=1e-9)


# bad input: one line, status 2, nothing written

BAD = [
    pytest.param(["--bits", "1"], "bits", id="bits_below_2"),
    pytest.param(["--bits", "17"], "bits", id="bits_above_16"),
    pytest.param(["--bits", "ten"], "bits", id="bits_garbled"),
    pytest.param(["--delta", "-0.0001"], "delta", id="delta_negative"),
    pytest.param(["--delta", "nan"], "delta", id="delta_nan"),
    pytest.param(["--delta", "0.1%"], "delta", id="delta_garbled"),
    pytest.param(["--delta", "0.1"], "delta", id="delta_ten_percent"),
    pytest.param(["--osr", "1.99"], "osr", id="osr_below_2"),
    pytest.param(["--shaping", "3"], "shaping", id="shaping_3"),
    pytest.param(["--words", "1023"], "words", id="words_below_1024"),
    pytest.param(["--words", "1e4"], "words", id="words_garbled"),
    pytest.param(["--json", "missing/figures.json"], "does not exist", id="json_missing_folder"),
    pytest.param(["--json", "folder"], "is a folder", id="json_is_folder"),
    pytest.param(["--plot", "missing/spectrum.png"], "does not exist", id="plot_missing_folder"),
    pytest.param(["--plot", "folder"], "is a folder", id="plot_is_folder"),
    pytest.param(["--plot", "spectrum.pdf"], ".png", id="plot_not_png"),
    pytest.param(["--json", "same.png", "--plot", "same.png"], "same file", id="json_and_plot_same"),
    pytest.param(["--osr", "1000"], "osr", id="osr_leaves_no_band"),
]


@pytest.mark.parametrize("arguments, reason", BAD)
def test_bad_input(tmp_path, arguments, reason):
    (tmp_path / "folder").mkdir()
    outputs = {"--json": "figures.json", "--plot": "spectrum.png"}
    for index in range(0, len(arguments), 2):
        outputs.pop(arguments[index], None)
    extra = [text for pair in outputs.items() for text in pair]

    result = madpas(["--words", "1024", *extra, *arguments], tmp_path)

    assert result.returncode == 2
    assert result.stdout == ""
    assert len(result.stderr.splitlines()) == 1
    assert result.stderr.startswith("madpas model: ")
    assert reason in result.stderr
    assert sorted(path.name for path in tmp_path.rglob("*")) == ["folder"]


# failures inside the run

def namespace(tmp_path):
    options = dict.fromkeys(["bits", "delta", "osr", "shaping", "seed", "coupling"])
    return argparse.Namespace(
        **options, words="1024", json=str(tmp_path / "figures.json"), plot=str(tmp_path / "spectrum.png")
    )


def test_figure_without_number_fails(tmp_path, monkeypatch, capsys):
    from madpas.model import command, loop

    real = loop.run

    @functools.wraps(real)
    def garbled(**arguments):
        result = real(**arguments)
        result.figures["sndr_db"] = (float("nan"), "dB")
        return result

    monkeypatch.setattr(loop, "run", garbled)
    with pytest.raises(CommandError, match="sndr_db"):
        command.main(namespace(tmp_path))
    assert capsys.readouterr().out == ""
    assert list(tmp_path.iterdir()) == []


def test_missing_loop_fails(tmp_path, monkeypatch):
    import madpas.model
    from madpas.model import command

    monkeypatch.delattr(madpas.model, "loop", raising=False)
    monkeypatch.setitem(sys.modules, "madpas.model.loop", None)
    with pytest.raises(CommandError, match="not available"):
        command.main(namespace(tmp_path))
    assert list(tmp_path.iterdir()) == []


# share maps
MAPS = REPOSITORY / "tests" / "cases" / "sharemap"


def test_map_gives_the_weights_it_holds(tmp_path):
    mapped = madpas(["--map", str(MAPS / "good.txt"), "--words", "1024", "--json", "map.json"], tmp_path)
    plain = madpas(["--delta", "0.001", "--words", "1024"], tmp_path)
    assert mapped.returncode == 0 and plain.returncode == 0, mapped.stderr + plain.stderr
    assert parse_table(mapped.stdout)["thd_db"][0] == pytest.approx(parse_table(plain.stdout)["thd_db"][0], abs=1e-3)
    arguments = json.loads((tmp_path / "map.json").read_text())["arguments"]
    assert arguments["map"] == str(MAPS / "good.txt") and arguments["delta"] is None


@pytest.mark.parametrize("args, reason", [
    (["--map", "good.txt", "--delta", "0.001"], "--map sets the weights, so --delta cannot be given with it"),
    (["--map", "good.txt", "--coupling", "0.0001"], "--map sets the weights, so --coupling cannot be given with it"),
    (["--map", "missing.txt"], "no such file"),
    (["--map", "nan_value.txt"], "not a finite number"),
])
def test_bad_map_fails(args, reason):
    result = madpas(args, MAPS)
    assert result.returncode == 2
    assert reason in result.stderr and not result.stdout
