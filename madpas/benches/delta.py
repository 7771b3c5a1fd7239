"""Code pattern and figures of the delta bench of madpas_dac2c."""

import sys
from pathlib import Path

import numpy as np

from madpas.model import dac
from madpas.model.sequencer import pwl_sources
from madpas.benches import BenchError, parse_rows, run_post

BITS = 10
FA = 20e6
PERIOD = 1.0 / FA
CLOCKS = BITS + 1
LSB_CODES = 2**BITS

# 512 puts a lone charge at the MSB after nine charges to vss, so its last share
# gives the charged weight directly. 511 against 512 is the major-carry step.
WORDS = ((512, 1), (512, -1), (511, 1))
LOADS = ("nominal", "upper", "swing")

# Loads on out, every one a kit device: the cap_mim_m3_1 side of the nominal (3.0 fF, the
# dummy on top_a) and upper (4.0 fF) linear load in um, and the W and L of the nfet_01v8
# gates in um. The benches and the thd bench are held to these by tests.
MIM_SIDE_UM = {"nominal": 1.075, "upper": 1.265}
SWING_GATE_UM = (1.0, 0.15)
READER_GATE_UM = (1.0, 0.5)

WAVE = "delta_wave.txt"

# Read a little before each clk edge, so that no point of the edge itself enters the interpolation.
EARLY = 0.1e-9

# A wave may run this far past the last share of its last word.
RUN_MARGIN = 2e-9

# charged plate above, held plate below these fractions of vref
CHARGED = 0.9
HELD = 0.1


def pattern(words):
    """bits and t of the words, then one word of zeros whose first share ends the last word."""
    codes = np.array([code for code, _ in words] + [0])
    swaps = np.array([swap for _, swap in words] + [1], dtype=np.int8)
    bits = dac.to_bits(codes, BITS)
    t = np.repeat(swaps[:, None], BITS, axis=1)
    return bits, t


def write_sources(path, words, window=None):
    bits, t = pattern(words)
    path = Path(path)
    path.write_text(pwl_sources(bits, t, FA, window=window))
    return path


def write_pattern(folder):
    return [write_sources(Path(folder) / "delta_pattern.sp", WORDS)]


def charge_end(word, bit):
    """Falling clk edge that ends phi_a of bit 1..N (bit 0 is the reset) of a word."""
    return (word * CLOCKS + bit + 1) * PERIOD


def share_end(word, bit):
    """Rising clk edge that ends the phi_b sharing bit 0..N of a word."""
    return (word * CLOCKS + bit + 1.5) * PERIOD


def run_end(words):
    """Latest time of a run of the words. The decks stop 1 ns after the last share of the last word."""
    return share_end(len(words) - 1, BITS) + RUN_MARGIN


# wrdata files
def read_wave(path, names, end):
    """Columns of an ngspice wrdata file written with wr_singlescale and wr_vecnames, for a run from 0 to end."""
    path = Path(path)
    if not path.is_file():
        raise BenchError(f"{path}: no such file")
    header, _, rows = path.read_text(errors="replace").partition("\n")
    header = header.split()
    if not header or header[0] != "time":
        raise BenchError(f"{path}: the first line does not start with the time column")
    missing = [name for name in names if name not in header]
    if missing:
        raise BenchError(f"{path}: no column {', '.join(missing)}")
    table = parse_rows(rows, str(path), first=2)
    if table.shape[1] != len(header):
        raise BenchError(f"{path}: {table.shape[1]} values in a row under {len(header)} names")
    if table.shape[0] < 2:
        raise BenchError(f"{path}: fewer than two rows of data")

    time = table[:, 0]
    falls = np.nonzero(np.diff(time) <= 0)[0]
    if falls.size:
        raise BenchError(f"{path}: time does not rise after {time[falls[0]]:.6g} s")
    if time[0] < 0 or time[-1] > end:
        raise BenchError(f"{path}: time runs from {time[0]:.6g} to {time[-1]:.6g} s, outside the run (0 to {end:.6g} s)")
    return {name: table[:, header.index(name)] for name in ["time", *names]}


