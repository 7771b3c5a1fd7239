import subprocess
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "study" / "sky130"))
import inputs  # noqa: E402

VREF = inputs.VREF
MV = 1e-3


def figures(top_a, out, top_a_start=0.0, out_start=-3.4 * MV):
    return {"top_a_start": top_a_start, "out_start": out_start, "top_a": top_a, "out": out}


@pytest.mark.parametrize("input_name", ["d", "swap"])
def test_old_word_within_half_an_lsb(input_name):
    assert inputs.verdict(input_name, figures(VREF - 0.45 * MV, -3.4 * MV)) == "old"
    assert inputs.verdict(input_name, figures(VREF - 0.50 * MV, -3.4 * MV)) == "corrupt"


@pytest.mark.parametrize("input_name", ["d", "swap"])
def test_held_plate_that_moves_is_corrupt(input_name):
    assert inputs.verdict(input_name, figures(VREF, -3.4 * MV + 0.45 * MV)) == "old"
    assert inputs.verdict(input_name, figures(VREF, -3.4 * MV + 0.50 * MV)) == "corrupt"
    assert inputs.verdict(input_name, figures(VREF, -3.4 * MV - 0.50 * MV)) == "corrupt"


def test_new_d_empties_top_a():
    assert inputs.verdict("d", figures(0.45 * MV, -3.4 * MV)) == "new"
    assert inputs.verdict("d", figures(0.50 * MV, -3.4 * MV)) == "corrupt"
    assert inputs.verdict("d", figures(-0.50 * MV, -3.4 * MV)) == "corrupt"


def test_new_swap_charges_out_and_holds_top_a():
    assert inputs.verdict("swap", figures(-3.4 * MV, VREF, top_a_start=-3.4 * MV)) == "new"
    assert inputs.verdict("swap", figures(-3.4 * MV + 0.5 * MV, VREF, top_a_start=-3.4 * MV)) == "corrupt"
    assert inputs.verdict("swap", figures(-3.4 * MV, VREF - 0.5 * MV, top_a_start=-3.4 * MV)) == "corrupt"
    assert inputs.verdict("d", figures(-3.4 * MV, VREF, top_a_start=-3.4 * MV)) == "corrupt"


def test_rst_rise_takes_the_reset_as_new_and_the_charged_word_as_old():
    before_reset = {"top_a_start": 3.9 * MV, "out_start": 3.9 * MV}
    assert inputs.verdict("rst_rise", figures(0.45 * MV, -0.45 * MV, **before_reset)) == "new"
    assert inputs.verdict("rst_rise", figures(0.50 * MV, 0.0, **before_reset)) == "corrupt"
    assert inputs.verdict("rst_rise", figures(0.0, 0.50 * MV, **before_reset)) == "corrupt"
    assert inputs.verdict("rst_rise", figures(0.0, -0.50 * MV, **before_reset)) == "corrupt"

    shared = {"top_a_start": 0.84, "out_start": 0.5}
    assert inputs.verdict("rst_rise", figures(VREF - 0.45 * MV, 0.5 + 0.45 * MV, **shared)) == "old"
    assert inputs.verdict("rst_rise", figures(VREF - 0.50 * MV, 0.5, **shared)) == "corrupt"
    assert inputs.verdict("rst_rise", figures(VREF, 0.5 - 0.50 * MV, **shared)) == "corrupt"

    # d = 0 leaves out at its injection level, which a reset would have pulled to vss
    assert inputs.verdict("rst_rise", figures(0.0, -3.4 * MV, out_start=-3.4 * MV)) == "corrupt"


