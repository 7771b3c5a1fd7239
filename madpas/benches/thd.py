"""THD bench of madpas_dac2c: schedule check, share map and the loop run with that map."""

import argparse
import math
import os
import sys
from pathlib import Path

import numpy as np

from madpas.benches import BenchError, environment_text, run_ngspice, signoff_vdd
from madpas.benches import delta as timing
from madpas.benches import extracted
from madpas.model import dac, loop, schedules, sharemap, spectrum
from madpas.model.sequencer import pwl_sources

BITS = timing.BITS
FA = timing.FA
VREF = 1.0
LSB = VREF / 2**BITS

# Every bit of these words charges a plate that sits at least 0.3 vref from its rail,
# so the plate that moved can always be told from the one that held.
SCHEDULE_CODES = (341, 683, 165, 597, 427, 619, 213, 693)
SCHEDULE_SEED = 1
LEAD_IN = 341

# charged plate moves by at least MOVED, held plate by at most HELD (fractions of vref)
MOVED = 0.2
HELD = 0.05

MAP_LEVELS = 17
# weights of the curvature penalty that the map's fit may take; the one that best
# predicts the schedule words from the map run alone is used
SMOOTHING = (0.0, 1e-4, 1e-3, 1e-2, 1e-1, 1.0)
MAP_PER_BIN = 1
BIN_EDGE = 0.3
DEPENDENCE_POINTS = 3

# rms error per word that the transistor-level reference allows the map, in LSB
WORD_RMS_LSB = 0.1

WAVE_NAMES = ("vref", "top_a", "out")
NGSPICE_SECONDS = 3600

# Loads on out per kit, {name} and {out} filled in per cell. The bench runs the upper linear
# load and the swinging gate as two cells of one deck, and thd-gate runs the reader's gate alone.
UPPER_UM = timing.MIM_SIDE_UM["upper"]
LOADS = {
    "sky130": {
        "linear": f"x{{name}} {{out}} vss sky130_fd_pr__cap_mim_m3_1 w={UPPER_UM:g} l={UPPER_UM:g}",
        "swing": "x{name} vss {out} vss vss sky130_fd_pr__nfet_01v8 W=%g L=%g nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58"
                 % timing.SWING_GATE_UM,
        "gate": "x{name} vss {out} vss vss sky130_fd_pr__nfet_01v8 W=%g L=%g nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58"
                % timing.READER_GATE_UM,
    },
}
BENCH_CELLS = ("linear", "swing")

# gate capacitance from 0 to vref, one AC point at each bias
GATE_BIASES = 11
GATE_FREQUENCY = 1e6
GATE_LINE = "gate_cv"


# patterns
def schedule_pattern(seed=SCHEDULE_SEED):
    """The sequencer's first-order schedule for the eight words of the schedule check."""
    codes = np.array(SCHEDULE_CODES)
    t = schedules.swap_schedule(codes.size, BITS, 1, np.random.default_rng(seed))
    return dac.to_bits(codes, BITS), t


def cover(code, counts, first_counts):
    """Swap states that give a code's shares to the plate, rail and level bins that lack most."""
    counts = counts.copy()
    first_counts = first_counts.copy()
    swaps = []
    gain = 0
    level = 0.0
    for k in range(BITS):
        rail = (code >> k) & 1
        if k == 0:
            plate = int(np.argmin(first_counts[:, rail]))
            gain += first_counts[plate, rail] == 0
            first_counts[plate, rail] += 1
        else:
            # A share counts for its bin only away from the bin's edges, because the cell's
            # levels miss the ideal ones by up to 18 LSB at ss_cold.
            place = level * (MAP_LEVELS - 1)
            slot = min(int(place), MAP_LEVELS - 2)
            inside = BIN_EDGE <= place - slot <= 1 - BIN_EDGE
            plate = int(np.argmin(counts[:, rail, slot]))
            if inside:
                gain += counts[plate, rail, slot] < MAP_PER_BIN
                counts[plate, rail, slot] += 1
        swaps.append(sharemap.PLATES[plate])
        level = (rail + level) / 2
    return gain, swaps, counts, first_counts


