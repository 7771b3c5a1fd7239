import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "layout" / "sky130" / "guard_ring.py"
sys.path.insert(0, str(SCRIPT.parent))
import guard_ring  # noqa: E402

NSDM = (93, 44)
LABEL = {"li": (67, 5), "met1": (68, 5), "met3": (70, 5), "met4": (71, 5)}

ARRAY_RING = (5, 5, 37, 25)
SWITCH_RING = (48, 5, 60, 17)


class Drawing:
    def __init__(self):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.cell = self.layout.create_cell("madpas_dac2c")

    def box(self, pair, x1, y1, x2, y2):
        self.cell.shapes(self.layout.layer(*pair)).insert(db.DBox(x1, y1, x2, y2))

    def region(self, pair, region):
        self.cell.shapes(self.layout.layer(*pair)).insert(region)

    def label(self, layer, text, x, y):
        self.cell.shapes(self.layout.layer(*LABEL[layer])).insert(db.DText(text, db.DTrans(db.DVector(x, y))))

    def ring(self, outer, tap=guard_ring.TAP, implant=guard_ring.PSDM, cut=None, contacts=True):
        x1, y1, x2, y2 = outer
        sides = [(x1, y1, x2, y1 + 1), (x1, y2 - 1, x2, y2), (x1, y1, x1 + 1, y2), (x2 - 1, y1, x2, y2)]
        dbu = self.layout.dbu
        drawn = db.Region()
        for side in sides:
            drawn += db.Region(db.DBox(*side).to_itype(dbu))
        if cut:
            drawn -= db.Region(db.DBox(*cut).to_itype(dbu))
        self.region(tap, drawn)
        for side in sides:
            sx1, sy1, sx2, sy2 = side
            self.box(implant, sx1 - 0.125, sy1 - 0.125, sx2 + 0.125, sy2 + 0.125)
            self.box(guard_ring.LI, *side)
            self.box(guard_ring.MET1, *side)
            cx, cy = (sx1 + sx2) / 2, (sy1 + sy2) / 2
            if contacts:
                self.box(guard_ring.LICON, cx - 0.085, cy - 0.085, cx + 0.085, cy + 0.085)
            self.box(guard_ring.MCON, cx - 0.085, cy - 0.085, cx + 0.085, cy + 0.085)

    def unit(self, net, x1, x2):
        self.box(guard_ring.MET3, x1 - 1, 9, x2 + 1, 21)
        self.box(guard_ring.CAPM, x1, 10, x2, 20)
        cx = (x1 + x2) / 2
        self.box(guard_ring.VIA3, cx - 0.1, 14.9, cx + 0.1, 15.1)
        self.box(guard_ring.MET4, cx - 1, 14, cx + 1, 16)
        self.label("met4", net, cx, 15)

    def array(self, out_right=32):
        self.unit("top_a", 10, 20)
        self.unit("out", 22, out_right)

    def switch(self):
        self.box(guard_ring.DIFF, 51, 10, 57, 12)
        self.box(NSDM, 50.875, 9.875, 57.125, 12.125)
        self.box(guard_ring.POLY, 53.9, 9, 54.1, 13)
        self.box(guard_ring.LICON, 52.415, 10.915, 52.585, 11.085)
        self.box(guard_ring.LI, 51.5, 10.5, 53.5, 11.5)
        self.label("li", "top_a", 52.5, 11)

    def small_mim(self, x1, y1, net="top_a", size=1.075):
        x2, y2 = x1 + size, y1 + size
        cx, cy = (x1 + x2) / 2, (y1 + y2) / 2
        self.box(guard_ring.MET3, x1 - 0.14, y1 - 0.14, x2 + 0.14, y2 + 0.14)
        self.label("met3", "vss", x1 - 0.07, cy)
        self.box(guard_ring.CAPM, x1, y1, x2, y2)
        self.box(guard_ring.VIA3, cx - 0.1, cy - 0.1, cx + 0.1, cy + 0.1)
        self.box(guard_ring.MET4, cx - 0.3, cy - 0.3, cx + 0.3, cy + 0.3)
        self.label("met4", net, cx, cy)

    def strap(self, right=48.5, name="vss"):
        self.box(guard_ring.MET1, 36.5, 14, right, 15)
        self.label("met1", name, 42, 14.5)

    def write(self, path):
        self.layout.write(str(path))
        return path


