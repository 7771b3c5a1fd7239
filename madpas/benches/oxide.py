"""Gate-oxide voltage of the switches of madpas_dac2c in the settle bench, and its check over the corners."""

import argparse
import math
import re
import sys
import tomllib
from collections import namedtuple
from pathlib import Path

import numpy as np

from madpas.benches import BenchError, number
from madpas.benches.delta import read_wave

WAVE = "oxide_wave.txt"
FIGURE = "oxide_v"

# rating of the 1.8 V devices (sky130) and of the 1.2 V core devices (ihp-sg13g2)
LIMITS = {"sky130": 1.98, "ihp-sg13g2": 1.32}

Switch = namedtuple("Switch", "name kind gate source drain body")

# Nodes are named as in the extracted cell. Mg and Mh are the keeper pair of each shifter.
SWITCHES = (
    Switch("share_n", "nfet", "sn", "top_a", "out", "vss"),
    Switch("share_p", "pfet", "gs", "top_a", "out", "vref"),
    Switch("vref_a", "pfet", "ga", "top_a", "vref", "vref"),
    Switch("vref_b", "pfet", "gb", "out", "vref", "vref"),
    Switch("vss_a", "nfet", "gz_a", "top_a", "vss", "vss"),
    Switch("vss_b", "nfet", "gz_b", "out", "vss", "vss"),
    Switch("shifter_a_mg", "pfet", "xsa_h", "ga", "vref", "vref"),
    Switch("shifter_a_mh", "pfet", "ga", "xsa_h", "vref", "vref"),
    Switch("shifter_b_mg", "pfet", "xsb_h", "gb", "vref", "vref"),
    Switch("shifter_b_mh", "pfet", "gb", "xsb_h", "vref", "vref"),
    Switch("shifter_share_mg", "pfet", "xss_h", "gs", "vref", "vref"),
    Switch("shifter_share_mh", "pfet", "gs", "xss_h", "vref", "vref"),
)


def nodes(switches=SWITCHES):
    found = []
    for switch in switches:
        for node in (switch.gate, switch.source, switch.drain, switch.body):
            if node not in found:
                found.append(node)
    return found


def figure_name(switch):
    return f"oxide_{switch.name}_v"


def names(switches=SWITCHES):
    return [FIGURE, *(figure_name(switch) for switch in switches)]


# figures of one run
def read(folder, end, switches=SWITCHES):
    return read_wave(Path(folder) / WAVE, nodes(switches), end)


def stress(wave, switch):
    """Largest |Vg - V| over the run, V being the source, drain or body."""
    gate = wave[switch.gate]
    return max(float(np.max(np.abs(gate - wave[node]))) for node in (switch.source, switch.drain, switch.body))


def worst(values):
    """Name and value of the largest figure; the first one where two are equal."""
    if not values or not all(math.isfinite(value) for value in values.values()):
        raise BenchError("no finite gate-oxide figure to judge")
    name = max(values, key=lambda key: values[key])
    return name, values[name]


def figures(wave, switches=SWITCHES):
    values = {switch.name: stress(wave, switch) for switch in switches}
    _, largest = worst(values)
    return {FIGURE: largest, **{figure_name(switch): values[switch.name] for switch in switches}}


# check over the corners of a run
LINE = re.compile(r"\s*(\w+)\s*=\s*(.*?)\s*")


def read_post(path, switches=SWITCHES):
    """oxide_v and the switch with the largest figure, from the post.log of one corner."""
    path = Path(path)
    if not path.parent.is_dir():
        raise BenchError(f"no run folder {path.parent}")
    if not path.is_file():
        raise BenchError(f"no {path.name} in {path.parent}")
    wanted = names(switches)
    found = {}
    for index, line in enumerate(path.read_text(errors="replace").splitlines(), 1):
        match = LINE.fullmatch(line)
        if not match or match[1] not in wanted:
            continue
        if match[1] in found:
            raise BenchError(f"{path} line {index}: a second {match[1]} line")
        found[match[1]] = number(match[2], f"{path} line {index}")
    missing = [name for name in wanted if name not in found]
    if missing:
        raise BenchError(f"{path}: no line for {', '.join(missing)}")

    name, largest = worst({switch.name: found[figure_name(switch)] for switch in switches})
    if not math.isclose(found[FIGURE], largest, rel_tol=1e-6):
        raise BenchError(f"{path}: {FIGURE} = {found[FIGURE]:.8g} is not the largest switch figure ({largest:.8g} on {name})")
    return found[FIGURE], name


def read_limits(path):
    """Limit of the kit and the corner names of a limits file."""
    path = Path(path)
    try:
        table = tomllib.loads(path.read_text())
    except OSError as error:
        raise BenchError(f"{path}: {error.strerror or error}") from None
    except tomllib.TOMLDecodeError as error:
        raise BenchError(f"{path}: {error}") from None
    kit = table.get("kit")
    if kit not in LIMITS:
        raise BenchError(f"{path}: kit {kit!r} has no gate-oxide limit (known: {', '.join(LIMITS)})")
    corners = [corner.get("name") for corner in table.get("corner", []) if isinstance(corner, dict)]
    if not corners or not all(isinstance(name, str) and name for name in corners):
        raise BenchError(f"{path}: no named [[corner]] tables")
    return LIMITS[kit], corners


def check(limits, runs):
    """Lines to print, one a corner and then the worst, and the status.

    The status is 0 when every corner holds, 1 when a figure is over the limit and 2
    when a limits file, run or figure cannot be read, so that a pending row for a
    figure over the limit never covers a run that is missing.
    """
    try:
        limit, corners = read_limits(limits)
    except BenchError as error:
        return [f"error: {error}"], 2
    lines, read, passed, broken = [], [], True, False
    for corner in corners:
        try:
            value, switch = read_post(Path(runs) / corner / "post.log")
        except BenchError as error:
            lines.append(f"{corner}: error: {error}")
            broken = True
            continue
        read.append((value, corner, switch))
        if value > limit:
            lines.append(f"{corner}: miss: {FIGURE} = {value:.8g} V on {switch}, above {limit:g} V")
            passed = False
        else:
            lines.append(f"{corner}: ok: {FIGURE} = {value:.8g} V on {switch}, limit {limit:g} V")

    if read:
        value, corner, switch = max(read, key=lambda entry: entry[0])
        lines.append(f"worst: {FIGURE} = {value:.8g} V at {corner} on {switch}")
    return lines, 2 if broken else 0 if passed else 1


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m madpas.benches.oxide")
    commands = parser.add_subparsers(dest="command", required=True)
    checking = commands.add_parser("check", help="hold oxide_v of the settle runs at every corner to the kit's limit")
    checking.add_argument("--limits", required=True, help="limits file of the signoff run (kit and corners)")
    checking.add_argument("--runs", required=True, help="folder holding one run folder a corner, each with its post.log")
    arguments = parser.parse_args(argv)

    lines, status = check(arguments.limits, arguments.runs)
    for line in lines:
        print(line)
    return status


if __name__ == "__main__":
    sys.exit(main())
