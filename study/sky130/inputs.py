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


def verdict(input_name, figures):
    """Word seen at the end of phi_a: d = 1, swap = 0 charges top_a to vref and holds out."""
    def near(value, target):
        return abs(value - target) < HALF_LSB

    top_a_held = near(figures["top_a"], figures["top_a_start"])
    out_held = near(figures["out"], figures["out_start"])
    if near(figures["top_a"], VREF) and out_held:
        return "old"
    if input_name == "d" and near(figures["top_a"], 0.0) and out_held:
        return "new"
    if input_name == "swap" and top_a_held and near(figures["out"], VREF):
        return "new"
    return "corrupt"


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
    print(f"{'corner':8} {'input':6} {'edge ns':>8} {'top_a V':>8} {'out V':>8} {'out moved mV':>12}  taken as")
    for corner in corners:
        vdd = CORNERS[corner]["vdd"]
        for edge in EDGES:
            for input_name in ("d", "swap"):
                if input_name == "d":
                    case = {"d_edge": f"{edge}n", "d_end": 0, "swap_edge": "0n", "swap_end": 0}
                else:
                    case = {"d_edge": "0n", "d_end": vdd, "swap_edge": f"{edge}n", "swap_end": vdd}
                figures = run(corner, f"{input_name}_{edge:+.2f}", case)

                taken = verdict(input_name, figures)
                failed += taken == "corrupt"
                print(f"{corner:8} {input_name:6} {edge:8.2f} {figures['top_a']:8.4f} {figures['out']:8.4f} "
                      f"{(figures['out'] - figures['out_start']) * 1e3:12.3f}  {taken}")
    print(f"corrupt cases: {failed}")
    return 1 if failed else 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except RuntimeError as error:
        sys.exit(str(error))
