import math
import tomllib
from pathlib import Path

import pytest

from ulvane import cells, spice
from ulvane import characterise as ch
from ulvane import logic


def test_function_reading_binds_not_before_and_before_xor_before_or():
    assert logic.evaluate("!X&Y", {"X": 0, "Y": 1}) == 1
    assert logic.evaluate("!X&Y", {"X": 1, "Y": 1}) == 0
    assert logic.evaluate("A | B & C", {"A": 0, "B": 1, "C": 0}) == 0
    assert logic.evaluate("A ^ B | C", {"A": 1, "B": 1, "C": 1}) == 1
    assert logic.evaluate("!(X ^ Y ^ BIN)", {"X": 1, "Y": 0, "BIN": 0}) == 0


@pytest.mark.parametrize("text", ["", "X &", "(X | Y", "X Y", "X + Y", "& X"])
def test_a_garbled_function_is_refused(text):
    with pytest.raises(logic.LogicError):
        logic.evaluate(text, {"X": 1, "Y": 0})


def test_a_function_naming_an_input_not_given_is_refused():
    with pytest.raises(logic.LogicError):
        logic.evaluate("X & Z", {"X": 1})


def test_scenarios_of_the_full_subtractor():
    function = {"BOUT": "(!X&Y) | (!X&BIN) | (Y&BIN)", "D": "X ^ Y ^ BIN"}
    found = ch.scenarios(["X", "Y", "BIN"], ["BOUT", "D"], function)
    assert len(found) == 12
    x_with_y0_bin1 = next(s for s in found if s.pin == "X" and dict(s.side) == {"Y": 0, "BIN": 1})
    assert x_with_y0_bin1.toggles == (("BOUT", "negative_unate"), ("D", "negative_unate"))
    x_with_y0_bin0 = next(s for s in found if s.pin == "X" and dict(s.side) == {"Y": 0, "BIN": 0})
    assert x_with_y0_bin0.toggles == (("D", "positive_unate"),)
    arcs = ch.groups(found)
    assert sorted(arcs) == sorted([(p, o, s) for p in ("X", "Y", "BIN") for o, s in
                                   [("D", "positive_unate"), ("D", "negative_unate"),
                                    ("BOUT", "negative_unate" if p == "X" else "positive_unate")]])
    assert all(len(members) == 2 for members in arcs.values())


def test_scenarios_of_the_mux_and_of_ul_axs3_1():
    mux = ch.scenarios(["A0", "A1", "S"], ["X"], {"X": "(!S&A0) | (S&A1)"})
    by_s = [(s.pin, dict(s.side)) for s in mux if s.pin == "S"]
    assert by_s == [("S", {"A0": 0, "A1": 1}), ("S", {"A0": 1, "A1": 0})]
    gdi = ch.scenarios(["X", "Y", "BIN"], ["BOUT", "D"], {"BOUT": "Y | BIN", "D": "!X | !Y | BIN"})
    assert {(s.pin, tuple(s.side)) for s in gdi if s.pin == "X"} == {("X", (("Y", 1), ("BIN", 0)))}


def test_edges_follow_the_sense():
    assert ch.output_edge("positive_unate", 1) == "rise"
    assert ch.output_edge("negative_unate", 1) == "fall"
    assert ch.input_edge("negative_unate", "rise") == 2
    assert ch.input_edge("positive_unate", "fall") == 2


def test_pick_takes_the_slowest_in_either_order():
    assert ch.pick({0: [1.0, 1.0], 1: [2.0, 2.0]}) == {1}
    assert ch.pick({0: [2.0, 2.0], 1: [1.0, 1.0]}) == {0}


def test_pick_takes_each_where_the_slowest_differs_and_keeps_ties():
    assert ch.pick({0: [3.0, 1.0], 1: [1.0, 3.0]}) == {0, 1}
    assert ch.pick({0: [2.0], 1: [2.0], 2: [1.0]}) == {0, 1}


