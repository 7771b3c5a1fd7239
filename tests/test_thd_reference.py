import math
import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from madpas.benches import BenchError
from madpas.benches import thd_reference as reference
from madpas.model import dac, sharemap

CASES = Path(__file__).parent / "cases" / "thd"


@pytest.fixture(scope="module")
def result():
    return reference.record(sharemap.from_weights(*dac.weights(0.002, 0.0004)), words=2048)


def test_chunks_cover_the_record_once():
    parts = reference.chunks(70, 32)
    assert parts == [(0, 32), (32, 64), (64, 70)]
    with pytest.raises(BenchError):
        reference.chunks(0, 32)


def test_chunk_leads_in_with_the_word_before():
    bits = dac.to_bits(np.arange(1, 9), 10)
    t = np.where(np.arange(80).reshape(8, 10) % 3, 1, -1).astype(np.int8)
    first_bits, first_t = reference.chunk_pattern(bits, t, 0, 4)
    assert np.array_equal(first_bits[0], bits[7]) and np.array_equal(first_t[0], t[7])
    assert np.array_equal(first_bits[1:5], bits[0:4]) and not first_bits[5].any()
    later_bits, _ = reference.chunk_pattern(bits, t, 4, 8)
    assert np.array_equal(later_bits[0], bits[3])


def test_the_map_agrees_with_itself(result):
    values = reference.compare(result, result.y)
    assert values["difference_db"] == 0
    assert values["word_rms_lsb"] == 0
    assert values["thd_reference_db"] == pytest.approx(result.figures["thd_db"][0])
    assert reference.verdict(values) == []


def test_words_off_by_a_known_error(result):
    lsb = 1 / 1024
    values = reference.compare(result, result.y + 0.05 * lsb)
    assert values["word_rms_lsb"] == pytest.approx(0.05)
    assert values["word_mean_lsb"] == pytest.approx(0.05)


def test_second_harmonic_by_hand(result):
    n = np.arange(result.y.size)
    index = round(result.f0 * result.y.size / result.fs)
    words = result.y_ideal + 1e-4 * np.cos(2 * np.pi * 2 * index * n / result.y.size)
    values = reference.compare(result, words)
    fundamental = np.abs(np.fft.rfft(words)[index]) ** 2
    second = np.abs(np.fft.rfft(words - result.y_ideal)[2 * index]) ** 2
    assert values["h2_reference_db"] == pytest.approx(10 * math.log10(second / fundamental), abs=1e-9)


@pytest.mark.parametrize("difference, rms, reasons", [
    (1.99, 0.099, 0), (-1.99, 0.099, 0), (2.01, 0.099, 1), (-2.01, 0.099, 1), (1.0, 0.101, 1), (-2.5, 0.2, 2),
])
def test_verdict_limits(difference, rms, reasons):
    assert len(reference.verdict({"difference_db": difference, "word_rms_lsb": rms})) == reasons


def test_verdict_refuses_nan():
    assert len(reference.verdict({"difference_db": math.nan, "word_rms_lsb": math.nan})) == 2


def test_compare_refuses_short_or_broken_words(result):
    with pytest.raises(BenchError):
        reference.compare(result, result.y[:-1])
    broken = result.y.copy()
    broken[5] = math.nan
    with pytest.raises(BenchError):
        reference.compare(result, broken)


def test_missing_bench_run_fails(tmp_path, capsys):
    assert reference.main([str(tmp_path), "--out", str(tmp_path / "out")]) == 2
    assert "header.spice: no such file" in capsys.readouterr().err


def test_short_record_fails(tmp_path, capsys):
    for name in ("header.spice", "cells.spice"):
        (tmp_path / name).write_text("")
    sharemap.write(tmp_path / "share_map.txt", sharemap.from_weights(0.5, 0.5), "test map")
    assert reference.main([str(tmp_path), "--out", str(tmp_path / "out"), "--words", "64"]) == 2
    assert "no record of 64 words: words must be 1024 or more" in capsys.readouterr().err


def write_words(path, result, words, codes=None, t=None):
    codes = dac.from_bits(result.bits) if codes is None else codes
    t = result.t if t is None else t
    np.savetxt(path, np.column_stack([codes, t, words, result.y]), fmt="%.9e")


def test_words_file_keeps_every_swap(tmp_path, result):
    reference.save_words(tmp_path / "words.txt", result, result.y + 1e-5)
    table = np.loadtxt(tmp_path / "words.txt")
    assert table.shape == (2048, 13)
    assert np.array_equal(table[:, 1:11], result.t)
    assert reference.earlier_words(tmp_path / "words.txt", result) == pytest.approx(result.y + 1e-5, abs=1e-9)


