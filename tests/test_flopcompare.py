from __future__ import annotations

import json
import os
import re
from pathlib import Path

import pytest

from ulvane import flopcompare, session, spice

# figures.txt that benches/compare.sp wrote at tt_025C_1v80 (its first line says how it was made)
CASES = Path(__file__).parent / "cases" / "flopcompare"
GOOD = (CASES / "figures_tt.txt").read_text()
VDD = 1.8
TT = session.Corner("tt_025C_1v80", "tt", 1.8, 25.0)
NAMES = flopcompare.measure_names()
STEPS = flopcompare.BRACKET.trials


def values_of(text: str = GOOD) -> dict[str, float]:
    return spice.parse(text, 0, NAMES, "test")


def replace_value(text: str, name: str, value: str) -> str:
    new, count = re.subn(rf"^{name} = \S+$", f"{name} = {value}", text, flags=re.M)
    assert count == 1, name
    return new


def with_search(values: dict[str, float], name: str, trials: list[tuple[float, bool]], q_rises: bool,
                nopass: int = 0, overrun: int = 0) -> dict[str, float]:
    """VALUES with search NAME replaced by TRIALS (offset, passed), levels as a flop would give them, the deck's
    bounds and flags as benches/compare.sp prints them."""
    values = dict(values)
    low, high = (0.0, VDD) if q_rises else (VDD, 0.0)
    for number in range(1, STEPS + 1):
        if number <= len(trials):
            offset, passed = trials[number - 1]
            levels = (low, high if passed else low, high if passed else low)
            row = (1, offset, *levels, int(passed))
        else:
            row = (0, 0, 0, 0, 0, 0)
        for key, value in zip(("ran", "offset", "edge", "check", "final", "pass"), row):
            values[f"{key}{number}_{name}"] = float(value)
    passing = [offset for offset, passed in trials if passed]
    failing = [offset for offset, passed in trials if not passed]
    values.update({f"trials_{name}": float(len(trials)), f"nopass_{name}": float(nopass),
                   f"overrun_{name}": float(overrun), f"found_pass_{name}": float(bool(passing)),
                   f"found_fail_{name}": float(bool(failing)), f"hi_{name}": min(passing, default=0.0),
                   f"lo_{name}": max(failing, default=0.0)})
    return values


def ramp_trial(late: float, q_rises: bool, relaxed_ns: float = 0.7, slew_ns: float = 0.2) -> flopcompare.Trial:
    """Q as a straight ramp whose 50 % point is LATE (a share) past the relaxed CLK to Q, read as the deck reads it:
    at the edge, at the edge plus MARGIN times the relaxed CLK to Q, and at the end of the window."""
    full = slew_ns / 0.6
    cross = (1 + late) * relaxed_ns

    def level(t: float) -> float:
        share = min(1.0, max(0.0, 0.5 + (t - cross) / full))
        return VDD * (share if q_rises else 1 - share)
    return flopcompare.Trial(0.3, level(0.0), level(flopcompare.MARGIN * relaxed_ns), level(3.6), True)


# the bench and this module

def test_bench_matches_the_module():
    text = flopcompare.BENCH.read_text()
    flopcompare.check_bench(text)
    names = {tag: f"{tag}.spice" for tag in flopcompare.FLOPS}
    filled = spice.fill(text, flopcompare.fields(TT, "models_tt.spice", names), "compare.sp")
    spice.check_threads(filled, "compare.sp")
    assert "@" not in filled
    for tag, (cell, ports) in flopcompare.FLOPS.items():
        assert len(re.findall(rf"^X{tag} .* {cell}$", filled, re.M)) == 1


@pytest.mark.parametrize("old, new, message", [
    ("let edge_hold_rise = 11.3e-9", "let edge_hold_rise = 11.4e-9", "tested edges"),
    ("from=39.9n to=43.4n", "from=39.9n to=43.5n", "energy windows"),
    ("from=52.9n to=54.4n", "from=53n to=54.4n", "leakage window"),
    ("+ {18.8n-ramp/2} 0 {18.8n+ramp/2} {vdd}", "+ {18.9n-ramp/2} 0 {18.9n+ramp/2} {vdd}", "CLK rises at"),
])
def test_bench_that_moved_a_time_fails(old, new, message):
    text = flopcompare.BENCH.read_text()
    assert old in text
    with pytest.raises(flopcompare.FlopCompareError, match=message):
        flopcompare.check_bench(text.replace(old, new))


def test_the_point_is_the_middle_of_the_indexes():
    assert flopcompare.SLEW_NS == session.geometric(0.01, 1.5)[3] == 0.1224745
    assert flopcompare.LOAD_PF == session.geometric(0.0005, 0.2)[3] == 0.01