@pytest.mark.parametrize("values", [{}, {0: [1.0], 1: [1.0, 2.0]}, {0: [math.nan], 1: [1.0]}])
def test_pick_refuses_what_it_cannot_judge(values):
    with pytest.raises(ch.CharacteriseError):
        ch.pick(values)


LOADS = [0.001, 0.002, 0.004, 0.008]


def test_max_capacitance_between_two_loads():
    assert ch.max_capacitance(LOADS, [[0.5, 1.0, 2.0, 3.0]], 1.5, "case") == pytest.approx(0.003)


def test_max_capacitance_beyond_the_last_load_is_the_last_load():
    assert ch.max_capacitance(LOADS, [[0.5, 0.7, 1.0, 1.49]], 1.5, "case") == 0.008


def test_max_capacitance_just_past_the_limit_at_the_last_load():
    assert ch.max_capacitance(LOADS, [[0.5, 0.7, 1.0, 1.5]], 1.5, "case") == pytest.approx(0.008)
    assert ch.max_capacitance(LOADS, [[0.5, 0.7, 1.0, 1.51]], 1.5, "case") < 0.008


def test_max_capacitance_takes_the_lesser_of_two_tables_in_either_order():
    early, late = [0.5, 1.0, 2.0, 3.0], [0.5, 0.7, 1.0, 2.5]
    assert ch.max_capacitance(LOADS, [early, late], 1.5, "case") == pytest.approx(0.003)
    assert ch.max_capacitance(LOADS, [late, early], 1.5, "case") == pytest.approx(0.003)


@pytest.mark.parametrize("rows", [[[1.6, 2.0, 3.0, 4.0]], [[0.5, math.nan, 1.0, 2.0]], [[0.5, 1.0]]])
def test_max_capacitance_refuses_a_table_it_cannot_read(rows):
    with pytest.raises(ch.CharacteriseError):
        ch.max_capacitance(LOADS, rows, 1.5, "case")


def test_gdi_thresholds_lie_inside_the_window():
    swing = {"d_hi0_v": 0.0, "d_lo1_v": 1.010, "bout_hi0_v": 0.704, "bout_lo1_v": 1.069}
    found = ch.gdi_thresholds(swing, 1.8, "case")
    assert found == ch.Thresholds(50.0, 40.0, 56.0)
    assert found.lower_pct / 100 * 1.8 > 0.704 and found.upper_pct / 100 * 1.8 < 1.010


def test_gdi_thresholds_at_the_edge_of_half():
    # ss_100C_1v60: D's lowest 1 is 0.805 V, 50.3 % of 1.6 V
    swing = {"d_hi0_v": 0.0, "d_lo1_v": 0.805, "bout_hi0_v": 0.627, "bout_lo1_v": 0.864}
    assert ch.gdi_thresholds(swing, 1.6, "case") == ch.Thresholds(50.0, 40.0, 50.0)
    with pytest.raises(ch.CharacteriseError):
        ch.gdi_thresholds({**swing, "d_lo1_v": 0.8}, 1.6, "case")


def test_gdi_thresholds_refuse_a_window_with_no_room_around_half():
    with pytest.raises(ch.CharacteriseError):
        ch.gdi_thresholds({"d_hi0_v": 0.0, "d_lo1_v": 0.89, "bout_hi0_v": 0.7, "bout_lo1_v": 1.0}, 1.8, "case")
    with pytest.raises(ch.CharacteriseError):
        ch.gdi_thresholds(None, 1.8, "case")


def test_the_ramp_spans_the_whole_swing_of_a_slew_between_thresholds():
    assert ch.Thresholds(50.0, 20.0, 80.0).ramp_ns(1.5) == pytest.approx(2.5)
    assert ch.Thresholds(50.0, 40.0, 50.0).ramp_ns(1.0) == pytest.approx(10.0)


def test_the_kit_index_ranges():
    slews = ch.geometric(0.01, 1.5)
    assert slews[0] == 0.01 and slews[-1] == 1.5 and len(slews) == 7
    assert all(b > a for a, b in zip(slews, slews[1:]))
    with pytest.raises(ch.CharacteriseError):
        ch.geometric(0.2, 0.1)


