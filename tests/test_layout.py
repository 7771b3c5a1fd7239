import os
import shutil
import subprocess
from pathlib import Path

import pytest

REPOSITORY = Path(__file__).resolve().parents[1]
CASES = REPOSITORY / "tests" / "cases"
MAGIC_RC = Path(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A/libs.tech/magic/sky130A.magicrc")


def magic(script, folder):
    return subprocess.run(
        ["magic", "-dnull", "-noconsole", "-rcfile", str(MAGIC_RC), script],
        cwd=folder, stdin=subprocess.DEVNULL, capture_output=True, text=True, timeout=600,
    )


BUILT = {}


def build_block(block):
    if block not in BUILT:
        BUILT[block] = magic(f"{block}_check.tcl", CASES / block)
    return BUILT[block]


@pytest.mark.parametrize("block", ["logic", "switch", "array"])
def test_block_is_clean_in_drc_and_lvs(block):
    folder = CASES / block
    result = build_block(block)
    assert "DRCCOUNT 0\n" in result.stdout, result.stdout[-2000:]

    signoff = subprocess.run(
        ["signoff", "run", f"{block}.toml", "--only", "drc,lvs"],
        cwd=folder, capture_output=True, text=True, timeout=900,
    )
    assert signoff.returncode == 0, signoff.stdout[-2000:]
    assert "PASS  drc" in signoff.stdout and "PASS  lvs" in signoff.stdout, signoff.stdout[-2000:]


def test_only_the_bottom_plate_layer_runs_over_the_array():
    import klayout.db as db

    assert "DRCCOUNT" in build_block("array").stdout
    layout = db.Layout()
    layout.read(str(CASES / "array" / "build" / "dac2c_array.gds"))
    top = layout.top_cell()

    def region(layer, datatype):
        return db.Region(top.begin_shapes_rec(layout.layer(layer, datatype)))

    capm, met4, met5 = region(89, 44), region(71, 20), region(72, 20)
    assert capm.count() == 2 * 12 + 26
    area = db.Region(capm.bbox())

    # over the plates, met4 only as each plate's own contact and stub
    stray = (met4 & area).merged().not_interacting(capm)
    assert stray.is_empty(), f"met4 over the array that is no plate contact: {stray}"
    assert (met5 & area).is_empty()


def layout_copy(tmp_path, replace):
    folder = tmp_path / "layout" / "sky130"
    shutil.copytree(REPOSITORY / "layout" / "sky130", folder)
    params = folder / "params.tcl"
    text = params.read_text()
    for old, new in replace.items():
        assert old in text
        text = text.replace(old, new)
    params.write_text(text)
    return folder


def test_cell_script_writes_the_gds(tmp_path):
    folder = layout_copy(tmp_path, {})
    result = magic("madpas_dac2c.tcl", folder)
    assert result.returncode == 0
    assert "DRCCOUNT 0\n" in result.stdout and "LAYOUT DONE" in result.stdout
    assert (tmp_path / "build" / "sky130" / "madpas_dac2c.gds").stat().st_size > 0


def test_unit_count_off_the_pattern_stops_the_layout(tmp_path):
    folder = layout_copy(tmp_path, {"set P(unit.count) 12\n": "set P(unit.count) 10\n"})
    result = magic("madpas_dac2c.tcl", folder)
    assert result.returncode != 0
    assert "LAYOUT ERROR: array" in result.stdout
    assert not (tmp_path / "build" / "sky130" / "madpas_dac2c.gds").exists()


def test_switch_too_wide_for_its_row_stops_the_layout(tmp_path):
    folder = layout_copy(tmp_path, {"set P(share_n.w) 0.5\n": "set P(share_n.w) 2.0\n"})
    result = magic("madpas_dac2c.tcl", folder)
    assert result.returncode != 0
    assert "LAYOUT ERROR: switch block" in result.stdout
