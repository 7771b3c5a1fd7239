"""t_phase / tau of the share, vref and vss switches of madpas_dac2c, from the settle bench, and its check over the corners."""

import argparse
import math
import sys
from collections import namedtuple
from pathlib import Path

import numpy as np

from madpas import benches
from madpas.benches import BenchError
from madpas.benches.delta import BITS, EARLY, charge_end, share_end

CLASSES = ("share", "vref", "vss")

# Steps below 50 mV are left out. Above 10 mV a switch is not yet in its small-signal
# region, and below 30 uV the residual of the extracted cell levels off at a few
# microvolts, so tau is fitted only between the two.
SMALLEST_STEP = 0.05
FIT_HIGH = 10e-3
FIT_LOW = 30e-6
FIT_POINTS = 4

# gate levels that hold a switch on
LOGIC_ON = 0.5  # of vdd, for sn and gz_a, which swing from vss to vdd
PFET_ON = 0.5  # V below vref, about the threshold of the vref pfet, whose source sits at vref

# t_phase / tau that every class must reach at every corner
LIMIT = 14

# tau is the fitted one, or an upper bound on it when bounded is set, and None for a
# step that did not settle or settled too slowly to be fitted
Step = namedtuple("Step", "kind word bit step tau settled bounded", defaults=(False,))

FIGURES = ("ratio_{}", "tau_{}_ns", "t_phase_{}_ns", "steps_{}", "unfit_{}", "slow_{}", "unsettled_{}", "tau_{}_word",
           "tau_{}_bit")


# one step
def fit(time, residual):
    """tau and whether the residual settled, for the samples of one phase.

    tau is None when the residual never fell below FIT_HIGH, or when fewer than
    FIT_POINTS samples lie between FIT_LOW and FIT_HIGH.
    """
    time, residual = np.asarray(time, dtype=float), np.abs(np.asarray(residual, dtype=float))
    if time.size < 2 or time.shape != residual.shape:
        raise BenchError("a step needs two or more samples of time and residual")
    if not np.all(np.isfinite(residual)):
        raise BenchError("a residual is not finite")
    settled = bool(residual.min() < FIT_HIGH)
    inside = (residual < FIT_HIGH) & (residual > FIT_LOW)
    if not settled or np.count_nonzero(inside) < FIT_POINTS:
        return None, settled

    # Time from the first fitted sample keeps the polynomial fit well conditioned.
    x = time[inside] - time[inside][0]
    slope = np.polyfit(x, np.log(residual[inside]), 1)[0]
    if not (math.isfinite(slope) and slope < 0):
        raise BenchError(f"the residual does not decay in its fit range (slope {slope:.4g} per s)")
    return float(-1 / slope), settled


def bound(time, residual):
    """Upper bound on tau of a settled step too fast to fit, or None when the step is slow.

    A step still above FIT_LOW at the end of its phase fell by less than ln(step / FIT_LOW)
    time constants (11.1 for a 2 V step), so its ratio is under 14 and it counts as slow.
    Otherwise the residual went from FIT_HIGH or more to FIT_LOW or less between two
    samples, and the time between them over ln(FIT_HIGH / FIT_LOW) is at least the tau
    of an exponential through both.
    """
    time, residual = np.asarray(time, dtype=float), np.abs(np.asarray(residual, dtype=float))
    if residual[-1] > FIT_LOW:
        return None
    above = np.nonzero(residual >= FIT_HIGH)[0]
    if above.size == 0:
        raise BenchError(f"the residual never reaches {FIT_HIGH * 1e3:g} mV")
    below = above[-1] + np.nonzero(residual[above[-1]:] <= FIT_LOW)[0][0]
    return float((time[below] - time[above[-1]]) / math.log(FIT_HIGH / FIT_LOW))


def window(wave, start, stop):
    first, last = np.searchsorted(wave["time"], [start, stop], side="right")
    return slice(first, last)


