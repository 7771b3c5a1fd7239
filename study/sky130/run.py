#!/usr/bin/env python3
"""Switch study for madpas_dac2c on SKY130: runs the decks at the locked corners and prints the tables."""

import json
import math
import re
import shutil
import sys
from collections import Counter
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from corners import CORNERS, VREF, header
from simulate import figures_from_log, ngspice

HERE = Path(__file__).resolve().parent
BUILD = HERE.parent.parent / "build" / "study" / "sky130"
JOBS = 3
NAMES = list(CORNERS)

C_NOMINAL = 1.2e-12
WIRING = 20e-15
T_PHASE = 23e-9
PERIOD = 50e-9
LSB = VREF / 1024
STEADY = 100e-9
SETTLED = ((3e-9, 23e-9), (28e-9, 48e-9))
OXIDE_LIMIT = 1.98
LOAD_LEVELS = ("0", "0.5", "1")
LEAK_FIGURES = ("low_vref", "low_share", "high_vss", "high_share")
RESULTS = ("cunit", "cplate", "levels", "ron", "load", "leak", "cell")

# transistors of cell.sp that the oxide check must see, 30 with the coupled shifter
SWITCH_DEVICES = ("xvss_a.xm", "xvss_b.xm", "xvref_a.xm", "xvref_b.xm", "xshare.xn", "xshare.xp",
                  "xgate_vss_a.xn", "xgate_vss_a.xp", "xgate_vss_b.xn", "xgate_vss_b.xp",
                  "xgate_share.xn", "xgate_share.xp")
SHIFTERS = ("xshift_share", "xshift_vref_a", "xshift_vref_b")
SHIFTER_DEVICES = {
    "shifter_coupled.spice": ("xdrive_x.xn", "xdrive_x.xp", "xdrive_y.xn", "xdrive_y.xp", "xmg", "xmh"),
    "shifter_plain.spice": ("xdrive_x.xn", "xdrive_x.xp"),
    "shifter_ideal.spice": (),
}
TRANSISTOR_MODELS = ("sky130_fd_pr__nfet_01v8", "sky130_fd_pr__pfet_01v8")
OTHER_MODELS = ("sky130_fd_pr__cap_mim_m3_1",)

# cell transients: shifter circuit and parameters that differ from sizes.spice
VARIANTS = {
    "chosen": ("shifter_coupled.spice", {}),
    "strong": ("shifter_coupled.spice", {"cg_share_w": 6, "cg_share_l": 6, "cg_vref_w": 6, "cg_vref_l": 6}),
    "weak": ("shifter_coupled.spice", {"cg_share_w": 2.5, "cg_share_l": 2.5, "cg_vref_w": 2.5, "cg_vref_l": 2.5}),
    "naive_y": ("shifter_coupled.spice", {"naive_y": 1}),
    "naive_y_late": ("shifter_coupled.spice", {"naive_y": 1, "skew": "0.2n"}),
    "ideal": ("shifter_ideal.spice", {"glow": -0.9}),
    "tenth": ("shifter_coupled.spice", {"share_n_nf": 1, "share_p_nf": 1}),
    "plain": ("shifter_plain.spice", {}),
}

# running ngspice

def run(deck, name, corner, params=None, shifter="shifter_coupled.spice", variant=None):
    folder = BUILD / name / corner
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    for source in (deck, "sizes.spice", "switches.spice"):
        shutil.copy(HERE / source, folder / source)
    shutil.copy(HERE / shifter, folder / "shifter.spice")
    (folder / "header.spice").write_text(header(corner, params))
    (folder / "variant.spice").write_text("".join(f".param {key}={value}\n" for key, value in (variant or {}).items()))
    return folder, ngspice(folder, deck)


def run_all(jobs):
    with ThreadPoolExecutor(JOBS) as pool:
        return list(pool.map(lambda job: run(**job), jobs))


