import math
import tomllib
from pathlib import Path

import pytest

from ulvane import cells, logic, session, spice
from ulvane import characterise as ch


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


def test_a_side_state_just_past_the_margin_is_dropped_in_either_order():
    below = 1.0 - ch.PICK_MARGIN - 0.001
    assert ch.pick({0: [1.0, 1.0], 1: [below, below]}) == {0}
    assert ch.pick({0: [below, below], 1: [1.0, 1.0]}) == {1}


def test_a_side_state_just_inside_the_margin_is_kept_in_either_order():
    inside = 1.0 - ch.PICK_MARGIN + 0.001
    assert ch.pick({0: [1.0, 1.0], 1: [inside, inside]}) == {0, 1}
    assert ch.pick({0: [inside, inside], 1: [1.0, 1.0]}) == {0, 1}


def test_a_side_state_inside_the_margin_at_one_corner_only_is_kept():
    below = 1.0 - ch.PICK_MARGIN - 0.001
    assert ch.pick({0: [1.0, 1.0, 1.0, 1.0], 1: [below, below, 0.995, below]}) == {0, 1}


@pytest.mark.parametrize("margin", [-0.01, 1.0])
def test_a_pick_margin_outside_0_to_1_is_refused(margin):
    with pytest.raises(ch.CharacteriseError):
        ch.pick({0: [1.0], 1: [0.5]}, margin)


def test_pick_takes_each_where_the_slowest_differs_and_keeps_ties():
    assert ch.pick({0: [3.0, 1.0], 1: [1.0, 3.0]}) == {0, 1}
    assert ch.pick({0: [2.0], 1: [2.0], 2: [1.0]}) == {0, 1}


@pytest.mark.parametrize("values", [{}, {0: [1.0], 1: [1.0, 2.0]}, {0: [math.nan], 1: [1.0]}])
def test_pick_refuses_what_it_cannot_judge(values):
    with pytest.raises(ch.CharacteriseError):
        ch.pick(values)


LOADS = [0.001, 0.002, 0.004, 0.008]


def test_max_capacitance_between_two_loads():
    assert session.max_capacitance(LOADS, [[0.5, 1.0, 2.0, 3.0]], 1.5, "case") == pytest.approx(0.003)


def test_max_capacitance_beyond_the_last_load_is_the_last_load():
    assert session.max_capacitance(LOADS, [[0.5, 0.7, 1.0, 1.49]], 1.5, "case") == 0.008


def test_max_capacitance_just_past_the_limit_at_the_last_load():
    assert session.max_capacitance(LOADS, [[0.5, 0.7, 1.0, 1.5]], 1.5, "case") == pytest.approx(0.008)
    assert session.max_capacitance(LOADS, [[0.5, 0.7, 1.0, 1.51]], 1.5, "case") < 0.008


def test_max_capacitance_takes_the_lesser_of_two_tables_in_either_order():
    early, late = [0.5, 1.0, 2.0, 3.0], [0.5, 0.7, 1.0, 2.5]
    assert session.max_capacitance(LOADS, [early, late], 1.5, "case") == pytest.approx(0.003)
    assert session.max_capacitance(LOADS, [late, early], 1.5, "case") == pytest.approx(0.003)


@pytest.mark.parametrize("rows", [[[1.6, 2.0, 3.0, 4.0]], [[0.5, math.nan, 1.0, 2.0]], [[0.5, 1.0]]])
def test_max_capacitance_refuses_a_table_it_cannot_read(rows):
    with pytest.raises(ch.CharacteriseError):
        session.max_capacitance(LOADS, rows, 1.5, "case")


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
    slews = session.geometric(0.01, 1.5)
    assert slews[0] == 0.01 and slews[-1] == 1.5 and len(slews) == 7
    assert all(b > a for a, b in zip(slews, slews[1:]))
    with pytest.raises(ch.CharacteriseError):
        session.geometric(0.2, 0.1)


