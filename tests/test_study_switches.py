import math
import shutil
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "study" / "sky130"))
import run as study  # noqa: E402
import simulate  # noqa: E402
import sizes  # noqa: E402

from madpas import benches  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases" / "study"
NS = 1e-9


# gate-oxide limit over the corners

def chosen(**corners):
    return {corner: {"oxide_steady": value, "oxide_worst": f"x{corner}.xm"} for corner, value in corners.items()}


@pytest.mark.parametrize("value", [1.9, 1.98, 1.98 + 2.3e-16])
def test_oxide_up_to_the_limit_passes(value):
    study.check_oxide(chosen(tt=1.8, ss=1.62, ff=value))


# 1.9804 V prints as 1.980 V, yet it is 0.4 mV over the limit and must fail.
@pytest.mark.parametrize("value", [1.9804, 1.9806, 1.984, 1.99])
def test_oxide_past_the_limit_fails(value):
    with pytest.raises(RuntimeError, match=r"xff\.xm at ff is over 1\.98 V"):
        study.check_oxide(chosen(tt=1.8, ss=1.62, ff=value))


@pytest.mark.parametrize("first, last, corner", [(1.9804, 1.97, "tt"), (1.97, 1.9804, "ff")])
def test_oxide_worst_corner_in_either_order(first, last, corner):
    with pytest.raises(RuntimeError, match=rf"1\.9804 V on x{corner}\.xm at {corner}"):
        study.check_oxide(chosen(tt=first, ff=last))


# gate-oxide figures per device

def flat_device(length=500 * NS, step=10e-12):
    time = np.arange(0, length + step / 2, step)
    return {"time": time, "g": np.full_like(time, 1.8), "s": np.zeros_like(time), "d": np.zeros_like(time)}


def dip(data, node, start, width, depth):
    inside = (data["time"] >= start) & (data["time"] <= start + width)
    data[node][inside] -= depth


DEVICE = [("xm", "d", "g", "s", "0")]


def test_short_excursion_in_a_settled_window_is_seen():
    data = flat_device()
    dip(data, "s", 210.05 * NS, 0.1 * NS, 0.05)
    (row,) = study.oxide(data, DEVICE)
    assert row[1] == pytest.approx(1.85)
    assert row[4] == pytest.approx(1.85)


@pytest.mark.parametrize("early, late", [(0.04, 0.06), (0.06, 0.04)])
def test_oxide_largest_over_time_in_either_order(early, late):
    data = flat_device()
    dip(data, "d", 110 * NS, 1 * NS, early)
    dip(data, "d", 490 * NS, 1 * NS, late)
    (row,) = study.oxide(data, DEVICE)
    assert row[1:4] == pytest.approx((1.8, 1.86, 1.8))
    assert row[4:] == pytest.approx((1.8, 1.86, 1.8))


def test_edges_count_only_at_any_time():
    data = flat_device()
    dip(data, "s", 225 * NS, 1 * NS, 0.05)
    dip(data, "d", 50 * NS, 1 * NS, 0.3)
    (row,) = study.oxide(data, DEVICE)
    assert row[1:4] == pytest.approx((1.8, 1.8, 1.8))
    assert row[4:] == pytest.approx((1.85, 1.8, 1.8))


ROWS = [
    ("xgate_share.xn", 1.800, 1.700, 1.800, 1.850, 1.700, 1.800),
    ("xshare.xn", 1.700, 1.810, 1.600, 1.700, 1.900, 1.600),
    ("xshift_share.xmg", 1.640, 1.500, 1.640, 1.700, 1.500, 1.700),
    ("xvref_a.xm", 1.650, 1.600, 1.600, 1.660, 1.600, 1.600),
]


@pytest.mark.parametrize("rows", [ROWS, ROWS[::-1]])
def test_oxide_summary_in_either_order(rows):
    summary = study.oxide_summary(rows)
    assert summary["oxide_steady"] == 1.810
    assert summary["oxide_worst"] == "xshare.xn"
    assert summary["oxide_peak"] == 1.900
    assert summary["oxide_negative"] == 1.650


def test_oxide_summary_without_negative_devices_fails():
    with pytest.raises(ValueError):
        study.oxide_summary(ROWS[:2])


# coupled shifter figures over the clocks

SHIFTER_A = {"high": 1.00, "low": -0.70, "end": -0.60, "fall": 0.10, "restore": 0.20, "swing": 1.80, "h": -0.50}
SHIFTER_B = {"high": 0.99, "low": -0.72, "end": -0.55, "fall": 0.15, "restore": 0.30, "swing": 1.70, "h": -0.45}


