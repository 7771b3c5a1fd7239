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
