"""Delta and top-plate coupling of madpas_dac2c from its extracted capacitances."""

import argparse
import math
import os
import re
import sys
from pathlib import Path

MIM = "sky130_fd_pr__cap_mim_m3_1"
PLATES = ("top_a", "out")
CELL = "madpas_dac2c"
DELTA_MAX_PCT = 0.2
CC_MAX_FF = 0.25
FF = 1e-15

# exit status
DELTA_FAILS = 1
CANNOT_RUN = 2
CC_ALONE_FAILS = 3

# Nets that do not move between phi_a and phi_b. Node 0 and gnd are the
# simulator's ground, so a testbench that ties vss there still counts.
GROUNDS = ("vss", "vdd", "vref", "0", "gnd")

SCALE = {
    "t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "mil": 25.4e-6,
    "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15, "a": 1e-18,
}
NUMBER = re.compile(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|mil|[tgkmunpfa])?[a-z]*")
C_PARAMETERS = {"c", "m", "ic", "tc1", "tc2", "temp", "dtemp"}
MIM_PARAMETERS = {"w", "l", "m", "mult", "mf"}

# a quoted or braced expression stays one word
WORD = re.compile(r"(?:[^\s'{]|'[^']*'|\{[^}]*\})+")

# smallest unit side we accept as a size in um
MIN_SIDE_UM = 0.5


class NetlistError(Exception):
    pass


def number(text, where):
    match = NUMBER.fullmatch(text.lower())
    if not match:
        raise NetlistError(f"{where}: '{text}' is not a number")
    value = float(match.group(1))
    if match.group(2):
        value *= SCALE[match.group(2)]
    if not math.isfinite(value):
        raise NetlistError(f"{where}: '{text}' is not a finite number")
    return value


# kit model

def mim_model(pdk_root):
    """Area coefficient (F/um2) and edge growth (um) of cap_mim_m3_1 at the typical corner."""
    if not pdk_root:
        raise NetlistError("PDK_ROOT is not set")
    combined = Path(pdk_root) / "sky130A" / "libs.tech" / "combined"
    try:
        library = (combined / "sky130.lib.spice").read_text()
        models = (combined / "continuous" / "models_capacitors.spice").read_text()
    except OSError as error:
        raise NetlistError(f"cannot read the sky130 models: {error}") from None

    block = re.search(r"^\.lib\s+tt\s*$(.*?)^\.endl", library, re.M | re.S)
    if not block:
        raise NetlistError("sky130.lib.spice has no .lib tt section")
    corner = re.search(r"^\.param\s+corner_factor\s*=\s*(\S+)", block.group(1), re.M)
    include = re.search(r"^\.include\s+(\S*parameters_cap_\w+\.spice)", block.group(1), re.M)
    if not corner or not include:
        raise NetlistError("the tt section names no corner_factor or capacitor parameters")
    corner_factor = float(corner.group(1))
    try:
        parameters = (combined / include.group(1)).read_text()
    except OSError as error:
        raise NetlistError(f"cannot read the sky130 models: {error}") from None

    def parameter(name):
        found = re.search(
            rf"^\.param\s+{name}\s*=\s*\{{\s*([-+.\deE]+)\s*\+\s*corner_factor\s*\*\s*([-+.\deE]+)\s*\}}",
            parameters, re.M)
        if not found:
            raise NetlistError(f"{include.group(1)} has no {name} of the expected form")
        return float(found.group(1)) + corner_factor * float(found.group(2))

    # the formula must still be C = ca * (w + dw) * (l + dw)
    subckt = re.search(rf"^\.subckt\s+{MIM}\b(.*?)^\.ends", models, re.M | re.S)
    body = re.sub(r"\s+", "", subckt.group(1)) if subckt else ""
    for piece in ("wc={w+sw_cap_mim_dw*1e6}", "lc={l+sw_cap_mim_dw*1e6}", "carea={sw_cap_mim_ca*wc*lc*"):
        if piece not in body:
            raise NetlistError(f"the kit's {MIM} model is not of the form ca*(w+dw)*(l+dw)")

    return parameter("sw_cap_mim_ca"), parameter("sw_cap_mim_dw") * 1e6