def read_raw(path):
    content = path.read_bytes()
    if b"Binary:\n" not in content:
        raise RuntimeError(f"{path}: no binary data")
    head, data = content.split(b"Binary:\n", 1)
    head = head.decode()
    count = re.search(r"^No\. Variables:\s*(\d+)$", head, re.M)
    points = re.search(r"^No\. Points:\s*(\d+)$", head, re.M)
    names = re.search(r"^Variables:\n(.*)", head, re.S | re.M)
    if not (count and points and names and re.search(r"^Flags:\s*real$", head, re.M)):
        raise RuntimeError(f"{path}: header of a real binary raw file not found")
    names = [line.split()[1].lower() for line in names[1].split("\n") if line.strip()]
    names = [re.sub(r"^i\((.*)\)$", r"\1#branch", re.sub(r"^v\((.*)\)$", r"\1", name)) for name in names]

    # A file cut at a row boundary would still reshape, so the size must match the point count.
    size = int(points[1]) * len(names) * 8
    if len(names) != int(count[1]) or len(data) != size:
        raise RuntimeError(f"{path}: {len(names)} of {count[1]} variables and {len(data)} of {size} data bytes")
    columns = np.frombuffer(data, dtype=np.float64).reshape(-1, len(names))
    return {name: columns[:, index] for index, name in enumerate(names)}


# transistors of a deck, with subcircuits written out

def cards(paths):
    lines = []
    for path in paths:
        for line in path.read_text().split("\n"):
            if line.startswith("+") and lines:
                lines[-1] += " " + line[1:]
            elif line.strip() and not line.startswith("*"):
                lines.append(line)
    return lines


def transistors(folder, deck):
    subckts, top, current = {}, [], None
    for line in cards([folder / name for name in ("switches.spice", "shifter.spice", deck)]):
        words = line.split()
        if words[0].lower() == ".subckt":
            current = subckts.setdefault(words[1], {"ports": [w for w in words[2:] if "=" not in w], "body": []})
        elif words[0].lower() == ".ends":
            current = None
        elif words[0][0].lower() == "x":
            (current["body"] if current else top).append(words)
    found = []

    def expand(instances, prefix, nodes):
        for words in instances:
            name = prefix + words[0].lower()
            fields = [word for word in words[1:] if "=" not in word]
            if len(fields) < 2:
                raise RuntimeError(f"{deck}: instance {name} has no nodes or no model")
            *terminals, model = fields
            mapped = [nodes.get(node, node if node == "0" or not prefix else prefix + node) for node in terminals]
            if model in subckts:
                ports = subckts[model]["ports"]
                if len(terminals) != len(ports):
                    raise RuntimeError(f"{deck}: {name} has {len(terminals)} nodes, {model} has {len(ports)} ports")
                expand(subckts[model]["body"], name + ".", dict(zip(ports, mapped)))
            elif model in TRANSISTOR_MODELS:
                if len(terminals) != 4:
                    raise RuntimeError(f"{deck}: transistor {name} has {len(terminals)} nodes, not 4")
                found.append((name, *mapped))
            elif model not in OTHER_MODELS:
                raise RuntimeError(f"{deck}: {name} is of {model}, which is neither a subcircuit nor a known model")

    expand(top, "", {})
    return found


def expected_devices(shifter):
    return sorted(SWITCH_DEVICES + tuple(f"{name}.{device}" for name in SHIFTERS for device in SHIFTER_DEVICES[shifter]))


def check_devices(devices, shifter, where):
    expected = Counter(expected_devices(shifter))
    found = Counter(device[0] for device in devices)
    if found != expected:
        missing = sorted((expected - found).elements())
        extra = sorted((found - expected).elements())
        detail = "; ".join(text for text in (f"missing {', '.join(missing)}" if missing else "",
                                             f"not expected {', '.join(extra)}" if extra else "") if text)
        raise RuntimeError(f"{where}: {found.total()} transistors, the study expects {expected.total()} ({detail})")


