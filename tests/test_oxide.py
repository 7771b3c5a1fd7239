import re
import shutil
from pathlib import Path

import pytest

from madpas.benches import oxide

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "oxide"
RUNS = CASES / "runs"
END = 1e-6


def wave_folder(folder, case):
    folder.mkdir(parents=True, exist_ok=True)
    shutil.copy(CASES / case, folder / oxide.WAVE)
    return folder


# figures of one run
def test_hand_check_of_a_tiny_wave(tmp_path):
    values = oxide.figures(oxide.read(wave_folder(tmp_path, "hand_wave.txt"), END))
    # |Vg - V| at the second row unless noted, worked out from the table by hand
    expected = {
        "share_n": 1.9,            # sn 1.9 against vss 0
        "share_p": 1.85,           # gs -0.85 against vref 1.0
        "vref_a": 1.7,             # ga -0.7 against vref
        "vref_b": 0.5,             # first row, gb 1.0 against out 0.5
        "vss_a": 1.7,              # gz_a 1.7 against vss
        "vss_b": 0.9,              # gz_b 0 against out 0.9
        "shifter_a_mg": 1.7,       # xsa_h 1.0 against ga -0.7
        "shifter_a_mh": 1.7,       # ga -0.7 against xsa_h 1.0 and vref
        "shifter_b_mg": 1.5,       # xsb_h -0.5 against gb and vref at 1.0
        "shifter_b_mh": 1.5,
        "shifter_share_mg": 1.75,  # xss_h 0.9 against gs -0.85
        "shifter_share_mh": 1.85,  # gs -0.85 against vref
    }
    assert [switch.name for switch in oxide.SWITCHES] == list(expected)
    for name, value in expected.items():
        assert values[f"oxide_{name}_v"] == pytest.approx(value, abs=1e-12), name
    assert values["oxide_v"] == pytest.approx(1.9, abs=1e-12)


def test_node_missing_from_the_wave_fails(tmp_path):
    with pytest.raises(oxide.BenchError, match="no column xss_h"):
        oxide.read(wave_folder(tmp_path, "missing_node_wave.txt"), END)


def test_node_added_to_the_table_must_be_in_the_wave(tmp_path):
    switches = oxide.SWITCHES + (oxide.Switch("dummy_n", "nfet", "gd", "top_a", "out", "vss"),)
    with pytest.raises(oxide.BenchError, match="no column gd"):
        oxide.read(wave_folder(tmp_path, "hand_wave.txt"), END, switches)


def test_missing_wave_fails(tmp_path):
    with pytest.raises(oxide.BenchError, match="no such file"):
        oxide.read(tmp_path, END)


@pytest.mark.parametrize("share_n, vss_b, worst", [(1.9, 1.8, "share_n"), (1.8, 1.9, "vss_b")])
def test_worst_switch_in_both_orders(tmp_path, share_n, vss_b, worst):
    wave = oxide.read(wave_folder(tmp_path, "hand_wave.txt"), END)
    wave["sn"][1], wave["gz_b"][1], wave["out"][1] = share_n, vss_b, 0.0
    values = oxide.figures(wave)
    assert values["oxide_v"] == pytest.approx(max(share_n, vss_b))
    name, _ = oxide.worst({switch.name: values[f"oxide_{switch.name}_v"] for switch in oxide.SWITCHES})
    assert name == worst


def test_worst_takes_the_first_of_equal_figures():
    assert oxide.worst({"share_p": 1.85, "shifter_share_mh": 1.85}) == ("share_p", 1.85)


def control_block():
    text = (ROOT / "xschem" / "benches" / "settle.sch").read_text()
    return re.search(r'C \{code_shown\.sym\}.*?value="(.*?)"\}', text, re.S).group(1)


def test_control_block_saves_every_node_of_both_netlists():
    saved = set(re.findall(r"v\(([^)]+)\)", " ".join(re.findall(r"^\.save (.*)$", control_block(), re.M))))
    for netlist in oxide.KEEPERS:
        columns = set(oxide.columns(netlist).values())
        assert columns <= saved, (netlist, columns - saved)


def test_oxide_wave_is_written_before_any_let():
    # wrdata all would also write the let vectors
    lines = control_block().splitlines()
    write = lines.index(f"wrdata {oxide.WAVE} all")
    assert not [line for line in lines[:write] if line.startswith("let ")]
    assert lines.index("tran 0.05n 6626n 0 0.1n") < write


# extracted and schematic names
@pytest.mark.parametrize("case, netlist", [
    ("hand_wave.txt", "extracted"),
    ("extracted_wave.txt", "extracted"),
    ("schematic_wave.txt", "schematic"),
])
def test_either_netlist_gives_the_hand_figures(tmp_path, case, netlist):
    hand = oxide.figures(oxide.read(wave_folder(tmp_path / "hand", "hand_wave.txt"), END))
    folder = wave_folder(tmp_path / "case", case)
    assert oxide.figures(oxide.read(folder, END)) == hand
    assert oxide.figures(oxide.read(folder, END, netlist=netlist)) == hand