def test_rst_fall_takes_the_charged_word_as_new_and_the_reset_as_old():
    assert inputs.verdict("rst_fall", figures(VREF - 0.45 * MV, -3.4 * MV, top_a_start=0.58)) == "new"
    assert inputs.verdict("rst_fall", figures(VREF - 0.50 * MV, -3.4 * MV, top_a_start=0.58)) == "corrupt"
    assert inputs.verdict("rst_fall", figures(VREF, -3.4 * MV + 0.50 * MV, top_a_start=0.58)) == "corrupt"

    assert inputs.verdict("rst_fall", figures(-0.45 * MV, 0.45 * MV, 3.8 * MV, 3.8 * MV)) == "old"
    assert inputs.verdict("rst_fall", figures(-0.50 * MV, 0.0, 3.8 * MV, 3.8 * MV)) == "corrupt"
    assert inputs.verdict("rst_fall", figures(0.0, 0.50 * MV, 3.8 * MV, 3.8 * MV)) == "corrupt"
    assert inputs.verdict("rst_fall", figures(0.0, -3.4 * MV, out_start=-3.4 * MV)) == "corrupt"


@pytest.mark.parametrize("input_name", ["rst", "reset", ""])
def test_unknown_input_fails(input_name):
    with pytest.raises(ValueError, match="no input"):
        inputs.verdict(input_name, figures(VREF, -3.4 * MV))
    with pytest.raises(ValueError, match="no input"):
        inputs.case(input_name, 0.25, 1.8)


def test_each_case_moves_only_its_own_input():
    steady = {"word": "75n", "d_edge": "0n", "d_end": 1.62, "swap_edge": "0n", "swap_end": 0,
              "rst_fall_edge": "-25n", "rst_rise_edge": "0n", "rst_end": 0}
    assert inputs.case("d", 0.25, 1.62) == steady | {"d_edge": "0.25n", "d_end": 0}
    assert inputs.case("swap", -0.5, 1.62) == steady | {"swap_edge": "-0.5n", "swap_end": 1.62}
    rise = {"word": "125n", "rst_rise_edge": "0.05n", "rst_end": 1.62}
    assert inputs.case("rst_rise", 0.05, 1.62) == steady | rise
    assert inputs.case("rst_fall", 10.0, 1.62) == steady | {"rst_fall_edge": "10.0n"}


# capture window and the 0.5 ns setup, 1 ns hold

def taken(*verdicts, edges=inputs.EDGES):
    return dict(zip(edges, verdicts, strict=True))


def test_window_of_a_clean_sweep():
    sweep = taken(*["new"] * 5 + ["old"] * 9)
    assert inputs.window(sweep) == (0.05, 0.1)
    assert inputs.window(dict(reversed(sweep.items()))) == (0.05, 0.1)


def test_window_skips_a_corrupt_edge_and_a_late_new_word():
    sweep = taken(*["new"] * 4 + ["corrupt", "old", "new"] + ["old"] * 7)
    assert inputs.window(sweep) == (0.0, 0.2)
    assert inputs.window(dict(reversed(sweep.items()))) == (0.0, 0.2)


def test_window_without_a_new_or_an_old_word():
    assert inputs.window(taken(*["old"] * 14)) == (None, -1.0)
    assert inputs.window(taken(*["new"] * 14)) == (10.0, None)
    assert inputs.window(taken(*["corrupt"] * 14)) == (None, None)


@pytest.mark.parametrize(
    "sweep", [{}, {0.0: "new", 0.1: "taken"}, {0.0: "new", 0.1: None}, {0.0: None, 0.1: "taken"}]
)
def test_empty_or_garbled_sweep_fails(sweep):
    with pytest.raises(ValueError, match="no edges|unknown verdicts"):
        inputs.window(sweep)


def test_limits_at_and_just_past_setup_and_hold():
    assert inputs.within_limits(-0.5, 1.0)
    assert not inputs.within_limits(-0.51, 1.0)
    assert not inputs.within_limits(-0.5, 1.01)
    assert not inputs.within_limits(None, 0.1)
    assert not inputs.within_limits(0.05, None)


def test_log_figures_are_read():
    log = "noise\ntop_a               =  9.99912e-01\nout = -2.5e-03 at= 9.9e-08\n"
    assert inputs.figures_from_log(log, ("top_a", "out"), "case") == {"top_a": 0.999912, "out": -2.5e-3}