def oxide(data, devices):
    """Largest |Vgs|, |Vgd|, |Vgb| per device, in the settled part of every phase and over every time point."""
    time = data["time"]
    keep = time >= STEADY
    clocks = np.arange(STEADY, time[-1] - 1e-12, PERIOD)
    windows = [(clock + first, clock + last) for clock in clocks for first, last in SETTLED]
    edges = np.array(windows).ravel()

    # every simulated point inside a window, and the window edges themselves
    inside = np.zeros_like(keep)
    for first, last in windows:
        inside |= (time >= first) & (time <= last)
    rows = []
    for name, drain, gate, source, body in devices:
        steady, peak = [], []
        for node in (source, drain, body):
            difference = np.abs(data[gate.lower()] - (data[node.lower()] if node != "0" else 0.0))
            settled = np.concatenate([difference[inside], np.interp(edges, time, difference)])
            steady.append(float(np.max(settled)))
            peak.append(float(np.max(difference[keep])))
        rows.append((name, *steady, *peak))
    return rows


def oxide_summary(rows):
    settled = lambda row: max(row[1:4])
    negative = [row for row in rows if re.search(r"xvref_|xshare\.xp|\.xmg|\.xmh", row[0])]
    return {"oxide": rows, "oxide_steady": max(map(settled, rows)), "oxide_peak": max(max(row[4:]) for row in rows),
            "oxide_worst": max(rows, key=settled)[0], "oxide_negative": max(map(settled, negative))}


def check_oxide(chosen):
    corner = max(chosen, key=lambda c: chosen[c]["oxide_steady"])
    worst = chosen[corner]["oxide_steady"]

    # Only float noise is let through, because a gate driven to exactly vdd at ff comes out at 1.98 V plus 2e-16.
    if worst > OXIDE_LIMIT + 1e-12:
        raise RuntimeError(f"settled gate-oxide voltage {worst:.4f} V on {chosen[corner]['oxide_worst']} at {corner} "
                           f"is over {OXIDE_LIMIT} V")


# cell transient

def at(data, node, time):
    return float(np.interp(time, data["time"], data[node]))


def phase_start(clock, phase):
    return clock * PERIOD + (1.05e-9 if phase == "a" else 26.05e-9)


def settling(data, clock, phase, residual, half=False):
    """Fitted time constant between 10 % and 0.1 % of the step, and the residual just before turn-off."""
    start = phase_start(clock, phase)
    end = start + T_PHASE - 0.05e-9
    window = (data["time"] >= start) & (data["time"] <= end)
    times, values = data["time"][window], np.abs(residual(data)[window])
    initial = values[0]
    crossings = []
    for fraction in (1e-1, 1e-3):
        below = np.nonzero(values < fraction * initial)[0]
        crossings.append(times[below[0]] if below.size else math.nan)
    if not initial > 0:
        raise RuntimeError(f"no step to settle in phase {phase} of clock {clock}")

    # None, not NaN or infinity, where the step never reached 0.1 % or the residual is exactly zero
    tau = None if math.isnan(crossings[1]) else (crossings[1] - crossings[0]) / math.log(100)
    final = float(np.interp(end, times, values))
    return {"step": float(initial), "residual_lsb": final / LSB / (2 if half else 1),
            "tau_ns": None if tau is None else tau * 1e9, "ratio": None if tau is None else T_PHASE / tau,
            "effective": math.log(initial / final) if final > 0 else None}