def test_every_trial_is_named_padded_to_the_step_count():
    assert len(NAMES) == len(set(NAMES))
    assert f"offset{STEPS}_hold_fall_dfstp" in NAMES and f"offset{STEPS + 1}_hold_fall_dfstp" not in NAMES
    assert len([n for n in NAMES if n.startswith("ran")]) == 16 * STEPS


@pytest.mark.parametrize("bracket, message", [
    (flopcompare.Bracket(setup_hi=0.6, widen=0.4, steps=4), None),
    (flopcompare.Bracket(setup_hi=0.61, widen=0.4, steps=4), "setup trials may reach -1 to 1.81 ns"),
    (flopcompare.Bracket(hold_lo=-0.4, widen=0.4, steps=4), None),
    (flopcompare.Bracket(hold_hi=0.4, hold_lo=-0.41, widen=0.4, steps=4), "hold trials may reach -1.21"),
    (flopcompare.Bracket(setup_hi=0.2, setup_lo=0.2), "lower bound 0.2 ns not below 0.2 ns"),
    (flopcompare.Bracket(halvings=0), "at least 2 bracket steps, 1 halving"),
])
def test_bracket_stays_inside_the_timeline(bracket, message):
    if message is None:
        bracket.check()
    else:
        with pytest.raises(flopcompare.FlopCompareError, match=message):
            bracket.check()


# the criterion

@pytest.mark.parametrize("q_rises", [True, False])
@pytest.mark.parametrize("late, passes", [(0.09, True), (0.11, False)])
def test_q_late_by_9_percent_passes_and_by_11_percent_fails(q_rises, late, passes):
    assert flopcompare.passes(ramp_trial(late, q_rises), q_rises, VDD) is passes


@pytest.mark.parametrize("edge, check, final", [(1.0, 1.8, 1.8), (0.0, 1.8, 0.8), (0.0, 0.9, 1.8)])
def test_q_that_started_wrong_or_fell_back_fails(edge, check, final):
    assert not flopcompare.passes(flopcompare.Trial(0.3, edge, check, final, True), True, VDD)
    assert flopcompare.passes(flopcompare.Trial(0.3, 0.0, 1.8, 1.8, True), True, VDD)


# the case run

def test_case_run_gives_every_flop_its_figures():
    found = flopcompare.figures(values_of(), VDD)
    assert list(found) == ["ul_dfrsbq_1", "sky130_fd_sc_hd__dfbbp_1", "sky130_fd_sc_hd__dfrtp_1",
                           "sky130_fd_sc_hd__dfstp_1"]
    own = found["ul_dfrsbq_1"]
    # the case's least passing setup_rise trial, 0.2375 ns, over a failing one at 0.225 ns
    assert own["setup_rise_ns"] == 0.2375 and own["searches"]["setup_rise"]["failing_ns"] == 0.225
    assert own["clk_to_q_rise_ns"] == pytest.approx(0.721366)
    # clock energy, D = Q = 0: -1.8 V x (charge - leak x 3.5 ns)
    values = values_of()
    charge = values["charge_clock_low_dfrsbq"] - values["current_leak_dfrsbq"] * 3.5e-9
    assert own["clock_energy_q_low_fj"] == pytest.approx(-1.8 * charge * 1e15)
    assert own["data_energy_fj"] == pytest.approx(-0.9 * (values["charge_data_dfrsbq"]
                                                         - values["current_leak_dfrsbq"] * 3.5e-9) * 1e15)
    for flop in found.values():
        assert 0.1 < flop["clk_to_q_rise_ns"] < 2 and flop["clock_energy_q_high_fj"] > 0


@pytest.mark.parametrize("order, least, failing", [
    # passes first, then the bracket below it and six halvings
    ([(0.6, True), (-0.2, False), (0.2, True), (0.0, False), (0.1, True), (0.05, True), (0.025, False),
      (0.0375, True)], 0.0375, 0.025),
    # fails first, a wider step up passes, then six halvings
    ([(0.6, False), (1.0, True), (0.8, False), (0.9, True), (0.85, False), (0.875, True), (0.8625, True),
      (0.85625, False)], 0.8625, 0.85625),
])
def test_least_passing_offset_in_either_order(order, least, failing):
    values = with_search(values_of(), "setup_fall_dfbbp", order, q_rises=False)
    found = flopcompare.search(values, "setup_fall", "dfbbp", VDD)
    assert (found["ns"], found["failing_ns"]) == (least, failing)


def test_a_failing_trial_above_a_passing_one_fails():
    order = [(0.6, True), (-0.2, False), (0.2, True), (0.0, False), (0.1, True), (0.05, True), (0.3, False),
             (0.025, True)]
    values = with_search(values_of(), "hold_rise_dfrtp", order, q_rises=False)
    with pytest.raises(flopcompare.FlopCompareError, match="a trial at 0.3 ns failed above one at 0.025 ns"):
        flopcompare.search(values, "hold_rise", "dfrtp", VDD)