def map_pattern():
    """Words of the map run, picked one at a time to fill the plate, rail and level bins."""
    counts = np.zeros((2, 2, MAP_LEVELS - 1), dtype=int)
    first_counts = np.zeros((2, 2), dtype=int)
    codes, swaps = [], []
    while (counts < MAP_PER_BIN).any() or (first_counts == 0).any():
        best = max((cover(code, counts, first_counts) + (code,) for code in range(2**BITS)),
                   key=lambda found: (found[0], -found[4]))
        gain, word_swaps, counts, first_counts, code = best
        if gain == 0:
            raise BenchError("no word fills the share map's empty bins")
        codes.append(code)
        swaps.append(word_swaps)
    return dac.to_bits(np.array(codes), BITS), np.array(swaps, dtype=np.int8)


def framed(bits, t):
    """The words behind one lead-in word and ahead of one word of zeros whose reset share reads the last."""
    lead_bits = dac.to_bits(np.array([LEAD_IN]), BITS)
    zero = np.zeros((1, BITS), dtype=np.int8)
    ones = np.ones((1, BITS), dtype=np.int8)
    return np.vstack([lead_bits, bits, zero]), np.vstack([ones, t, ones])


def run_stop(words):
    """Stop time of a run, rounded as the deck writes it, so that the wave ends on it exactly."""
    return float(f"{timing.run_end(range(words + 1)):.9e}")


def cell_names(cells):
    """Instance, out net and wave column suffix of every cell. A lone cell keeps the plain names."""
    if len(cells) == 1:
        return {cells[0]: ("xdut", "out", "")}
    return {cell: (f"x{cell}", f"out_{cell}", f"_{cell}") for cell in cells}


def deck(title, header, netlist, pattern, wave, stop, kit, cells=("linear",)):
    if not cells or len(set(cells)) != len(cells):
        raise BenchError(f"a deck needs distinct cells, got {cells}")
    instances, probes, columns = [], [], ["vref"]
    for cell, (instance, out, suffix) in cell_names(cells).items():
        instances.append(f"{instance} vdd vss vref clk rst d swap {out} madpas_dac2c")
        instances.append(LOADS[kit][cell].format(name=f"load{suffix}", out=out))
        probes += [f"let top_a{suffix} = v({instance}.top_a)", f"let plate_out{suffix} = v({out})"]
        columns += [f"top_a{suffix}", f"plate_out{suffix}"]

    # Twelve digits, because with eight two time steps less than 0.1 ps apart print as one time
    # after 10 us, and the wave reader refuses a time that does not rise.
    return "\n".join([
        f"* thd bench of madpas_dac2c, {title}",
        f".include {header}",
        f".include {netlist}",
        f".include {pattern}",
        "vdd vdd 0 {vdd}",
        "vss vss 0 0",
        f"vref vref 0 {VREF}",
        *instances,
        ".control",
        f"tran 0.1n {stop:.9e} 0 0.5n",
        "let vref = v(vref)",
        *probes,
        "set wr_singlescale",
        "set wr_vecnames",
        "set numdgt=12",
        f"wrdata {wave} {' '.join(columns)}",
        ".endc",
        ".end",
        "",
    ])


def simulate(name, bits, t, folder, header, netlist, kit, cells=BENCH_CELLS):
    """Runs the words through every cell in one deck and returns each cell's wave of vref, top_a and out."""
    all_bits, all_t = framed(bits, t)
    pattern = folder / f"{name}_pattern.sp"
    pattern.write_text(pwl_sources(all_bits, all_t, FA))
    stop = run_stop(bits.shape[0])
    deck_path = folder / f"{name}.sp"
    deck_path.write_text(deck(name, header, netlist, pattern.name, f"{name}_wave.txt", stop, kit, cells))
    run_ngspice(folder, deck_path.name, NGSPICE_SECONDS)
    return {cell: read_wave(folder / f"{name}_wave.txt", stop, suffix)
            for cell, (_, _, suffix) in cell_names(cells).items()}