def test_a_scenario_at_the_margin_within_the_scripts_rounding_may_go_either_way(tmp_path):
    # the control script reads six digits, the measure lines print seven: 8.842409e-09 and 8.842415e-09 both
    # read as 8.84241E-09 there, so at the margin the script may run a scenario that the Python pick drops, or not
    corner, groups, deck, _, _ = tgmux_session(tmp_path)
    group = groups[0]
    values = good_values(groups, deck)
    slower_scenario(values, "p0s1r", 1e-10 * (1 - ch.PICK_MARGIN) * (1 - 5e-6))
    for flag in (0.0, 1.0):
        values["need_p0s1"] = flag
        group.results(corner, values)


def test_max_capacitance_is_rounded_down():
    found = session.max_capacitance([0.001, 0.003], [[0.5, 3.5]], 1.5, "case")
    assert found <= 0.001 + (1.5 - 0.5) / 3.0 * 0.002
    assert found == pytest.approx(0.00166666, abs=1e-11)


def tgmux_session(tmp_path):
    table = tomllib.loads(cells.TABLE.read_text())
    corner = session.corner_named("tt_025C_1v80")
    groups = ch.session_groups(corner, table, ["ul_tgmux2_1"], tmp_path)
    groups[0].plans[0].driver_ohms = {"rise": 10000.0, "fall": 6000.0}
    deck, files, labels = session.deck(corner, groups, tmp_path / "models.spice")
    return corner, groups, deck, labels, files


def printed(names, value=1e-10):
    return "\n".join(f"{name} = {value:e}" for name in names) + "\n"


def test_the_corners_deck_takes_one_thread_and_names_its_measures(tmp_path):
    _, groups, deck, labels, files = tgmux_session(tmp_path)
    spice.check_threads(deck.text, "case")
    assert [[p.cell for p in group.plans] for group in groups] == [["ul_tgmux2_1"], ["mux2_1"]]
    assert labels == ["load0", "ul_tgmux2_1", "load1", "mux2_1:ul_tgmux2_1"]
    assert "need_p0s0" in deck.measures and "p1s0r3k3xe1_s" in deck.measures
    assert sorted(groups[0].measures[0].picked) == [f"need_p0s{i}" for i in range(6)]
    assert f"echo {session.MARK} ul_tgmux2_1" in deck.text and deck.text.rstrip().endswith(".end")
    assert [name for name, _ in files] == ["group1.cir"]


def test_each_cell_has_a_circuit_and_one_copy_and_every_load_is_a_run_of_its_own(tmp_path):
    _, groups, deck, _, files = tgmux_session(tmp_path)
    texts = [deck.text, files[0][1]]
    instances = [[line for line in text.splitlines() if line.startswith("xn")] for text in texts]
    assert instances == [["xn0 n0a0 n0a1 n0s 0 0 vpn0 vpn0 n0x ul_tgmux2_1"],
                         ["xn0 n0a0 n0a1 n0s 0 0 vpn0 vpn0 n0x sky130_fd_sc_hd__mux2_1"]]
    assert all(f".include {tmp_path / 'models.spice'}" in text for text in texts)
    # one transient a table point: 6 scenarios at 7 slews and 7 loads, and mux2_1's 6 at 3 slews and 3 loads
    assert deck.text.count("\ntran ") == 6 * 49 + 6 * 9
    assert "reset" not in deck.text.split()


def test_two_plans_of_one_subcircuit_share_its_circuit_and_copy(tmp_path):
    table = tomllib.loads(cells.TABLE.read_text())
    corner = session.corner_named("tt_025C_1v80")
    groups = ch.session_groups(corner, table, ["ul_fs_1", "ul_axs3_1"], tmp_path)
    assert [[p.cell for p in group.plans] for group in groups] == [["ul_fs_1"], ["fa_1 + inv_1"] * 2, ["ul_axs3_1"]]
    kit = groups[1].plans
    assert [plan.compared_with for plan in kit] == ["ul_fs_1", "ul_axs3_1"]
    assert kit[0].node == kit[1].node
    text = groups[1].circuit("case", corner, tmp_path / "models.spice")
    assert text.count("ulvane_kit_fs\n") == 1