# searches that stop

NEVER = [(0.6, False), (1.0, False), (1.4, False), (1.8, False)]


def test_search_that_never_passes_says_so_and_states_no_bound():
    values = with_search(values_of(), "setup_rise_dfrsbq", NEVER, q_rises=True, nopass=1)
    with pytest.raises(flopcompare.FlopCompareError) as caught:
        flopcompare.figures(values, VDD)
    message = str(caught.value)
    assert "setup_rise_dfrsbq: no trial passed in the 4 bracket trials; no setup stated" in message
    assert "1.8" not in message and "1.4" not in message


def test_search_that_never_passes_without_the_flag_fails_too():
    values = with_search(values_of(), "setup_rise_dfrsbq", NEVER, q_rises=True)
    with pytest.raises(flopcompare.FlopCompareError, match="no trial passed and the deck did not say so"):
        flopcompare.search(values, "setup_rise", "dfrsbq", VDD)


def test_search_just_past_its_step_count_stops_and_says_so():
    # four bracket trials that all pass: the fifth, 0.4 ns lower again, would have been needed
    order = [(0.4, True), (-0.4, True), (-0.8, True), (-1.2, True)]
    values = with_search(values_of(), "hold_fall_dfstp", order, q_rises=True, overrun=1)
    with pytest.raises(flopcompare.FlopCompareError,
                       match="hold_fall_dfstp: the search ran past its step count of 4 bracket trials without a "
                             "failing trial and stopped; no hold stated"):
        flopcompare.search(values, "hold_fall", "dfstp", VDD)


def test_search_whose_bracket_took_one_step_too_many_fails():
    order = [(0.4, True), (-0.4, True), (-0.8, True), (-1.2, True), (-1.6, False), (-1.4, True), (-1.5, True),
             (-1.55, False), (-1.525, True), (-1.5375, True), (-1.54375, False)]
    values = with_search(values_of(), "hold_fall_dfstp", order[:STEPS], q_rises=True)
    with pytest.raises(flopcompare.FlopCompareError, match="5 trials to the bracket and 5 after it"):
        flopcompare.search(values, "hold_fall", "dfstp", VDD)


def test_search_cut_short_of_its_halvings_fails():
    values = values_of()
    order = [(0.6, True), (-0.2, False), (0.2, True), (0.0, False), (0.1, True)]
    values = with_search(values, "setup_rise_dfrtp", order, q_rises=True)
    with pytest.raises(flopcompare.FlopCompareError, match="2 trials to the bracket and 3 after it"):
        flopcompare.search(values, "setup_rise", "dfrtp", VDD)


# missing and garbled figures

def test_missing_measure_fails():
    text = re.sub(r"^check5_hold_rise_dfbbp = .*\n", "", GOOD, flags=re.M)
    with pytest.raises(spice.SpiceError, match="measure check5_hold_rise_dfbbp is missing"):
        values_of(text)


@pytest.mark.parametrize("name, value", [("offset3_setup_fall_dfrsbq", "0.2x"), ("charge_data_dfstp", "nan"),
                                         ("delay_rise_dfrtp", "")])
def test_garbled_value_fails(name, value):
    with pytest.raises(spice.SpiceError, match=name):
        values_of(replace_value(GOOD, name, value))


@pytest.mark.parametrize("name, value, message", [
    ("pass3_setup_fall_dfrsbq", "0.5", "pass3_setup_fall_dfrsbq = 0.5, where 0 or 1 belongs"),
    ("ran10_setup_fall_dfrsbq", "1", "trials ran out of order"),
    ("ran9_setup_fall_dfrsbq", "1", "the deck counts 8 trials, it printed 9"),
    ("offset10_setup_fall_dfrsbq", "0.3", "trial 10 did not run, yet its padding is not zero"),
    ("check7_setup_rise_dfrsbq", "1.0", "trial 7 at 0.225 ns: the deck calls it a fail, its levels make it a pass"),
    ("hi_setup_rise_dfrsbq", "0.25", "the deck reports the bracket"),
    ("check_time_hold_fall_dfrtp", "2.68E-08", "check time"),
    ("relaxed_hold_fall_dfrtp", "-4E-10", "relaxed CLK to Q"),
    ("trials_setup_rise_dfrsbq", "7", "the deck counts 7 trials, it printed 8"),
    ("compare_end", "0", "compare_end = 0"),
])
def test_garbled_search_fails(name, value, message):
    with pytest.raises(flopcompare.FlopCompareError, match=re.escape(message)):
        flopcompare.figures(values_of(replace_value(GOOD, name, value)), VDD)


