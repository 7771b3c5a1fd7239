import math
import os
import subprocess
from pathlib import Path

import numpy as np
import pytest

from madpas.benches import BenchError, extracted, thd
from madpas.benches import delta as timing
from madpas.model import dac, loop, sharemap

CASES = __import__("pathlib").Path(__file__).parent / "cases" / "thd"


def ideal_wave(bits, t, stuck=False, vref=1.0, word_offset=0.0):
    """Plate levels of a perfect cell at the instants the bench reads, lead-in word at position 0.

    word_offset moves out at the end of every word's last share, where the word is read.
    """
    points = [(0.0, 0.0, 0.0)]
    for word in range(bits.shape[0]):
        position = word + 1
        v = 0.0
        points.append((timing.share_end(position, 0) - timing.EARLY, 0.0, 0.0))
        for k in range(1, thd.BITS + 1):
            rail = bits[word, k - 1] * vref
            charged_a = stuck or t[word, k - 1] > 0
            a, out = (rail, v) if charged_a else (v, rail)
            points.append((timing.charge_end(position, k) - timing.EARLY, a, out))
            v = (rail + v) / 2
            points.append((timing.share_end(position, k) - timing.EARLY, v, v + word_offset * (k == thd.BITS)))
    stop = thd.run_stop(bits.shape[0])
    points.append((stop, 0.0, 0.0))
    table = np.array(points)
    return {"time": table[:, 0], "vref": np.full(len(points), vref), "top_a": table[:, 1], "out": table[:, 2]}


# schedule check
def test_schedule_check_passes_a_perfect_cell():
    bits, t = thd.schedule_pattern()
    found = thd.shares(ideal_wave(bits, t), bits.shape[0])
    plates = thd.charged_plates(found)
    assert np.array_equal(plates, t)
    assert thd.check_schedule(plates) == 80


def test_schedule_check_fails_a_stuck_swap():
    bits, t = thd.schedule_pattern()
    found = thd.shares(ideal_wave(bits, t, stuck=True), bits.shape[0])
    with pytest.raises(BenchError, match="swap schedule broken: words 1 and 2 both charged top_a"):
        thd.check_schedule(thd.charged_plates(found))


@pytest.mark.parametrize("first", [1, -1])
def test_schedule_pairs_in_both_orders(first):
    plates = np.array([[first, -first], [-first, first]])
    assert thd.check_schedule(plates) == 4
    broken = plates.copy()
    broken[1, 1] = -broken[1, 1]
    with pytest.raises(BenchError, match="bit 2"):
        thd.check_schedule(broken)


def test_schedule_check_void_and_odd():
    with pytest.raises(BenchError, match="void: in word 2, bit 1"):
        thd.check_schedule(np.array([[1, 1], [0, -1]]))
    with pytest.raises(BenchError, match="whole pairs"):
        thd.check_schedule(np.array([[1, 1], [-1, -1], [1, 1]]))


def moves(move_a, move_out):
    zero = np.zeros((1, 1))
    return {"before_a": zero, "before_out": zero, "charge_a": zero + move_a, "charge_out": zero - move_out,
            "vref": zero + 1.0}


@pytest.mark.parametrize("move_a, move_out, plate", [
    (0.2001, 0.0499, 1), (0.1999, 0.0499, 0), (0.2001, 0.0501, 0),
    (0.0499, 0.2001, -1), (0.0499, 0.1999, 0), (0.0501, 0.2001, 0),
])
def test_charged_plate_limits(move_a, move_out, plate):
    assert thd.charged_plates(moves(move_a, move_out))[0, 0] == plate


def test_schedule_words_can_always_be_told_apart():
    bits, _ = thd.schedule_pattern()
    for word in bits:
        level = 0.0
        for rail in word:
            assert abs(rail - level) >= 0.3
            level = (rail + level) / 2


