import math
import shutil
from pathlib import Path

import numpy as np
import pytest

from madpas.benches import BenchError, delta, oxide, ratio, settle

CASES = Path(__file__).resolve().parent / "cases" / "ratio"
N = delta.BITS
VDD = 1.8
VREF = 1.0
SPACING = 0.25e-9

# Each switch of the synthetic cell closes this long after the clk edge that starts its
# phase and opens 0.5 ns before the next edge.
CLOSE = {"share": 1.0e-9, "vref": 1.5e-9, "vss": 2.0e-9}
OPEN = 0.5e-9
PHASE = {kind: delta.PERIOD / 2 - CLOSE[kind] - OPEN for kind in CLOSE}
TAU = {"share": 1.6e-9, "vref": 1.2e-9, "vss": 0.5e-9}
GATES = {("share", None): "sn", ("vref", "top_a"): "ga", ("vref", "out"): "gb",
         ("vss", "top_a"): "gz_a", ("vss", "out"): "gz_b"}
TWO_WORDS = ((512, -1), (682, 1))


# synthetic runs
def synthetic_run(words, tau=None, slow=None, spacing=SPACING):
    """Settle and gate waves of an ideal cell whose switches settle as exponentials.

    tau replaces TAU by class, and slow gives single steps, keyed by (kind, word, bit),
    a tau of their own.
    """
    tau, slow = {**TAU, **(tau or {})}, slow or {}
    bits, swaps = delta.pattern(words)
    count = round((delta.share_end(len(words) - 1, N) + 1e-9) / spacing) + 1
    time = np.arange(count) * spacing
    plates = {"top_a": np.empty(count), "out": np.empty(count)}
    level = {"top_a": 0.5, "out": 0.5}
    on = {gate: np.zeros(count) for gate in GATES.values()}
    filled = 0

    def phase(kind, word, bit, start, targets):
        nonlocal filled
        close, release = start + CLOSE[kind], start + delta.PERIOD / 2 - OPEN
        first, last = round(close / spacing), round(release / spacing)
        for name in plates:
            plates[name][filled:first] = level[name]
        decay = np.exp(-(time[first:last + 1] - close) / slow.get((kind, word, bit), tau[kind]))
        if kind == "share":
            mean, half = (level["top_a"] + level["out"]) / 2, (level["top_a"] - level["out"]) / 2
            plates["top_a"][first:last + 1] = mean + half * decay
            plates["out"][first:last + 1] = mean - half * decay
            gates = ["sn"]
        else:
            for name in plates:
                target = targets.get(name)
                plates[name][first:last + 1] = level[name] if target is None else target + (level[name] - target) * decay
            gates = [GATES[(kind, name)] for name in targets]
        for name in plates:
            level[name] = plates[name][last]
        filled = last + 1

        # gates ramp through their threshold at the close and open times
        span = slice(first - 2, last + 3)
        ramp = (np.clip((time[span] - close) / (2 * spacing) + 0.5, 0, 1)
                * np.clip((release - time[span]) / (2 * spacing) + 0.5, 0, 1))
        for gate in gates:
            on[gate][span] = np.maximum(on[gate][span], ramp)

    for word in range(len(words)):
        for bit in range(N + 1):
            start = delta.share_end(word, bit - 1)
            if bit == 0:
                phase("vss", word, bit, start, {"top_a": 0.0, "out": 0.0})
            else:
                kind = "vref" if bits[word, bit - 1] else "vss"
                plate = "top_a" if swaps[word, bit - 1] > 0 else "out"
                phase(kind, word, bit, start, {plate: VREF if kind == "vref" else 0.0})
            phase("share", word, bit, delta.charge_end(word, bit), {})
    for name in plates:
        plates[name][filled:] = level[name]

    wave = {"time": time, "vref": np.full(count, VREF), **plates}
    gates = {**wave, "vss": np.zeros(count), "sn": VDD * on["sn"], "gs": VREF * (1 - on["sn"]),
             "ga": VREF * (1 - on["ga"]), "gb": VREF * (1 - on["gb"]), "gz_a": VDD * on["gz_a"],
             "gz_b": VDD * on["gz_b"], "xsa_h": VREF * on["ga"], "xsb_h": VREF * on["gb"], "xss_h": VREF * on["sn"]}
    return wave, gates


def write_columns(path, columns, names):
    rows = np.column_stack([columns[name] for name in ["time", *names]])
    np.savetxt(path, rows, fmt="%.10e", header=" ".join(["time", *names]), comments="")


