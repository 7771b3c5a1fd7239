#!/usr/bin/env python3
"""Clock phases and input timing of madpas_dac2c on SKY130, on the schematic netlist."""

import shutil
import sys
from pathlib import Path

from corners import CORNERS, VREF, header
from simulate import figures_from_log, ngspice

HERE = Path(__file__).resolve().parent
ROOT = HERE.parent.parent
BUILD = ROOT / "build" / "study" / "sky130" / "inputs"
NETLIST = ROOT / "build" / "sky130" / "madpas_dac2c.spice"
EDGES = [-1.0, -0.5, -0.25, 0.0, 0.05, 0.1, 0.15, 0.2, 0.25, 0.5, 1.0, 2.0, 5.0, 10.0]
FIGURES = ("top_a_start", "out_start", "top_a", "out")
HALF_LSB = VREF / 2048
SETUP = 0.5
HOLD = 1.0

# rst rises for a reset in word 3 (rst_rise) and falls for the data in word 2 (rst_fall)
INPUTS = ("d", "swap", "rst_rise", "rst_fall")


def run(corner, name, case, deck="inputs.sp", figures_wanted=FIGURES):
    folder = BUILD / corner / name
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    shutil.copy(HERE / deck, folder / deck)
    shutil.copy(NETLIST, folder / "cell.spice")
    (folder / "header.spice").write_text(header(corner))
    (folder / "case.spice").write_text("".join(f".param {key}={value}\n" for key, value in case.items()))
    log = ngspice(folder, deck)
    return figures_from_log(log, figures_wanted, f"{corner} {folder.name}")


def case(input_name, edge, vdd):
    steady = {"word": "75n", "d_edge": "0n", "d_end": vdd, "swap_edge": "0n", "swap_end": 0,
              "rst_fall_edge": "-25n", "rst_rise_edge": "0n", "rst_end": 0}
    moved = {
        "d": {"d_edge": f"{edge}n", "d_end": 0},
        "swap": {"swap_edge": f"{edge}n", "swap_end": vdd},
        "rst_rise": {"word": "125n", "rst_rise_edge": f"{edge}n", "rst_end": vdd},
        "rst_fall": {"rst_fall_edge": f"{edge}n"},
    }
    if input_name not in moved:
        raise ValueError(f"no input {input_name!r} in the study")
    return steady | moved[input_name]


def verdict(input_name, figures):
    """Word seen at the end of phi_a, before the input moved (old) or after it (new)."""
    def near(value, target):
        return abs(value - target) < HALF_LSB

    top_a_held = near(figures["top_a"], figures["top_a_start"])
    out_held = near(figures["out"], figures["out_start"])
    charged = near(figures["top_a"], VREF) and out_held
    reset = near(figures["top_a"], 0.0) and near(figures["out"], 0.0)
    words = {
        "d": (charged, near(figures["top_a"], 0.0) and out_held),
        "swap": (charged, top_a_held and near(figures["out"], VREF)),
        "rst_rise": (charged, reset),
        "rst_fall": (reset, charged),
    }
    if input_name not in words:
        raise ValueError(f"no input {input_name!r} in the study")
    old, new = words[input_name]
    if old:
        return "old"
    if new:
        return "new"
    return "corrupt"


def window(taken):
    """Latest edge up to which every earlier edge gives the new word, and earliest edge
    from which every later one keeps the old word, in ns, or None where there is none."""
    if not taken:
        raise ValueError("no edges to judge")
    garbled = set(taken.values()) - {"old", "new", "corrupt"}
    if garbled:
        raise ValueError(f"unknown verdicts {sorted(map(str, garbled))}")
    edges = sorted(taken)

    new_up_to = None
    for edge in edges:
        if taken[edge] != "new":
            break
        new_up_to = edge

    old_from = None
    for edge in reversed(edges):
        if taken[edge] != "old":
            break
        old_from = edge
    return new_up_to, old_from


def within_limits(new_up_to, old_from):
    if new_up_to is None or old_from is None:
        return False
    return -new_up_to <= SETUP and old_from <= HOLD


def main():
    if not NETLIST.is_file():
        sys.exit(f"{NETLIST} not found: run make netlist first")
    corners = sys.argv[1:] or list(CORNERS)

    print(f"{'corner':8} {'phi_b to phi_a ns':>18} {'phi_a to phi_b ns':>18} {'phi_a ns':>9} {'phi_b ns':>9}")
    for corner in corners:
        clock = run(corner, "clock", {}, "clock.sp", ("dead_ba", "dead_ab", "width_a", "width_b"))
        print(f"{corner:8} {clock['dead_ba'] * 1e9:18.3f} {clock['dead_ab'] * 1e9:18.3f} "
              f"{clock['width_a'] * 1e9:9.3f} {clock['width_b'] * 1e9:9.3f}")
    print()

    failed = 0
    windows = []
    print(f"{'corner':8} {'input':8} {'edge ns':>8} {'top_a V':>8} {'out V':>8} {'out moved mV':>12}  taken as")
    for corner in corners:
        vdd = CORNERS[corner]["vdd"]
        for input_name in INPUTS:
            taken = {}
            for edge in EDGES:
                figures = run(corner, f"{input_name}_{edge:+.2f}", case(input_name, edge, vdd))

                taken[edge] = verdict(input_name, figures)
                failed += taken[edge] == "corrupt"
                print(f"{corner:8} {input_name:8} {edge:8.2f} {figures['top_a']:8.4f} {figures['out']:8.4f} "
                      f"{(figures['out'] - figures['out_start']) * 1e3:12.3f}  {taken[edge]}")
            windows.append((corner, input_name, *window(taken)))
    print(f"corrupt cases: {failed}")
    print()

    # setup is negative where an edge just after the clk edge is still taken
    missed = 0
    print(f"{'corner':8} {'input':8} {'setup ns':>8} {'hold ns':>8}  within {SETUP} / {HOLD} ns")
    for corner, input_name, new_up_to, old_from in windows:
        met = within_limits(new_up_to, old_from)
        missed += not met
        setup = "none" if new_up_to is None else f"{0.0 - new_up_to:.2f}"
        hold = "none" if old_from is None else f"{old_from:.2f}"
        print(f"{corner:8} {input_name:8} {setup:>8} {hold:>8}  {'yes' if met else 'no'}")
    print(f"missed limits: {missed}")
    return 1 if failed or missed else 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except RuntimeError as error:
        sys.exit(str(error))