# share map
def test_map_pattern_fills_every_bin():
    bits, t = thd.map_pattern()
    again = thd.map_pattern()
    assert np.array_equal(bits, again[0]) and np.array_equal(t, again[1])
    counts = np.zeros((2, 2, thd.MAP_LEVELS - 1), dtype=int)
    firsts = set()
    for word_bits, word_t in zip(bits, t):
        level = 0.0
        for k, (rail, sign) in enumerate(zip(word_bits, word_t)):
            place = level * (thd.MAP_LEVELS - 1)
            slot = min(int(place), thd.MAP_LEVELS - 2)
            if k == 0:
                firsts.add((sign, rail))
            elif thd.BIN_EDGE <= place - slot <= 1 - thd.BIN_EDGE:
                counts[sharemap.plate_index(sign), rail, slot] += 1
            level = (rail + level) / 2
    assert counts.min() >= thd.MAP_PER_BIN
    assert len(firsts) == 4


def test_map_of_a_perfect_cell():
    bits, t = thd.map_pattern()
    found = thd.shares(ideal_wave(bits, t), bits.shape[0])
    assert thd.check_map_swaps(found, t) > 0
    points = thd.map_points(found, t, bits)
    share_map, residual = thd.fit_map(points, 0.0)
    expected = sharemap.from_weights(0.5, 0.5)
    for name in ("read", "held", "charged", "first"):
        assert np.max(np.abs(getattr(share_map, name) - getattr(expected, name))) < 1e-9
    assert np.nanmax(np.abs(residual)) < 1e-9


def test_map_run_with_stuck_swap_fails():
    bits, t = thd.map_pattern()
    found = thd.shares(ideal_wave(bits, t, stuck=True), bits.shape[0])
    with pytest.raises(BenchError, match="charged the other plate"):
        thd.check_map_swaps(found, t)


def perfect_points():
    bits, t = thd.map_pattern()
    return thd.map_points(thd.shares(ideal_wave(bits, t), bits.shape[0]), t, bits)


def test_fit_fails_on_an_empty_bin():
    points = perfect_points()
    keep = ~((points["t"] == 1) & (points["rail"] == 1) & ~points["first"]
             & (points["level"] >= 0.25) & (points["level"] < 0.3125))
    with pytest.raises(BenchError, match="t \\+1, rail 1 without a share between 0.25 and 0.3125 V"):
        thd.fit_map({name: value[keep] for name, value in points.items()}, 0.0)


def test_fit_fails_without_a_first_bit():
    points = perfect_points()
    keep = ~((points["t"] == -1) & (points["rail"] == 0) & points["first"])
    with pytest.raises(BenchError, match="no first bit with t -1 to rail 0"):
        thd.fit_map({name: value[keep] for name, value in points.items()}, 0.0)


def test_fit_recovers_a_curved_share():
    points = perfect_points()
    points["read"] = points["read"] + 2e-3 * (points["level"] - 0.5) ** 2 * np.where(points["first"], 0, 1)
    share_map, residual = thd.fit_map(points, 0.0)
    check_levels = np.linspace(0.05, 0.95, 19)
    curve = sharemap.interpolate(share_map.levels, share_map.read[0, 1], check_levels)
    assert curve == pytest.approx((1 + check_levels) / 2 + 2e-3 * (check_levels - 0.5) ** 2, abs=1e-5)
    assert math.sqrt(np.nanmean(residual**2)) < 1e-5


@pytest.mark.parametrize("order", [(0.3, 0.1), (0.1, 0.3)])
def test_group_difference_takes_the_largest(order):
    points = {
        "t": np.array([1] * 8 + [-1] * 8),
        "rail": np.zeros(16, dtype=int),
        "first": np.zeros(16, dtype=bool),
        "previous_t": np.array([1, 1, 1, 1, -1, -1, -1, -1] * 2),
    }
    residual = np.zeros(16)
    residual[0:4] = order[0]
    residual[8:12] = order[1]
    assert thd.group_difference(residual, points, "previous_t", lambda sign, rail: 1) == pytest.approx(0.3)