def write_run(folder, wave, gates):
    write_columns(folder / settle.WAVE, wave, settle.NAMES)
    write_columns(folder / oxide.WAVE, gates, oxide.nodes())
    return folder


# fit of one step
def test_fit_of_an_exponential_on_uneven_samples():
    generator = np.random.default_rng(7)
    time = np.sort(generator.uniform(0, 25e-9, 400))
    residual = np.where(time < 1e-9, 0.4, 0.4 * np.exp(-(time - 1e-9) / 1.7e-9))
    tau, settled = ratio.fit(time, residual)
    assert settled
    assert tau == pytest.approx(1.7e-9, rel=0.01)


def test_fit_takes_the_magnitude_of_a_negative_residual():
    time = np.linspace(0, 20e-9, 200)
    tau, _ = ratio.fit(time, -0.3 * np.exp(-time / 2e-9))
    assert tau == pytest.approx(2e-9, rel=0.01)


def halving(points, first=8e-3, dt=0.1e-9):
    """A large step and then points residuals halving every dt, down to a 1 uV tail."""
    residual = [0.5, 0.5] + [first / 2**index for index in range(points)] + [1e-6]
    return np.arange(len(residual)) * dt, np.array(residual)


def test_fit_needs_four_points_in_range():
    assert ratio.fit(*halving(3)) == (None, True)
    tau, settled = ratio.fit(*halving(4))
    assert settled and tau == pytest.approx(0.1e-9 / math.log(2), rel=1e-9)


@pytest.mark.parametrize("low, fitted", [(29e-6, False), (31e-6, True)])
def test_point_just_inside_the_fit_range_counts(low, fitted):
    time, residual = halving(3)
    residual[-1] = low
    assert (ratio.fit(time, residual)[0] is not None) is fitted


def test_bound_of_a_step_through_the_fit_range_between_two_samples():
    # 8 mV and its three halvings lie in the range; the last sample above it is the second
    time, residual = halving(3)
    assert ratio.bound(time, residual) == pytest.approx(4 * 0.1e-9 / math.log(10e-3 / 30e-6), rel=1e-9)


@pytest.mark.parametrize("last, slow", [(31e-6, True), (29e-6, False)])
def test_step_still_above_30_uv_at_its_end_is_slow(last, slow):
    time, residual = halving(3)
    residual[-1] = last
    assert (ratio.bound(time, residual) is None) is slow


def test_bound_of_a_residual_that_never_reaches_10_mv_fails():
    time, residual = halving(3)
    with pytest.raises(BenchError, match="never reaches 10 mV"):
        ratio.bound(time[2:], residual[2:] / 2)


@pytest.mark.parametrize("floor, settled", [(10.1e-3, False), (9.9e-3, True)])
def test_residual_must_fall_below_10_mv(floor, settled):
    time = np.linspace(0, 25e-9, 500)
    residual = floor + 0.5 * np.exp(-time / 1e-9)
    found = ratio.fit(time, residual)
    assert found[1] is settled
    if not settled:
        assert found[0] is None


def test_growing_residual_fails():
    time = np.linspace(0, 25e-9, 500)
    with pytest.raises(BenchError, match="does not decay"):
        ratio.fit(time, 1e-4 * np.exp(time / 5e-9))


@pytest.mark.parametrize("time, residual", [([0.0], [0.5]), ([0.0, 1e-9], [0.5, math.nan]), ([0.0, 1e-9], [0.5])])
def test_fit_of_bad_samples_fails(time, residual):
    with pytest.raises(BenchError):
        ratio.fit(time, residual)


# steps and the worst of a class
def flat_wave(words, spacing=1e-9):
    time = np.arange(round((delta.share_end(len(words) - 1, N) + 1e-9) / spacing) + 1) * spacing
    return {"time": time, "vref": np.full(time.size, VREF), "top_a": np.zeros(time.size), "out": np.zeros(time.size)}


@pytest.mark.parametrize("size, counted", [(0.049, False), (0.051, True)])
def test_step_just_past_50_mv_is_counted(size, counted):
    words = ((0, 1),)
    wave = flat_wave(words, spacing=0.1e-9)
    close = delta.charge_end(0, N) + 2e-9
    late = wave["time"] > delta.charge_end(0, N)
    wave["top_a"][late] = size / 2 * np.exp(-np.maximum(wave["time"][late] - close, 0) / 1e-9)
    wave["out"][late] = -wave["top_a"][late]
    found = ratio.steps(wave, words)
    assert [(step.kind, step.word, step.bit) for step in found] == ([("share", 0, N)] if counted else [])
    if counted:
        assert found[0].step == pytest.approx(size, rel=0.01)
        assert found[0].tau == pytest.approx(1e-9, rel=0.01)