def mim_mismatch(pdk_root):
    """sw_mm_cmim of the kit: sigma(dC/C) of one unit is sw_mm_cmim / sqrt((w + dw)(l + dw) / um2)."""
    if not pdk_root:
        raise NetlistError("PDK_ROOT is not set")
    continuous = Path(pdk_root) / "sky130A" / "libs.tech" / "combined" / "continuous"
    try:
        parameters = (continuous / "models_global.spice").read_text()
        models = (continuous / "models_capacitors.spice").read_text()
    except OSError as error:
        raise NetlistError(f"cannot read the sky130 models: {error}") from None

    found = re.search(r"^\+?\s*sw_mm_cmim\s*=\s*([-+.\deE]+)\s*(?:;.*)?$", parameters, re.M)
    if not found:
        raise NetlistError("models_global.spice gives no sw_mm_cmim")
    subckt = re.search(rf"^\.subckt\s+{MIM}\b(.*?)^\.ends", models, re.M | re.S)
    body = re.sub(r"\s+", "", subckt.group(1)) if subckt else ""
    if "*(1+mismatch_factor*MC_MM_SWITCH*AGAUSS(0,1.0,1)*sw_mm_cmim/sqrt(wc*lc*mult))" not in body:
        raise NetlistError(f"the kit's {MIM} mismatch term is not of the form sw_mm_cmim / sqrt(wc lc mult)")
    value = float(found.group(1))
    if not 0 < value < 1:
        raise NetlistError(f"sw_mm_cmim = {value:g} is not a fraction")
    return value


def delta_sigma(units, mim, mismatch, plates=PLATES, grounds=GROUNDS):
    """sigma of delta = (C11 - C12) / (C11 + C12) from the random mismatch of the MIM units on the plates."""
    area, grow = mim
    capacitance = {plate: 0.0 for plate in plates}
    variance = {plate: 0.0 for plate in plates}
    for first, second, width, length, count in units:
        for plate, other in ((first, second), (second, first)):
            if plate in capacitance and other in grounds:
                side_area = (width + grow) * (length + grow)
                unit = area * side_area
                capacitance[plate] += count * unit
                variance[plate] += count * (unit * mismatch / math.sqrt(side_area)) ** 2
    c11, c12 = (capacitance[plate] for plate in plates)
    if c11 <= 0 or c12 <= 0:
        raise NetlistError("a plate has no MIM unit to an AC ground")
    var11, var12 = (variance[plate] for plate in plates)
    return 2 * math.sqrt(c12**2 * var11 + c11**2 * var12) / (c11 + c12) ** 2


# netlist reading

def logical_lines(path):
    try:
        text = Path(path).read_text()
    except FileNotFoundError:
        raise NetlistError(f"{path}: no such file") from None
    except UnicodeDecodeError:
        raise NetlistError(f"{path}: not a text netlist") from None
    except OSError as error:
        raise NetlistError(f"{path}: {error.strerror}") from None
    if "\0" in text:
        raise NetlistError(f"{path}: not a text netlist")

    lines = []
    for line_number, raw in enumerate(text.splitlines(), 1):
        line = re.split(r"\s[$;]", raw.strip(), maxsplit=1)[0].strip().lower()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise NetlistError(f"{path}:{line_number}: continuation with no line before it")
            lines[-1][1] += " " + line[1:]
            continue
        lines.append([line_number, line])
    return [(line_number, re.sub(r"\s*=\s*", "=", line)) for line_number, line in lines]


def cell_body(path, cell):
    """Element lines of the cell's subcircuit, or of the top level when there is none."""
    top, bodies, current = [], {}, None
    for line_number, line in logical_lines(path):
        words = WORD.findall(line)
        if re.sub(r"\s", "", "".join(words)) != re.sub(r"\s", "", line):
            raise NetlistError(f"{path}:{line_number}: unbalanced quote or brace")
        if words[0] == ".subckt":
            if current is not None:
                raise NetlistError(f"{path}:{line_number}: .subckt inside .subckt {current}")
            if len(words) < 2:
                raise NetlistError(f"{path}:{line_number}: .subckt without a name")
            current = words[1]
            bodies[current] = []
        elif words[0] == ".ends":
            if current is None:
                raise NetlistError(f"{path}:{line_number}: .ends without .subckt")
            current = None
        elif words[0] in (".include", ".inc", ".lib"):
            raise NetlistError(f"{path}:{line_number}: includes another file, which this check does not follow")
        elif current is None:
            top.append((line_number, words))
        else:
            bodies[current].append((line_number, words))
    if current is not None:
        raise NetlistError(f"{path}: .subckt {current} has no .ends")

    if cell in bodies:
        body = bodies[cell]
    elif not bodies:
        body = top
    else:
        raise NetlistError(f"{path}: no .subckt {cell}")
    for line_number, words in body:
        if words[0].startswith("x") and len(words) > 1:
            model = instance_model(words)
            if model in bodies:
                raise NetlistError(f"{path}:{line_number}: instance of {model}, the netlist is not flat")
    return body