def test_group_difference_needs_points():
    points = {"t": np.array([1, 1]), "rail": np.array([0, 0]), "first": np.zeros(2, dtype=bool),
              "previous_t": np.array([1, -1])}
    with pytest.raises(BenchError, match="too few shares"):
        thd.group_difference(np.zeros(2), points, "previous_t", lambda sign, rail: 1)


# mismatch at evaluation
@pytest.mark.parametrize("delta, sigma, expected", [
    (-0.0002, 0.0001, -0.0005), (0.0002, 0.0001, 0.0005), (0.0, 0.0001, 0.0003),
])
def test_evaluation_delta(delta, sigma, expected):
    assert thd.evaluation_delta(delta, sigma) == pytest.approx(expected)


@pytest.mark.parametrize("delta, sigma", [(0.0001, -1e-6), (math.nan, 0.0001), (0.0001, math.inf)])
def test_evaluation_delta_refuses(delta, sigma):
    with pytest.raises(BenchError):
        thd.evaluation_delta(delta, sigma)


def test_sigma_by_hand():
    mim = (2e-15, 0.15)
    units = [("top_a", "vss", 7.0, 7.0, 1)] * 12 + [("out", "vss", 7.0, 7.0, 1)] * 12
    by_hand = 0.0047 / 7.15 / math.sqrt(12) / math.sqrt(2)
    assert extracted.delta_sigma(units, mim, 0.0047) == pytest.approx(by_hand, rel=1e-12)


@pytest.mark.parametrize("swap", [False, True])
def test_sigma_of_unequal_plates(swap):
    mim = (2e-15, 0.0)
    units = [("top_a", "vss", 10.0, 10.0, 4), ("out", "vss", 10.0, 10.0, 1)]
    if swap:
        units = [("out" if a == "top_a" else "top_a", b, w, l, n) for a, b, w, l, n in units]
    unit = 2e-15 * 100
    variance_small, variance_large = (unit * 0.01 / 10) ** 2, 4 * (unit * 0.01 / 10) ** 2
    expected = 2 * math.sqrt((unit * 4) ** 2 * variance_small + unit**2 * variance_large) / (5 * unit) ** 2
    assert extracted.delta_sigma(units, mim, 0.01) == pytest.approx(expected, rel=1e-12)


def test_sigma_needs_both_plates():
    with pytest.raises(extracted.NetlistError, match="no MIM unit"):
        extracted.delta_sigma([("top_a", "vss", 7.0, 7.0, 1)], (2e-15, 0.15), 0.0047)


def test_kit_mismatch_of_this_machine():
    import os

    assert extracted.mim_mismatch(os.environ.get("PDK_ROOT", "/opt/pdk")) == pytest.approx(4.7e-3)


def test_kit_mismatch_missing_or_garbled(tmp_path):
    with pytest.raises(extracted.NetlistError, match="cannot read"):
        extracted.mim_mismatch(str(tmp_path))
    continuous = tmp_path / "sky130A" / "libs.tech" / "combined" / "continuous"
    continuous.mkdir(parents=True)
    (continuous / "models_global.spice").write_text("+ sw_mm_cmim = 4.7e-0x\n")
    (continuous / "models_capacitors.spice").write_text("")
    with pytest.raises(extracted.NetlistError, match="no sw_mm_cmim"):
        extracted.mim_mismatch(str(tmp_path))


# loop figures
def test_loop_figures_of_a_weights_map():
    share_map = sharemap.from_weights(0.5, 0.5)
    values = thd.loop_figures(share_map, 0.0006, words=4096)
    plain = loop.run(delta=0.0006, shaping=1, words=4096)
    assert values["thd_db"] == pytest.approx(plain.figures["thd_db"][0], abs=1e-6)
    assert values["thd2_db"] == pytest.approx(loop.run(delta=0.0006, shaping=2, words=4096).figures["thd_db"][0], abs=1e-6)
    assert values["thd_unshaped_db"] == pytest.approx(loop.run(delta=0.0006, shaping=0, words=4096).figures["thd_db"][0], abs=1e-6)
    assert values["thd_reading_db"] == -math.inf
    assert values["coupling_ppm"] == 0
    assert values["thd_cell_db"] == -math.inf