def test_a_gdi_cell_holds_each_output_at_the_rail_it_leaves_until_the_edge(tmp_path):
    table = tomllib.loads(cells.TABLE.read_text())
    corner = session.corner_named("tt_025C_1v80")
    groups = ch.session_groups(corner, table, ["ul_axs3_1"], tmp_path)
    plan = groups[0].plans[0]
    assert plan.hold and not groups[1].plans[0].hold
    text = groups[0].circuit("case", corner, tmp_path / "models.spice")
    assert ch.HOLD_MODEL in text and ch.HOLD_MODEL not in groups[1].circuit("case", corner, tmp_path)
    assert "sn0d n0d n0hd n0g 0 ulvane_hold" in text and "sn0bout n0bout n0hbout n0g 0 ulvane_hold" in text
    # BIN with X = Y = 1: D rises with BIN, so before BIN rises D is held at 0 and before it falls at VDD
    index = next(i for i, s in enumerate(plan.scenarios) if s.pin == "BIN" and dict(s.side) == {"X": 1, "Y": 1})
    lines = ch.point_lines(plan, corner, index, plan.scenarios[index], 3, 3)
    rising, falling = "\n".join(lines).split("destroy all")[:2]
    assert "alter vn0hd = 0\n" in rising and "alter vn0hd = 1.8\n" in falling
    assert "alter vn0hbout = 1.8\n" in rising and "alter vn0hbout = 1.8\n" in falling
    assert "alter @vn0g[pwl] = [ 0 1 1e-10 1 1.01e-10 0 ]" in rising
    assert rising.count("\ntran ") == falling.count("\ntran ") == 1


@pytest.mark.parametrize("ramp_ns, pieces", [(75.0, 20), (5.0, 20), (0.2, 20), (0.1, 10), (0.0166667, 2), (0.01, 1)])
def test_a_straight_ramp_is_drawn_through_points_on_it_no_farther_apart_than_a_piece(ramp_ns, pieces):
    lines, points = ch.ramp_points("1e-9", ramp_ns, 0, 1, 1.8)
    times = [float(line.split("+")[1].strip().removesuffix("e-9")) for line in lines]
    levels = [float(pair.split()[1]) for pair in points.split("$&")[1:]]
    assert len(times) == len(levels) == pieces + 1
    assert times[0] == 0 and times[-1] == pytest.approx(ramp_ns, rel=1e-5) and levels[0] == 0 and levels[-1] == 1.8
    assert all(level / 1.8 == pytest.approx(time / ramp_ns, rel=1e-5) for time, level in zip(times, levels))
    assert max(b - a for a, b in zip(times, times[1:])) <= max(ch.RAMP_PIECE_NS, ramp_ns / ch.RAMP_PIECES) * (1 + 1e-5)


def test_windows_of_later_points_come_from_the_points_already_run():
    table = tomllib.loads(cells.TABLE.read_text())
    corner = session.corner_named("tt_025C_1v80")
    plan = ch.plans(corner, table, ["ul_fs_1"], Path("/tmp"))[0]
    assert ch.column_order(plan) == [6, 0, 1, 2, 3, 4, 5]
    assert ch.settle(plan, 2, 6, 6) == "12e-9"
    assert ch.settle(plan, 2, 6, 0) == "1.3*($st_p0s2r6k6) + 0.3e-9"
    assert ch.settle(plan, 2, 0, 0) == "1.3*($st_p0s2r6k0) + 0.3e-9"
    assert ch.settle(plan, 2, 0, 6) == "1.3*($st_p0s2r6k6) + 0.3e-9"
    share = (plan.loads_pf[2] - plan.loads_pf[0]) / (plan.loads_pf[6] - plan.loads_pf[0])
    assert ch.settle(plan, 2, 0, 2) == f"1.3*($st_p0s2r0k0 + ($st_p0s2r0k6 - $st_p0s2r0k0)*{share:.6g}) + 0.3e-9"
    share = (plan.slews_ns[4] - plan.slews_ns[0]) / (plan.slews_ns[6] - plan.slews_ns[0])
    assert ch.settle(plan, 2, 4, 2) == f"1.3*($st_p0s2r0k2 + ($st_p0s2r6k2 - $st_p0s2r0k2)*{share:.6g}) + 0.3e-9"


def test_a_missing_measure_fails_the_corner(tmp_path):
    _, _, deck, _, _ = tgmux_session(tmp_path)
    output = printed(deck.measures[:-1])
    with pytest.raises(spice.SpiceError, match="missing"):
        spice.parse(output, 0, deck.measures, "case")