def read_wave(path, stop, suffix=""):
    names = [f"top_a{suffix}", f"plate_out{suffix}"]
    wave = timing.read_wave(path, ["vref", *names], stop)
    return {"time": wave["time"], "vref": wave["vref"], "top_a": wave[names[0]], "out": wave[names[1]]}


# what the cell did
def levels_at(wave, times):
    return {name: timing.sample(wave, name, times) for name in WAVE_NAMES}


def shares(wave, words):
    """Plate levels around every share of the measured words (the lead-in word is word 0 of the run).

    Arrays (words, BITS): both plates at the end of the previous phi_b, at the end of
    phi_a and at the end of phi_b, and vref.
    """
    position = np.arange(1, words + 1)[:, None]
    bit = np.arange(1, BITS + 1)[None, :]
    before = levels_at(wave, (timing.share_end(position, bit - 1) - timing.EARLY).ravel())
    charge = levels_at(wave, (timing.charge_end(position, bit) - timing.EARLY).ravel())
    after = levels_at(wave, (timing.share_end(position, bit) - timing.EARLY).ravel())
    shape = (words, BITS)
    return {
        "before_a": before["top_a"].reshape(shape),
        "before_out": before["out"].reshape(shape),
        "charge_a": charge["top_a"].reshape(shape),
        "charge_out": charge["out"].reshape(shape),
        "vref": charge["vref"].reshape(shape),
        "read": after["out"].reshape(shape),
        "read_a": after["top_a"].reshape(shape),
    }


def charged_plates(found):
    """+1 where top_a moved and out held in phi_a, -1 for the other way, 0 where neither is clear."""
    vref = found["vref"]
    move_a = np.abs(found["charge_a"] - found["before_a"])
    move_out = np.abs(found["charge_out"] - found["before_out"])
    plate = np.zeros(move_a.shape, dtype=np.int8)
    plate[(move_a >= MOVED * vref) & (move_out <= HELD * vref)] = 1
    plate[(move_out >= MOVED * vref) & (move_a <= HELD * vref)] = -1
    return plate


def check_schedule(plates):
    """Every bit of every pair of words must charge the two plates in turn (equation 10)."""
    plates = np.asarray(plates)
    if plates.ndim != 2 or plates.shape[0] % 2 or plates.shape[0] == 0:
        raise BenchError(f"the schedule check needs whole pairs of words, got {plates.shape}")
    unclear = np.argwhere(plates == 0)
    if unclear.size:
        word, bit = unclear[0]
        raise BenchError(f"schedule check void: in word {word + 1}, bit {bit + 1} no plate was clearly charged")
    same = np.argwhere(plates[0::2] == plates[1::2])
    if same.size:
        pair, bit = same[0]
        plate = "top_a" if plates[2 * pair, bit] > 0 else "out"
        raise BenchError(f"swap schedule broken: words {2 * pair + 1} and {2 * pair + 2} both charged {plate} in bit {bit + 1}")
    return plates.size


# share map
def hat_basis(grid, values):
    """Piecewise-linear basis on the grid, one column per level, continued linearly past both ends."""
    basis = np.zeros((values.size, grid.size))
    index = np.clip(np.searchsorted(grid, values) - 1, 0, grid.size - 2)
    fraction = (values - grid[index]) / (grid[index + 1] - grid[index])
    rows = np.arange(values.size)
    basis[rows, index] = 1 - fraction
    basis[rows, index + 1] = fraction
    return basis