@pytest.mark.parametrize(
    "log, name", [("top_a = 1.0\n", "out"), ("top_a = 1.0\nout = failed\n", "out"), ("", "top_a")]
)
def test_missing_or_garbled_figure_fails(log, name):
    with pytest.raises(RuntimeError, match=f"case: {name} missing"):
        inputs.figures_from_log(log, ("top_a", "out"), "case")


def test_garbled_number_fails():
    with pytest.raises(RuntimeError, match="case: out missing"):
        inputs.figures_from_log("top_a = 1.0\nout = nan\n", ("top_a", "out"), "case")


# ngspice run with a stand-in netlist and no models

CASES = Path(__file__).resolve().parent / "cases" / "study"


@pytest.fixture
def stand_in(tmp_path, monkeypatch):
    monkeypatch.setattr(inputs, "HERE", CASES)
    monkeypatch.setattr(inputs, "NETLIST", CASES / "cell_stub.spice")
    monkeypatch.setattr(inputs, "BUILD", tmp_path)
    monkeypatch.setattr(inputs, "header", lambda corner: "* no models\n")


def test_clean_run_gives_its_figures(stand_in):
    figures = inputs.run("tt", "d_+0.00", {"d_edge": "0n"}, "inputs_passing.sp")
    assert figures == {"top_a_start": 0.0, "out_start": -3.4 * MV, "top_a": 1.0, "out": -3.4 * MV}


@pytest.mark.parametrize("deck", ["inputs_error_line.sp", "inputs_exit_code.sp"])
def test_failed_run_fails_despite_its_figures(stand_in, deck):
    with pytest.raises(RuntimeError, match="ngspice failed"):
        inputs.run("tt", "d_+0.00", {"d_edge": "0n"}, deck)


# the real deck with a stand-in cell that copies rst to top_a and d to out

@pytest.fixture
def copying_cell(tmp_path, monkeypatch):
    monkeypatch.setattr(inputs, "NETLIST", CASES / "cell_inputs_stub.spice")
    monkeypatch.setattr(inputs, "BUILD", tmp_path)
    monkeypatch.setattr(inputs, "header", lambda corner: ".param vdd=1.8 vref=1.0\n")


@pytest.mark.parametrize("input_name, edge, top_a_start, top_a", [
    ("rst_rise", 5.0, 0.0, 1.8),
    ("rst_rise", -1.0, 1.8, 1.8),
    ("rst_rise", 30.0, 0.0, 0.0),
    ("rst_fall", 5.0, 1.8, 0.0),
    ("rst_fall", -1.0, 0.0, 0.0),
    ("rst_fall", 30.0, 1.8, 1.8),
])
def test_rst_edges_land_in_the_judged_word(copying_cell, input_name, edge, top_a_start, top_a):
    figures = inputs.run("tt", f"{input_name}_{edge:+.2f}", inputs.case(input_name, edge, 1.8))
    assert figures["top_a_start"] == pytest.approx(top_a_start, abs=1e-6)
    assert figures["top_a"] == pytest.approx(top_a, abs=1e-6)
    assert figures["out_start"] == pytest.approx(1.8, abs=1e-6)
    assert figures["out"] == pytest.approx(1.8, abs=1e-6)


def test_d_edge_lands_in_word_2(copying_cell):
    figures = inputs.run("tt", "d_+5.00", inputs.case("d", 5.0, 1.8))
    assert figures["out_start"] == pytest.approx(1.8, abs=1e-6)
    assert figures["out"] == pytest.approx(0.0, abs=1e-6)


# the whole study with made-up figures in place of ngspice

CHARGED = {"top_a_start": 0.58, "out_start": -3.4 * MV, "top_a": VREF, "out": -3.4 * MV}
RESET = {"top_a_start": 0.0, "out_start": 0.0, "top_a": 0.0, "out": 0.0}
WORDS = {
    "d": (CHARGED, {"top_a_start": 0.0, "out_start": -3.4 * MV, "top_a": 0.0, "out": -3.4 * MV}),
    "swap": (CHARGED, {"top_a_start": -3.4 * MV, "out_start": 0.58, "top_a": -3.4 * MV, "out": VREF}),
    "rst_rise": (CHARGED, RESET),
    "rst_fall": (RESET, CHARGED),
}