def sample(wave, name, times):
    """Values of a column at the given times, interpolated between the simulator's points."""
    times = np.atleast_1d(np.asarray(times, dtype=float))
    start, stop = wave["time"][0], wave["time"][-1]
    if times.min() < start or times.max() > stop:
        raise BenchError(f"{name} is asked for at {times.max():.4g} s, outside the run ({start:.4g} to {stop:.4g} s)")
    return np.interp(times, wave["time"], wave[name])


def columns(load):
    return f"top_a_{load}", f"out_{load}"


# figures
def check_swap(top_a, out, vref, charged):
    """Stop unless the plate of the charged capacitor reached vref and the other one stayed low."""
    if charged == "C11":
        high, low = top_a, out
    else:
        high, low = out, top_a
    if not (high > CHARGED * vref and low < HELD * vref):
        raise BenchError(
            f"swap did not move the charge: with {charged} charged to vref, top_a = {top_a:.4g} V "
            f"and out = {out:.4g} V at the end of phi_a"
        )


def weight(wave, load, word):
    """Charged weight of the MSB share of a word, from the level both plates held before the charge."""
    top_a, out = columns(load)
    before, after = share_end(word, BITS - 1) - EARLY, share_end(word, BITS) - EARLY
    start = (sample(wave, top_a, before)[0] + sample(wave, out, before)[0]) / 2
    level = (sample(wave, top_a, after)[0] + sample(wave, out, after)[0]) / 2
    vref = sample(wave, "vref", charge_end(word, BITS) - EARLY)[0]
    return (level - start) / (vref - start), level


def measure(wave, load):
    top_a, out = columns(load)
    for word, charged in ((0, "C11"), (1, "C12")):
        when = charge_end(word, BITS) - EARLY
        check_swap(sample(wave, top_a, when)[0], sample(wave, out, when)[0], sample(wave, "vref", when)[0], charged)

    a_plus, v_plus = weight(wave, load, 0)
    a_minus, v_minus = weight(wave, load, 1)
    if not (0 < a_plus < 1 and 0 < a_minus < 1):
        raise BenchError(f"weights a_plus = {a_plus:.6g} and a_minus = {a_minus:.6g} lie outside 0 to 1")

    vref = sample(wave, "vref", share_end(0, BITS) - EARLY)[0]
    step = sample(wave, out, share_end(0, BITS) - EARLY)[0] - sample(wave, out, share_end(2, BITS) - EARLY)[0]
    bits, t = pattern([(512, 1), (511, 1)])
    model = dac.convert(bits[:2], t[:2], a_plus, a_minus)
    return {
        "delta_pct": 100 * (a_plus - a_minus) / (a_plus + a_minus),
        "a_plus": a_plus,
        "a_minus": a_minus,
        "v_plus": v_plus,
        "v_minus": v_minus,
        "carry_lsb": step / vref * LSB_CODES,
        "carry_model_lsb": (model[0] - model[1]) * LSB_CODES,
    }


def worst(found):
    """The load whose delta lies furthest from 0, the first of LOADS on a tie."""
    return max(LOADS, key=lambda load: (abs(found[load]["delta_pct"]), -LOADS.index(load)))


def figures(wave):
    """delta_pct, delta_abs_pct and the other figures are those of the load with the largest abs(delta)."""
    found = {load: measure(wave, load) for load in LOADS}
    result = dict(found[worst(found)])
    result["delta_abs_pct"] = abs(result["delta_pct"])
    for load in LOADS:
        result[f"delta_{load}_pct"] = found[load]["delta_pct"]
    return result


def names():
    return ["vref", *[name for load in LOADS for name in columns(load)]]


def report(values):
    order = ["delta_pct", "delta_abs_pct", *[f"delta_{load}_pct" for load in LOADS], "a_plus", "a_minus",
             "v_plus", "v_minus", "carry_lsb", "carry_model_lsb"]
    return "\n".join(f"{name} = {values[name]:.8g}" for name in order)


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    return run_post("delta", argv, lambda folder: figures(read_wave(folder / WAVE, names(), run_end(WORDS))), report)

if __name__ == "__main__":
    sys.exit(main())