def shifter_trace(clocks):
    """Gate, drive and latch of one shifter in phase b, a straight-line trace per clock."""
    gate, drive, latch = [], [], []
    for clock, shape in clocks.items():
        start = study.phase_start(clock, "b")
        end = start + study.T_PHASE
        fall, restore = shape["fall"] * NS, shape["restore"] * NS
        gate += [(start - 1 * NS, shape["high"]), (start, shape["high"]), (start + fall, shape["low"]),
                 (end - 1 * NS, shape["end"]), (end + restore - 5e-12, shape["end"]), (end + restore, shape["high"])]
        low = 1.8 - shape["swing"]
        drive += [(start - 1 * NS, 1.8), (start, 1.8), (start + fall, low), (end, low), (end + 0.1 * NS, 1.8)]
        latch += [(start - 13 * NS, shape["h"]), (start - 12 * NS, shape["h"]), (start - 11 * NS, 0.0)]
    time = np.arange(0, 250 * NS, 5e-12)
    line = lambda points: np.interp(time, *zip(*points))
    return {"time": time, "gate": line(gate), "xs.x": line(drive), "xs.h": line(latch)}


@pytest.mark.parametrize("first, second", [(SHIFTER_A, SHIFTER_B), (SHIFTER_B, SHIFTER_A)])
def test_shifter_worst_clock_in_either_order(first, second):
    data = shifter_trace({2: first, 3: second})
    figures = study.shifter_figures(data, "gate", "xs.x", (2, 3), "b")
    assert figures["high"] == pytest.approx(0.99)
    assert figures["low"] == pytest.approx(-0.72)
    assert figures["end"] == pytest.approx(-0.55)
    assert figures["k"] == pytest.approx(1.70 / 1.80)
    assert figures["h_low"] == pytest.approx(-0.45)
    assert figures["fall_ns"] == pytest.approx(0.8 * 0.15, abs=0.006)
    assert figures["restore_ns"] == pytest.approx(0.30, abs=0.006)


@pytest.mark.parametrize("late_first", [True, False])
def test_shifter_that_never_restores_is_worst_in_either_order(late_first):
    late = dict(SHIFTER_B, restore=6.0)
    data = shifter_trace({2: late, 3: SHIFTER_A} if late_first else {2: SHIFTER_A, 3: late})
    figures = study.shifter_figures(data, "gate", "xs.x", (2, 3), "b")
    assert figures["restore_ns"] == math.inf


# on-resistance sweep

def ron_case(tmp_path, name):
    shutil.copy(CASES / name, tmp_path / "ron.txt")
    return study.ron_figures(tmp_path)


@pytest.mark.parametrize("name, at, at_0, at_vref, vref_chord_at, vss_chord_at", [
    ("ron_peak_low.txt", 0.25, 500, 550, 0.25, 0.5),
    ("ron_peak_high.txt", 0.75, 550, 500, 0.5, 0.75),
])
def test_ron_peak_in_either_order(tmp_path, name, at, at_0, at_vref, vref_chord_at, vss_chord_at):
    figures = ron_case(tmp_path, name)
    for index, switch in enumerate(study.RON_NAMES[:7]):
        assert figures[switch] == pytest.approx({"peak": 900 * (index + 1), "at": at, "at_0": at_0 * (index + 1),
                                                 "at_vref": at_vref * (index + 1)})
    assert figures["vref_chord"] == pytest.approx({"peak": 1500, "at": vref_chord_at})
    assert figures["vss_chord"] == pytest.approx({"peak": 2500, "at": vss_chord_at})


@pytest.mark.parametrize("name", ["ron_cut.txt", "ron_cut_line.txt", "ron_garbled.txt"])
def test_cut_or_garbled_ron_sweep_fails(tmp_path, name):
    with pytest.raises(RuntimeError, match="ron.txt"):
        ron_case(tmp_path, name)


def test_ron_of_known_resistors(tmp_path, monkeypatch):
    devices = (CASES / "resistor_devices.spice").read_text()
    monkeypatch.setattr(study, "BUILD", tmp_path)
    monkeypatch.setattr(study, "header", lambda corner, params: devices + ".param vdd=1.8 vref=1.0\n" + "".join(
        f".param {name}={value}\n" for name, value in params.items()))
    folder, _ = study.run("ron.sp", "ron", "tt", params={"gshare": -0.5, "gvref": -0.5})
    figures = study.ron_figures(folder)

    # 2 kOhm NMOS beside 3 kOhm PMOS is 1.2 kOhm
    for switch in ("plain", "ideal", "shifted", "share", "share_plain"):
        assert figures[switch]["peak"] == pytest.approx(1200, rel=1e-4)
    assert figures["vref_switch"]["at_vref"] == pytest.approx(3000, rel=1e-4)
    assert figures["vss_switch"]["at_0"] == pytest.approx(2000, rel=1e-4)
    assert figures["vref_chord"]["peak"] == pytest.approx(3000, rel=1e-4)
    assert figures["vss_chord"]["peak"] == pytest.approx(2000, rel=1e-4)