def split_parameters(words):
    positional, parameters = [], {}
    for word in words:
        if "=" in word:
            key, _, value = word.partition("=")
            if not key or not value:
                raise NetlistError(f"'{word}' is not a parameter")
            parameters[key] = value
        elif parameters:
            raise NetlistError(f"'{word}' follows the parameters")
        else:
            positional.append(word)
    return positional, parameters


def instance_model(words):
    positional, _ = split_parameters(words[1:])
    return positional[-1] if positional else ""


def capacitors(path, mim, cell=CELL, units=None):
    """(node, node, farads) for every C element and every MIM unit of the cell.

    units, where given, also receives (node, node, w, l, count) of every MIM instance.
    """
    area, grow = mim
    found = []
    for line_number, words in cell_body(path, cell):
        where = f"{path}:{line_number}"
        kind = words[0][0]
        if kind not in "cx":
            continue
        try:
            positional, parameters = split_parameters(words[1:])
        except NetlistError as error:
            raise NetlistError(f"{where}: {error}") from None

        if kind == "c":
            if len(positional) < 2:
                raise NetlistError(f"{where}: capacitor {words[0]} needs two nodes")
            unknown = set(parameters) - C_PARAMETERS
            if unknown:
                raise NetlistError(f"{where}: capacitor {words[0]} has unknown parameter {sorted(unknown)[0]}")
            if len(positional) == 3 and "c" not in parameters:
                value = number(positional[2], where)
            elif len(positional) == 2 and "c" in parameters:
                value = number(parameters["c"], where)
            else:
                raise NetlistError(f"{where}: capacitor {words[0]} has no plain value")
            value *= number(parameters.get("m", "1"), where)
            if value < 0:
                raise NetlistError(f"{where}: capacitor {words[0]} is negative")
            found.append((positional[0], positional[1], value))

        elif kind == "x" and positional and positional[-1] == MIM:
            if len(positional) != 3:
                raise NetlistError(f"{where}: {MIM} {words[0]} needs exactly two nodes")
            unknown = set(parameters) - MIM_PARAMETERS
            if unknown:
                raise NetlistError(f"{where}: {MIM} {words[0]} has unknown parameter {sorted(unknown)[0]}")
            if "w" not in parameters or "l" not in parameters:
                raise NetlistError(f"{where}: {MIM} {words[0]} has no w or l")
            width = number(parameters["w"], where)
            length = number(parameters["l"], where)
            if min(width, length) < MIN_SIDE_UM:
                raise NetlistError(f"{where}: {MIM} {words[0]} w={width:g} l={length:g} is not a size in um")
            if number(parameters.get("mf", "1"), where) != 1:
                raise NetlistError(f"{where}: {MIM} {words[0]} has mf other than 1, which the kit model ignores")

            # The kit model takes mult into its mismatch term only, so ngspice
            # gives one unit for mult=5. We refuse it rather than guess what was meant.
            if number(parameters.get("mult", "1"), where) != 1:
                raise NetlistError(f"{where}: {MIM} {words[0]} has mult other than 1, "
                                   "which the kit model does not count as units")
            count = number(parameters.get("m", "1"), where)
            if count < 1 or count != int(count):
                raise NetlistError(f"{where}: {MIM} {words[0]} has m={count:g}, not a whole number of units")
            found.append((positional[0], positional[1], area * (width + grow) * (length + grow) * count))
            if units is not None:
                units.append((positional[0], positional[1], width, length, int(count)))

        elif kind == "x" and positional and "cap" in positional[-1]:
            if set(positional[:-1]) & set(PLATES):
                raise NetlistError(f"{where}: {positional[-1]} on a plate is not a device this check knows")
    return found


# figures