def test_a_tie_made_by_rounding_in_the_control_script_is_not_a_miss():
    # 8.842409e-09 and 8.842415e-09 both print as 8.84241E-09 through ngspice's $&, so the script runs both
    exact = ch.pick({0: [8.842409e-09], 1: [8.842415e-09]})
    rounded = ch.pick({0: [8.84241e-09], 1: [8.84241e-09]})
    assert exact == {1} and rounded == {0, 1}
    assert exact <= rounded


def test_max_capacitance_is_rounded_down():
    found = ch.max_capacitance([0.001, 0.003], [[0.5, 3.5]], 1.5, "case")
    assert found <= 0.001 + (1.5 - 0.5) / 3.0 * 0.002
    assert found == pytest.approx(0.00166666, abs=1e-11)


def tgmux_session(tmp_path):
    table = tomllib.loads(cells.TABLE.read_text())
    corner = ch.corner_named("tt_025C_1v80")
    plans = ch.plans(corner, table, ["ul_tgmux2_1"], tmp_path)
    deck, measures = ch.session(corner, plans, tmp_path, tmp_path, Path("/opt/pdk"))
    return corner, plans, deck, measures


def printed(names, value=1e-10):
    return "\n".join(f"{name} = {value:e}" for name in names) + "\n"


def test_the_corners_deck_takes_one_thread_and_names_its_measures(tmp_path):
    _, plans, deck, measures = tgmux_session(tmp_path)
    spice.check_threads(deck.text, "case")
    assert [p.cell for p in plans] == ["ul_tgmux2_1", "mux2_1"]
    assert "need_p0s0" in deck.measures and "p1s0r3k3x_v0" in deck.measures
    assert sorted(measures.picked) == [f"need_p0s{i}" for i in range(6)]


def test_a_missing_measure_fails_the_corner(tmp_path):
    _, _, deck, _ = tgmux_session(tmp_path)
    output = printed(deck.measures[:-1])
    with pytest.raises(spice.SpiceError, match="missing"):
        spice.parse(output, 0, deck.measures, "case")


def test_an_ngspice_error_fails_the_corner(tmp_path):
    _, _, deck, _ = tgmux_session(tmp_path)
    output = printed(deck.measures) + "Error: measure  p0s0r6k0xe1_d  TRIG/TARG : out of interval\n"
    with pytest.raises(spice.SpiceError, match="ngspice"):
        spice.parse(output, 0, deck.measures, "case")


def test_a_picked_scenario_without_its_measures_fails_the_corner(tmp_path):
    _, _, deck, measures = tgmux_session(tmp_path)
    values = {name: 1e-10 for name in deck.measures}
    values.update({flag: 1.0 for flag in measures.picked})
    wanted = [name for names in measures.picked.values() for name in names]
    with pytest.raises(spice.SpiceError, match="missing"):
        ch.read_picked(printed(wanted[1:]), measures, values, "case")
    values["need_p0s0"] = 0.5
    with pytest.raises(ch.CharacteriseError, match="neither 0 nor 1"):
        ch.read_picked(printed(wanted), measures, values, "case")


def test_a_scenario_the_scan_needs_but_ngspice_skipped_fails_the_corner(tmp_path):
    corner, plans, deck, measures = tgmux_session(tmp_path)
    plan = plans[0]
    values = {name: 1e-10 for name in deck.measures}
    for names in measures.picked.values():
        values.update({name: 1e-10 for name in names})
    values.update({flag: 1.0 for flag in measures.picked})
    # A0 to X: scenario 1 slower than scenario 0 at every corner of the table, yet only 0 ran
    for name in list(values):
        if name.startswith("p0s1r") and name.endswith("_d"):
            values[name] = 2e-10
    values["need_p0s1"] = 0.0
    with pytest.raises(ch.CharacteriseError, match="scan needs"):
        ch.results(plans, corner, values)