# waves and the command
@pytest.mark.parametrize("name, reason", [
    ("cut_exponent_wave.txt", "exponent is cut short"),
    ("no_out_wave.txt", "no column plate_out"),
    ("backwards_wave.txt", "time does not rise"),
])
def test_garbled_wave_fails(name, reason):
    with pytest.raises(BenchError, match=reason):
        thd.read_wave(CASES / name, 1e-6)


def test_missing_wave_fails(tmp_path):
    with pytest.raises(BenchError, match="no such file"):
        thd.read_wave(tmp_path / "wave.txt", 1e-6)


def test_command_without_signoff_fails(monkeypatch, capsys):
    for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD"):
        monkeypatch.delenv(name, raising=False)
    assert thd.main(["--kit", "sky130"]) == 1
    assert "SIGNOFF_DIR is not set" in capsys.readouterr().err


def test_command_with_missing_header_fails(monkeypatch, capsys, tmp_path):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "header.spice"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "cells.spice"))
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    assert thd.main(["--kit", "sky130"]) == 1
    assert "header.spice: no such file" in capsys.readouterr().err


def test_command_refuses_an_unknown_kit():
    with pytest.raises(SystemExit):
        thd.main(["--kit", "nokit"])


def test_deck_reads_the_plates_and_the_load():
    text = thd.deck("schedule", "h.spice", "c.spice", "p.sp", "w.txt", thd.run_stop(1), "sky130")
    assert text.startswith("* thd bench of madpas_dac2c, schedule\n")
    assert "xdut vdd vss vref clk rst d swap out madpas_dac2c\n" in text
    assert "xload out vss sky130_fd_pr__cap_mim_m3_1 w=1.265 l=1.265\n" in text
    assert "tran 0.1n 1.127000000e-06 0 0.5n" in text
    assert "set numdgt=12\nwrdata w.txt vref top_a plate_out" in text


def test_bench_deck_holds_both_cells_with_their_loads():
    text = thd.deck("map", "h.spice", "c.spice", "p.sp", "w.txt", thd.run_stop(1), "sky130", thd.BENCH_CELLS)
    assert "xlinear vdd vss vref clk rst d swap out_linear madpas_dac2c\n" in text
    assert "xload_linear out_linear vss sky130_fd_pr__cap_mim_m3_1 w=1.265 l=1.265\n" in text
    assert "xswing vdd vss vref clk rst d swap out_swing madpas_dac2c\n" in text
    assert "xload_swing vss out_swing vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 " in text
    assert "wrdata w.txt vref top_a_linear plate_out_linear top_a_swing plate_out_swing\n" in text
    # kit devices only on out
    body = text.split(".control")[0].splitlines()
    assert not [line for line in body if line[:1].lower() in ("c", "r", "l")]


def test_loads_match_the_delta_bench():
    assert thd.UPPER_UM == timing.MIM_SIDE_UM["upper"]
    assert "W=1 L=0.15 " in thd.LOADS["sky130"]["swing"] and "W=1 L=0.5 " in thd.LOADS["sky130"]["gate"]


@pytest.mark.parametrize("cells", [(), ("linear", "linear")])
def test_deck_refuses_empty_or_repeated_cells(cells):
    with pytest.raises(BenchError, match="distinct cells"):
        thd.deck("map", "h.spice", "c.spice", "p.sp", "w.txt", thd.run_stop(1), "sky130", cells)


# the worse of the two cells
def cell_values(thd_db, thd2_db, check):
    values = {name: -90.0 for name in thd.CELL_ORDER}
    values.update(thd_db=thd_db, thd2_db=thd2_db, map_check_lsb=check, schedule_bits=80)
    return values