@pytest.mark.parametrize("input_name", ["rst_rise", "rst_fall"])
def test_missing_or_nan_figure_spoils_the_rst_word(input_name):
    new = WORDS[input_name][1]
    assert inputs.verdict(input_name, new) == "new"
    assert inputs.verdict(input_name, new | {"top_a": float("nan")}) == "corrupt"
    assert inputs.verdict(input_name, new | {"out": float("nan")}) == "corrupt"
    with pytest.raises(KeyError):
        inputs.verdict(input_name, {name: value for name, value in new.items() if name != "out"})


def fake_study(monkeypatch, new_edges):
    def run(corner, name, case, deck="inputs.sp", figures_wanted=inputs.FIGURES):
        if name == "clock":
            return {"dead_ba": 0.7e-9, "dead_ab": 0.7e-9, "width_a": 24.3e-9, "width_b": 24.3e-9}
        input_name, edge = name.rsplit("_", 1)
        old, new = WORDS[input_name]
        return new if float(edge) in new_edges.get(input_name, (-1.0, -0.5)) else old

    monkeypatch.setattr(inputs, "run", run)
    monkeypatch.setattr(inputs, "NETLIST", CASES / "cell_stub.spice")
    monkeypatch.setattr(sys, "argv", ["inputs.py", "tt"])


@pytest.mark.parametrize("late_input", ["d", "swap", "rst_rise", "rst_fall"])
def test_study_fails_on_a_setup_just_past_its_limit(monkeypatch, capsys, late_input):
    fake_study(monkeypatch, {late_input: (-1.0,)})
    assert inputs.main() == 1
    assert f"tt       {late_input:8}     1.00    -0.50  no" in capsys.readouterr().out


@pytest.mark.parametrize("late_input", ["d", "swap", "rst_rise", "rst_fall"])
def test_study_fails_on_a_hold_just_past_its_limit(monkeypatch, capsys, late_input):
    fake_study(monkeypatch, {late_input: (-1.0, -0.5, 1.0)})
    assert inputs.main() == 1
    assert f"tt       {late_input:8}     0.50     2.00  no" in capsys.readouterr().out


def test_study_passes_at_the_limits(monkeypatch, capsys):
    fake_study(monkeypatch, {name: (-1.0, -0.5, 0.5) for name in inputs.INPUTS})
    assert inputs.main() == 0
    out = capsys.readouterr().out
    assert "missed limits: 0" in out
    assert "tt       rst_fall     0.50     1.00  yes" in out


# the schematic netlist at tt, on an edge where ngspice stalled with a 20 ps step

ROOT = Path(__file__).resolve().parents[1]


def test_cell_runs_through_an_edge_that_stalled_ngspice(tmp_path, monkeypatch):
    (Path.home() / ".xschem").mkdir(exist_ok=True)
    netlisted = subprocess.run(
        ["xschem", "-q", "-x", "-n", "-s", "--rcfile", "xschem/sky130/xschemrc", "-o", str(tmp_path),
         "-N", "madpas_dac2c.spice", "xschem/sky130/madpas_dac2c.sch"],
        cwd=ROOT, capture_output=True, text=True, timeout=120,
    )
    assert netlisted.returncode == 0, netlisted.stdout[-2000:] + netlisted.stderr[-2000:]
    monkeypatch.setattr(inputs, "NETLIST", tmp_path / "madpas_dac2c.spice")
    monkeypatch.setattr(inputs, "BUILD", tmp_path / "runs")

    figures = inputs.run("tt", "d_+0.05", inputs.case("d", 0.05, 1.8))
    assert set(figures) == set(inputs.FIGURES)