def fit_map(points, reset, smoothing=0.0, vref=VREF):
    """Share map from measured shares.

    points holds arrays level, read, read_a, held, charged, t, rail and first. Shares after
    the first bit are fitted per plate and rail by a least-squares piecewise-linear
    curve on MAP_LEVELS levels from 0 to vref, with a penalty of smoothing times the
    number of shares on the square of its second differences. A straight line costs
    nothing, so the penalty only trims curvature that the shares do not support. First
    bits are averaged per plate and rail. Returns the map and the residual of every
    share that is not a first bit.
    """
    if not (math.isfinite(smoothing) and smoothing >= 0):
        raise BenchError(f"smoothing must be a number of 0 or more, got {smoothing}")
    grid = np.linspace(0.0, vref, MAP_LEVELS)
    tables = {name: np.empty((2, 2, MAP_LEVELS)) for name in sharemap.COLUMNS}
    first = np.empty((2, 2, len(sharemap.COLUMNS)))
    residual = np.full(points["level"].size, np.nan)
    for plate, sign in enumerate(sharemap.PLATES):
        for rail in sharemap.RAILS:
            chosen = (points["t"] == sign) & (points["rail"] == rail)
            starts = chosen & points["first"]
            if not np.any(starts):
                raise BenchError(f"the map run has no first bit with t {sign:+d} to rail {rail}")
            first[plate, rail] = [points[name][starts].mean() for name in sharemap.COLUMNS]

            later = chosen & ~points["first"]
            levels = points["level"][later]
            inside = np.clip(levels, grid[0], grid[-1] * (1 - 1e-12))
            counts = np.histogram(inside, bins=grid)[0]
            if counts.min() == 0:
                empty = int(np.argmin(counts))
                raise BenchError(f"the map run left t {sign:+d}, rail {rail} without a share between "
                                 f"{grid[empty]:.4g} and {grid[empty + 1]:.4g} V")
            basis = hat_basis(grid, levels)
            if np.linalg.matrix_rank(basis) < MAP_LEVELS:
                raise BenchError(f"the shares of t {sign:+d}, rail {rail} do not fix all {MAP_LEVELS} levels")
            curvature = math.sqrt(smoothing * levels.size) * np.diff(np.eye(MAP_LEVELS), 2, axis=0)
            system = np.vstack([basis, curvature])
            for name in sharemap.COLUMNS:
                target = np.concatenate([points[name][later], np.zeros(curvature.shape[0])])
                solution = np.linalg.lstsq(system, target, rcond=None)[0]
                tables[name][plate, rail] = solution
                if name == "read":
                    residual[later] = points[name][later] - basis @ solution
    found = sharemap.ShareMap(vref, float(reset), grid, tables["read"], tables["read_a"], tables["held"],
                              tables["charged"], first)
    return sharemap.check(found), residual


def word_error(share_map, bits, t, words):
    """rms error of the map's prediction of measured words, in LSB."""
    words = np.asarray(words, dtype=float)
    if words.shape != (bits.shape[0],) or not np.all(np.isfinite(words)):
        raise BenchError(f"{bits.shape[0]} finite words are needed to check the map")
    return math.sqrt(np.mean((words - sharemap.convert(bits, t, share_map)) ** 2)) / LSB


def pick_smoothing(errors):
    """The smoothing whose map predicted the words best, the smaller one on a tie."""
    if not errors or not all(math.isfinite(error) for error in errors.values()):
        raise BenchError("no smoothing gave a finite word error")
    return min(errors, key=lambda smoothing: (errors[smoothing], smoothing))


def check_map_error(error, limit=WORD_RMS_LSB, cell=""):
    """The map must predict the schedule words, which it was not fitted on, within the reference's limit."""
    if not error <= limit:
        where = f" of the {cell} cell" if cell else ""
        raise BenchError(f"the share map{where} misses the schedule words by {error:.3g} LSB rms, over {limit:g} LSB")
    return error