def shifter_figures(data, gate, drive, clocks, phase):
    latch = drive[:-1] + "h"
    lows, ends, falls, restores, ks, highs, latches = [], [], [], [], [], [], []
    for clock in clocks:
        start = phase_start(clock, phase)
        end = start + T_PHASE
        before = at(data, gate, start - 0.5e-9)
        window = (data["time"] >= start) & (data["time"] <= start + 3e-9)
        times, level = data["time"][window], data[gate][window]
        low = float(level.min())
        drop = before - low
        t90 = times[np.nonzero(level < before - 0.1 * drop)[0][0]]
        t10 = times[np.nonzero(level < before - 0.9 * drop)[0][0]]
        swing = at(data, drive, start - 0.5e-9) - float(data[drive][window].min())
        after = (data["time"] >= end) & (data["time"] <= end + 5e-9)
        back = np.nonzero(np.abs(data[gate][after] - before) < 10e-3)[0]
        lows.append(low)
        ends.append(at(data, gate, end - 0.05e-9))
        falls.append(t10 - t90)
        restores.append(data["time"][after][back[0]] - end if back.size else math.inf)
        ks.append(drop / swing)
        highs.append(before)
        latches.append(at(data, latch, start - 12.5e-9))
    return {"high": min(highs), "low": min(lows), "end": max(ends), "k": min(ks), "h_low": max(latches),
            "fall_ns": max(falls) * 1e9, "restore_ns": max(restores) * 1e9}


def cell_figures(folder, corner, shifter="shifter_coupled.spice"):
    data = read_raw(folder / "cell.raw")
    vdd = CORNERS[corner]["vdd"]
    figures = {
        "vss": settling(data, 2, "a", lambda d: d["top_a"]),
        "charge": settling(data, 3, "a", lambda d: VREF - d["top_a"]),
        "share": settling(data, 3, "b", lambda d: d["top_a"] - d["top_b"], half=True),
        "share_075": settling(data, 4, "b", lambda d: d["top_a"] - d["top_b"], half=True),
    }
    start = phase_start(3, "a")
    figures["held_drift_lsb"] = abs(at(data, "top_b", start + T_PHASE - 0.05e-9) - at(data, "top_b", start - 0.5e-9)) / LSB
    if "xshift_share.x" in data:
        figures["shifter_share"] = shifter_figures(data, "gate_share_p", "xshift_share.x", range(2, 10), "b")
        figures["shifter_vref"] = shifter_figures(data, "gate_vref_a", "xshift_vref_a.x", (3, 5), "a")
    else:
        figures["shifter_share"] = {"end": at(data, "gate_share_p", phase_start(3, "b") + 20e-9)}
        figures["shifter_vref"] = {"end": at(data, "gate_vref_a", phase_start(3, "a") + 20e-9)}
    keep = data["time"] >= STEADY
    span = data["time"][keep]
    average = lambda source: -float(np.trapezoid(data[f"{source}#branch"][keep], span)) / (span[-1] - span[0])
    power = {source: vdd * average(source) * 1e6 for source in ("vdd_share", "vdd_vref_a", "vdd_vref_b", "vdd_gates")}
    power["shifters"] = power["vdd_share"] + power["vdd_vref_a"] + power["vdd_vref_b"]
    power["vref_shift"] = VREF * average("vref_shift") * 1e6
    power["vref"] = VREF * average("vref") * 1e6
    figures["power_uw"] = power
    devices = transistors(folder, "cell.sp")
    check_devices(devices, shifter, f"{folder} cell.sp")
    figures.update(oxide_summary(oxide(data, devices)))
    return figures


# on-resistance and plate load

RON_NAMES = ["plain", "ideal", "shifted", "share", "share_plain", "vref_switch", "vss_switch", "vref_current", "vss_current"]


def ron_figures(folder):
    path = folder / "ron.txt"
    try:
        data = np.loadtxt(path, ndmin=2)
    except ValueError as error:
        raise RuntimeError(f"{path}: {error}") from None
    if data.shape[0] < 2 or data.shape[1] != 2 * len(RON_NAMES) or np.isnan(data).any():
        raise RuntimeError(f"{path}: {data.shape[0]} rows of {data.shape[1]} columns, or a value that is not a number")
    vin = data[:, 0]
    if np.any(data[:, ::2] != vin[:, None]) or vin[0] != 0 or not math.isclose(vin[-1], VREF):
        raise RuntimeError(f"{path}: the sweep does not run from 0 to {VREF} V in every column")
    columns = {name: data[:, 2 * index + 1] for index, name in enumerate(RON_NAMES)}
    figures = {}
    for name in RON_NAMES[:7]:
        index = int(np.argmax(columns[name]))
        figures[name] = {"peak": float(columns[name][index]), "at": float(vin[index]),
                         "at_0": float(columns[name][0]), "at_vref": float(columns[name][-1])}
    for name, across in (("vref_chord", VREF - vin), ("vss_chord", vin)):
        current = columns[name.replace("chord", "current")]
        use = across > 5e-3
        chord = across[use] / current[use]
        index = int(np.argmax(chord))
        figures[name] = {"peak": float(chord[index]), "at": float(vin[use][index])}
    return figures