def complete(**array_ring):
    drawing = Drawing()
    drawing.array()
    drawing.switch()
    drawing.ring(ARRAY_RING, **array_ring)
    drawing.ring(SWITCH_RING)
    drawing.strap()
    return drawing


def verdicts(drawing, tmp_path):
    layout, top = guard_ring.load(drawing.write(tmp_path / "cell.gds"))
    return {name: (passed, reason) for name, passed, reason in guard_ring.check(layout, top)}


def run(path, *extra):
    return subprocess.run([sys.executable, str(SCRIPT), str(path), *extra], capture_output=True, text=True)


# passing cell

def test_closed_rings_tied_to_vss_pass(tmp_path):
    result = run(complete().write(tmp_path / "cell.gds"))
    assert result.returncode == 0, result.stdout + result.stderr
    lines = result.stdout.splitlines()
    assert lines == [
        "array ring PASS closed p-tap ring (5,5;37,25) around 2 MIM units, tied to vss",
        "switch ring PASS closed p-tap ring (48,5;60,17) around 1 plate switch gates, tied to vss",
    ]


def test_rings_drawn_in_a_placed_child_cell_pass(tmp_path):
    drawing = complete()
    parent = drawing.layout.create_cell("wrapper")
    parent.insert(db.DCellInstArray(drawing.cell.cell_index(), db.DTrans(db.DVector(100, 0))))
    result = run(drawing.write(tmp_path / "cell.gds"))
    assert result.returncode == 0, result.stdout
    assert "closed p-tap ring (105,5;137,25)" in result.stdout


def test_named_cell(tmp_path):
    result = run(complete().write(tmp_path / "cell.gds"), "madpas_dac2c")
    assert result.returncode == 0
    result = run(tmp_path / "cell.gds", "other")
    assert result.returncode == 2
    assert "has no cell other" in result.stdout


def test_other_mim_inside_the_switch_ring_passes(tmp_path):
    drawing = complete()
    drawing.box(guard_ring.CAPM, 51, 13, 53, 15)
    passed, reason = verdicts(drawing, tmp_path)["switch"]
    assert passed is True
    assert "1 plate switch gates and 1 other MIMs" in reason


def test_other_mim_outside_both_rings_fails(tmp_path):
    drawing = complete()
    drawing.box(guard_ring.CAPM, 40, 20, 42, 22)
    result = verdicts(drawing, tmp_path)
    assert result["array"][0] is True
    assert result["switch"][0] is False
    assert result["switch"][1].endswith("1 of its shapes at (40,20;42,22) lie outside the closed ring (48,5;60,17)")


# plate MIMs beside the switches (the load dummy on top_a)

def test_plate_mim_inside_the_switch_ring_passes(tmp_path):
    drawing = complete()
    drawing.small_mim(50, 13.5)
    result = run(drawing.write(tmp_path / "cell.gds"))
    assert result.returncode == 0, result.stdout + result.stderr
    assert result.stdout.splitlines() == [
        "array ring PASS closed p-tap ring (5,5;37,25) around 2 MIM units, tied to vss",
        "switch ring PASS closed p-tap ring (48,5;60,17) around 1 plate switch gates and 1 plate MIMs, tied to vss",
    ]


def test_out_mim_beside_a_shifter_mim_inside_the_switch_ring_passes(tmp_path):
    drawing = complete()
    drawing.small_mim(50, 13.5, net="out")
    drawing.box(guard_ring.CAPM, 56, 13.5, 57, 14.5)
    passed, reason = verdicts(drawing, tmp_path)["switch"]
    assert passed is True
    assert "1 plate switch gates, 1 plate MIMs and 1 other MIMs" in reason


def test_plate_mim_in_its_own_ring_inside_the_switch_ring_passes(tmp_path):
    drawing = complete()
    drawing.small_mim(51, 13.5)
    drawing.ring((49.5, 12.2, 53.5, 15.8))
    result = verdicts(drawing, tmp_path)
    assert result["array"][0] is True
    assert result["switch"] == (True, "closed p-tap ring (48,5;60,17) around 1 plate switch gates and 1 plate MIMs, tied to vss")


def test_plate_mim_up_to_the_inner_edge_of_the_switch_ring_passes(tmp_path):
    drawing = complete()
    drawing.small_mim(49, 13.5)
    result = verdicts(drawing, tmp_path)
    assert result["array"] == (True, "closed p-tap ring (5,5;37,25) around 2 MIM units, tied to vss")
    assert result["switch"][0] is True