# settling time constant

def test_tau_of_known_rc(tmp_path):
    shutil.copy(CASES / "rc.sp", tmp_path)
    simulate.ngspice(tmp_path, "rc.sp", timeout=60)
    data = study.read_raw(tmp_path / "rc.raw")
    step = study.settling(data, 2, "a", lambda d: d["top_a"])

    # 1 kOhm times 1 pF
    assert step["step"] == pytest.approx(1.0)
    assert step["tau_ns"] == pytest.approx(1.0, rel=0.01)
    assert step["ratio"] == pytest.approx(23.0, rel=0.01)


# raw files and logs

def test_raw_file_is_read():
    data = study.read_raw(CASES / "short.bin")
    assert sorted(data) == ["source", "time", "top_a", "vsource#branch"]
    assert data["time"] == pytest.approx(np.linspace(0, 1 * NS, 11))
    assert data["source"] == pytest.approx(np.linspace(0, 1, 11))


@pytest.mark.parametrize("name", ["short_cut_row.bin", "short_cut_value.bin", "short_cut_header.bin"])
def test_truncated_raw_file_fails(name):
    with pytest.raises(RuntimeError, match=name):
        study.read_raw(CASES / name)


@pytest.mark.parametrize("name", ["cload_largest_at_0.txt", "cload_largest_at_0.5.txt", "cload_largest_at_1.txt"])
def test_plate_load_is_largest_level(name):
    assert study.load_figures((CASES / name).read_text()) == 2.45018e-14


@pytest.mark.parametrize("name, level", [("cload_missing_0.5.txt", "0.5"), ("cload_garbled_1.txt", "1")])
def test_plate_load_with_a_level_missing_fails(name, level):
    with pytest.raises(RuntimeError, match=rf"cload_at_{level} missing"):
        study.load_figures((CASES / name).read_text())


def test_leakage_with_a_figure_missing_fails():
    with pytest.raises(RuntimeError, match="high_share missing"):
        simulate.figures_from_log((CASES / "leak_missing_high_share.txt").read_text(), study.LEAK_FIGURES, "leak")


@pytest.fixture
def study_folder(tmp_path, monkeypatch):
    decks = tmp_path / "decks"
    decks.mkdir()
    for name in ("sizes.spice", "switches.spice", "shifter_coupled.spice"):
        shutil.copy(study.HERE / name, decks)
    for name in ("switch_passing.sp", "switch_error_line.sp", "switch_exit_code.sp"):
        shutil.copy(CASES / name, decks)
    monkeypatch.setattr(study, "HERE", decks)
    monkeypatch.setattr(study, "BUILD", tmp_path / "build")
    monkeypatch.setattr(study, "header", lambda corner, params: "* no models\n")


def test_clean_run_gives_its_log(study_folder):
    _, log = study.run("switch_passing.sp", "mim", "tt")
    assert simulate.figures_from_log(log, ["cunit"], "mim") == {"cunit": 1e-13}


@pytest.mark.parametrize("deck", ["switch_error_line.sp", "switch_exit_code.sp"])
def test_failed_run_fails_despite_its_figure(study_folder, deck):
    with pytest.raises(RuntimeError, match="ngspice failed"):
        study.run(deck, "mim", "tt")


# error lines in any case

@pytest.mark.parametrize("line", [
    "Error: no such vector nothere", "error: bad model", "ERROR: singular matrix",
    "  Error on line 12", "doAnalyses: TRAN:  Timestep too small", "simulation(s) aborted",
])
def test_error_lines_are_found(line):
    assert benches.FAILURE.search(f"Note: start\n{line}\nfigure = 1\n")


def test_clean_log_has_no_error_line():
    assert not benches.FAILURE.search("Note: start\nfigure = 1\nNo errors were found\n")


# the benches' runner