def load_figures(log, where="cload"):
    return max(figures_from_log(log, [f"cload_at_{level}" for level in LOAD_LEVELS], where).values())


# tables, in the form doc/design.rst quotes them

TITLE_SUFFIX = " (``make -C study/sky130``)"
LABELS = {
    "chosen": "Chosen", "strong": "Cg 6 x 6 um", "weak": "Cg 2.5 x 2.5 um", "naive_y": "Y = not X",
    "naive_y_late": "Y = not X, 0.2 ns late", "ideal": "Ideal -0.9 V", "tenth": "Share gate at a tenth",
    "plain": "Plain gates",
}


def table(title, header_row, rows):
    columns = list(zip(*([header_row] + rows)))
    widths = [max(len(str(cell)) for cell in column) for column in columns]
    rule = "  ".join("=" * width for width in widths)
    line = lambda row: "  ".join(str(cell).ljust(width) for cell, width in zip(row, widths)).rstrip()
    body = [rule, line(header_row), rule] + [line(row) for row in rows] + [rule]
    return "\n".join([f".. table:: {title}{TITLE_SUFFIX}", ""] + ["   " + text for text in body]) + "\n"


def ohms(value):
    for scale, prefix in ((1e9, "G"), (1e6, "M"), (1e3, "k"), (1, "")):
        if abs(value) >= scale:
            return f"{value / scale:.3g} {prefix}Ohm"
    return f"{value:.3g} Ohm"


def lsb(value):
    return f"{value:.3f}" if value >= 1e-3 else "< 0.001"


def nanoamps(value):
    return f"{value * 1e9:.3g}" if value > 1e-11 else "< 0.01"


def fitted(step):
    """The fitted ratio, or ln(step / residual) where the step never reached 0.1 %."""
    figure = step["effective"] if step["ratio"] is None else step["ratio"]
    if figure is None:
        raise RuntimeError("a step has neither a fitted ratio nor a residual")
    return f"{figure:.2f}"