@pytest.mark.parametrize("linear, swing", [((-80.0, -95.0, 0.03), (-79.0, -96.0, 0.02)),
                                           ((-79.0, -96.0, 0.02), (-80.0, -95.0, 0.03))])
def test_each_figure_is_the_worse_cell_in_both_orders(linear, swing):
    found = {"linear": cell_values(*linear), "swing": cell_values(*swing)}
    values = thd.combine(found)
    assert values["thd_db"] == -79.0 and values["thd2_db"] == -95.0 and values["map_check_lsb"] == 0.03
    assert values["thd_linear_db"] == linear[0] and values["thd_swing_db"] == swing[0]
    assert values["thd2_linear_db"] == linear[1] and values["thd2_swing_db"] == swing[1]
    assert values["thd_worse_swing"] == float(swing[0] > linear[0])
    assert values["schedule_bits"] == 160
    assert set(thd.ORDER) <= set(values)


def test_equal_thd_takes_the_linear_cell():
    found = {"linear": cell_values(-80.0, -95.0, 0.03), "swing": cell_values(-80.0, -96.0, 0.02)}
    assert thd.worse_cell(found) == "linear"
    assert thd.combine(found)["thd_worse_swing"] == 0.0


# gate capacitance
@pytest.mark.parametrize("case, reason", [
    ("gate_cv_garbled_log.txt", "cannot read the line"),
    ("gate_cv_short_log.txt", "10 biases instead of 11"),
    ("gate_cv_zero_log.txt", "not above 0"),
])
def test_garbled_gate_log_fails(case, reason):
    with pytest.raises(BenchError, match=reason):
        thd.read_gate_log((CASES / case).read_text())


def test_gate_log_gives_the_swing():
    biases, gate, swing = thd.read_gate_log((CASES / "gate_cv_log.txt").read_text())
    assert biases[0] == 0.0 and biases[-1] == 1.0
    values = thd.swing_figures(gate, swing)
    assert values["gate_c_min_ff"] == pytest.approx(1.56144) and values["gate_c_max_ff"] == pytest.approx(4.05297)
    assert values["swing_swing_ff"] == pytest.approx(1.44474 - 0.860234)


def test_gate_capacitance_against_a_hand_figure(tmp_path):
    """Cox W (L - 2 dlc) + 2 cgso W from the kit's nfet_01v8 bins for W 1 um (toxe 4.148 nm, dlc 9.88 nm,
    cgso 0.245 fF/um): 4.49 fF at L 0.5 and 1.57 fF at L 0.15 in strong inversion. At 1 V the model's
    charge-centroid thickness still lowers it by up to 12 %, and no bias may fall below the two overlaps."""
    header = tmp_path / "header.spice"
    header.write_text(f".lib {os.environ.get('PDK_ROOT', '')}/sky130A/libs.tech/combined/sky130.lib.spice tt\n")
    values = thd.gate_swing(tmp_path, str(header), "sky130")
    cox = 3.9 * 8.854e-12 / 4.148e-9
    overlap = 2 * 2.449068e-10 * 1e-6
    for name, length in (("gate", 0.5e-6), ("swing", 0.15e-6)):
        hand = cox * 1e-6 * (length - 2 * 9.87908e-9) + overlap
        assert 0.88 * hand * 1e15 < values[f"{name}_c_max_ff"] <= hand * 1e15
        assert values[f"{name}_c_min_ff"] > overlap * 1e15
    assert values["gate_swing_ff"] == pytest.approx(2.5, abs=0.2)
    assert values["swing_swing_ff"] == pytest.approx(0.59, abs=0.1)


# shared ngspice runner
def test_runner_catches_a_lower_case_error(tmp_path):
    from madpas.benches import run_ngspice

    (tmp_path / "deck.sp").write_text("* runner test\nv1 a 0 1\nr1 a 0 1k\n.control\nop\necho error: planted by the test\n.endc\n.end\n")
    with pytest.raises(BenchError, match="error: planted by the test"):
        run_ngspice(tmp_path, "deck.sp", 60)
    assert (tmp_path / "deck.sp.log").is_file()