def merge(first, second):
    return {name: np.concatenate([first[name], second[name]]) for name in first}


def build_map(map_points_found, check, reset):
    """The map from the map run and the schedule run together, with the smoothing picked on the schedule words.

    check holds the schedule run's points, bits, t and words (out at each word's reading instant).
    """
    errors = {smoothing: word_error(fit_map(map_points_found, reset, smoothing)[0], check["bits"], check["t"],
                                    check["words"])
              for smoothing in SMOOTHING}
    chosen = pick_smoothing(errors)
    points = merge(map_points_found, check["points"])
    share_map, residual = fit_map(points, reset, chosen)
    return share_map, points, residual, chosen, errors[chosen]


def map_points(found, t, bits):
    """Flat arrays of every share of a run."""
    words = bits.shape[0]
    plate = np.where(t > 0, found["charge_a"], found["charge_out"])
    other = np.where(t > 0, found["charge_out"], found["charge_a"])
    first = np.zeros((words, BITS), dtype=bool)
    first[:, 0] = True
    previous_t = np.hstack([np.zeros((words, 1), dtype=np.int8), t[:, :-1]])
    previous_rail = np.hstack([np.full((words, 1), -1, dtype=np.int8), bits[:, :-1]])
    held_before = np.where(t > 0, found["before_out"], found["before_a"])
    return {
        "level": held_before.ravel(),
        "read": found["read"].ravel(),
        "read_a": found["read_a"].ravel(),
        "held": other.ravel(),
        "charged": plate.ravel(),
        "t": t.ravel(),
        "rail": bits.ravel(),
        "first": first.ravel(),
        "previous_t": previous_t.ravel(),
        "previous_rail": previous_rail.ravel(),
    }


def check_map_swaps(found, t):
    """The map run must charge the plate its pattern asks for wherever the charge can be seen."""
    seen = charged_plates(found)
    wrong = np.argwhere((seen != 0) & (seen != t))
    if wrong.size:
        word, bit = wrong[0]
        raise BenchError(f"map run: word {word + 1}, bit {bit + 1} charged the other plate than t = {t[word, bit]:+d}")
    return int(np.count_nonzero(seen))


def group_difference(residual, points, key, value):
    """Largest difference, over plates and rails, of the mean residual with and without points[key] == value."""
    largest = None
    for sign in sharemap.PLATES:
        for rail in sharemap.RAILS:
            chosen = (points["t"] == sign) & (points["rail"] == rail) & ~points["first"]
            inside = chosen & (points[key] == value(sign, rail))
            outside = chosen & (points[key] != value(sign, rail))
            if min(np.count_nonzero(inside), np.count_nonzero(outside)) < DEPENDENCE_POINTS:
                continue
            difference = abs(residual[inside].mean() - residual[outside].mean())
            largest = difference if largest is None else max(largest, difference)
    if largest is None:
        raise BenchError(f"the map run has too few shares to test the dependence on {key}")
    return largest


def dependence(share_map, points, residual):
    """What else a share's result was seen to depend on, in LSB."""
    later = ~points["first"]
    spread = math.sqrt(np.mean(residual[later] ** 2))
    first_gap = 0.0
    for plate in range(2):
        for rail in sharemap.RAILS:
            predicted = sharemap.interpolate(share_map.levels, share_map.read[plate, rail], np.array([share_map.reset]))[0]
            first_gap = max(first_gap, abs(share_map.first[plate, rail, 0] - predicted))
    return {
        "map_fit_lsb": spread / LSB,
        "dep_first_lsb": first_gap / LSB,
        "dep_plate_lsb": group_difference(residual, points, "previous_t", lambda sign, rail: sign) / LSB,
        "dep_rail_lsb": group_difference(residual, points, "previous_rail", lambda sign, rail: rail) / LSB,
    }