def render(results):
    cunit, cplate, ron, load, leak, cell = (results[key] for key in ("cunit", "cplate", "ron", "load", "leak", "cell"))
    chosen = cell["chosen"]
    total = {c: cplate[c] + load[c] + WIRING for c in NAMES}
    ratio = lambda resistance, c, share: T_PHASE / (resistance * total[c] / (2 if share else 1))
    per_corner = lambda function: [function(c) for c in NAMES]
    out = []

    out.append(table("Plate capacitance", ["Corner", "7 um unit (fF)", "C (pF)", "Switches (fF)", "Wiring (fF)",
                                           "C + Cload (pF)"],
                     [[c, f"{cunit[c] * 1e15:.2f}", f"{cplate[c] * 1e12:.3f}", f"{load[c] * 1e15:.1f}",
                       f"{WIRING * 1e15:.0f}", f"{total[c] * 1e12:.3f}"] for c in NAMES]))

    labels = [("plain", "(i) 1 / 2 um gate, gates 0 / vdd"), ("ideal", "(ii) 1 / 2 um gate, PMOS gate at -0.9 V"),
              ("shifted", "(iii) 1 / 2 um gate, PMOS gate from shifter"), ("share", "Chosen share gate, shifter"),
              ("share_plain", "Chosen share gate, gates 0 / vdd"), ("vref_switch", "(iv) vref PMOS, shifter"),
              ("vss_switch", "(v) vss NMOS")]
    out.append(table("Peak on-resistance and where it peaks", ["Switch"] + NAMES, [
        [label] + per_corner(lambda c: f"{ohms(ron[c][name]['peak'])} at {ron[c][name]['at']:.3f} V")
        for name, label in labels]))
    out.append(table("PMOS gate level used in rows (iii) and (iv), in V", ["Shifter"] + NAMES, [
        ["share"] + per_corner(lambda c: f"{results['levels'][c]['gshare']:.3f}"),
        ["vref"] + per_corner(lambda c: f"{results['levels'][c]['gvref']:.3f}")]))
    out.append(table("vref and vss switches from their own rail", ["Figure"] + NAMES, [
        ["vref PMOS at vref"] + per_corner(lambda c: ohms(ron[c]["vref_switch"]["at_vref"])),
        ["vref PMOS chord, plate at 0 V"] + per_corner(lambda c: ohms(ron[c]["vref_chord"]["peak"])),
        ["vss NMOS at 0 V"] + per_corner(lambda c: ohms(ron[c]["vss_switch"]["at_0"])),
        ["vss NMOS chord, plate at vref"] + per_corner(lambda c: ohms(ron[c]["vss_chord"]["peak"]))]))

    out.append(table("t_phase / tau at 23 ns", ["Switch and source"] + NAMES, [
        ["Share gate, DC, peak Ron"] + per_corner(lambda c: f"{ratio(ron[c]['share']['peak'], c, True):.2f}"),
        ["Share gate, transient to 0.75 V"] + per_corner(lambda c: fitted(chosen[c]["share_075"])),
        ["Share gate, transient to 0.5 V"] + per_corner(lambda c: fitted(chosen[c]["share"])),
        ["vref PMOS, DC, Ron at vref"] + per_corner(lambda c: f"{ratio(ron[c]['vref_switch']['at_vref'], c, False):.2f}"),
        ["vref PMOS, transient 0 to vref"] + per_corner(lambda c: fitted(chosen[c]["charge"])),
        ["vss NMOS, DC, Ron at 0 V"] + per_corner(lambda c: f"{ratio(ron[c]['vss_switch']['at_0'], c, False):.2f}"),
        ["vss NMOS, transient 1 V to 0"] + per_corner(lambda c: fitted(chosen[c]["vss"]))]))
    steps = [("vss", "vss, 1 V to 0"), ("charge", "charge, 0 to vref"), ("share", "share, 1 V apart, to 0.5 V"),
             ("share_075", "share, 0.5 V apart, to 0.75 V")]
    rows = [[label] + per_corner(lambda c: lsb(chosen[c][step]["residual_lsb"])) for step, label in steps]
    rows.append(["held plate, other one charged"] + per_corner(lambda c: lsb(chosen[c]["held_drift_lsb"])))
    out.append(table("Residual at the end of the phase, in LSB of 0.977 mV", ["Step"] + NAMES, rows))

    rows = []
    for shifter, label in (("shifter_share", "Share"), ("shifter_vref", "vref")):
        for key, text in (("high", "G off level (V)"), ("low", "G lowest (V)"), ("end", "G at end of phase (V)"),
                          ("k", "k"), ("h_low", "H during refresh (V)"), ("fall_ns", "G fall, 90 to 10 % (ns)"),
                          ("restore_ns", "G restore, to 10 mV (ns)")):
            digits = 2 if key.endswith("_ns") else 3
            rows.append([f"{label}, {text}"] + per_corner(lambda c: f"{chosen[c][shifter][key]:.{digits}f}"))
    out.append(table("Coupled shifters with the chosen sizes", ["Shifter and figure"] + NAMES, rows))
    out.append(table("Largest gate-oxide voltage, in V", ["Figure"] + NAMES, [
        ["Largest, settled"] + per_corner(lambda c: f"{chosen[c]['oxide_steady']:.3f}"),
        ["Device"] + per_corner(lambda c: chosen[c]["oxide_worst"]),
        ["Largest on Mg, Mh and switch PMOS, settled"] + per_corner(lambda c: f"{chosen[c]['oxide_negative']:.3f}"),
        ["Largest at any time"] + per_corner(lambda c: f"{chosen[c]['oxide_peak']:.3f}")]))
    supplies = [("vdd_share", "Share shifter (vdd)"), ("vdd_vref_a", "vref shifter of top_a (vdd)"),
                ("vdd_vref_b", "vref shifter of top_b (vdd)"), ("shifters", "Three shifters (vdd)"),
                ("vdd_gates", "NMOS gate inverters (vdd)"), ("vref_shift", "Shifter latches (vref)"),
                ("vref", "Plates (vref)")]
    out.append(table("Average power, in uW", ["Supply"] + NAMES, [
        [label] + per_corner(lambda c: f"{chosen[c]['power_uw'][source]:.2f}") for source, label in supplies]))

    drives = [variant for variant in VARIANTS if variant != "plain"]
    out.append(table("Share step to 0.75 V, t_phase / tau and residual in LSB", ["Drive"] + NAMES, [
        [LABELS[v]] + per_corner(lambda c: f"{fitted(cell[v][c]['share_075'])}, {lsb(cell[v][c]['share_075']['residual_lsb'])}")
        for v in drives]))
    out.append(table("Charge step, t_phase / tau and residual in LSB", ["Drive"] + NAMES, [
        [LABELS[v]] + per_corner(lambda c: f"{fitted(cell[v][c]['charge'])}, {lsb(cell[v][c]['charge']['residual_lsb'])}")
        for v in VARIANTS]))
    out.append(table("PMOS gate at the end of the phase, share / vref, in V", ["Drive"] + NAMES, [
        [LABELS[v]] + per_corner(lambda c: f"{cell[v][c]['shifter_share']['end']:.3f} / {cell[v][c]['shifter_vref']['end']:.3f}")
        for v in drives]))
    power = lambda v, c: "ideal" if v == "ideal" else f"{cell[v][c]['power_uw']['shifters']:.2f}"
    out.append(table("Largest settled gate-oxide voltage (V) and shifter power from vdd (uW)", ["Drive"] + NAMES, [
        [LABELS[v]] + per_corner(lambda c: f"{cell[v][c]['oxide_steady']:.3f}, {power(v, c)}") for v in VARIANTS]))

    drift = lambda c, level: lsb(sum(v for k, v in leak[c].items() if k.startswith(level)) * T_PHASE / total[c] / LSB)
    out.append(table("Leakage into a held plate, other plate at the opposite rail", ["Held plate and figure"] + NAMES, [
        ["0 V, vref PMOS (nA)"] + per_corner(lambda c: nanoamps(leak[c]["low_vref"])),
        ["0 V, share gate (nA)"] + per_corner(lambda c: nanoamps(leak[c]["low_share"])),
        ["0 V, drift in 23 ns (LSB)"] + per_corner(lambda c: drift(c, "low")),
        ["vref, vss NMOS (nA)"] + per_corner(lambda c: nanoamps(leak[c]["high_vss"])),
        ["vref, share gate (nA)"] + per_corner(lambda c: nanoamps(leak[c]["high_share"])),
        ["vref, drift in 23 ns (LSB)"] + per_corner(lambda c: drift(c, "high"))]))

    rows = [[c, name] + [f"{value:.3f}" for value in values] for c in NAMES for name, *values in chosen[c]["oxide"]]
    out.append(table("Gate oxide per device, chosen, in V", ["Corner", "Device", "Vgs", "Vgd", "Vgb", "Vgs peak",
                                                             "Vgd peak", "Vgb peak"], rows))
    return "\n".join(out)