def test_runner_passes_a_clean_deck(tmp_path):
    from madpas.benches import run_ngspice

    (tmp_path / "deck.sp").write_text("* runner test\nv1 a 0 1\nr1 a 0 1k\n.control\nop\nprint v(a)\n.endc\n.end\n")
    assert "v(a) = 1" in run_ngspice(tmp_path, "deck.sp", 60)


# smoothing of the map
@pytest.mark.parametrize("errors, chosen", [
    ({0.0: 0.2, 0.1: 0.05, 1.0: 0.07}, 0.1),
    ({0.0: 0.05, 0.1: 0.2, 1.0: 0.07}, 0.0),
    ({0.0: 0.07, 0.1: 0.2, 1.0: 0.05}, 1.0),
    ({1.0: 0.05, 0.0: 0.05, 0.1: 0.05}, 0.0),
])
def test_pick_smoothing(errors, chosen):
    assert thd.pick_smoothing(errors) == chosen


@pytest.mark.parametrize("errors", [{}, {0.0: math.nan, 0.1: 0.1}])
def test_pick_smoothing_refuses(errors):
    with pytest.raises(BenchError):
        thd.pick_smoothing(errors)


def test_smoothing_keeps_a_straight_share():
    share_map, _ = thd.fit_map(perfect_points(), 0.0, smoothing=1.0)
    expected = sharemap.from_weights(0.5, 0.5)
    assert np.max(np.abs(share_map.read - expected.read)) < 1e-9


def test_smoothing_trims_noise():
    points = perfect_points()
    truth = points["read"] + 1e-3 * (points["level"] - 0.5) ** 2
    noisy = dict(points, read=truth + np.random.default_rng(3).normal(0, 2e-4, truth.size))
    levels = np.linspace(0.02, 0.98, 49)
    exact = (1 + levels) / 2 + 1e-3 * (levels - 0.5) ** 2
    misses = []
    for smoothing in (0.0, 0.1):
        share_map, _ = thd.fit_map(noisy, 0.0, smoothing=smoothing)
        misses.append(np.max(np.abs(sharemap.interpolate(share_map.levels, share_map.read[0, 1], levels) - exact)))
    assert misses[1] < misses[0] / 2


def test_negative_smoothing_fails():
    with pytest.raises(BenchError, match="smoothing"):
        thd.fit_map(perfect_points(), 0.0, smoothing=-1e-3)


def test_word_error_by_hand():
    bits = dac.to_bits(np.array([341, 682]), thd.BITS)
    t = np.ones_like(bits)
    share_map = sharemap.from_weights(0.5, 0.5)
    words = sharemap.convert(bits, t, share_map) + np.array([0.1, -0.1]) / 1024
    assert thd.word_error(share_map, bits, t, words) == pytest.approx(0.1)
    with pytest.raises(BenchError):
        thd.word_error(share_map, bits, t, words[:1])


def test_build_map_of_a_perfect_cell():
    bits, t = thd.schedule_pattern()
    found = thd.shares(ideal_wave(bits, t), bits.shape[0])
    check = {"points": thd.map_points(found, t, bits), "bits": bits, "t": t, "words": found["read"][:, -1]}
    share_map, points, residual, smoothing, error = thd.build_map(perfect_points(), check, 0.0)
    assert smoothing == 0.0 and error < 1e-6
    assert points["level"].size == perfect_points()["level"].size + bits.size


# the map held against the schedule words
@pytest.mark.parametrize("error", [0.0, 0.099, 0.1])
def test_map_error_within_the_limit(error):
    assert thd.check_map_error(error) == error


@pytest.mark.parametrize("error", [0.101, 5.0, math.nan, math.inf])
def test_map_error_over_the_limit_fails(error):
    with pytest.raises(BenchError, match="misses the schedule words"):
        thd.check_map_error(error)