def test_plate_mim_one_grid_step_into_the_switch_ring_fails(tmp_path):
    drawing = complete()
    drawing.small_mim(48.995, 13.5)
    result = verdicts(drawing, tmp_path)
    assert result["array"][0] is False
    assert result["array"][1].endswith("it overlaps the p-tap at (48.995,13.5;49,14.575)")


def test_plate_mim_one_grid_step_outside_the_switch_ring_fails(tmp_path):
    drawing = complete()
    drawing.small_mim(46.92, 13.5)
    result = verdicts(drawing, tmp_path)
    assert result["array"][0] is False
    assert result["array"][1].endswith(
        "1 of its shapes at (46.92,13.5;47.995,14.575) lie outside the closed ring (5,5;37,25)")
    assert result["switch"] == (True, "closed p-tap ring (48,5;60,17) around 1 plate switch gates, tied to vss")


def test_plate_mim_outside_both_rings_fails(tmp_path):
    drawing = complete()
    drawing.small_mim(40, 20)
    result = verdicts(drawing, tmp_path)
    assert result["array"][0] is False
    assert result["array"][1].endswith(
        "1 of its shapes at (40,20;41.075,21.075) lie outside the closed ring (5,5;37,25)")
    assert result["switch"][0] is True


def test_vss_mim_inside_the_switch_ring_is_an_array_unit(tmp_path):
    drawing = complete()
    drawing.small_mim(50, 13.5, net="vss")
    result = verdicts(drawing, tmp_path)
    assert result["array"][0] is False
    assert result["array"][1].startswith("3 MIM units")
    assert result["switch"][0] is True


def test_plate_mim_inside_an_open_switch_ring_fails(tmp_path):
    drawing = Drawing()
    drawing.array()
    drawing.switch()
    drawing.small_mim(50, 13.5)
    drawing.ring(ARRAY_RING)
    drawing.ring(SWITCH_RING, cut=(54, 16, 55, 17))
    drawing.strap()
    result = verdicts(drawing, tmp_path)
    assert result["array"][0] is False
    assert result["switch"][0] is False
    assert "open (a gap)" in result["switch"][1]


@pytest.mark.parametrize("inner_first", [True, False])
def test_plate_mim_between_the_switch_ring_and_an_outer_ring_fails(tmp_path, inner_first):
    drawing = Drawing()
    drawing.array()
    drawing.switch()
    drawing.small_mim(45.5, 13.5)
    drawing.ring(ARRAY_RING)
    rings = [SWITCH_RING, (44, 1, 64, 21)]
    for ring in rings if inner_first else rings[::-1]:
        drawing.ring(ring)
    drawing.strap()
    result = verdicts(drawing, tmp_path)
    assert result["array"][0] is False
    assert result["array"][1].endswith(
        "1 of its shapes at (45.5,13.5;46.575,14.575) lie outside the closed ring (5,5;37,25)")
    assert result["switch"] == (True, "closed p-tap ring (48,5;60,17) around 1 plate switch gates, tied to vss")


def test_one_ring_around_both_and_a_plate_mim_fails(tmp_path):
    drawing = Drawing()
    drawing.array()
    drawing.switch()
    drawing.small_mim(50, 13.5)
    drawing.ring((3, 3, 62, 27))
    drawing.box(guard_ring.MET1, 40, 3, 41, 14.5)
    drawing.label("met1", "vss", 40.5, 10)
    result = verdicts(drawing, tmp_path)
    for name in ("array", "switch"):
        assert result[name][0] is False
        assert "one ring holds both" in result[name][1]


# closure

def test_ring_with_one_gap_fails(tmp_path):
    result = verdicts(complete(cut=(21, 24, 21.001, 25)), tmp_path)
    assert result["array"][0] is False
    assert "open (a gap)" in result["array"][1]
    assert result["switch"][0] is True


def test_switch_ring_with_one_gap_fails(tmp_path):
    drawing = Drawing()
    drawing.array()
    drawing.switch()
    drawing.ring(ARRAY_RING)
    drawing.ring(SWITCH_RING, cut=(54, 16, 55, 17))
    drawing.strap()
    result = verdicts(drawing, tmp_path)
    assert result["array"][0] is True
    assert result["switch"][0] is False
    assert "open (a gap)" in result["switch"][1]