# results file

def not_finite(tree, path=""):
    """Path and value of every figure in tree that is infinite or not a number."""
    if isinstance(tree, dict):
        branches = tree.items()
    elif isinstance(tree, (list, tuple)):
        branches = enumerate(tree)
    else:
        return [(path, tree)] if isinstance(tree, float) and not math.isfinite(tree) else []
    found = []
    for key, branch in branches:
        found += not_finite(branch, f"{path}.{key}" if path else str(key))
    return found


def check_finite(results, where):
    bad = not_finite(results)
    if bad:
        listed = ", ".join(f"{path} is {value}" for path, value in bad[:5])
        more = f" and {len(bad) - 5} more" if len(bad) > 5 else ""
        raise RuntimeError(f"{where}: {listed}{more}, not a finite figure")


def write_results(path, results):
    check_finite(results, path.name)
    path.write_text(json.dumps(results, indent=1, allow_nan=False))


def read_results(path):
    if not path.is_file():
        raise RuntimeError(f"{path.name} was not written, run the study first")
    try:
        results = json.loads(path.read_text(), parse_constant=float)
    except json.JSONDecodeError as error:
        raise RuntimeError(f"{path.name} is not valid JSON ({error})") from None
    missing = [key for key in RESULTS if not isinstance(results, dict) or key not in results]
    if missing:
        raise RuntimeError(f"{path.name} lacks {', '.join(missing)}")
    check_finite(results, path.name)
    return results