# steps of a run
def charges(code, swap, bit):
    """(plate, target) pairs charged in phi_a of bit 0 .. N; the reset takes both plates to vss."""
    if bit == 0:
        return (("top_a", "vss"), ("out", "vss"))
    plate = "top_a" if swap > 0 else "out"
    return ((plate, "vref" if (code >> (bit - 1)) & 1 else "vss"),)


def steps(wave, words):
    """Every share and charge step of 50 mV or more in the words."""
    found = []

    def add(kind, word, bit, span, residual):
        if residual.size < 2:
            raise BenchError(f"fewer than two samples in the {kind} phase of word {word} bit {bit}")
        step = float(np.max(np.abs(residual)))
        if step >= SMALLEST_STEP:
            try:
                tau, settled = fit(wave["time"][span], residual)
                if tau is None and settled:
                    tau = bound(wave["time"][span], residual)
                    found.append(Step(kind, word, bit, step, tau, settled, tau is not None))
                else:
                    found.append(Step(kind, word, bit, step, tau, settled))
            except BenchError as error:
                raise BenchError(f"{kind} step of word {word} bit {bit}: {error}") from None

    for word, (code, swap) in enumerate(words):
        for bit in range(BITS + 1):
            span = window(wave, share_end(word, bit - 1), charge_end(word, bit) - EARLY)
            for plate, target in charges(code, swap, bit):
                level = wave["vref"][span] if target == "vref" else 0.0
                add(target, word, bit, span, wave[plate][span] - level)

            span = window(wave, charge_end(word, bit), share_end(word, bit) - EARLY)
            add("share", word, bit, span, wave["top_a"][span] - wave["out"][span])
    return found


def worst(found, kind):
    """Figures of one class: the largest tau, fitted or bounded, where it was and how many steps were not fitted.

    A step that did not settle, or settled too slowly to be fitted, sets the ratio to 0.
    A class without a fitted, slow or unsettled step fails, because a ratio from bounds
    alone would rest on no fit at all.
    """
    mine = [step for step in found if step.kind == kind]
    if not mine:
        raise BenchError(f"no {kind} step of {SMALLEST_STEP * 1e3:g} mV or more")
    timed = [step for step in mine if step.tau is not None]
    fitted = [step for step in timed if not step.bounded]
    unsettled = sum(not step.settled for step in mine)
    slow = sum(step.settled and step.tau is None for step in mine)
    unfit = len(mine) - len(fitted) - unsettled
    if not fitted and not unsettled and not slow:
        raise BenchError(f"none of the {len(mine)} {kind} steps has {FIT_POINTS} samples between "
                         f"{FIT_LOW * 1e6:g} uV and {FIT_HIGH * 1e3:g} mV")

    values = {f"steps_{kind}": len(mine), f"unfit_{kind}": unfit, f"slow_{kind}": slow, f"unsettled_{kind}": unsettled}
    if timed:
        largest = max(timed, key=lambda step: step.tau)
        values.update({f"tau_{kind}_ns": largest.tau * 1e9, f"tau_{kind}_word": largest.word,
                       f"tau_{kind}_bit": largest.bit})
    return values


# time a switch is on
def on_times(time, excess, after):
    """Lengths of the whole intervals with excess above 0 that begin after the given time.

    Both ends are interpolated between the samples where excess changes sign.
    """
    time, excess = np.asarray(time, dtype=float), np.asarray(excess, dtype=float)
    on = excess > 0
    edges = np.nonzero(on[1:] != on[:-1])[0]
    crossings = time[edges] + excess[edges] / (excess[edges] - excess[edges + 1]) * (time[edges + 1] - time[edges])
    rises = crossings[on[edges + 1]]
    falls = crossings[~on[edges + 1]]
    lengths = []
    for rise in rises[rises > after]:
        later = falls[falls > rise]
        if later.size:
            lengths.append(float(later[0] - rise))
    return lengths


