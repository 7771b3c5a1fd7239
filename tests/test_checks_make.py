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


# pending rows with their key alone
@pytest.mark.parametrize("row", [ROW, f"{ROW}   \t"])
@pytest.mark.parametrize("name", ["coupling_over.spice", "coupling_under.spice"])
def test_row_without_a_reason_is_garbled(tmp_path, name, row):
    path = tmp_path / "pending"
    path.write_text(OTHER_ROWS + row + "\n")
    result = extracted_check(CASES / name, path)
    assert result.returncode != 0
    assert f"garbled row in {path}: {ROW} gives no reason" in lines(result)


# the gate-oxide check over the settle runs
GATES = ROOT / "tests" / "cases" / "checks_make"
OXIDE_ROW = "madpas:study:switches_sky130"


def oxide_pending(folder, row):
    path = folder / "pending"
    path.write_text(OTHER_ROWS + (row + "\n" if row else ""))
    return path


def settle_gate(target, runs, pending_file=None, limits=GATES / "limits.toml"):
    paths = [f"PENDING={pending_file}"] if pending_file else []
    return subprocess.run(
        ["make", "--no-print-directory", "-C", str(ROOT), target, "KIT=sky130", f"PYTHON={sys.executable}",
         f"LIMITS_FILE={limits}", f"SETTLE_RUNS={runs}", *paths],
        capture_output=True, text=True, timeout=120)


LISTED = f"{OXIDE_ROW}   the share shifter's keeper reads over 1.98 V at ff"

# (runs, row listed, make passes)
OXIDE_PATHS = [
    ("over", True, True),
    ("over", False, False),
    ("at_limit", True, False),
    ("at_limit", False, True),
]


@pytest.mark.parametrize("runs, listed, passes", OXIDE_PATHS)
def test_oxide_row_covers_a_miss_alone(tmp_path, runs, listed, passes):
    result = settle_gate("oxide-check", GATES / "runs" / runs, oxide_pending(tmp_path, LISTED if listed else ""))
    assert (result.returncode == 0) == passes, result.stdout + result.stderr
    expected = {
        ("over", True): f"open: a gate-oxide voltage over its rating, {OXIDE_ROW} is pending",
        ("over", False): f"a gate-oxide voltage over its rating and {OXIDE_ROW} is not pending",
        ("at_limit", True): f"nothing fails under {OXIDE_ROW}: remove the row",
        ("at_limit", False): "ff: ok: oxide_v = 1.98 V on shifter_share_mh, limit 1.98 V",
    }
    assert expected[runs, listed] in lines(result)


@pytest.mark.parametrize("listed", [True, False])
@pytest.mark.parametrize("runs", ["unreadable", "garbled"])
def test_oxide_run_that_cannot_be_read_fails(tmp_path, runs, listed):
    result = settle_gate("oxide-check", GATES / "runs" / runs, oxide_pending(tmp_path, LISTED if listed else ""))
    assert result.returncode != 0
    assert "oxide check failed (exit 2)" in lines(result)


def test_oxide_limits_that_cannot_be_read_fail(tmp_path):
    result = settle_gate("oxide-check", GATES / "runs" / "over", oxide_pending(tmp_path, LISTED),
                         limits=tmp_path / "limits.toml")
    assert result.returncode != 0
    assert "oxide check failed (exit 2)" in lines(result)


def test_oxide_longer_key_is_not_our_row(tmp_path):
    result = settle_gate("oxide-check", GATES / "runs" / "over", oxide_pending(tmp_path, f"{OXIDE_ROW}_old   an older row"))
    assert result.returncode != 0
    assert f"a gate-oxide voltage over its rating and {OXIDE_ROW} is not pending" in lines(result)


@pytest.mark.parametrize("row", [OXIDE_ROW, f"{OXIDE_ROW}  "])
@pytest.mark.parametrize("runs", ["over", "at_limit"])
def test_oxide_row_without_a_reason_is_garbled(tmp_path, runs, row):
    path = oxide_pending(tmp_path, row)
    result = settle_gate("oxide-check", GATES / "runs" / runs, path)
    assert result.returncode != 0
    assert f"garbled row in {path}: {OXIDE_ROW} gives no reason" in lines(result)


def test_oxide_missing_pending_file_fails(tmp_path):
    result = settle_gate("oxide-check", GATES / "runs" / "over", tmp_path / "pending")
    assert result.returncode != 0
    assert f"cannot read {tmp_path / 'pending'}" in lines(result)


# the t_phase / tau check over the same runs, which no pending row covers
RATIO = ROOT / "tests" / "cases" / "ratio"


@pytest.mark.parametrize("runs, status", [("at", 0), ("past", 1), ("missing_corner", 2), ("garbled", 2)])
def test_ratio_gate(runs, status):
    result = settle_gate("ratio-check", RATIO / "runs" / runs, limits=RATIO / "limits.toml")
    assert (result.returncode == 0) == (status == 0), result.stdout + result.stderr
    if status:
        assert f"ratio check failed (exit {status})" in lines(result)
    if runs == "past":
        assert "ff: miss: ratio_vss = 13.99, under 14" in lines(result)


def test_signoff_runs_the_ratio_check_after_the_oxide_check():
    # make -n still runs the recursive make lines, which only print their own recipes
    result = subprocess.run(["make", "-n", "--no-print-directory", "-C", str(ROOT), "signoff", "KIT=sky130",
                             f"PYTHON={sys.executable}"], capture_output=True, text=True, timeout=120)
    assert result.returncode == 0, result.stdout + result.stderr
    found = lines(result)
    signoff = next(index for index, line in enumerate(found) if "-m madpas signoff --kit sky130" in line)
    oxide = next(index for index, line in enumerate(found) if "-m madpas.benches.oxide check" in line)
    ratio = next(index for index, line in enumerate(found) if "-m madpas.benches.ratio check" in line)
    assert signoff < oxide < ratio
    assert "--runs build/signoff/dac2c_sky130/spec/settle" in found[ratio]
