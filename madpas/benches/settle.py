"""Code pattern and figures of the settle bench of madpas_dac2c."""

import math
import sys
from pathlib import Path

import numpy as np

from madpas.benches import oxide, ratio, run_post, signoff_vdd
from madpas.benches.delta import (BITS, EARLY, LSB_CODES, BenchError, charge_end, read_wave, run_end, sample,
                                  share_end, write_sources)
from madpas.model.sequencer import WINDOW

# The largest share steps come from a lone MSB after zeros (512) and from zeros after
# ones (511). 768 ends its last share next to the peak Ron of the share gate, 1023
# charges every bit to vref, and 682 and 585 put large steps on every second or third
# bit, which an exponential model of the recursion ranks as the worst sums.
CODES = (512, 511, 768, 1023, 682, 585)
WORDS = tuple((code, swap) for code in CODES for swap in (1, -1))
WAVE = "settle_wave.txt"
NAMES = ("vref", "top_a", "out")

THRESHOLD_LSB = 0.25


# Every input holds its value only inside the setup and hold window of the cell and its
# complement outside, so a capture outside the window loads the wrong bit into error_lsb.
def write_pattern(folder):
    return [write_sources(Path(folder) / "settle_pattern.sp", WORDS, window=WINDOW)]


# residuals of one word
def weights():
    """Weight on out of a share residual at bit k (0 .. N) and of a charge residual at bit k."""
    bits = np.arange(BITS + 1)
    share = 2.0 ** -(BITS - bits)
    return share, share / 2


def residuals(wave, word, code, swap):
    """Share residuals (top_a - out) / 2 at bits 0 .. N and charge residuals at bits 0 .. N, in volts.

    The charge residual of bit 0 is the reset, the mean of both plates against vss.
    """
    share_times = np.array([share_end(word, bit) for bit in range(BITS + 1)]) - EARLY
    charge_times = np.array([charge_end(word, bit) for bit in range(BITS + 1)]) - EARLY
    top_a_share, out_share = sample(wave, "top_a", share_times), sample(wave, "out", share_times)
    top_a_charge, out_charge = sample(wave, "top_a", charge_times), sample(wave, "out", charge_times)
    vref = sample(wave, "vref", charge_times)

    share = (top_a_share - out_share) / 2
    charge = np.empty(BITS + 1)
    charge[0] = (abs(top_a_charge[0]) + abs(out_charge[0])) / 2
    bits = (code >> np.arange(BITS)) & 1
    plate = top_a_charge[1:] if swap > 0 else out_charge[1:]
    charge[1:] = plate - bits * vref[1:]
    return share, charge


def word_error(share, charge, lsb):
    """Residuals referred to out by their binary weights, magnitudes summed, in LSB."""
    share, charge = np.asarray(share, dtype=float), np.asarray(charge, dtype=float)
    if share.shape != (BITS + 1,) or charge.shape != (BITS + 1,):
        raise BenchError(f"a word needs {BITS + 1} share and {BITS + 1} charge residuals")
    if not (np.all(np.isfinite(share)) and np.all(np.isfinite(charge))):
        raise BenchError("a residual is not finite")
    if not (math.isfinite(lsb) and lsb > 0):
        raise BenchError(f"LSB must be above 0 V (got {lsb})")
    share_weight, charge_weight = weights()
    return float(np.sum(np.abs(share) * share_weight) + np.sum(np.abs(charge) * charge_weight)) / lsb


def worst(errors):
    """Index and value of the largest word error; the first one where two are equal."""
    errors = np.asarray(errors, dtype=float)
    if errors.size == 0 or not np.all(np.isfinite(errors)):
        raise BenchError("no finite word error to judge")
    index = int(np.argmax(errors))
    return index, float(errors[index])


# settling time of the largest share step
def largest_step(wave, words):
    """Word and bit of the share that starts from the widest gap between the plates."""
    best, where = -1.0, None
    for word in range(len(words)):
        for bit in range(1, BITS + 1):
            when = charge_end(word, bit) - EARLY
            gap = abs(sample(wave, "top_a", when)[0] - sample(wave, "out", when)[0])
            if gap > best:
                best, where = gap, (word, bit)
    return where, best


def time_to_threshold(time, residual, start, stop, threshold):
    """Time from start until |residual| last falls to threshold before stop, interpolated between points.

    None when the residual is still above the threshold at stop: the step did not
    settle in its phase, and error_lsb then carries the miss.
    """
    time, residual = np.asarray(time, dtype=float), np.abs(np.asarray(residual, dtype=float))
    if not (threshold > 0 and stop > start):
        raise BenchError("a settling time needs a threshold above 0 and a window")
    inside = (time >= start) & (time <= stop)
    if np.count_nonzero(inside) < 2:
        raise BenchError("fewer than two points in the settling window")
    time, residual = time[inside], residual[inside]
    if residual[-1] > threshold:
        return None
    above = np.nonzero(residual > threshold)[0]
    if above.size == 0:
        return 0.0
    last = above[-1]
    t0, t1, r0, r1 = time[last], time[last + 1], residual[last], residual[last + 1]
    return float(t0 + (r0 - threshold) / (r0 - r1) * (t1 - t0) - start)


def figures(wave, words=WORDS):
    vref = float(np.median(sample(wave, "vref", [charge_end(word, BITS) for word in range(len(words))])))
    lsb = vref / LSB_CODES
    errors = [word_error(*residuals(wave, word, code, swap), lsb) for word, (code, swap) in enumerate(words)]
    index, error = worst(errors)

    (word, bit), gap = largest_step(wave, words)
    start, stop = charge_end(word, bit), share_end(word, bit) - EARLY
    residual = (wave["top_a"] - wave["out"]) / 2
    settle = time_to_threshold(wave["time"], residual, start, stop, THRESHOLD_LSB * lsb)
    values = {
        "error_lsb": error,
        "worst_code": words[index][0],
        "worst_swap": words[index][1],
        "step_v": gap,
        "share_settled": float(settle is not None),
    }
    if settle is not None:
        values["settle_ns"] = settle * 1e9
    return values


def report(values):
    names = ("error_lsb", "worst_code", "worst_swap", "settle_ns", "step_v", "share_settled", *oxide.names(),
             *ratio.names())
    return "\n".join(f"{name} = {values[name]:.8g}" for name in names if name in values)


def post(folder):
    end = run_end(WORDS)
    wave = read_wave(folder / WAVE, NAMES, end)
    gates = oxide.read(folder, end, netlist=oxide.signoff_netlist())
    return {**figures(wave), **oxide.figures(gates), **ratio.figures(wave, gates, signoff_vdd(), WORDS)}


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    return run_post("settle", argv, post, report)

if __name__ == "__main__":
    sys.exit(main())