def test_error_line_fails_through_the_shared_runner(study_folder, monkeypatch):
    calls = []
    shared = benches.run_ngspice

    def spy(folder, deck, seconds, spiceinit=benches.SPICEINIT):
        calls.append(spiceinit)
        return shared(folder, deck, seconds, spiceinit=spiceinit)

    monkeypatch.setattr(benches, "run_ngspice", spy)
    with pytest.raises(RuntimeError, match=r'ngspice failed on switch_error_line\.sp \(Error: RHS "v\(nothere\)" invalid\)'):
        study.run("switch_error_line.sp", "mim", "tt")
    assert calls == [simulate.SPICEINIT]
    folder = study.BUILD / "mim" / "tt"
    assert (folder / "switch_error_line.sp.log").is_file()
    assert "set num_threads=1\n" in (folder / ".spiceinit").read_text()


# results file

def never_restoring_shifter():
    data = shifter_trace({2: dict(SHIFTER_B, restore=6.0), 3: SHIFTER_A})
    return study.shifter_figures(data, "gate", "xs.x", (2, 3), "b")


def test_shifter_that_never_restores_is_not_written(tmp_path):
    path = tmp_path / "results.json"
    results = {"cell": {"chosen": {"tt": {"shifter_share": never_restoring_shifter()}}}}
    with pytest.raises(RuntimeError, match=r"results\.json: cell\.chosen\.tt\.shifter_share\.restore_ns is inf"):
        study.write_results(path, results)
    assert not path.exists()


def test_figure_that_is_not_a_number_is_not_written(tmp_path):
    results = {"ron": {"ff": {"share": {"peak": math.nan, "at": 0.5}}}, "oxide": [("xm", 1.0, -math.inf)]}
    with pytest.raises(RuntimeError, match=r"ron\.ff\.share\.peak is nan, oxide\.0\.2 is -inf"):
        study.write_results(tmp_path / "results.json", results)


def test_finite_results_are_written_and_read_back(tmp_path):
    path = tmp_path / "results.json"
    results = {key: {"tt": 1.5} for key in study.RESULTS}
    results["cell"] = {"chosen": {"tt": {"charge": {"ratio": None, "effective": 4.6}}}}
    study.write_results(path, results)
    assert study.read_results(path) == results


@pytest.mark.parametrize("name, message", [
    ("results_infinity.json", r"cell\.chosen\.ss_cold\.shifter_vref\.restore_ns is inf"),
    ("results_nan.json", r"ron\.ss\.vss_switch\.peak is nan"),
    ("results_garbled.json", r"not valid JSON"),
    ("results_no_cell.json", r"lacks cell"),
    ("results_missing.json", r"was not written"),
])
def test_bad_results_file_fails(name, message):
    with pytest.raises(RuntimeError, match=message) as caught:
        study.read_results(CASES / name)
    assert str(caught.value).startswith(name)


# settling where the step never reaches 0.1 %

def decay(tau, floor=0.0):
    time = np.arange(0, 200 * NS, 5e-12)
    start = study.phase_start(2, "a")
    level = np.where(time < start, 1.0, np.exp(-(time - start) / tau))
    return {"time": time, "top_a": np.where(level < floor, 0.0, level)}


def test_slow_step_has_no_fitted_ratio_and_its_residual_instead():
    step = study.settling(decay(5 * NS), 2, "a", lambda d: d["top_a"])
    assert step["ratio"] is None and step["tau_ns"] is None
    assert step["effective"] == pytest.approx(23 / 5, rel=0.01)
    assert study.fitted(step) == f"{step['effective']:.2f}"


def test_step_that_reaches_zero_has_a_ratio_and_no_residual():
    step = study.settling(decay(1 * NS, floor=1e-6), 2, "a", lambda d: d["top_a"])
    assert step["effective"] is None
    assert step["ratio"] == pytest.approx(23.0, rel=0.01)
    assert study.fitted(step) == f"{step['ratio']:.2f}"


def test_missing_step_fails():
    data = decay(1 * NS)
    data["top_a"][:] = 0.0
    with pytest.raises(RuntimeError, match="no step"):
        study.settling(data, 2, "a", lambda d: d["top_a"])


# transistors of cell.sp

def cell_folder(tmp_path, shifter="shifter_coupled.spice", change=None):
    for name in ("cell.sp", "switches.spice"):
        shutil.copy(study.HERE / name, tmp_path / name)
    shutil.copy(study.HERE / shifter, tmp_path / "shifter.spice")
    if change:
        name, old, new = change
        text = (tmp_path / name).read_text()
        assert text.count(old) == 1
        (tmp_path / name).write_text(text.replace(old, new))
    return study.transistors(tmp_path, "cell.sp")


