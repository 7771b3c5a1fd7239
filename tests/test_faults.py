import os
import re
import shutil
import subprocess
import tomllib
from pathlib import Path

import pytest

REPOSITORY = Path(__file__).resolve().parents[1]
FAULTS = REPOSITORY / "tests" / "faults"
CONFIG = REPOSITORY / "signoff" / "dac2c_sky130.toml"
MAGIC_RC = Path(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A/libs.tech/magic/sky130A.magicrc")
PATCHES = sorted(FAULTS.glob("*.patch"))


def repository_copy(tmp_path):
    target = tmp_path / "madpas"
    shutil.copytree(
        REPOSITORY, target, symlinks=True,
        ignore=shutil.ignore_patterns(".git", "build", "__pycache__", ".pytest_cache"),
    )
    return target


def header(patch):
    lines = []
    for line in patch.read_text().splitlines():
        if line.startswith(("--- ", "diff ")):
            break
        lines.append(line)
    return lines


def test_there_are_fault_patches():
    assert {patch.name for patch in PATCHES} >= {
        "share_tenth_width.patch", "c12_short.patch", "share_open.patch"}


@pytest.mark.parametrize("patch", PATCHES, ids=lambda path: path.stem)
def test_patch_says_it_is_a_deliberate_test_bug(patch):
    lines = header(patch)
    assert lines, f"{patch.name} has no comment before its first header"
    assert "deliberate test bug" in lines[0].lower(), lines[0]


@pytest.mark.parametrize("patch", PATCHES, ids=lambda path: path.stem)
def test_patch_applies_cleanly_to_a_copy(tmp_path, patch):
    copy = repository_copy(tmp_path)
    result = subprocess.run(
        ["patch", "-p1", "--dry-run", "--force", "-i", str(patch)],
        cwd=copy, capture_output=True, text=True, timeout=60,
    )
    assert result.returncode == 0, result.stdout + result.stderr
    assert not re.search(r"(?i)hunk .* (failed|with fuzz)", result.stdout), result.stdout


def test_every_patch_has_a_fault_entry_and_every_entry_a_patch():
    faults = tomllib.loads(CONFIG.read_text()).get("fault", [])
    named = {fault["patch"] for fault in faults if "patch" in fault}
    assert named, "no [[fault]] entry with a patch"
    for path in named:
        assert (REPOSITORY / path).is_file(), path
    assert {f"tests/faults/{patch.name}" for patch in PATCHES} == named


def magic(script, folder):
    return subprocess.run(
        ["magic", "-dnull", "-noconsole", "-rcfile", str(MAGIC_RC), script],
        cwd=folder, stdin=subprocess.DEVNULL, capture_output=True, text=True, timeout=600,
    )


# an odd share switch leaves its extra finger on the top_a side
@pytest.mark.parametrize("fingers", [1, 3])
def test_cell_script_draws_an_odd_share_switch(tmp_path, fingers):
    folder = tmp_path / "layout" / "sky130"
    shutil.copytree(REPOSITORY / "layout" / "sky130", folder)
    params = folder / "params.tcl"
    text = params.read_text()
    for device in ("share_n", "share_p"):
        old = f"set P({device}.nf) 10\n"
        assert old in text
        text = text.replace(old, f"set P({device}.nf) {fingers}\n")
    params.write_text(text)

    result = magic("madpas_dac2c.tcl", folder)
    assert result.returncode == 0, result.stdout[-2000:]
    assert "DRCCOUNT 0\n" in result.stdout and "LAYOUT DONE" in result.stdout, result.stdout[-2000:]
    assert (tmp_path / "build" / "sky130" / "madpas_dac2c.gds").stat().st_size > 0


def test_tenth_width_copy_is_clean_in_drc_and_lvs(tmp_path):
    copy = repository_copy(tmp_path)
    applied = subprocess.run(
        ["patch", "-p1", "-i", str(FAULTS / "share_tenth_width.patch")],
        cwd=copy, capture_output=True, text=True, timeout=60,
    )
    assert applied.returncode == 0, applied.stdout + applied.stderr

    built = subprocess.run(
        ["make", "render", "layout", "netlist"],
        cwd=copy, capture_output=True, text=True, timeout=900,
    )
    assert built.returncode == 0, built.stdout[-2000:] + built.stderr[-2000:]
    assert "DRCCOUNT 0\n" in built.stdout, built.stdout[-2000:]
    netlist = (copy / "build" / "sky130" / "madpas_dac2c.spice").read_text()
    assert re.search(r"^XMSN .* W=0\.5 .*nf=1\b", netlist, re.M), netlist

    signoff = subprocess.run(
        ["signoff", "run", "signoff/dac2c_sky130.toml", "--only", "drc,lvs"],
        cwd=copy, capture_output=True, text=True, timeout=900,
    )
    assert signoff.returncode == 0, signoff.stdout[-2000:]
    assert "PASS  drc" in signoff.stdout and "PASS  lvs" in signoff.stdout, signoff.stdout[-2000:]
