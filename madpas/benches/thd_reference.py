"""Transistor-level THD reference of madpas_dac2c, held against the share map of a thd bench run."""

import argparse
import math
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from madpas.benches import BenchError, run_ngspice
from madpas.benches import delta as timing
from madpas.benches import thd
from madpas.model import dac, loop, sharemap, spectrum

WORDS = 2048
SEED = 1
CHUNK = 32
AGREE_DB = 2.0


def record(share_map, words=WORDS, seed=SEED):
    """The first-order-shaped tone of the loop, with the map's prediction of every word."""
    return loop.run(shaping=1, words=words, seed=seed, share_map=share_map)


def chunks(words, size=CHUNK):
    if words <= 0 or size <= 0:
        raise BenchError(f"cannot split {words} words into chunks of {size}")
    return [(start, min(start + size, words)) for start in range(0, words, size)]


def chunk_pattern(bits, t, start, stop):
    """Words start .. stop - 1 behind their lead-in word (the one before, circularly) and ahead of a word of zeros."""
    lead = (start - 1) % bits.shape[0]
    zero = np.zeros((1, bits.shape[1]), dtype=np.int8)
    ones = np.ones((1, bits.shape[1]), dtype=np.int8)
    return (np.vstack([bits[lead:lead + 1], bits[start:stop], zero]),
            np.vstack([t[lead:lead + 1], t[start:stop], ones]))


def reading_times(words):
    return timing.share_end(np.arange(1, words + 1), thd.BITS) - timing.EARLY


def run_chunk(folder, header, netlist, kit, bits, t, start, stop):
    from madpas.model.sequencer import pwl_sources

    folder.mkdir(parents=True, exist_ok=True)
    all_bits, all_t = chunk_pattern(bits, t, start, stop)
    (folder / "pattern.sp").write_text(pwl_sources(all_bits, all_t, thd.FA))
    end = thd.run_stop(stop - start)
    (folder / "chunk.sp").write_text(
        thd.deck(f"reference words {start} to {stop - 1}", header, netlist, "pattern.sp", "wave.txt", end, kit))
    run_ngspice(folder, "chunk.sp", thd.NGSPICE_SECONDS)
    wave = thd.read_wave(folder / "wave.txt", end)
    return timing.sample(wave, "out", reading_times(stop - start))


def save_words(path, result, words):
    """Code, swap state of every bit, transistor-level word and the map's word, one row per word."""
    swaps = " ".join(f"t_of_bit_{bit}" for bit in range(1, result.t.shape[1] + 1))
    formats = ["%d"] * (1 + result.t.shape[1]) + ["%.9e", "%.9e"]
    np.savetxt(path, np.column_stack([dac.from_bits(result.bits), result.t, words, result.y]),
               header=f"code {swaps} reference_v map_v", fmt=formats)


def earlier_words(path, result):
    """The transistor-level words of an earlier run, which must hold the same codes and swap states."""
    path = Path(path)
    if not path.is_file():
        raise BenchError(f"{path}: no such file")
    if not path.read_text(errors="replace").strip():
        raise BenchError(f"{path} holds no words")
    try:
        table = np.loadtxt(path, ndmin=2)
    except ValueError as error:
        raise BenchError(f"{path}: {error}") from None
    words, bits = result.t.shape
    columns = bits + 3
    # Files of older runs kept the swap state of bit 1 only, which cannot tell another schedule apart.
    if table.shape[1:] == (4,):
        raise BenchError(f"{path} is an old words file with the swap state of bit 1 only; "
                         "run the reference again without --words-from")
    if table.shape != (words, columns) or not np.all(np.isfinite(table)):
        raise BenchError(f"{path}: {table.shape[0]} rows of {table.shape[1]} values, "
                         f"not {words} rows of {columns} finite values")
    if np.any(table[:, 0] != dac.from_bits(result.bits)):
        raise BenchError(f"{path} holds other codes than this record")
    differ = np.argwhere(table[:, 1:1 + bits] != result.t)
    if differ.size:
        word, bit = differ[0]
        raise BenchError(f"{path} holds other swap states than this record (word {word + 1}, bit {bit + 1})")
    return table[:, 1 + bits]


def harmonic_db(error, y, fs, f0, order):
    index = spectrum.tone_bin(f0, fs, y.size)
    alias = (order * index) % y.size
    alias = min(alias, y.size - alias)
    power = spectrum.power_spectrum(error)[alias]
    return spectrum.to_db(power / spectrum.power_spectrum(y)[index])