def bench_with_words_off(monkeypatch, tmp_path, offset_lsb, off="linear"):
    """The command on a perfect cell whose schedule words are read offset_lsb off, without ngspice or the loop."""
    def simulate(name, bits, t, folder, header, netlist, kit, cells=thd.BENCH_CELLS):
        return {cell: ideal_wave(bits, t, word_offset=offset_lsb * thd.LSB if (name, cell) == ("schedule", off)
                                 else 0.0) for cell in cells}

    monkeypatch.setattr(thd, "simulate", simulate)
    monkeypatch.setattr(thd, "mismatch_sigma", lambda netlist, pdk_root: 1e-4)
    monkeypatch.setattr(thd, "loop_figures", lambda share_map, delta_eval: {name: -80.0 for name in thd.CELL_ORDER[:9]})
    for name in ("header.spice", "cells.spice"):
        (tmp_path / name).write_text("")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "header.spice"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "cells.spice"))
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    return thd.main(["--kit", "sky130"])


@pytest.mark.parametrize("off", thd.BENCH_CELLS)
@pytest.mark.parametrize("offset", [0.101, -0.101, 5.0])
def test_bench_fails_a_map_that_misses_the_words(monkeypatch, capsys, tmp_path, offset, off):
    assert bench_with_words_off(monkeypatch, tmp_path, offset, off) == 1
    printed = capsys.readouterr()
    assert f"map of the {off} cell misses the schedule words by {abs(offset):.3g} LSB rms, over 0.1 LSB" in printed.err
    assert "thd_db" not in printed.out


@pytest.mark.parametrize("off", thd.BENCH_CELLS)
@pytest.mark.parametrize("offset", [0.099, -0.099])
def test_bench_takes_a_map_within_the_limit(monkeypatch, capsys, tmp_path, offset, off):
    assert bench_with_words_off(monkeypatch, tmp_path, offset, off) == 0
    figures = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(figures["map_check_lsb"]) == pytest.approx(0.099, abs=1e-6)
    assert float(figures[f"map_check_{off}_lsb"]) == pytest.approx(0.099, abs=1e-6)
    assert (tmp_path / "share_map.txt").is_file() and (tmp_path / "share_map_swing.txt").is_file()


# make thd-gate
def make_gate(folder, header=None, cells=None):
    run = folder / "build" / "signoff" / "dac2c_sky130" / "spec" / "thd" / "tt"
    run.mkdir(parents=True)
    if header is not None:
        (run / "header.spice").write_text(header)
    if cells is not None:
        (run / "cells.spice").write_text(cells)
    root = Path(__file__).resolve().parent.parent
    # The target runs from the test's folder, so the checkout goes on the path ahead of any install.
    return subprocess.run(["make", "--no-print-directory", "-C", str(folder), "-f", str(root / "Makefile"), "thd-gate",
                           "GATE_CORNERS=tt"], capture_output=True, text=True, check=False,
                          env=dict(os.environ, PYTHONPATH=str(root)))


def kit_header():
    return f".lib {os.environ.get('PDK_ROOT', '')}/sky130A/libs.tech/combined/sky130.lib.spice tt\n.param vdd=1.8\n"


def test_gate_target_fails_without_a_bench_run(tmp_path):
    done = make_gate(tmp_path)
    assert done.returncode != 0 and "no thd bench run at tt" in done.stdout


def test_gate_target_fails_without_vdd(tmp_path):
    done = make_gate(tmp_path, header=kit_header().replace(".param vdd=1.8\n", ""), cells="* cell\n")
    assert done.returncode != 0 and "no vdd in" in done.stdout


def test_gate_target_fails_on_a_garbled_netlist(tmp_path):
    done = make_gate(tmp_path, header=kit_header(), cells=(CASES / "gate_garbled_cells.spice").read_text())
    assert done.returncode != 0
    assert "thd bench: ngspice" in done.stderr and "thd_gate_db" not in done.stdout
