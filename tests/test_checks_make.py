import os
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "extracted"
ROW = "madpas:check:delta_extracted_sky130"

OTHER_ROWS = (
    "madpas:check:trnoise_sky130             checked on a known RC only\n"
    "madpas:check:delta_extracted_ihp-sg13g2 delta and Cc are not computed yet\n"
)


def pending(folder, listed):
    path = folder / "pending"
    row = f"{ROW}     the extracted capacitances give Cc over its budget\n" if listed else ""
    path.write_text(OTHER_ROWS + row)
    return path


# make echoes each recipe, so messages are matched as whole lines
def lines(result):
    return (result.stdout + result.stderr).splitlines()


# The cases sit at the limits without a load on out, so they run with OUT_LOAD=0
# unless a test gives the load.
def extracted_check(netlist, pending_file, out_load="0"):
    load = [] if out_load is None else [f"OUT_LOAD={out_load}"]
    return subprocess.run(
        ["make", "--no-print-directory", "-C", str(ROOT), "extracted-check", "KIT=sky130",
         f"PYTHON={sys.executable}", f"EXTRACTED={netlist}", f"PENDING={pending_file}", *load],
        capture_output=True, text=True, timeout=120,
        env={**os.environ, "PDK_ROOT": str(CASES / "pdk")})


# (netlist, row listed, make passes)
PATHS = [
    ("coupling_over.spice", True, True),
    ("coupling_over.spice", False, False),
    ("limit_over_c11.spice", True, False),
    ("limit_over_c12.spice", False, False),
    ("delta_and_coupling_over.spice", True, False),
    ("delta_and_coupling_over.spice", False, False),
    ("coupling_under.spice", True, False),
    ("limit_under_c11.spice", True, False),
    ("coupling_under.spice", False, True),
    ("limit_under_c12.spice", False, True),
]


@pytest.mark.parametrize("name, listed, passes", PATHS)
def test_pending_row_covers_cc_alone(tmp_path, name, listed, passes):
    result = extracted_check(CASES / name, pending(tmp_path, listed))
    assert (result.returncode == 0) == passes, result.stdout + result.stderr
    if passes and listed:
        assert f"open: Cc over its budget, {ROW} is pending" in lines(result)
    if not passes and listed and name.startswith(("coupling_under", "limit_under")):
        assert f"nothing fails under {ROW}: remove the row" in lines(result)
    if not passes and not listed and name.startswith("coupling_over"):
        assert f"Cc over its budget and {ROW} is not pending" in lines(result)


def test_delta_failure_names_its_exit(tmp_path):
    result = extracted_check(CASES / "delta_and_coupling_over.spice", pending(tmp_path, True))
    assert result.returncode != 0
    assert "EXTRACTED FAIL delta_abs_pct 0.200597 over 0.2 %, cc_ff 0.3000 over 0.25 fF" in lines(result)
    assert "extracted check failed (exit 1)" in lines(result)


def test_longer_key_is_not_our_row(tmp_path):
    path = tmp_path / "pending"
    path.write_text(OTHER_ROWS + f"{ROW}_old   a row whose key only begins like ours\n")
    assert extracted_check(CASES / "coupling_over.spice", path).returncode != 0


@pytest.mark.parametrize("listed", [True, False])
@pytest.mark.parametrize("name", ["missing.spice", "garbled_value.spice", "garbled_mult.spice"])
def test_netlist_that_cannot_be_read_fails(tmp_path, name, listed):
    result = extracted_check(CASES / name, pending(tmp_path, listed))
    assert result.returncode != 0
    assert "extracted check failed (exit 2)" in lines(result)


def test_missing_pending_file_fails(tmp_path):
    result = extracted_check(CASES / "coupling_under.spice", tmp_path / "pending")
    assert result.returncode != 0
    assert f"cannot read {tmp_path / 'pending'}" in lines(result)


def test_missing_kit_fails(tmp_path):
    result = subprocess.run(
        ["make", "--no-print-directory", "-C", str(ROOT), "extracted-check", "KIT=sky130",
         f"PYTHON={sys.executable}", f"EXTRACTED={CASES / 'coupling_over.spice'}",
         f"PENDING={pending(tmp_path, True)}"],
        capture_output=True, text=True, timeout=120, env={**os.environ, "PDK_ROOT": str(tmp_path)})
    assert result.returncode != 0
    assert "cannot read the sky130 models" in result.stderr
    assert "extracted check failed (exit 2)" in lines(result)


def test_load_on_out_reaches_the_check(tmp_path):
    # C11 is 0.2 % over C12 in this case, and the default 3 fF on out brings it back within the limit
    assert extracted_check(CASES / "limit_over_c11.spice", pending(tmp_path, False)).returncode != 0
    result = extracted_check(CASES / "limit_over_c11.spice", pending(tmp_path, False), out_load=None)
    assert result.returncode == 0, result.stdout + result.stderr
    assert any("--out-load 3.0f" in line for line in lines(result))