def step(kind, tau, word=0, bit=1, settled=True, bounded=False):
    return ratio.Step(kind, word, bit, 0.5, tau, settled, bounded)


@pytest.mark.parametrize("taus, word", [((1e-9, 2e-9), 1), ((2e-9, 1e-9), 0), ((2e-9, 2e-9), 0)])
def test_worst_tau_in_both_orders(taus, word):
    found = [step("share", tau, word=index, bit=3 + index) for index, tau in enumerate(taus)] + [step("vref", 5e-9)]
    values = ratio.worst(found, "share")
    assert values["tau_share_ns"] == pytest.approx(2.0)
    assert (values["tau_share_word"], values["tau_share_bit"]) == (word, 3 + word)
    assert values["steps_share"] == 2 and values["unfit_share"] == 0


@pytest.mark.parametrize("bounded, word", [((False, True), 1), ((True, False), 0)])
def test_bound_over_every_fit_sets_the_class_in_both_orders(bounded, word):
    taus = (1e-9, 2e-9) if word else (2e-9, 1e-9)
    found = [step("share", tau, word=index, bounded=flag) for index, (tau, flag) in enumerate(zip(taus, bounded))]
    values = ratio.worst(found, "share")
    assert values["tau_share_ns"] == pytest.approx(2.0) and values["tau_share_word"] == word
    assert values["unfit_share"] == 1 and values["slow_share"] == 0


def test_class_without_a_step_fails():
    with pytest.raises(BenchError, match="no vss step of 50 mV or more"):
        ratio.worst([step("share", 1e-9), step("vref", 1e-9)], "vss")


def test_bounded_steps_are_counted_beside_a_fitted_one():
    values = ratio.worst([step("vss", 0.1e-9, bounded=True), step("vss", 0.3e-9), step("vss", 0.2e-9, bounded=True)], "vss")
    assert values["unfit_vss"] == 2 and values["slow_vss"] == 0 and values["steps_vss"] == 3
    assert values["tau_vss_ns"] == pytest.approx(0.3)


def test_slow_step_is_counted_as_slow_and_unfit():
    values = ratio.worst([step("vss", None), step("vss", 0.3e-9)], "vss")
    assert values["slow_vss"] == 1 and values["unfit_vss"] == 1 and values["unsettled_vss"] == 0


def test_class_of_bounded_steps_only_fails():
    with pytest.raises(BenchError, match="none of the 2 vss steps has 4 samples"):
        ratio.worst([step("vss", 0.1e-9, bounded=True), step("vss", 0.1e-9, bounded=True), step("share", 1e-9)], "vss")


# time a switch is on
def test_on_times_interpolate_both_ends():
    time = np.array([0, 1, 2, 3, 4, 5, 6, 7, 8]) * 1e-9
    excess = np.array([-1, -1, 1, 3, 3, -1, -3, 1, 1])
    # rise at 1.5 ns, fall at 4.75 ns; the pulse rising at 6.75 ns never falls
    assert ratio.on_times(time, excess, 0.0) == [pytest.approx(3.25e-9)]


def test_on_times_skip_a_pulse_that_starts_before_the_given_time():
    time = np.arange(12) * 1e-9
    excess = np.array([1, 1, -1, -1, 1, 1, -1, -1, 1, 1, 1, -1])
    lengths = ratio.on_times(time, excess, 3e-9)
    assert lengths == [pytest.approx(2e-9), pytest.approx(3e-9)]
    assert ratio.on_times(time, excess, 5e-9) == [pytest.approx(3e-9)]


def pulse_gates(words, peak, pulses=((delta.share_end(0, N) + 5e-9, 10e-9),)):
    """Gates flat at the off level of every switch, with pulses of each to peak, given by start and flat top."""
    wave = flat_wave(words, spacing=0.5e-9)
    count = wave["time"].size
    gates = {**wave, "sn": np.zeros(count), "ga": np.full(count, VREF), "gz_a": np.zeros(count)}
    for start, top in pulses:
        pulse = np.interp(wave["time"], [start, start + 1e-9, start + 1e-9 + top, start + 2e-9 + top], [0, 1, 1, 0])
        gates["sn"] = gates["sn"] + pulse * peak["share"]
        gates["ga"] = gates["ga"] - pulse * peak["vref"]
        gates["gz_a"] = gates["gz_a"] + pulse * peak["vss"]
    return gates