def test_an_ngspice_error_fails_the_corner(tmp_path):
    _, _, deck, _, _ = tgmux_session(tmp_path)
    output = printed(deck.measures) + "Error: measure  p0s0r6k0xe1_d  TRIG/TARG : out of interval\n"
    with pytest.raises(spice.SpiceError, match="ngspice"):
        spice.parse(output, 0, deck.measures, "case")


def test_a_picked_scenario_without_its_measures_fails_the_corner(tmp_path):
    _, groups, deck, _, _ = tgmux_session(tmp_path)
    measures = groups[0].measures[0]
    values = {name: 1e-10 for name in deck.measures}
    values.update({flag: 1.0 for flag in measures.picked})
    wanted = [name for names in measures.picked.values() for name in names]
    assert ch.picked_names(measures, values, "case") == wanted
    with pytest.raises(spice.SpiceError, match="missing"):
        spice.parse(printed(wanted[1:]), 0, ch.picked_names(measures, values, "case"), "case")
    values["need_p0s0"] = 0.5
    with pytest.raises(ch.CharacteriseError, match="neither 0 nor 1"):
        ch.picked_names(measures, values, "case")


def slower_scenario(values, prefix, delay_s):
    """Every delay of the runs named PREFIX set to DELAY_S."""
    for name in list(values):
        if name.startswith(prefix) and name.endswith("_d"):
            values[name] = delay_s


def good_values(groups, deck, vdd=1.8):
    """Every measure of the deck with levels of edges that start and end at their rails."""
    values = {name: 1e-10 for name in deck.measures}
    for measures in (m for group in groups for m in group.measures):
        for names in measures.picked.values():
            values.update({name: 1e-10 for name in names})
        values.update({flag: 1.0 for flag in measures.picked})
    for plan in (p for group in groups for p in group.plans):
        for index, scenario in enumerate(plan.scenarios):
            for row in plan.rows:
                for column in plan.columns:
                    point = ch.run_name(plan, index, row, column)
                    values[f"{point}_tb"], values[f"{point}_ts"] = 2e-9, 4e-9
                    # 3 fF: the charge that the pin's source gives on its rise, and takes back on its fall
                    values[f"{point}in1_q"], values[f"{point}in2_q"] = -3e-15 * vdd, 3e-15 * vdd
                    for output, sense in scenario.toggles:
                        for edge in (1, 2):
                            rises = ch.output_edge(sense, edge) == "rise"
                            base = f"{point}{output.lower()}e{edge}"
                            values[f"{base}_s"], values[f"{base}_v"] = (0.0, vdd) if rises else (vdd, 0.0)
    return values


def test_a_good_session_gives_every_table(tmp_path):
    corner, groups, deck, _, _ = tgmux_session(tmp_path)
    values = good_values(groups, deck)
    own, kit, count = groups[0].results(corner, values)
    assert list(own) == ["ul_tgmux2_1"] and not kit and count == 6 * 49
    own, kit, count = groups[1].results(corner, values)
    assert not own and list(kit) == ["ul_tgmux2_1"] and count == 6 * 9


@pytest.mark.parametrize("kind, share", [("_v", ch.session.DONE_SHARE + 0.001), ("_s", ch.session.DONE_SHARE + 0.001)])
def test_a_window_just_too_short_for_its_edge_fails_the_corner(tmp_path, kind, share):
    corner, groups, deck, _, _ = tgmux_session(tmp_path)
    group = groups[0]
    values = good_values(groups, deck)
    # S with A0 = 0, A1 = 1: X follows S, so on edge 1 X rises and should end at VDD
    name = f"p0s4r3k2xe1{kind}"
    values[name] = corner.vdd * (1 - share) if kind == "_v" else corner.vdd * share
    with pytest.raises(ch.CharacteriseError, match="too short" if kind == "_v" else "not at the"):
        group.results(corner, values)
    values[name] = corner.vdd * (1 - share + 0.002) if kind == "_v" else corner.vdd * (share - 0.002)
    group.results(corner, values)


