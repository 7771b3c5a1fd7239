import dataclasses

import numpy as np
import pytest

from madpas.model import dac, loop, sharemap

CASES = __import__("pathlib").Path(__file__).parent / "cases" / "sharemap"


def curved_map(reset=0.0021):
    """A map whose plates, rails and levels all differ, with a known opening step and coupling."""
    base = sharemap.from_weights(*dac.weights(0.0004, 0.0002), reset=reset)
    levels = base.levels
    opening = -3e-3 + 2.5e-3 * levels + 0.4e-3 * levels**2
    coupling = 6e-4
    held = np.empty_like(base.held)
    for plate in range(2):
        for rail in sharemap.RAILS:
            held[plate, rail] = levels + opening + coupling * (rail - levels) + (plate - 0.5) * 1e-5
    read = base.read + 1e-3 * levels**2
    return dataclasses.replace(base, held=held, read=read), opening, coupling


# hand comparison with the single-weight loop
@pytest.mark.parametrize("shaping", [0, 1, 2])
def test_weights_map_gives_the_weights_loop(shaping):
    delta = 0.001
    plain = loop.run(delta=delta, shaping=shaping, words=4096)
    mapped = loop.run(share_map=sharemap.from_weights(*dac.weights(delta)), shaping=shaping, words=4096)
    assert np.max(np.abs(plain.y - mapped.y)) < 1e-12
    for name in ("thd_db", "harmonic_thd_db", "sndr_db", "delta_pct"):
        assert mapped.figures[name][0] == pytest.approx(plain.figures[name][0], abs=1e-6)
    assert np.all(mapped.reading == 0)


def test_map_with_coupling_gives_the_coupling_loop():
    plain = loop.run(delta=0.0005, coupling=0.0008, shaping=1, words=4096)
    mapped = loop.run(share_map=sharemap.from_weights(*dac.weights(0.0005, 0.0008)), shaping=1, words=4096)
    assert plain.figures["thd_db"][0] == pytest.approx(mapped.figures["thd_db"][0], abs=1e-6)


def test_convert_by_hand():
    share_map = sharemap.from_weights(0.6, 0.45, vref=1.0)
    bits = np.array([[1, 0, 1]])
    t = np.array([[1, -1, 1]])
    v = 0.6
    v = 0.55 * v
    v = 0.6 + 0.4 * v
    assert sharemap.convert(bits, t, share_map)[0] == pytest.approx(v, abs=1e-12)


def test_first_bit_uses_its_own_row():
    share_map = sharemap.from_weights(0.5, 0.5)
    first = share_map.first.copy()
    first[0, 1, 0] = 0.7
    changed = dataclasses.replace(share_map, first=first)
    bits = np.array([[1, 0], [1, 0]])
    t = np.array([[1, 1], [-1, 1]])
    assert sharemap.convert(bits, t, changed) == pytest.approx([0.35, 0.25])


def test_interpolate_continues_past_both_ends():
    levels = np.array([0.0, 0.5, 1.0])
    table = np.array([0.0, 1.0, 3.0])
    assert sharemap.interpolate(levels, table, np.array([-0.1, 0.25, 0.75, 1.1])) == pytest.approx([-0.2, 0.5, 2.0, 3.4])


# linear figures
@pytest.mark.parametrize("start, target", [(0.0002, 0.0011), (0.0011, 0.0002), (-0.0003, 0.0005)])
def test_with_delta_moves_delta_only(start, target):
    moved = sharemap.with_delta(sharemap.from_weights(*dac.weights(start)), target)
    expected = sharemap.from_weights(*dac.weights(target))
    assert sharemap.delta(moved) == pytest.approx(target, abs=1e-12)
    assert np.max(np.abs(moved.read - expected.read)) < 1e-12
    assert np.max(np.abs(moved.first - expected.first)) < 1e-12


def test_with_delta_keeps_the_even_part():
    share_map, _, _ = curved_map()
    moved = sharemap.with_delta(share_map, 0.002)
    assert sharemap.delta(moved) == pytest.approx(0.002, abs=1e-12)
    assert np.max(np.abs(sharemap.even(moved).read - sharemap.even(share_map).read)) < 1e-12