THRESHOLDS = {"share": VDD / 2, "vref": 0.5, "vss": VDD / 2}


@pytest.mark.parametrize("kind", ratio.CLASSES)
@pytest.mark.parametrize("margin", [1e-3, -1e-3])
def test_gate_just_past_its_threshold(kind, margin):
    peak = {other: 2 * THRESHOLDS[other] for other in ratio.CLASSES}
    peak[kind] = THRESHOLDS[kind] + margin
    gates = pulse_gates(TWO_WORDS, peak)
    if margin > 0:
        found = ratio.phases(gates, VDD)
        # the ramp of 1 ns passes the threshold margin / peak of a ns from its top
        inside = 10e-9 + 2 * margin / peak[kind] * 1e-9
        assert found[kind] == pytest.approx(inside, rel=1e-6)
    else:
        with pytest.raises(BenchError, match=f"never turns the {kind} switch on"):
            ratio.phases(gates, VDD)


def test_t_phase_is_the_median_after_the_first_word():
    peak = {kind: 2 * THRESHOLDS[kind] for kind in ratio.CLASSES}
    pulses = [(100e-9, 20e-9), (600e-9, 10e-9), (650e-9, 20e-9), (700e-9, 11e-9)]
    found = ratio.phases(pulse_gates(TWO_WORDS, peak, pulses), VDD)
    # each pulse is on for its top and half of both 1 ns ramps
    assert found == {kind: pytest.approx(12e-9, rel=1e-6) for kind in ratio.CLASSES}


@pytest.mark.parametrize("vdd", [0.0, math.nan])
def test_phases_need_a_vdd(vdd):
    with pytest.raises(BenchError, match="vdd"):
        ratio.phases(pulse_gates(TWO_WORDS, {kind: 2 * THRESHOLDS[kind] for kind in ratio.CLASSES}), vdd)


# figures of synthetic runs
def test_hand_check_of_a_synthetic_run():
    values = ratio.figures(*synthetic_run(TWO_WORDS), VDD, TWO_WORDS)
    for kind in ratio.CLASSES:
        assert values[f"tau_{kind}_ns"] * 1e-9 == pytest.approx(TAU[kind], rel=0.01)
        assert values[f"t_phase_{kind}_ns"] * 1e-9 == pytest.approx(PHASE[kind], rel=1e-6)
        assert values[f"ratio_{kind}"] == pytest.approx(PHASE[kind] / TAU[kind], rel=0.01)
        assert values[f"unfit_{kind}"] == 0 and values[f"unsettled_{kind}"] == 0

    # 512 moves the plates only at its MSB. 682 charges its five ones to vref, takes the
    # plate back to vss at the four zeros above its first one and shares from bit 2 on.
    # Both resets take two plates from about 0.5 V to vss.
    assert (values["steps_share"], values["steps_vref"], values["steps_vss"]) == (1 + 9, 1 + 5, 4 + 4)


def check_figures(folder, values, corners=("tt", "ff")):
    """Status of the ratio check on runs whose every corner printed these figures."""
    for corner in corners:
        (folder / corner).mkdir()
        (folder / corner / "post.log").write_text("".join(f"{name} = {value:.8g}\n" for name, value in values.items()))
    return ratio.check(CASES / "limits.toml", folder)


@pytest.mark.parametrize("target, status", [(14.01, 0), (13.99, 1)])
def test_ratio_just_past_and_just_under_14(tmp_path, target, status):
    tau = PHASE["share"] / target
    values = ratio.figures(*synthetic_run(TWO_WORDS, tau={"share": tau}), VDD, TWO_WORDS)
    assert values["ratio_share"] == pytest.approx(target, rel=1e-4)
    lines, found = check_figures(tmp_path, values)
    assert found == status
    if status:
        assert lines[0].startswith("tt: miss: ratio_share = 13.99")


