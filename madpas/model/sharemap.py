"""Share maps: the DAC's per-bit step measured on a cell, in place of a_plus and a_minus.

A share charges one plate to a rail while the other holds the level v it had at the end of
the previous share, and then shares again. The map holds, for each charged plate (t = +1
charges C11, t = -1 charges C12) and rail (0 or vref), what the cell did at held levels from 0
to vref: out and top_a at the end of phi_b with the share switch closed (read, read_a), and the
held and charged plates at the end of phi_a (held, charged). Both plates are kept because a
share that does not settle leaves them apart, and the next share holds one of them. The first
bit after the reset has its own row, because it starts from the reset share rather than from a
level of the grid.
"""

import math
from dataclasses import dataclass, replace
from pathlib import Path

import numpy as np

from madpas.model import dac

PLATES = (1, -1)
RAILS = (0, 1)
MIN_LEVELS = 17
COLUMNS = ("read", "read_a", "held", "charged")
LEVEL_TOLERANCE = 1e-9


@dataclass(frozen=True)
class ShareMap:
    vref: float
    reset: float
    levels: np.ndarray   # (L,) rising, 0 .. vref
    read: np.ndarray     # (2, 2, L), index [plate, rail, level], plate 0 for t = +1
    read_a: np.ndarray
    held: np.ndarray
    charged: np.ndarray
    first: np.ndarray    # (2, 2, 4): the four columns of the first bit after reset


class MapError(ValueError):
    pass


def plate_index(t):
    return 0 if t > 0 else 1


def check(share_map):
    if not isinstance(share_map, ShareMap):
        raise MapError("a share map is needed")
    vref, levels = share_map.vref, np.asarray(share_map.levels, dtype=float)
    if not (math.isfinite(vref) and vref > 0):
        raise MapError(f"vref must be a positive number, got {vref}")
    if not math.isfinite(share_map.reset):
        raise MapError("the reset level is not a finite number")
    if levels.ndim != 1 or levels.size < MIN_LEVELS:
        raise MapError(f"a map needs at least {MIN_LEVELS} levels, got {levels.size}")
    if np.any(np.diff(levels) <= 0):
        raise MapError("the levels of a map must rise")
    if abs(levels[0]) > LEVEL_TOLERANCE * vref or abs(levels[-1] - vref) > LEVEL_TOLERANCE * vref:
        raise MapError(f"the levels must run from 0 to vref, got {levels[0]:.6g} to {levels[-1]:.6g} V")
    for name in COLUMNS:
        table = np.asarray(getattr(share_map, name))
        if table.shape != (2, 2, levels.size) or not np.all(np.isfinite(table)):
            raise MapError(f"the {name} table must hold finite values for 2 plates, 2 rails and {levels.size} levels")
    first = np.asarray(share_map.first)
    if first.shape != (2, 2, len(COLUMNS)) or not np.all(np.isfinite(first)):
        raise MapError("the first-bit rows must hold finite values for 2 plates and 2 rails")
    return share_map


# hand-made maps
def from_weights(a_plus, a_minus, vref=1.0, levels=MIN_LEVELS, reset=0.0):
    """The map of the single-weight recursion of equation 1: a share is a v_charged + (1 - a) v."""
    dac.check_weights(a_plus, a_minus)
    grid = np.linspace(0.0, vref, levels)
    read = np.empty((2, 2, levels))
    held = np.empty((2, 2, levels))
    charged = np.empty((2, 2, levels))
    first = np.empty((2, 2, len(COLUMNS)))
    for plate, weight in enumerate((a_plus, a_minus)):
        for rail in RAILS:
            read[plate, rail] = weight * rail * vref + (1.0 - weight) * grid
            held[plate, rail] = grid
            charged[plate, rail] = rail * vref
            shared = weight * rail * vref + (1.0 - weight) * reset
            first[plate, rail] = (shared, shared, reset, rail * vref)
    return check(ShareMap(float(vref), float(reset), grid, read, read.copy(), held, charged, first))