def test_with_delta_refuses_a_wild_target():
    with pytest.raises(sharemap.MapError):
        sharemap.with_delta(sharemap.from_weights(0.5, 0.5), float("nan"))
    with pytest.raises(sharemap.MapError):
        sharemap.with_delta(sharemap.from_weights(0.5, 0.5), 0.2)


def test_even_map_has_no_mismatch():
    assert sharemap.delta(sharemap.even(sharemap.from_weights(*dac.weights(0.003)))) == pytest.approx(0, abs=1e-15)


def test_a_plus_from_the_halving_slope():
    assert sharemap.a_plus(sharemap.from_weights(0.5013, 0.4987)) == pytest.approx(0.5013, abs=1e-12)


def test_opening_step_and_coupling():
    share_map, opening, coupling = curved_map()
    step, found = sharemap.opening_step(share_map)
    assert found == pytest.approx(coupling, rel=1e-9)
    assert step == pytest.approx(opening, abs=1e-12)
    y = np.array([0.1, 0.55, 0.9])
    assert sharemap.reading(share_map, y) == pytest.approx(-(-3e-3 + 2.5e-3 * y + 0.4e-3 * y**2), abs=2e-6)


def test_coupling_sign_follows_the_rails():
    share_map, _, _ = curved_map()
    swapped = dataclasses.replace(share_map, held=share_map.held[:, ::-1, :])
    assert sharemap.opening_step(swapped)[1] == pytest.approx(-6e-4, rel=1e-9)


# file form
def test_write_and_read_again(tmp_path):
    share_map, _, _ = curved_map()
    path = tmp_path / "map.txt"
    sharemap.write(path, share_map, "a test map")
    found = sharemap.read(path)
    assert path.read_text().startswith("# a test map\n")
    for name in ("levels", "read", "held", "charged", "first"):
        assert np.max(np.abs(getattr(found, name) - getattr(share_map, name))) < 1e-8
    assert found.reset == pytest.approx(share_map.reset)


def test_map_case_reads():
    found = sharemap.read(CASES / "good.txt")
    assert found.levels.size == 17
    assert sharemap.delta(found) == pytest.approx(0.001, abs=1e-9)


@pytest.mark.parametrize("name, reason", [
    ("no_vref.txt", "no vref line"),
    ("missing_class.txt", "no rows for t -1, rail 1"),
    ("not_a_number.txt", "is not a number"),
    ("nan_value.txt", "not a finite number"),
    ("second_first.txt", "a second first-bit row"),
    ("falling_levels.txt", "must rise"),
    ("sixteen_levels.txt", "at least 17 levels"),
    ("short_range.txt", "from 0 to vref"),
    ("other_levels.txt", "is not on the levels"),
    ("row_before_header.txt", "before the header"),
    ("first_not_reset.txt", "not the reset level"),
    ("bad_rail.txt", "rail 0 or 1"),
    ("stray_line.txt", "cannot read"),
])
def test_garbled_map_fails(name, reason):
    with pytest.raises(sharemap.MapError, match=reason):
        sharemap.read(CASES / name)


def test_missing_map_fails(tmp_path):
    with pytest.raises(sharemap.MapError, match="no such file"):
        sharemap.read(tmp_path / "none.txt")


def test_check_refuses_other_objects():
    with pytest.raises(sharemap.MapError):
        sharemap.check({"read": []})
    share_map = sharemap.from_weights(0.5, 0.5)
    with pytest.raises(sharemap.MapError):
        sharemap.check(dataclasses.replace(share_map, read=share_map.read[:, :, :-1]))
    with pytest.raises(sharemap.MapError):
        sharemap.check(dataclasses.replace(share_map, vref=0.0))


def test_unsettled_share_holds_the_plate_it_left():
    share_map = sharemap.from_weights(0.5, 0.5)
    read_a = share_map.read_a.copy()
    first = share_map.first.copy()
    first[0, 1, 1] = 0.6
    read_a += 0.01
    apart = dataclasses.replace(share_map, read_a=read_a, first=first)
    bits = np.array([[1, 0], [1, 0]])
    t = np.array([[1, -1], [1, 1]])
    # C12 charged second: top_a (0.6) holds. C11 charged second: out (0.5) holds.
    assert sharemap.convert(bits, t, apart) == pytest.approx([0.3, 0.25])
