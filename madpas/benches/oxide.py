"""Gate-oxide voltage of the switches of madpas_dac2c in the settle bench, and its check over the corners."""

import argparse
import math
import os
import re
import sys
from collections import namedtuple
from pathlib import Path

import numpy as np

from madpas import benches
from madpas.benches import BenchError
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


# The extracted cell is flat and names the keeper node of a shifter after its instance
# (xsa_h). The schematic keeps the shifters as subcircuits, so ngspice calls the same node
# xsa.h. The deck saves both names and ngspice skips the ones that the netlist lacks.
KEEPERS = {
    "extracted": {"xsa_h": "xsa_h", "xsb_h": "xsb_h", "xss_h": "xss_h"},
    "schematic": {"xsa_h": "xsa.h", "xsb_h": "xsb.h", "xss_h": "xss.h"},
}
PORTS = ("vref", "vss", "out")
INSTANCE = "xdut"

# shifter instances of the schematic cell, as in "Xsa xa ya ga vref shifter_vref"
SHIFTER = re.compile(r"^\s*xs[abs]\s.*\sshifter_\w+\s*$", re.M | re.I)


def columns(netlist, switches=SWITCHES):
    """Column of every node of the table in the oxide wave of a run on that netlist."""
    found = {}
    for node in nodes(switches):
        name = KEEPERS[netlist].get(node, node)
        found[node] = name if node in PORTS else f"{INSTANCE}.{name}"
    return found


def signoff_netlist():
    """extracted or schematic, from the cells that signoff gave the run, or None outside signoff."""
    text = os.environ.get("SIGNOFF_NETLIST", "")
    if not text:
        return None
    path = Path(text)
    try:
        cells = path.read_text(errors="replace")
    except OSError as error:
        raise BenchError(f"SIGNOFF_NETLIST {path}: {error.strerror or error}") from None
    return "schematic" if SHIFTER.search(cells) else "extracted"


def wave_netlist(path, header, expected=None):
    """The netlist whose keeper names the wave holds. A wave with names of both, or of neither, fails."""
    held = [netlist for netlist, names in KEEPERS.items()
            if any(f"{INSTANCE}.{name}" in header or name in header for name in names.values())]
    if not held:
        listed = "; ".join(f"{netlist} {', '.join(names.values())}" for netlist, names in KEEPERS.items())
        raise BenchError(f"{path}: no keeper node of either netlist ({listed})")
    if len(held) > 1:
        raise BenchError(f"{path}: keeper nodes of both the extracted and the schematic cell")
    if expected and held[0] != expected:
        raise BenchError(f"{path}: keeper nodes of the {held[0]} cell in a run on the {expected} cell")
    return held[0]


# figures of one run
def read(folder, end, switches=SWITCHES, netlist=None):
    """Node voltages of the oxide wave, keyed by the table's node names.

    A column may carry the cell instance's prefix (xdut.ga, as ngspice writes a saved
    node) or not (ga). netlist is what signoff ran, when it says so.
    """
    path = Path(folder) / WAVE
    if not path.is_file():
        raise BenchError(f"{path}: no such file")
    with path.open(errors="replace") as lines:
        header = lines.readline().split()
    found = columns(wave_netlist(path, header, netlist), switches)
    for node, column in found.items():
        if column not in header:
            found[node] = column.removeprefix(f"{INSTANCE}.")
    wave = read_wave(path, [found[node] for node in found], end)
    return {"time": wave["time"], **{node: wave[column] for node, column in found.items()}}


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
def read_post(path, switches=SWITCHES):
    """oxide_v and the switch with the largest figure, from the post.log of one corner."""
    found = benches.read_post(path, names(switches))
    name, largest = worst({switch.name: found[figure_name(switch)] for switch in switches})
    if not math.isclose(found[FIGURE], largest, rel_tol=1e-6):
        raise BenchError(f"{path}: {FIGURE} = {found[FIGURE]:.8g} is not the largest switch figure ({largest:.8g} on {name})")
    return found[FIGURE], name


def read_limits(path):
    """Limit of the kit and the corner names of a limits file."""
    table, corners = benches.read_limits_file(path)
    kit = table.get("kit")
    if kit not in LIMITS:
        raise BenchError(f"{path}: kit {kit!r} has no gate-oxide limit (known: {', '.join(LIMITS)})")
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