def test_ring_closed_only_at_a_corner_fails(tmp_path):
    passed, reason = verdicts(complete(cut=(36, 5, 37, 6)), tmp_path)["array"]
    assert passed is False
    assert "open (a gap)" in reason


def test_missing_ring_fails(tmp_path):
    drawing = Drawing()
    drawing.array()
    drawing.switch()
    drawing.ring(SWITCH_RING)
    drawing.strap()
    result = verdicts(drawing, tmp_path)
    assert result["array"] == (False, "2 MIM units at (10,10;32,20): no p-tap ring around it")
    assert result["switch"][0] is True


def test_region_up_to_the_inner_edge_passes(tmp_path):
    drawing = Drawing()
    drawing.array(out_right=36)
    drawing.switch()
    drawing.ring(ARRAY_RING)
    drawing.ring(SWITCH_RING)
    drawing.strap()
    assert verdicts(drawing, tmp_path)["array"][0] is True


def test_region_one_grid_step_into_the_ring_fails(tmp_path):
    drawing = Drawing()
    drawing.array(out_right=36.005)
    drawing.switch()
    drawing.ring(ARRAY_RING)
    drawing.ring(SWITCH_RING)
    drawing.strap()
    passed, reason = verdicts(drawing, tmp_path)["array"]
    assert passed is False
    assert reason.endswith("it overlaps the p-tap at (36,10;36.005,20)")


def test_one_ring_around_both_fails(tmp_path):
    drawing = Drawing()
    drawing.array()
    drawing.switch()
    drawing.ring((3, 3, 62, 27))
    drawing.box(guard_ring.MET1, 40, 3, 41, 14.5)
    drawing.label("met1", "vss", 40.5, 10)
    result = verdicts(drawing, tmp_path)
    for name in ("array", "switch"):
        assert result[name][0] is False
        assert "one ring holds both" in result[name][1]


# layers

def test_ring_on_diff_without_tap_fails(tmp_path):
    passed, reason = verdicts(complete(tap=guard_ring.DIFF), tmp_path)["array"]
    assert passed is False
    assert "on diff 65/20, not on tap 65/44" in reason


def test_n_tap_ring_fails(tmp_path):
    passed, reason = verdicts(complete(implant=NSDM), tmp_path)["array"]
    assert passed is False
    assert "not p+ tap" in reason


def test_ring_inside_nwell_fails(tmp_path):
    drawing = complete()
    drawing.box(guard_ring.NWELL, 4, 4, 38, 26)
    passed, reason = verdicts(drawing, tmp_path)["array"]
    assert passed is False
    assert "not p+ tap" in reason


# ties

def test_ring_without_contacts_is_not_tied(tmp_path):
    passed, reason = verdicts(complete(contacts=False), tmp_path)["array"]
    assert passed is False
    assert "is not tied to vss (its net carries no label)" in reason


def test_switch_ring_cut_from_the_strap_is_not_tied(tmp_path):
    drawing = Drawing()
    drawing.array()
    drawing.switch()
    drawing.ring(ARRAY_RING)
    drawing.ring(SWITCH_RING)
    drawing.strap(right=47.9)
    result = verdicts(drawing, tmp_path)
    assert result["array"][0] is True
    assert result["switch"][0] is False
    assert "not tied to vss" in result["switch"][1]


def test_ring_tied_to_vdd_fails(tmp_path):
    drawing = Drawing()
    drawing.array()
    drawing.switch()
    drawing.ring(ARRAY_RING)
    drawing.ring(SWITCH_RING)
    drawing.strap(name="vdd")
    result = verdicts(drawing, tmp_path)
    for name in ("array", "switch"):
        assert result[name][0] is False
        assert "not tied to vss (its net carries vdd)" in result[name][1]


def test_ring_shorting_vss_to_vdd_fails(tmp_path):
    drawing = complete()
    drawing.label("met1", "vdd", 5.5, 15)
    passed, reason = verdicts(drawing, tmp_path)["array"]
    assert passed is False
    assert "shorts vss to vdd" in reason


# nested rings: the innermost one is judged, whichever is drawn first