def phases(gates, vdd):
    """Median time per phase, after the first word, that each class of switch is on."""
    if not (math.isfinite(vdd) and vdd > 0):
        raise BenchError(f"vdd must be above 0 V (got {vdd})")
    excess = {
        "share": gates["sn"] - LOGIC_ON * vdd,
        "vref": gates["vref"] - PFET_ON - gates["ga"],
        "vss": gates["gz_a"] - LOGIC_ON * vdd,
    }
    gate = {"share": "sn", "vref": "ga", "vss": "gz_a"}

    # The first word starts from the operating point, so its phases are not yet those of the running cell.
    after = share_end(0, BITS)
    values = {}
    for kind in CLASSES:
        lengths = on_times(gates["time"], excess[kind], after)
        if not lengths:
            raise BenchError(f"{gate[kind]} never turns the {kind} switch on and off again after the first word")
        values[kind] = float(np.median(lengths))
    return values


def figures(wave, gates, vdd, words):
    found = steps(wave, words)
    t_phase = phases(gates, vdd)
    values = {}
    for kind in CLASSES:
        mine = worst(found, kind)
        if mine[f"unsettled_{kind}"] or mine[f"slow_{kind}"]:
            values[f"ratio_{kind}"] = 0.0
        else:
            values[f"ratio_{kind}"] = t_phase[kind] * 1e9 / mine[f"tau_{kind}_ns"]
        values[f"t_phase_{kind}_ns"] = t_phase[kind] * 1e9
        values.update(mine)
    return values


def names():
    return [name.format(kind) for kind in CLASSES for name in FIGURES]


# check over the corners of a run
RATIOS = tuple(f"ratio_{kind}" for kind in CLASSES)


def read_post(path):
    """ratio_share, ratio_vref and ratio_vss from the post.log of one corner."""
    return benches.read_post(path, RATIOS, least=0)


def read_corners(path):
    return benches.read_limits_file(path)[1]


def check(limits, runs):
    """Lines to print, one a corner and then the worst, and the status.

    The status is 0 when every ratio reaches LIMIT, 1 when one falls short and 2 when a
    limits file, run or figure cannot be read.
    """
    try:
        corners = read_corners(limits)
    except BenchError as error:
        return [f"error: {error}"], 2
    lines, read, broken = [], [], False
    for corner in corners:
        try:
            found = read_post(Path(runs) / corner / "post.log")
        except BenchError as error:
            lines.append(f"{corner}: error: {error}")
            broken = True
            continue
        read += [(found[name], corner, name) for name in RATIOS]
        misses = [f"{name} = {found[name]:.8g}" for name in RATIOS if found[name] < LIMIT]
        if misses:
            lines.append(f"{corner}: miss: {', '.join(misses)}, under {LIMIT}")
        else:
            lines.append(f"{corner}: ok: {', '.join(f'{name} = {found[name]:.8g}' for name in RATIOS)}, limit {LIMIT}")

    if read:
        value, corner, name = min(read, key=lambda entry: entry[0])
        lines.append(f"worst: {name} = {value:.8g} at {corner}, {name.removeprefix('ratio_')} switch")
    passed = all(value >= LIMIT for value, _, _ in read)
    return lines, 2 if broken else 0 if passed else 1


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m madpas.benches.ratio")
    commands = parser.add_subparsers(dest="command", required=True)
    checking = commands.add_parser("check", help=f"hold every t_phase / tau of the settle runs at {LIMIT} at every corner")
    checking.add_argument("--limits", required=True, help="limits file of the signoff run (its corners)")
    checking.add_argument("--runs", required=True, help="folder holding one run folder a corner, each with its post.log")
    arguments = parser.parse_args(argv)

    lines, status = check(arguments.limits, arguments.runs)
    for line in lines:
        print(line)
    return status


if __name__ == "__main__":
    sys.exit(main())