def compare(result, words):
    """Figures of the transistor-level words against the map's prediction of them."""
    words = np.asarray(words, dtype=float)
    if words.shape != result.y.shape or not np.all(np.isfinite(words)):
        raise BenchError(f"{words.size} finite words are needed, one for each of the {result.y.size} predicted")
    band = (result.fs, result.fb, result.f0)
    error = words - result.y
    lsb = thd.VREF / 2**thd.BITS
    values = {
        "thd_reference_db": spectrum.in_band_error_db(words, result.y_ideal, *band),
        "thd_map_db": spectrum.in_band_error_db(result.y, result.y_ideal, *band),
        "word_rms_lsb": math.sqrt(np.mean(error**2)) / lsb,
        "word_mean_lsb": float(np.mean(error)) / lsb,
        "word_worst_lsb": float(np.max(np.abs(error))) / lsb,
    }
    values["difference_db"] = values["thd_map_db"] - values["thd_reference_db"]
    for order in (2, 3):
        values[f"h{order}_reference_db"] = harmonic_db(words - result.y_ideal, words, result.fs, result.f0, order)
        values[f"h{order}_map_db"] = harmonic_db(result.y - result.y_ideal, result.y, result.fs, result.f0, order)
    return values


def verdict(values, agree_db=AGREE_DB, word_rms_lsb=thd.WORD_RMS_LSB):
    """Reasons why the map and the reference disagree; none when they agree."""
    reasons = []
    if not abs(values["difference_db"]) <= agree_db:
        reasons.append(f"THD differs by {values['difference_db']:+.2f} dB, beyond {agree_db:g} dB")
    if not values["word_rms_lsb"] <= word_rms_lsb:
        reasons.append(f"words differ by {values['word_rms_lsb']:.3f} LSB rms, beyond {word_rms_lsb:g} LSB")
    return reasons


ORDER = ("thd_reference_db", "thd_map_db", "difference_db", "h2_reference_db", "h2_map_db",
         "h3_reference_db", "h3_map_db", "word_rms_lsb", "word_mean_lsb", "word_worst_lsb")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m madpas.benches.thd_reference",
                                     description="run the thd bench's tone through the extracted cell and compare")
    parser.add_argument("bench_run", help="folder of a thd bench run (header.spice, cells.spice, share_map.txt)")
    parser.add_argument("--out", required=True, help="folder for the chunk runs")
    parser.add_argument("--kit", default="sky130", choices=sorted(thd.LOADS))
    parser.add_argument("--jobs", type=int, default=2)
    parser.add_argument("--words", type=int, default=WORDS)
    parser.add_argument("--words-from", metavar="FILE",
                        help="take the cell's words from the words.txt of an earlier run of the same cell instead of simulating")
    args = parser.parse_args(argv)

    run = Path(args.bench_run)
    out = Path(args.out)
    try:
        for name in ("header.spice", "cells.spice", "share_map.txt"):
            if not (run / name).is_file():
                raise BenchError(f"{run / name}: no such file")
        if args.jobs < 1:
            raise BenchError("--jobs must be 1 or more")
        share_map = sharemap.read(run / "share_map.txt")
        try:
            result = record(share_map, args.words)
        except ValueError as error:
            raise BenchError(f"no record of {args.words} words: {error}") from None
        out.mkdir(parents=True, exist_ok=True)
        if args.words_from:
            words = earlier_words(args.words_from, result)
        else:
            parts = chunks(result.bits.shape[0])
            with ThreadPoolExecutor(max_workers=args.jobs) as pool:
                futures = [pool.submit(run_chunk, out / f"chunk_{start:05d}", (run / "header.spice").resolve(),
                                       (run / "cells.spice").resolve(), args.kit, result.bits, result.t, start, stop)
                           for start, stop in parts]
                words = np.concatenate([future.result() for future in futures])
        save_words(out / "words.txt", result, words)
        values = compare(result, words)
    except (BenchError, sharemap.MapError) as error:
        print(f"thd reference: {error}", file=sys.stderr)
        return 2

    for name in ORDER:
        print(f"{name} = {values[name]:.6g}")
    reasons = verdict(values)
    print("THD REFERENCE " + ("DISAGREES: " + "; ".join(reasons) if reasons else "AGREES"))
    return 1 if reasons else 0


if __name__ == "__main__":
    sys.exit(main())