@pytest.mark.parametrize("inner_first", [True, False])
def test_inner_ring_not_tied_fails_under_a_tied_outer_ring(tmp_path, inner_first):
    drawing = Drawing()
    drawing.array()
    drawing.switch()
    rings = [dict(outer=(7, 7, 35, 23), contacts=False), dict(outer=ARRAY_RING)]
    for ring in rings if inner_first else rings[::-1]:
        drawing.ring(**ring)
    drawing.ring(SWITCH_RING)
    drawing.strap()
    passed, reason = verdicts(drawing, tmp_path)["array"]
    assert passed is False
    assert reason.startswith("ring (7,7;35,23)")


@pytest.mark.parametrize("inner_first", [True, False])
def test_tied_inner_ring_passes_inside_an_untied_outer_ring(tmp_path, inner_first):
    drawing = Drawing()
    drawing.array()
    drawing.switch()
    rings = [dict(outer=ARRAY_RING), dict(outer=(2, 2, 40, 28), contacts=False)]
    for ring in rings if inner_first else rings[::-1]:
        drawing.ring(**ring)
    drawing.ring(SWITCH_RING)
    drawing.strap()
    passed, reason = verdicts(drawing, tmp_path)["array"]
    assert passed is True
    assert "ring (5,5;37,25)" in reason


# rings that touch or nest inside one another

def test_part_ring_touching_a_closed_array_ring_passes(tmp_path):
    drawing = complete()
    drawing.ring((6, 8, 21, 22))
    result = verdicts(drawing, tmp_path)
    assert result["array"] == (True, "closed p-tap ring (5,5;37,25) around 2 MIM units, tied to vss")
    assert result["switch"][0] is True


@pytest.mark.parametrize("part", [(6, 8, 21, 22), (8, 8, 21, 22)], ids=["touching", "apart"])
def test_part_ring_inside_an_open_array_ring_fails(tmp_path, part):
    drawing = complete(cut=(30, 24, 31, 25))
    drawing.ring(part)
    result = verdicts(drawing, tmp_path)
    assert result["array"][0] is False
    assert "1 of its shapes at (22,10;32,20) lie outside the closed ring" in result["array"][1]
    assert result["switch"][0] is True


def test_whole_ring_inside_an_open_array_ring_passes(tmp_path):
    drawing = complete(cut=(30, 24, 31, 25))
    drawing.ring((7, 7, 35, 23))
    drawing.box(guard_ring.MET1, 7.5, 14, 36.5, 15)
    passed, reason = verdicts(drawing, tmp_path)["array"]
    assert passed is True
    assert reason.startswith("closed p-tap ring (7,7;35,23)")


def shared_ring(inner):
    drawing = Drawing()
    drawing.array()
    drawing.switch()
    drawing.ring((6, 3, 62, 27))
    drawing.ring(inner)
    drawing.label("met1", "vss", 6.5, 25)
    return drawing


@pytest.mark.parametrize("part", [(6, 8, 21, 22), (8, 8, 21, 22)], ids=["touching", "apart"])
def test_part_ring_inside_a_ring_around_both_fails(tmp_path, part):
    result = verdicts(shared_ring(part), tmp_path)
    for name in ("array", "switch"):
        assert result[name][0] is False
        assert "one ring holds both" in result[name][1]


@pytest.mark.parametrize("whole", [(6, 7, 35, 23), (7, 7, 35, 23)], ids=["touching", "apart"])
def test_array_ring_inside_a_ring_around_both_passes(tmp_path, whole):
    drawing = shared_ring(whole)
    drawing.box(guard_ring.MET1, 6, 14, 7.5, 15)
    result = verdicts(drawing, tmp_path)
    assert result["array"][0] is True
    assert result["switch"] == (True, "closed p-tap ring (6,3;62,27) around 1 plate switch gates, tied to vss")


@pytest.mark.parametrize("right", [47.995, 48, 48.5, 49], ids=["apart", "abutting", "overlapping", "one side"])
def test_array_ring_touching_the_switch_ring_passes(tmp_path, right):
    drawing = Drawing()
    drawing.array()
    drawing.switch()
    drawing.ring((5, 5, right, 25))
    drawing.ring(SWITCH_RING)
    drawing.strap(right=48.5)
    result = verdicts(drawing, tmp_path)
    assert result["array"][0] is True, result["array"][1]
    assert result["switch"][0] is True, result["switch"][1]
    assert "2 MIM units" in result["array"][1]
    assert "1 plate switch gates, tied to vss" in result["switch"][1]