# linear figures of a map
def step_sizes(share_map):
    """Charged minus held level at the end of phi_a, averaged over both plates, per rail and level."""
    return (share_map.charged.mean(axis=0) - share_map.held.mean(axis=0))


def delta(share_map):
    """Mismatch of the map: the part of read that flips with the swap, per volt of the charge step, over two."""
    check(share_map)
    step = step_sizes(share_map)
    flip = share_map.read[0] - share_map.read[1]
    return float(np.sum(flip * step) / np.sum(step * step))


def a_plus(share_map):
    """Charged weight of C11 from the slope of the t = +1 share to vss (the halving step of equation 13)."""
    check(share_map)
    slope = np.polyfit(share_map.levels, share_map.read[0, 0], 1)[0]
    return float(1.0 - slope)


def with_delta(share_map, target):
    """The map with its mismatch moved to target, the rest of the share left as measured."""
    check(share_map)
    if not (math.isfinite(target) and abs(target) < 0.1):
        raise MapError(f"the mismatch must lie between -0.1 and 0.1, got {target}")
    change = target - delta(share_map)
    read = share_map.read.copy()
    read_a = share_map.read_a.copy()
    first = share_map.first.copy()
    step = step_sizes(share_map)
    first_step = first[:, :, 3].mean(axis=0) - first[:, :, 2].mean(axis=0)
    for plate, t in enumerate(PLATES):
        read[plate] += t * change * step / 2.0
        read_a[plate] += t * change * step / 2.0
        first[plate, :, 0:2] += (t * change * first_step / 2.0)[:, None]
    return replace(share_map, read=read, read_a=read_a, first=first)


def even(share_map):
    """The part of the map that is the same in both swap states."""
    check(share_map)
    average = {name: np.repeat(getattr(share_map, name).mean(axis=0, keepdims=True), 2, axis=0) for name in COLUMNS}
    first = np.repeat(share_map.first.mean(axis=0, keepdims=True), 2, axis=0)
    return replace(share_map, first=first, **average)


def opening_step(share_map):
    """r(v): what the plates gain when the share switch opens at level v, on the map's levels.

    The held plate at the end of phi_a is the level after the previous share opened plus
    the coupling of the charged plate's step. Both rails at one level give the coupling
    ratio, and the rail to vss then gives r.
    """
    check(share_map)
    held = share_map.held.mean(axis=0)
    coupling = float(np.mean(held[1] - held[0])) / share_map.vref
    return held[0] - share_map.levels + coupling * share_map.levels, coupling


def reading(share_map, y):
    """The part of each output that the opening of the share switch takes back: -r(y)."""
    step, _ = opening_step(share_map)
    return -interpolate(share_map.levels, step, np.asarray(y, dtype=float))


# conversion
def interpolate(levels, table, values):
    """Piecewise-linear in the levels, continued linearly past both ends."""
    index = np.clip(np.searchsorted(levels, values) - 1, 0, levels.size - 2)
    low, high = levels[index], levels[index + 1]
    fraction = (values - low) / (high - low)
    return table[index] + fraction * (table[index + 1] - table[index])


def convert(bits, t, share_map):
    """Outputs at the reading instant of every word."""
    bits, t = dac.check_pattern(bits, t)
    check(share_map)

    words, resolution = bits.shape
    out = np.empty(words)
    top_a = np.empty(words)
    for k in range(resolution):
        next_out = np.empty(words)
        next_a = np.empty(words)
        held = np.where(t[:, k] > 0, out, top_a)
        for plate, sign in enumerate(PLATES):
            for rail in RAILS:
                chosen = (t[:, k] == sign) & (bits[:, k] == rail)
                if not np.any(chosen):
                    continue
                if k == 0:
                    next_out[chosen] = share_map.first[plate, rail, 0]
                    next_a[chosen] = share_map.first[plate, rail, 1]
                else:
                    next_out[chosen] = interpolate(share_map.levels, share_map.read[plate, rail], held[chosen])
                    next_a[chosen] = interpolate(share_map.levels, share_map.read_a[plate, rail], held[chosen])
        out, top_a = next_out, next_a
    return out