# loop with the map
def mismatch_sigma(netlist, pdk_root):
    mim = extracted.mim_model(pdk_root)
    units = []
    extracted.capacitors(netlist, mim, units=units)
    return extracted.delta_sigma(units, mim, extracted.mim_mismatch(pdk_root))


def evaluation_delta(delta, sigma):
    """abs(delta) + 3 sigma, with the sign of delta."""
    if not (math.isfinite(delta) and math.isfinite(sigma) and sigma >= 0):
        raise BenchError(f"delta {delta} and sigma {sigma} must be finite, sigma not negative")
    return math.copysign(abs(delta) + 3 * sigma, delta)


def loop_figures(share_map, delta_eval, words=2**16, seed=1):
    evaluated = sharemap.with_delta(share_map, delta_eval)
    values = {}
    for shaping, name in ((1, "thd_db"), (2, "thd2_db"), (0, "thd_unshaped_db")):
        values[name] = loop.run(shaping=shaping, words=words, seed=seed, share_map=evaluated).figures["thd_db"][0]

    # parts at first-order shaping
    result = loop.run(shaping=1, words=words, seed=seed, share_map=evaluated)
    same = loop.run(shaping=1, words=words, seed=seed, share_map=sharemap.even(evaluated))
    band = (result.fs, result.fb, result.f0)
    values["thd_carried_db"] = spectrum.in_band_error_db(result.y - result.reading, result.y_ideal, *band)
    values["thd_reading_db"] = spectrum.in_band_error_db(result.y, result.y - result.reading, *band)
    values["thd_same_db"] = spectrum.in_band_error_db(same.y, result.y_ideal, *band)
    values["thd_flip_db"] = spectrum.in_band_error_db(result.y, same.y, *band)
    values["thd_cell_db"] = loop.run(shaping=1, words=words, seed=seed, share_map=share_map).figures["thd_db"][0]
    values["coupling_ppm"] = 1e6 * sharemap.opening_step(share_map)[1]
    return values


# the bench
def share_map_file(cell):
    """The linear cell's map keeps the plain name, because thd-reference runs that load alone."""
    return "share_map.txt" if cell in ("linear", "gate") else f"share_map_{cell}.txt"


def cell_figures(cell, schedule_wave, map_wave, folder, sigma, patterns):
    schedule_bits, schedule_t, map_bits, map_t = patterns
    schedule = shares(schedule_wave, schedule_bits.shape[0])
    checked = check_schedule(charged_plates(schedule))
    check = {"points": map_points(schedule, schedule_t, schedule_bits), "bits": schedule_bits, "t": schedule_t,
             "words": schedule["read"][:, -1]}

    found = shares(map_wave, map_bits.shape[0])
    seen = check_map_swaps(found, map_t)
    reset = float(np.mean(found["before_out"][:, 0]))
    share_map, points, residual, smoothing, check_error = build_map(map_points(found, map_t, map_bits), check, reset)
    sharemap.write(folder / share_map_file(cell), share_map,
                   f"share map of madpas_dac2c with the {cell} load, written by python3 -m madpas.benches.thd "
                   f"in {folder.name}")
    check_map_error(check_error, cell=cell)

    delta_map = sharemap.delta(share_map)
    delta_eval = evaluation_delta(delta_map, sigma)
    values = {
        "schedule_bits": checked,
        "map_words": map_bits.shape[0],
        "map_swaps_seen": seen,
        "map_smoothing": smoothing,
        "map_check_lsb": check_error,
        "delta_map_pct": 100 * delta_map,
        "sigma_delta_pct": 100 * sigma,
        "delta_eval_pct": 100 * delta_eval,
    }
    values.update(dependence(share_map, points, residual))
    values.update(loop_figures(share_map, delta_eval))
    return values