def test_plate_mim_ring_touching_the_switch_ring_from_inside_passes(tmp_path):
    drawing = complete()
    drawing.small_mim(49.5, 13.5)
    drawing.ring((48, 12.2, 52, 15.8))
    result = verdicts(drawing, tmp_path)
    assert result["array"] == (True, "closed p-tap ring (5,5;37,25) around 2 MIM units, tied to vss")
    assert result["switch"] == (True, "closed p-tap ring (48,5;60,17) around 1 plate switch gates and 1 plate MIMs, tied to vss")


def test_plate_mim_ring_touching_the_switch_ring_from_outside_fails(tmp_path):
    drawing = complete()
    drawing.small_mim(45.5, 13.5)
    drawing.ring((44, 12.2, 49, 15.8))
    result = verdicts(drawing, tmp_path)
    assert result["array"][0] is False
    assert result["array"][1].endswith(
        "1 of its shapes at (45.5,13.5;46.575,14.575) lie outside the closed ring (5,5;37,25)")
    assert result["switch"][0] is True


def ring_around_both(outside):
    drawing = Drawing()
    drawing.array()
    drawing.unit("out", *outside)
    drawing.switch()
    drawing.ring((8, 3, 62, 27))
    drawing.label("met1", "vss", 8.5, 15)
    return drawing


@pytest.mark.parametrize("outside", [(70, 80), (-20, -10), (70, 90)], ids=["right", "left", "equal area"])
def test_ring_around_both_with_units_outside_every_ring_fails(tmp_path, outside):
    result = verdicts(ring_around_both(outside), tmp_path)
    assert result["array"][0] is False
    assert result["array"][1].startswith("3 MIM units")
    assert "1 of its shapes" in result["array"][1]
    assert "lie outside the closed ring (8,3;62,27)" in result["array"][1]
    assert result["switch"][0] is False
    assert result["switch"][1].endswith(
        "but it also holds 2 plate MIMs and the rest of the array has no closed ring of its own")


def test_plate_mims_smaller_than_the_unguarded_rest_are_load_dummies(tmp_path):
    result = verdicts(ring_around_both((70, 90.005)), tmp_path)
    assert result["array"] == (False, "1 MIM units at (70,10;90.005,20): no p-tap ring around it")
    assert result["switch"] == (True, "closed p-tap ring (8,3;62,27) around 1 plate switch gates and 2 plate MIMs, tied to vss")


def test_load_dummy_in_the_switch_ring_with_the_array_ring_open(tmp_path):
    drawing = complete(cut=(30, 24, 31, 25))
    drawing.small_mim(50, 13.5)
    result = verdicts(drawing, tmp_path)
    assert result["array"] == (False, "2 MIM units at (10,10;32,20): the p-tap around it is open (a gap)")
    assert result["switch"] == (True, "closed p-tap ring (48,5;60,17) around 1 plate switch gates and 1 plate MIMs, tied to vss")


# labels and files

def test_no_plate_labels_fails(tmp_path):
    drawing = Drawing()
    drawing.ring(ARRAY_RING)
    drawing.ring(SWITCH_RING)
    drawing.strap()
    drawing.box(guard_ring.CAPM, 10, 10, 20, 20)
    result = run(drawing.write(tmp_path / "cell.gds"))
    assert result.returncode == 1
    assert result.stdout.count("FAIL") == 2
    assert "no top_a or out label" in result.stdout


def test_no_vss_label_fails(tmp_path):
    drawing = Drawing()
    drawing.array()
    drawing.switch()
    drawing.ring(ARRAY_RING)
    drawing.ring(SWITCH_RING)
    drawing.box(guard_ring.MET1, 36.5, 14, 48.5, 15)
    result = run(drawing.write(tmp_path / "cell.gds"))
    assert result.returncode == 1
    assert result.stdout.count("FAIL") == 2


def test_missing_file_fails(tmp_path):
    result = run(tmp_path / "none.gds")
    assert result.returncode == 2
    assert result.stdout.startswith("guard ring ERROR cannot read")


def test_garbled_file_fails(tmp_path):
    path = tmp_path / "cell.gds"
    path.write_bytes(b"\x00\x06\x00\x02\x02\x58" + bytes(range(256)) * 4)
    result = run(path)
    assert result.returncode == 2
    assert "ERROR" in result.stdout
    assert len(result.stdout.splitlines()) == 1