# text form
HEADER = "kind t rail level read read_a held charged"


def write(path, share_map, title):
    check(share_map)
    lines = [f"# {title}", f"vref {share_map.vref:.9g}", f"reset {share_map.reset:.9g}", HEADER]
    for plate, t in enumerate(PLATES):
        for rail in RAILS:
            values = " ".join(f"{value:.9g}" for value in share_map.first[plate, rail])
            lines.append(f"first {t:+d} {rail} {share_map.reset:.9g} {values}")
    for plate, t in enumerate(PLATES):
        for rail in RAILS:
            for index, level in enumerate(share_map.levels):
                values = " ".join(f"{getattr(share_map, name)[plate, rail, index]:.9g}" for name in COLUMNS)
                lines.append(f"map {t:+d} {rail} {level:.9g} {values}")
    Path(path).write_text("\n".join(lines) + "\n")


def read_value(text, where):
    try:
        value = float(text)
    except ValueError:
        raise MapError(f"{where}: {text!r} is not a number") from None
    if not math.isfinite(value):
        raise MapError(f"{where}: {text} is not a finite number")
    return value


def read(path):
    path = Path(path)
    if not path.is_file():
        raise MapError(f"{path}: no such file")
    lines = [line.strip() for line in path.read_text(errors="replace").splitlines()]
    lines = [(number, line) for number, line in enumerate(lines, 1) if line and not line.startswith("#")]

    settings = {}
    first = {}
    rows = {}
    header_seen = False
    for number, line in lines:
        where = f"{path.name} line {number}"
        words = line.split()
        if words[0] in ("vref", "reset") and len(words) == 2:
            if words[0] in settings:
                raise MapError(f"{where}: {words[0]} is given twice")
            settings[words[0]] = read_value(words[1], where)
        elif line == HEADER:
            header_seen = True
        elif words[0] in ("first", "map") and len(words) == 4 + len(COLUMNS):
            if not header_seen:
                raise MapError(f"{where}: a row comes before the header {HEADER!r}")
            if words[1] not in ("+1", "-1") or words[2] not in ("0", "1"):
                raise MapError(f"{where}: t must be +1 or -1 and the rail 0 or 1")
            key = (plate_index(int(words[1])), int(words[2]))
            values = [read_value(word, where) for word in words[3:]]
            if words[0] == "first":
                if "reset" in settings and abs(values[0] - settings["reset"]) > LEVEL_TOLERANCE:
                    raise MapError(f"{where}: the first bit starts from {values[0]:.9g} V, not the reset level")
                if key in first:
                    raise MapError(f"{where}: a second first-bit row for t {words[1]}, rail {words[2]}")
                first[key] = values[1:]
            else:
                rows.setdefault(key, []).append(values)
        else:
            raise MapError(f"{where}: cannot read {line!r}")

    for name in ("vref", "reset"):
        if name not in settings:
            raise MapError(f"{path.name}: no {name} line")
    keys = [(plate, rail) for plate in range(2) for rail in RAILS]
    missing = [key for key in keys if key not in first or key not in rows]
    if missing:
        raise MapError(f"{path.name}: no rows for t {PLATES[missing[0][0]]:+d}, rail {missing[0][1]}")

    levels = np.array([row[0] for row in rows[keys[0]]])
    tables = {name: np.empty((2, 2, levels.size)) for name in COLUMNS}
    for plate, rail in keys:
        block = np.array(rows[(plate, rail)])
        if block.shape[0] != levels.size or np.any(block[:, 0] != levels):
            raise MapError(f"{path.name}: t {PLATES[plate]:+d}, rail {rail} is not on the levels of the other rows")
        for column, name in enumerate(COLUMNS, 1):
            tables[name][plate, rail] = block[:, column]
    first_table = np.array([[first[(plate, rail)] for rail in RAILS] for plate in range(2)])
    return check(ShareMap(settings["vref"], settings["reset"], levels, tables["read"], tables["read_a"],
                          tables["held"], tables["charged"], first_table))