# A share step of 1 V with a tau of 5.00 ns ends its 23.5 ns phase just under 10 mV, with
# fewer than four samples left to fit; at 4.95 ns it is fitted.
@pytest.mark.parametrize("tau, ratio_share, slow", [(4.95e-9, 3.32, 0), (5.00e-9, 0.0, 1)])
def test_slow_share_step_just_fitted_or_not_misses(tmp_path, tau, ratio_share, slow):
    values = ratio.figures(*synthetic_run(TWO_WORDS, slow={("share", 0, N): tau}), VDD, TWO_WORDS)
    assert values["ratio_share"] == pytest.approx(ratio_share, abs=0.01)
    assert values["slow_share"] == slow and values["unsettled_share"] == 0
    assert check_figures(tmp_path, values)[1] == 1


def test_slowest_step_sets_the_class_wherever_it_is():
    slow = {("vref", 1, 2): 1.5e-9}
    values = ratio.figures(*synthetic_run(TWO_WORDS, slow=slow), VDD, TWO_WORDS)
    assert (values["tau_vref_word"], values["tau_vref_bit"]) == (1, 2)
    assert values["tau_vref_ns"] == pytest.approx(1.5, rel=0.01)


def test_step_that_never_settles_gives_ratio_zero():
    values = ratio.figures(*synthetic_run(TWO_WORDS, slow={("vss", 1, 3): 50e-9}), VDD, TWO_WORDS)
    assert values["ratio_vss"] == 0 and values["unsettled_vss"] == 1
    assert values["tau_vss_ns"] == pytest.approx(TAU["vss"] * 1e9, rel=0.01)
    assert values["ratio_share"] > 0 and values["ratio_vref"] > 0


def test_steps_too_fast_for_the_samples_are_reported():
    # tau of 10 ps drops the residual from volts to below 30 uV within one 0.25 ns sample
    values = ratio.figures(*synthetic_run(TWO_WORDS, tau={"vss": 10e-12}, slow={("vss", 1, 3): 0.5e-9}),
                           VDD, TWO_WORDS)
    assert values["unfit_vss"] == values["steps_vss"] - 1 > 0 and values["slow_vss"] == 0
    assert values["ratio_vss"] == pytest.approx(PHASE["vss"] / 0.5e-9, rel=0.01)


def test_class_of_steps_too_fast_for_the_samples_fails():
    with pytest.raises(BenchError, match="none of the .* vss steps"):
        ratio.figures(*synthetic_run(TWO_WORDS, tau={"vss": 10e-12}), VDD, TWO_WORDS)


def test_run_without_steps_fails():
    wave = flat_wave(TWO_WORDS)
    gates = pulse_gates(TWO_WORDS, {kind: 2 * THRESHOLDS[kind] for kind in ratio.CLASSES})
    with pytest.raises(BenchError, match="no share step"):
        ratio.figures(wave, gates, VDD, TWO_WORDS)


# the settle post
@pytest.fixture(scope="module")
def settle_run():
    return synthetic_run(settle.WORDS)


def post(folder, monkeypatch, capsys, vdd="1.8"):
    if vdd is None:
        monkeypatch.delenv("SIGNOFF_VDD", raising=False)
    else:
        monkeypatch.setenv("SIGNOFF_VDD", vdd)
    status = settle.main([str(folder)])
    captured = capsys.readouterr()
    return status, captured.out, captured.err


def test_post_prints_every_ratio_figure(tmp_path, monkeypatch, capsys, settle_run):
    status, out, _ = post(write_run(tmp_path, *settle_run), monkeypatch, capsys)
    assert status == 0
    found = dict(line.split(" = ") for line in out.splitlines())
    assert [name for name in found if name in ratio.names()] == ratio.names()
    assert list(found)[:2] == ["error_lsb", "worst_code"]
    for kind in ratio.CLASSES:
        assert float(found[f"ratio_{kind}"]) == pytest.approx(PHASE[kind] / TAU[kind], rel=0.01)
        assert float(found[f"tau_{kind}_ns"]) == pytest.approx(TAU[kind] * 1e9, rel=0.01)


def test_post_prints_a_ratio_of_zero(tmp_path, monkeypatch, capsys):
    status, out, _ = post(write_run(tmp_path, *synthetic_run(settle.WORDS, slow={("share", 2, 1): 25e-9})),
                          monkeypatch, capsys)
    assert status == 0
    assert "ratio_share = 0" in out.splitlines() and "unsettled_share = 1" in out.splitlines()


def fails_with(result, message):
    status, out, err = result
    assert status == 1 and not out
    assert len(err.splitlines()) == 1 and message in err