def measure_cells(folder, header, netlist, kit, pdk_root, cells=BENCH_CELLS):
    """Figures of every cell, from one schedule deck and one map deck that hold all the cells."""
    schedule_bits, schedule_t = schedule_pattern()
    map_bits, map_t = map_pattern()
    schedule_waves = simulate("schedule", schedule_bits, schedule_t, folder, header, netlist, kit, cells)
    map_waves = simulate("map", map_bits, map_t, folder, header, netlist, kit, cells)
    sigma = mismatch_sigma(netlist, pdk_root)
    patterns = (schedule_bits, schedule_t, map_bits, map_t)
    return {cell: cell_figures(cell, schedule_waves[cell], map_waves[cell], folder, sigma, patterns)
            for cell in cells}


def worse_cell(found):
    """The cell with the higher thd_db, the first of BENCH_CELLS on a tie."""
    return max(BENCH_CELLS, key=lambda cell: (found[cell]["thd_db"], -BENCH_CELLS.index(cell)))


def combine(found):
    """thd_db, thd2_db and map_check_lsb are the worse of the two cells, each on its own. The other
    figures are those of the cell with the worse thd_db (thd_worse_swing is 1 for the swinging load)."""
    worse = worse_cell(found)
    values = dict(found[worse])
    values["thd_worse_swing"] = float(worse == "swing")
    for name in ("thd_db", "thd2_db", "map_check_lsb"):
        values[name] = max(found[cell][name] for cell in BENCH_CELLS)
    values["schedule_bits"] = sum(found[cell]["schedule_bits"] for cell in BENCH_CELLS)
    for cell in BENCH_CELLS:
        values[f"thd_{cell}_db"] = found[cell]["thd_db"]
        values[f"thd2_{cell}_db"] = found[cell]["thd2_db"]
        values[f"map_check_{cell}_lsb"] = found[cell]["map_check_lsb"]
    return values


def measure(folder, header, netlist, kit, pdk_root):
    return combine(measure_cells(folder, header, netlist, kit, pdk_root))


def measure_gate(folder, header, netlist, kit, pdk_root):
    """The bench's map and loop with the reader's gate alone on out, and the swing of both gates."""
    values = measure_cells(folder, header, netlist, kit, pdk_root, ("gate",))["gate"]
    values["thd_gate_db"] = values["thd_db"]
    values.update(gate_swing(folder, header, kit))
    return values


# gate capacitance over 0 to vref
def gate_deck(header, kit, biases=GATE_BIASES):
    levels = " ".join(f"{VREF * step / (biases - 1):.6g}" for step in range(biases))
    return "\n".join([
        "* gate capacitance of the loads on out",
        f".include {header}",
        "vss vss 0 0",
        "vgate g_gate 0 dc 0 ac 1",
        LOADS[kit]["gate"].format(name="gate", out="g_gate"),
        "vswing g_swing 0 dc 0 ac 1",
        LOADS[kit]["swing"].format(name="swing", out="g_swing"),
        ".control",
        f"foreach bias {levels}",
        "alter vgate dc = $bias",
        "alter vswing dc = $bias",
        f"ac lin 1 {GATE_FREQUENCY:g} {GATE_FREQUENCY:g}",
        f"let c_gate = -imag(i(vgate)) / (2 * pi * {GATE_FREQUENCY:g})",
        f"let c_swing = -imag(i(vswing)) / (2 * pi * {GATE_FREQUENCY:g})",
        f"echo {GATE_LINE} $bias $&c_gate $&c_swing",
        "end",
        ".endc",
        ".end",
        "",
    ])