def figures(elements, plates=PLATES, grounds=GROUNDS, out_load=0.0):
    """C11 and C12 to the AC grounds, delta and Cc; out_load is the following stage's input on C12."""
    if not (math.isfinite(out_load) and out_load >= 0):
        raise NetlistError(f"the load on {plates[1]} must be a capacitance of at least 0 F (got {out_load})")
    plate_a, plate_b = plates
    touched = {node for first, second, _ in elements for node in (first, second)}
    for plate in plates:
        if plate not in touched:
            raise NetlistError(f"no capacitor on plate {plate}")

    to_ground = {plate: 0.0 for plate in plates}
    to_other = {plate: 0.0 for plate in plates}
    coupling = 0.0
    for first, second, value in elements:
        pair = {first, second}
        if pair == {plate_a, plate_b}:
            coupling += value
            continue
        for plate in plates:
            if plate not in pair or first == second:
                continue
            other = second if first == plate else first
            if other in grounds:
                to_ground[plate] += value
            else:
                to_other[plate] += value

    c11, c12 = to_ground[plate_a], to_ground[plate_b] + out_load
    if c11 + c12 <= 0:
        raise NetlistError("the plates have no capacitance to an AC ground")
    delta = (c11 - c12) / (c11 + c12)
    return {
        "c11_ff": c11 / FF,
        "c12_ff": c12 / FF,
        "delta_pct": 100 * delta,
        "delta_abs_pct": 100 * abs(delta),
        "cc_ff": coupling / FF,
        "c11_other_ff": to_other[plate_a] / FF,
        "c12_other_ff": to_other[plate_b] / FF,
    }


def verdict(result, delta_max_pct=DELTA_MAX_PCT, cc_max_ff=CC_MAX_FF):
    """Figures over their limits, as {"delta" or "cc": text}."""
    over = {}
    if not result["delta_abs_pct"] <= delta_max_pct:
        over["delta"] = f"delta_abs_pct {result['delta_abs_pct']:.6f} over {delta_max_pct:g} %"
    if not result["cc_ff"] <= cc_max_ff:
        over["cc"] = f"cc_ff {result['cc_ff']:.4f} over {cc_max_ff:g} fF"
    return over


def exit_status(over):
    if "delta" in over:
        return DELTA_FAILS
    return CC_ALONE_FAILS if over else 0


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="python3 -m madpas.benches.extracted",
        description="C11, C12, delta and the coupling Cc between the plates of an extracted netlist.",
        epilog=f"exit status: 0 both within limits, {DELTA_FAILS} delta over its limit (whatever Cc), "
               f"{CC_ALONE_FAILS} Cc alone over its budget, {CANNOT_RUN} the netlist or the kit cannot be read")
    parser.add_argument("netlist")
    parser.add_argument("--cell", default=CELL)
    parser.add_argument("--ground", action="append", default=[], metavar="NET",
                        help="another net to count as an AC ground")
    parser.add_argument("--pdk-root", default=os.environ.get("PDK_ROOT", ""))
    parser.add_argument("--delta-max-pct", type=float, default=DELTA_MAX_PCT)
    parser.add_argument("--cc-max-ff", type=float, default=CC_MAX_FF)
    parser.add_argument("--out-load", default="0", metavar="FARADS",
                        help="input capacitance of the following stage on out, which the cell's load dummy matches")
    args = parser.parse_args(argv)

    try:
        mim = mim_model(args.pdk_root)
        elements = capacitors(args.netlist, mim, args.cell.lower())
        grounds = GROUNDS + tuple(net.lower() for net in args.ground)
        result = figures(elements, grounds=grounds, out_load=number(args.out_load, "--out-load"))
    except NetlistError as error:
        print(f"extracted: error: {error}", file=sys.stderr)
        return CANNOT_RUN

    for name in ("c11_ff", "c12_ff", "delta_pct", "delta_abs_pct", "cc_ff", "c11_other_ff", "c12_other_ff"):
        digits = 6 if name.endswith("pct") else 4
        print(f"{name} = {result[name]:.{digits}f}")
    over = verdict(result, args.delta_max_pct, args.cc_max_ff)
    print("EXTRACTED FAIL " + ", ".join(over.values()) if over else "EXTRACTED PASS")
    return exit_status(over)


if __name__ == "__main__":
    sys.exit(main())