@pytest.mark.parametrize("case, message", [
    ("neither_wave.txt", "no keeper node of either netlist"),
    ("mixed_wave.txt", "keeper nodes of both the extracted and the schematic cell"),
])
def test_wave_without_one_set_of_keeper_names_fails(tmp_path, case, message):
    with pytest.raises(oxide.BenchError, match=message):
        oxide.read(wave_folder(tmp_path, case), END)


@pytest.mark.parametrize("case, netlist, held", [
    ("extracted_wave.txt", "schematic", "extracted"),
    ("schematic_wave.txt", "extracted", "schematic"),
])
def test_wave_of_the_other_netlist_fails(tmp_path, case, netlist, held):
    with pytest.raises(oxide.BenchError, match=f"keeper nodes of the {held} cell in a run on the {netlist} cell"):
        oxide.read(wave_folder(tmp_path, case), END, netlist=netlist)


@pytest.mark.parametrize("cells, netlist", [
    ("cells_schematic.spice", "schematic"),
    ("cells_extracted.spice", "extracted"),
])
def test_signoff_netlist_from_the_cells_of_the_run(monkeypatch, cells, netlist):
    monkeypatch.setenv("SIGNOFF_NETLIST", str(CASES / cells))
    assert oxide.signoff_netlist() == netlist


def test_signoff_netlist_outside_signoff_is_none(monkeypatch):
    monkeypatch.delenv("SIGNOFF_NETLIST", raising=False)
    assert oxide.signoff_netlist() is None


def test_missing_signoff_cells_fail(monkeypatch, tmp_path):
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "cells.spice"))
    with pytest.raises(oxide.BenchError, match="SIGNOFF_NETLIST .*cells.spice"):
        oxide.signoff_netlist()


# check over the corners
def run_check(capsys, runs, limits="limits.toml"):
    status = oxide.main(["check", "--limits", str(CASES / limits), "--runs", str(RUNS / runs)])
    return status, capsys.readouterr().out.splitlines()


def test_just_under_the_limit_passes(capsys):
    status, lines = run_check(capsys, "under")
    assert status == 0
    assert lines[0].startswith("tt: ok: oxide_v = 1.8 V on share_n")
    assert lines[1].startswith("ff: ok: oxide_v = 1.9799 V on share_n")


def test_just_past_the_limit_fails(capsys):
    status, lines = run_check(capsys, "past")
    assert status == 1
    assert lines[1] == "ff: miss: oxide_v = 1.9801 V on share_n, above 1.98 V"
    assert [line for line in lines if "miss" in line] == [lines[1]]


@pytest.mark.parametrize("runs, switches, corner", [
    ("worst_first", ("vref_a", "vss_b"), "tt"),
    ("worst_last", ("vss_b", "vref_a"), "ff"),
])
def test_worst_switch_and_corner_in_both_orders(capsys, runs, switches, corner):
    status, lines = run_check(capsys, runs)
    assert status == 0
    assert f"on {switches[0]}," in lines[0] and f"on {switches[1]}," in lines[1]
    assert lines[-1] == f"worst: oxide_v = 1.95 V at {corner} on vref_a"


@pytest.mark.parametrize("runs, message", [
    ("missing_corner", "ff: error: no run folder"),
    ("missing_line", "ff: error: .*post.log: no line for oxide_v$"),
    ("garbled", "ff: error: .*post.log line 7: '1.9799e\\+0' is not a number"),
])
def test_missing_or_garbled_corner_fails(capsys, runs, message):
    status, lines = run_check(capsys, runs)
    assert status == 2
    assert lines[0].startswith("tt: ok:")
    assert re.match(message, lines[1]), lines[1]


def test_unknown_kit_fails(capsys):
    status, lines = run_check(capsys, "under", "limits_nokit.toml")
    assert status == 2
    assert lines == [f"error: {CASES / 'limits_nokit.toml'}: kit 'nokit' has no gate-oxide limit (known: sky130, ihp-sg13g2)"]


def test_ihp_limit_is_its_own(capsys):
    status, lines = run_check(capsys, "under", "limits_ihp.toml")
    assert status == 1
    assert lines[0] == "tt: miss: oxide_v = 1.8 V on share_n, above 1.32 V"


def test_missing_limits_file_fails(capsys):
    status, lines = run_check(capsys, "under", "nokit.limits.toml")
    assert status == 2 and lines[0].startswith("error:")


def test_oxide_v_that_is_not_the_largest_switch_fails(tmp_path, capsys):
    for corner in ("tt", "ff"):
        (tmp_path / corner).mkdir()
        text = (RUNS / "under" / corner / "post.log").read_text()
        (tmp_path / corner / "post.log").write_text(text.replace("oxide_v = 1.9799", "oxide_v = 1.7"))
    assert oxide.main(["check", "--limits", str(CASES / "limits.toml"), "--runs", str(tmp_path)]) == 2
    assert "is not the largest switch figure (1.9799 on share_n)" in capsys.readouterr().out


def test_signoff_limits_give_four_corners_at_1_98_v():
    limit, corners = oxide.read_limits(ROOT / "signoff" / "dac2c_sky130.limits.toml")
    assert limit == 1.98
    assert corners == ["tt", "ss", "ss_cold", "ff"]