def test_a_scenario_the_scan_needs_but_ngspice_skipped_fails_the_corner(tmp_path):
    corner, groups, deck, _, _ = tgmux_session(tmp_path)
    group = groups[0]
    values = good_values(groups, deck)
    # A0 to X: scenario 1 slower than scenario 0 at every corner of the table, yet only 0 ran
    slower_scenario(values, "p0s1r", 2e-10)
    values["need_p0s1"] = 0.0
    with pytest.raises(ch.CharacteriseError, match="scan needs"):
        group.results(corner, values)


def test_the_flop_keeps_its_finer_truncation_limit(tmp_path):
    table = tomllib.loads(cells.TABLE.read_text())
    corner = session.corner_named("tt_025C_1v80")
    groups = ch.session_groups(corner, table, ["ul_dfrsbq_1", "ul_fs_1"], tmp_path)
    texts = [group.circuit("case", corner, tmp_path / "models.spice") for group in groups]
    assert [" trtol=1 " in text for text in texts] == [True, True, False]
    assert [" trtol=0.5 " in text for text in texts] == [False, False, True]


def test_the_gdi_cell_alone_runs_at_its_finer_truncation_limit(tmp_path):
    table = tomllib.loads(cells.TABLE.read_text())
    corner = session.corner_named("tt_025C_1v80")
    groups = ch.session_groups(corner, table, ["ul_fs_1", "ul_axs3_1"], tmp_path)
    assert [[p.cell for p in group.plans] for group in groups] == [["ul_fs_1"], ["fa_1 + inv_1"] * 2, ["ul_axs3_1"]]
    texts = [group.circuit("case", corner, tmp_path / "models.spice") for group in groups]
    assert [" trtol=1 " in text for text in texts] == [True, True, False]
    assert [" trtol=0.003 " in text for text in texts] == [False, False, True]


def test_the_mux_data_pins_are_driven_through_the_stated_resistances_and_timed_from_their_sources(tmp_path):
    corner, groups, deck, _, _ = tgmux_session(tmp_path)
    plan = groups[0].plans[0]
    assert plan.driven == ("A0", "A1") and plan.driver == "sky130_fd_sc_hd__inv_1"
    assert "vn0a0 n0a0d 0 pwl(0 0 1 0)" in deck.text and "vn0s n0s 0 pwl(0 0 1 0)" in deck.text
    assert "bn0a0 n0a0d n0a0 i=(v(n0a0d) - v(n0a0)) / (v(n0a0d) > v(n0a0) ? 10000 : 6000)" in deck.text
    assert "bn0s" not in deck.text and not groups[1].plans[0].driven
    index = next(i for i, s in enumerate(plan.scenarios) if s.pin == "A0")
    lines = "\n".join(ch.point_lines(plan, corner, index, plan.scenarios[index], 3, 3))
    assert "trig v(n0a0d) val=0.9 rise=1" in lines and "integ i(vn0a0)" in lines


def test_a_driver_not_measured_yet_stops_the_circuit(tmp_path):
    table = tomllib.loads(cells.TABLE.read_text())
    corner = session.corner_named("tt_025C_1v80")
    groups = ch.session_groups(corner, table, ["ul_tgmux2_1"], tmp_path)
    with pytest.raises(spice.SpiceError, match="not measured yet"):
        groups[0].circuit("case", corner, tmp_path / "models.spice")


@pytest.mark.parametrize("ramp_ns, tau_ns, lag_ns", [
    # a step: the capacitor crosses one half at tau ln 2
    (1e-6, 1.0, math.log(2)),
    # a ramp much longer than tau: the capacitor follows it tau behind
    (1000.0, 1.0, 1.0),
    # ramp equal to tau: at its end the capacitor is at 1/e, and it reaches 1/2 ln(2 (1 - 1/e)) tau later,
    # 1.2345 tau after the ramp began, half the ramp before that
    (1.0, 1.0, 1.0 + math.log(2 * (1 - math.exp(-1))) - 0.5),
])
def test_the_driven_pins_lag_against_a_hand_calculation(ramp_ns, tau_ns, lag_ns):
    assert ch.driver_lag_ns(ramp_ns, tau_ns) == pytest.approx(lag_ns, rel=1e-6)
    assert ch.driver_lag_ns(2 * ramp_ns, 2 * tau_ns) == pytest.approx(2 * lag_ns, rel=1e-6)