def test_figures_file_that_is_missing_fails(tmp_path):
    with pytest.raises(flopcompare.FlopCompareError, match="figures.txt"):
        flopcompare.read_figures(tmp_path / "figures.txt", VDD, flopcompare.BRACKET, "test")


def test_main_without_netlists_fails_and_leaves_no_figures(tmp_path, capsys):
    stale = tmp_path / "out" / "tt_025C_1v80" / "flops.json"
    stale.parent.mkdir(parents=True)
    stale.write_text("{}")
    argv = ["--corner", "tt_025C_1v80", "--out", str(tmp_path / "out"), "--extracted", str(tmp_path / "none")]
    assert flopcompare.main(argv) == 1
    assert not stale.exists()
    err = capsys.readouterr().err
    assert "ul_dfrsbq_1.spice" in err and "no figures stated" in err


def test_main_with_an_unknown_corner_fails(tmp_path, capsys):
    assert flopcompare.main(["--corner", "nokit_025C_1v80", "--out", str(tmp_path)]) == 1
    assert "nokit_025C_1v80" in capsys.readouterr().err


# ngspice

FLOP_CELLS = [cell for cell, _ in flopcompare.FLOPS.values()]
PDK_ROOT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
# every search at tt closes on its second trial (cases/flopcompare/figures_tt.txt): one halving makes 3 trials, not 8
ONE_HALVING = flopcompare.Bracket(halvings=1)


@pytest.mark.slow
def test_bench_at_tt_gives_plausible_figures(tmp_path, extracted):
    folder = extracted(*FLOP_CELLS)
    found = flopcompare.compare(TT, tmp_path / "run", folder, PDK_ROOT, "test", bracket=ONE_HALVING)
    print(json.dumps({cell: {k: round(v, 4) for k, v in f.items() if k != "searches"}
                      for cell, f in found["flops"].items()}, indent=1))
    print(f"ngspice {found['seconds']} s")
    for cell, flop in found["flops"].items():
        for key in ("clk_to_q_rise_ns", "clk_to_q_fall_ns"):
            assert 0.1 < flop[key] < 2, f"{cell} {key} {flop[key]}"
        for key in ("setup_rise_ns", "setup_fall_ns"):
            assert -0.5 < flop[key] < 1, f"{cell} {key} {flop[key]}"
        for key in ("hold_rise_ns", "hold_fall_ns"):
            assert -0.5 < flop[key] < 1, f"{cell} {key} {flop[key]}"
        for key in ("clock_energy_q_low_fj", "clock_energy_q_high_fj", "data_energy_fj", "q_toggle_energy_fj"):
            assert 1 < flop[key] < 500, f"{cell} {key} {flop[key]}"


# setup trials at -0.5 and -0.4 ns stay below every setup at tt; hold trials at 1 and 0.45 ns stay above every hold,
# so both stop after their two bracket trials, the fewest a bracket takes
STOPPING = flopcompare.Bracket(setup_hi=-0.5, setup_lo=-0.6, hold_hi=1.0, hold_lo=0.45, widen=0.1, steps=2)


@pytest.mark.slow
def test_bench_stops_a_search_that_never_passes_and_one_past_its_step_count(tmp_path, extracted):
    folder = extracted(*FLOP_CELLS)
    with pytest.raises(flopcompare.FlopCompareError, match="setup_rise_dfrsbq: no trial passed in the 2 bracket"):
        flopcompare.compare(TT, tmp_path / "run", folder, PDK_ROOT, "test", bracket=STOPPING)
    names = flopcompare.measure_names(STOPPING)
    values = spice.parse((tmp_path / "run" / "figures.txt").read_text(), 0, names, "test")
    steps, trials = STOPPING.steps, STOPPING.trials
    for tag in flopcompare.FLOPS:
        for test in flopcompare.TESTS:
            name = flopcompare.search_name(test, tag)
            stopped = "nopass" if test.startswith("setup") else "overrun"
            assert values[f"{stopped}_{name}"] == 1 and values[f"trials_{name}"] == steps, name
            ran = [values[f"ran{n}_{name}"] for n in range(1, trials + 1)]
            assert ran == [1] * steps + [0] * (trials - steps), name
            passed = [values[f"pass{n}_{name}"] for n in range(1, steps + 1)]
            assert passed == ([0] * steps if stopped == "nopass" else [1] * steps), name
    with pytest.raises(flopcompare.FlopCompareError) as caught:
        flopcompare.search(values, "setup_fall", "dfbbp", TT.vdd, STOPPING)
    assert "no trial passed" in str(caught.value) and "-0.4" not in str(caught.value)
    with pytest.raises(flopcompare.FlopCompareError, match="ran past its step count of 2 bracket trials"):
        flopcompare.search(values, "hold_rise", "dfrsbq", TT.vdd, STOPPING)