def test_earlier_words_are_taken(tmp_path, result):
    write_words(tmp_path / "words.txt", result, result.y + 1e-5)
    assert reference.earlier_words(tmp_path / "words.txt", result) == pytest.approx(result.y + 1e-5, abs=1e-9)


def test_earlier_words_of_another_record_fail(tmp_path, result):
    codes = dac.from_bits(result.bits).copy()
    codes[7] += 1
    write_words(tmp_path / "words.txt", result, result.y, codes)
    with pytest.raises(BenchError, match="other codes"):
        reference.earlier_words(tmp_path / "words.txt", result)


@pytest.mark.parametrize("bit", [1, 10])
def test_earlier_words_of_another_schedule_fail(tmp_path, result, bit):
    t = result.t.copy()
    t[30, bit - 1] = -t[30, bit - 1]
    write_words(tmp_path / "words.txt", result, result.y, t=t)
    with pytest.raises(BenchError, match=f"other swap states than this record \\(word 31, bit {bit}\\)"):
        reference.earlier_words(tmp_path / "words.txt", result)


def test_old_words_file_fails(tmp_path, result):
    np.savetxt(tmp_path / "words.txt", np.column_stack([dac.from_bits(result.bits), result.t[:, 0], result.y, result.y]),
               header="code t_of_bit_1 reference_v map_v", fmt=["%d", "%d", "%.9e", "%.9e"])
    with pytest.raises(BenchError, match="old words file with the swap state of bit 1 only"):
        reference.earlier_words(tmp_path / "words.txt", result)


def test_earlier_words_missing_or_short(tmp_path, result):
    with pytest.raises(BenchError, match="no such file"):
        reference.earlier_words(tmp_path / "none.txt", result)
    (tmp_path / "short.txt").write_text("1" + " 1" * 10 + " 0.5 0.5\n")
    with pytest.raises(BenchError, match="1 rows of 13 values, not 2048 rows of 13"):
        reference.earlier_words(tmp_path / "short.txt", result)
    (tmp_path / "garbled.txt").write_text("1" + " 1" * 10 + " 0.5 x\n")
    with pytest.raises(BenchError):
        reference.earlier_words(tmp_path / "garbled.txt", result)
    (tmp_path / "empty.txt").write_text("")
    with pytest.raises(BenchError, match="holds no words"):
        reference.earlier_words(tmp_path / "empty.txt", result)


# the make target, with stand-ins for signoff
def run_target(tmp_path, stand_in):
    root = Path(__file__).resolve().parent.parent
    stale = tmp_path / "build" / "signoff" / "dac2c_sky130.sim.thd" / "spec" / "thd" / "tt"
    stale.mkdir(parents=True)
    (stale / "command.log").write_text("thd_db = -80.0\n")
    (stale / "share_map.txt").write_text("# share map of an earlier corner\n")
    environment = dict(os.environ, PATH=f"{CASES / stand_in}{os.pathsep}{os.environ['PATH']}", PYTHONPATH=str(root))
    done = subprocess.run(["make", "-f", str(root / "Makefile"), "-C", str(tmp_path), "-o", "layout", "-o", "netlist",
                           "thd-reference", "KIT=sky130", "CORNER=tt", "JOBS=1", f"PYTHON={sys.executable}"],
                          env=environment, capture_output=True, text=True, timeout=300)
    return done, stale


@pytest.mark.parametrize("stand_in, reason", [
    ("signoff_error", "signoff sim failed (exit 2) at tt"),
    ("signoff_fault", "the thd bench gave no figures at tt"),
])
def test_target_stops_on_a_failed_signoff(tmp_path, stand_in, reason):
    done, stale = run_target(tmp_path, stand_in)
    assert done.returncode != 0
    assert reason in done.stdout + done.stderr
    assert not (stale / "command.log").exists()
    assert not (tmp_path / "build" / "thd-reference").exists()


def test_target_goes_on_after_a_missed_row(tmp_path):
    done, stale = run_target(tmp_path, "signoff_miss")
    assert (stale / "command.log").read_text() == "thd_db = -71.8\n"
    assert (tmp_path / "build" / "thd-reference" / "tt" / "bench" / "command.log").is_file()
    assert not (tmp_path / "build" / "thd-reference" / "tt" / "bench" / "share_map.txt").exists()
    assert done.returncode != 0
    assert "header.spice: no such file" in done.stderr