def test_post_of_a_class_without_a_fit_fails(tmp_path, monkeypatch, capsys):
    folder = write_run(tmp_path, *synthetic_run(settle.WORDS, tau={"vss": 10e-12}))
    fails_with(post(folder, monkeypatch, capsys), "none of the")


def test_post_without_signoff_vdd_fails(tmp_path, monkeypatch, capsys, settle_run):
    fails_with(post(write_run(tmp_path, *settle_run), monkeypatch, capsys, vdd=None), "SIGNOFF_VDD is not set")


@pytest.mark.parametrize("wave", [settle.WAVE, oxide.WAVE])
def test_post_without_a_wave_fails(tmp_path, monkeypatch, capsys, settle_run, wave):
    (write_run(tmp_path, *settle_run) / wave).unlink()
    fails_with(post(tmp_path, monkeypatch, capsys), f"{wave}: no such file")


@pytest.mark.parametrize("wave", [settle.WAVE, oxide.WAVE])
def test_post_of_a_garbled_wave_fails(tmp_path, monkeypatch, capsys, settle_run, wave):
    path = write_run(tmp_path, *settle_run) / wave
    lines = path.read_text().splitlines()
    lines[5000] = lines[5000].rsplit(" ", 1)[0] + " 1.0e-0"
    path.write_text("\n".join(lines) + "\n")
    fails_with(post(tmp_path, monkeypatch, capsys), "line 5001: '1.0e-0' is not a number")


def test_post_of_gates_that_never_switch_fails(tmp_path, monkeypatch, capsys, settle_run):
    wave, gates = settle_run
    stuck = {**gates, "sn": np.zeros_like(gates["sn"])}
    fails_with(post(write_run(tmp_path, wave, stuck), monkeypatch, capsys), "sn never turns the share switch on")


# check over the corners
def run_check(name, limits="limits.toml"):
    return ratio.check(CASES / limits, CASES / "runs" / name)


@pytest.mark.parametrize("name, status", [("at", 0), ("past", 1)])
def test_check_holds_14_and_fails_13_99(name, status):
    lines, found = run_check(name)
    assert found == status
    if status:
        assert "ff: miss: ratio_vss = 13.99, under 14" in lines
        assert lines[-1] == "worst: ratio_vss = 13.99 at ff, vss switch"
    else:
        # share at tt and vref at ff both read 14, and the first is named
        assert lines[-1] == "worst: ratio_share = 14 at tt, share switch"


@pytest.mark.parametrize("name, worst", [("worst_first", "ratio_share = 15 at tt, share switch"),
                                         ("worst_last", "ratio_vss = 15 at ff, vss switch")])
def test_check_names_the_worst_in_both_orders(name, worst):
    lines, status = run_check(name)
    assert status == 0 and len(lines) == 3
    assert lines[-1] == f"worst: {worst}"


@pytest.mark.parametrize("name, message", [
    ("missing_corner", "ff: error: no run folder"),
    ("missing_line", "no line for ratio_vref"),
    ("garbled", "line 3: '1.1e-0' is not a number"),
    ("duplicate", "line 11: a second ratio_share line"),
    ("negative", "line 7: ratio_vref = -45.5 is below 0"),
])
def test_unreadable_run_fails(name, message):
    lines, status = run_check(name)
    assert status == 2
    assert any(message in line for line in lines), lines


def test_run_folder_without_its_post_log_fails(tmp_path):
    shutil.copytree(CASES / "runs" / "at", tmp_path / "runs")
    (tmp_path / "runs" / "ff" / "post.log").unlink()
    lines, status = ratio.check(CASES / "limits.toml", tmp_path / "runs")
    assert status == 2 and any("no post.log in" in line for line in lines)


@pytest.mark.parametrize("text", [None, "kit = \"sky130\"\n", "[[corner]\n"])
def test_unreadable_limits_fail(tmp_path, text):
    limits = tmp_path / "limits.toml"
    if text is not None:
        limits.write_text(text)
    lines, status = ratio.check(limits, CASES / "runs" / "at")
    assert status == 2 and lines[0].startswith("error: ")


def test_command_prints_its_lines_and_exits_with_the_status(capsys):
    status = ratio.main(["check", "--limits", str(CASES / "limits.toml"), "--runs", str(CASES / "runs" / "past")])
    assert status == 1
    assert capsys.readouterr().out.splitlines()[1] == "ff: miss: ratio_vss = 13.99, under 14"