def read_gate_log(log, biases=GATE_BIASES):
    """Capacitances in fF of both gates at every bias, from the gate deck's log."""
    rows = []
    for line in log.splitlines():
        fields = line.split()
        if not fields or fields[0] != GATE_LINE:
            continue
        if len(fields) != 4:
            raise BenchError(f"gate run: cannot read the line '{line.strip()}'")
        try:
            row = [float(field) for field in fields[1:]]
        except ValueError:
            raise BenchError(f"gate run: cannot read the line '{line.strip()}'") from None
        if not all(math.isfinite(value) for value in row):
            raise BenchError(f"gate run: the line '{line.strip()}' holds a value that is not finite")
        rows.append(row)
    if len(rows) != biases:
        raise BenchError(f"gate run: {len(rows)} biases instead of {biases}")
    table = np.array(rows)
    if np.any(np.diff(table[:, 0]) <= 0) or np.any(table[:, 1:] <= 0):
        raise BenchError("gate run: the biases do not rise or a capacitance is not above 0")
    return table[:, 0], 1e15 * table[:, 1], 1e15 * table[:, 2]


def swing_figures(gate_ff, swing_ff):
    values = {}
    for name, farads in (("gate", gate_ff), ("swing", swing_ff)):
        values[f"{name}_c_min_ff"] = float(np.min(farads))
        values[f"{name}_c_max_ff"] = float(np.max(farads))
        values[f"{name}_swing_ff"] = values[f"{name}_c_max_ff"] - values[f"{name}_c_min_ff"]
    return values


def gate_swing(folder, header, kit):
    (folder / "gate_cv.sp").write_text(gate_deck(header, kit))
    _, gate_ff, swing_ff = read_gate_log(run_ngspice(folder, "gate_cv.sp", NGSPICE_SECONDS))
    return swing_figures(gate_ff, swing_ff)


CELL_ORDER = ("thd_db", "thd2_db", "thd_unshaped_db", "thd_cell_db", "thd_carried_db", "thd_reading_db",
              "thd_same_db", "thd_flip_db", "coupling_ppm", "delta_map_pct", "sigma_delta_pct", "delta_eval_pct",
              "map_smoothing", "map_check_lsb", "map_fit_lsb", "dep_first_lsb", "dep_plate_lsb", "dep_rail_lsb",
              "schedule_bits", "map_words", "map_swaps_seen")
ORDER = (CELL_ORDER[:2] + ("thd_linear_db", "thd_swing_db", "thd2_linear_db", "thd2_swing_db", "thd_worse_swing")
         + CELL_ORDER[2:14] + ("map_check_linear_lsb", "map_check_swing_lsb") + CELL_ORDER[14:])
GATE_ORDER = (("thd_gate_db",) + CELL_ORDER
              + tuple(f"{name}_{part}" for name in ("gate", "swing") for part in ("c_min_ff", "c_max_ff", "swing_ff")))


def report(values, order=ORDER):
    return "\n".join(f"{name} = {values[name]:.8g}" for name in order)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m madpas.benches.thd",
                                     description="THD bench of madpas_dac2c, run by signoff at each corner")
    parser.add_argument("--kit", required=True, choices=sorted(LOADS))
    parser.add_argument("--load", default="bench", choices=("bench", "gate"),
                        help="gate: the reader's W 1 / L 0.5 um gate alone on out, outside CI")
    args = parser.parse_args(argv)
    try:
        folder = Path(environment_text("SIGNOFF_DIR"))
        header = environment_text("SIGNOFF_HEADER")
        netlist = environment_text("SIGNOFF_NETLIST")
        signoff_vdd()
        if not folder.is_dir():
            raise BenchError(f"SIGNOFF_DIR {folder} is not a folder")
        for path in (header, netlist):
            if not Path(path).is_file():
                raise BenchError(f"{path}: no such file")
        run = measure_gate if args.load == "gate" else measure
        values = run(folder, header, netlist, args.kit, os.environ.get("PDK_ROOT", ""))
    except (BenchError, sharemap.MapError, extracted.NetlistError) as error:
        print(f"thd bench: {error}", file=sys.stderr)
        return 1
    if not all(math.isfinite(value) for value in values.values()):
        print("thd bench: a figure is not finite", file=sys.stderr)
        return 1
    print(report(values, GATE_ORDER if args.load == "gate" else ORDER))
    return 0


if __name__ == "__main__":
    sys.exit(main())