def tables():
    report = render(read_results(BUILD / "results.json"))
    (BUILD / "tables.rst").write_text(report)
    print(report)


def main():
    if BUILD.exists():
        shutil.rmtree(BUILD)
    BUILD.mkdir(parents=True)

    # plate capacitance from the 7 um unit
    done = run_all([{"deck": "mim.sp", "name": "mim", "corner": c} for c in NAMES])
    cunit = {c: figures_from_log(log, ["cunit"], folder)["cunit"] for c, (folder, log) in zip(NAMES, done)}
    cplate = {c: C_NOMINAL * cunit[c] / cunit["tt"] for c in NAMES}

    # cell transients
    jobs = [{"deck": "cell.sp", "name": f"cell_{variant}", "corner": c, "params": {"cplate": cplate[c], "wiring": WIRING},
             "shifter": shifter, "variant": params} for variant, (shifter, params) in VARIANTS.items() for c in NAMES]
    cell = {}
    for job, (folder, _) in zip(jobs, run_all(jobs)):
        cell.setdefault(job["name"][5:], {})[job["corner"]] = cell_figures(folder, job["corner"], job["shifter"])

    # on-resistance at the gate levels the chosen shifters reach, and the plate load
    levels = {c: {"gshare": cell["chosen"][c]["shifter_share"]["end"],
                  "gvref": cell["chosen"][c]["shifter_vref"]["end"]} for c in NAMES}
    done = run_all([{"deck": "ron.sp", "name": "ron", "corner": c, "params": levels[c]} for c in NAMES])
    ron = {c: ron_figures(folder) for c, (folder, _) in zip(NAMES, done)}
    done = run_all([{"deck": "cload.sp", "name": "cload", "corner": c} for c in NAMES])
    load = {c: load_figures(log, folder) for c, (folder, log) in zip(NAMES, done)}

    # leakage of the off switches
    off = {c: {"goff_share": cell["chosen"][c]["shifter_share"]["high"],
               "goff_vref": cell["chosen"][c]["shifter_vref"]["high"]} for c in NAMES}
    done = run_all([{"deck": "leak.sp", "name": "leak", "corner": c, "params": off[c]} for c in NAMES])
    leak = {c: figures_from_log(log, LEAK_FIGURES, folder) for c, (folder, log) in zip(NAMES, done)}

    results = {"cunit": cunit, "cplate": cplate, "levels": levels, "ron": ron, "load": load, "leak": leak, "cell": cell}
    write_results(BUILD / "results.json", results)
    report = render(results)
    (BUILD / "tables.rst").write_text(report)
    print(report)
    check_oxide(cell["chosen"])


if __name__ == "__main__":
    if sys.argv[1:] not in ([], ["--tables"]):
        sys.exit("usage: run.py [--tables]")
    try:
        tables() if sys.argv[1:] else main()
    except RuntimeError as error:
        sys.exit(str(error))