@pytest.mark.parametrize("ramp_ns, tau_ns", [(0.0, 1.0), (1.0, 0.0), (-1.0, 1.0), (math.nan, 1.0), (1.0, math.inf)])
def test_a_lag_of_no_ramp_or_no_time_constant_is_refused(ramp_ns, tau_ns):
    with pytest.raises(spice.SpiceError):
        ch.driver_lag_ns(ramp_ns, tau_ns)


def test_the_table_delay_of_a_driven_pin_is_timed_from_where_its_own_capacitance_alone_would_cross():
    table = tomllib.loads(cells.TABLE.read_text())
    corner = session.corner_named("tt_025C_1v80")
    plan = ch.plans(corner, table, ["ul_tgmux2_1"], Path("/tmp"))[0]
    plan.driver_ohms = {"rise": 10000.0, "fall": 5000.0}
    capacitance = {"A0": {"rise_pf": 0.003, "fall_pf": 0.002}, "S": {"rise_pf": 0.003, "fall_pf": 0.003}}
    rising, falling = ch.driver_lags(plan, "A0", 1, capacitance), ch.driver_lags(plan, "A0", 2, capacitance)
    # 10 kohm and 3 fF: 30 ps; 5 kohm and 2 fF: 10 ps; the lags lie between tau ln 2 and tau
    assert rising[6] == pytest.approx(0.030, rel=1e-3) and 0.030 * math.log(2) < rising[0] < 0.030
    assert falling[6] == pytest.approx(0.010, rel=1e-3) and 0.010 * math.log(2) < falling[0] < 0.010
    assert all(b > a - 1e-12 for a, b in zip(list(rising.values()), list(rising.values())[1:]))
    assert set(ch.driver_lags(plan, "S", 1, capacitance).values()) == {0.0}


def driver_values(rise_ns, fall_ns):
    return {f"y{i}_{edge}": value * 1e-9 for edge, pair in (("rise", rise_ns), ("fall", fall_ns))
            for i, value in enumerate(pair)}


def test_the_drivers_resistance_is_its_delay_per_load_over_ln_2():
    low, high = ch.DRIVER_LOADS_PF
    # 49 ps more over 7 fF: 7 ps a fF, 10.1 kohm; 28 ps: 5.77 kohm
    found = ch.driver_ohms(driver_values((0.05, 0.099), (0.03, 0.058)), "case")
    assert (high - low) == pytest.approx(0.007)
    assert found["rise"] == pytest.approx(0.049e-9 / 7e-15 / math.log(2))
    assert found["fall"] == pytest.approx(0.028e-9 / 7e-15 / math.log(2))
    assert 10000 < found["rise"] < 10200 and 5700 < found["fall"] < 5900
    swapped = ch.driver_ohms(driver_values((0.03, 0.058), (0.05, 0.099)), "case")
    assert swapped == {"rise": found["fall"], "fall": found["rise"]}


@pytest.mark.parametrize("rise_ns", [(0.05, 0.05), (0.06, 0.05), (0.05, math.nan)])
def test_a_driver_whose_delay_does_not_grow_with_its_load_is_refused(rise_ns):
    with pytest.raises(spice.SpiceError, match="does not grow"):
        ch.driver_ohms(driver_values(rise_ns, (0.03, 0.058)), "case")


def test_the_drivers_deck_names_its_four_delays(tmp_path):
    corner = session.corner_named("ss_100C_1v60")
    deck = ch.driver_deck(corner, tmp_path / "models.spice", tmp_path / "inv.spice", "sky130_fd_sc_hd__inv_1")
    spice.check_threads(deck.text, "case")
    assert sorted(deck.measures) == ["y0_fall", "y0_rise", "y1_fall", "y1_rise"]
    assert "x1 a 0 0 vp vp y1 sky130_fd_sc_hd__inv_1" in deck.text and "c1 y1 0 0.01p" in deck.text
    assert "meas tran y0_fall trig v(a) val=0.8 rise=1 td=0 targ v(y0) val=0.8 fall=1 td=0" in deck.text