@pytest.mark.parametrize("shifter, count", [
    ("shifter_coupled.spice", 30), ("shifter_plain.spice", 18), ("shifter_ideal.spice", 12),
])
def test_cell_holds_the_transistors_the_study_expects(tmp_path, shifter, count):
    devices = cell_folder(tmp_path, shifter)
    assert len(devices) == len(study.expected_devices(shifter)) == count
    study.check_devices(devices, shifter, "cell.sp")


VSS_B = "xvss_b top_b gate_vss_b 0 switch_n w={vss_n_w} nf={vss_n_nf}\n"


@pytest.mark.parametrize("change, message", [
    (("cell.sp", VSS_B, ""), r"29 transistors, the study expects 30 \(missing xvss_b\.xm\)"),
    (("cell.sp", VSS_B, VSS_B + VSS_B.replace("xvss_b", "xvss_c")),
     r"31 transistors, the study expects 30 \(not expected xvss_c\.xm\)"),
    (("cell.sp", VSS_B, VSS_B.replace("xvss_b", "xvss_c")),
     r"30 transistors, the study expects 30 \(missing xvss_b\.xm; not expected xvss_c\.xm\)"),
    (("shifter.spice", "xmh h g vref vref", "xmh h g vref vref sky130_fd_pr__pfet_01v8 w=1 l=1\nxmk h g vref vref"),
     r"33 transistors.*not expected xshift_share\.xmk, xshift_vref_a\.xmk, xshift_vref_b\.xmk\)"),
])
def test_wrong_transistor_list_fails(tmp_path, change, message):
    devices = cell_folder(tmp_path, change=change)
    with pytest.raises(RuntimeError, match=message):
        study.check_devices(devices, "shifter_coupled.spice", "cell.sp")


@pytest.mark.parametrize("change, message", [
    (("cell.sp", VSS_B, VSS_B.replace(" 0 switch_n", " switch_n")), r"xvss_b has 2 nodes, switch_n has 3 ports"),
    (("switches.spice", "xn out in 0 0 sky130", "xn out in 0 sky130"), r"transistor xgate_vss_a\.xn has 3 nodes, not 4"),
    (("cell.sp", VSS_B, VSS_B.replace("switch_n", "switch_nn")), r"xvss_b is of switch_nn, which is neither"),
    (("cell.sp", VSS_B, "xvss_b w=1\n"), r"instance xvss_b has no nodes or no model"),
])
def test_garbled_device_line_fails(tmp_path, change, message):
    with pytest.raises(RuntimeError, match=message):
        cell_folder(tmp_path, change=change)


# sizes.spice from the parameter file

def test_committed_sizes_are_up_to_date():
    assert sizes.TARGET.read_text() == sizes.render(sizes.load())


def test_sizes_take_the_parameter_file():
    params = sizes.load()
    params["cg_share"]["w"] = 7.5
    params["vref_p"]["nf"] = 12
    text = sizes.render(params)
    assert text.startswith("* Generated by study/sky130/sizes.py from params/sky130.toml; do not edit.\n")
    assert ".param cg_share_w=7.5 cg_share_l=" in text
    assert ".param vref_p_w=0.7 vref_p_nf=12\n" in text


@pytest.mark.parametrize("section, key", [("share_n", "l"), ("vss_n", "l"), ("driver_n", "l"), ("driver_p", "l")])
def test_unequal_lengths_fail_whichever_differs(section, key):
    params = sizes.load()
    params[section][key] = 0.18
    with pytest.raises(sizes.SizesError, match=rf"one length .* {section}\.{key} = 0\.18"):
        sizes.render(params)


@pytest.mark.parametrize("section, key, value, message", [
    ("share_n", "w", None, r"lacks share_n\.w"),
    ("cg_vref", "l", "8", r"cg_vref\.l is '8', not a positive number"),
    ("ch", "w", 0, r"ch\.w is 0, not a positive number"),
    ("share_p", "nf", 10.5, r"share_p\.nf is 10\.5, not a whole number"),
])
def test_missing_or_garbled_size_fails(section, key, value, message):
    params = sizes.load()
    if value is None:
        del params[section][key]
    else:
        params[section][key] = value
    with pytest.raises(sizes.SizesError, match=message):
        sizes.render(params)


@pytest.mark.parametrize("name, message", [("params_garbled.toml", "not valid TOML"), ("params_missing.toml", "not found")])
def test_bad_parameter_file_fails(name, message):
    with pytest.raises(sizes.SizesError, match=message):
        sizes.load(CASES / name)
