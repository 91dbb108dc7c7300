from __future__ import annotations

import dataclasses
import itertools
import math
import re
from pathlib import Path

import pytest
from liberty.parser import parse_liberty

from ulvane import characterise, logic, session, spice
from ulvane.liberty import text_of

# pytest puts tests/ on sys.path (no __init__.py there), so the driven cross-check's reader and limit are shared
from test_driven_crosscheck import DrivenError, numbers, within

ROOT = Path(__file__).resolve().parents[1]
DECK = ROOT / "benches" / "gdi_table_check.sp"
LIB = ROOT / "lib"
CELL = "ul_axs3_1"
CORNERS = ("tt_025C_1v80", "ss_100C_1v60", "ff_n40C_1v95")
# rows and columns re-simulated: both ends of each index and its centre
INDICES = (0, 3, 6)
POINTS = tuple(itertools.product(INDICES, INDICES))
# the point of signoff's arcs item that signoff/pending holds open (slew index 2, load index 0)
SIGNOFF_POINT = (2, 0)
# each run is made twice, at a greatest step and truncation tolerance and at a quarter of both; it is converged when
# no figure moves by more than this share or by more than this time
STEP_NS, TRTOL = 0.1, 0.004
FINER = 4
CONVERGED, CONVERGED_NS = 0.005, 0.0005
# the window: the input's ramp to its 50 % point, then 1.5 times the table's delay plus slew, then this
SETTLE_SHARE, SETTLE_NS = 1.5, 0.2
START_MARGIN_V = 0.001
RUN_LIMIT_S = 1800
KINDS = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")


@dataclasses.dataclass
class View:
    inputs: list[str]
    functions: dict[str, str]
    # (related pin, output, timing_sense) -> kind -> (slews, loads, values)
    tables: dict[tuple[str, str, str], dict[str, tuple[list[float], list[float], list[list[float]]]]]
    # "rise" or "fall" -> (lower, upper) slew thresholds in %
    thresholds: dict[str, tuple[float, float]]


@dataclasses.dataclass(frozen=True)
class Run:
    number: int
    scenario: characterise.Scenario
    point: tuple[int, int]
    rises: bool                              # the input's edge
    step_ns: float


def one(group, name: str, where: str) -> float:
    if group[name] is None:
        raise DrivenError(f"{where}: no {name}")
    found = numbers(group[name], f"{where} {name}")
    if len(found) != 1:
        raise DrivenError(f"{where}: {name} holds {len(found)} values")
    return found[0]


def table(group, where: str) -> tuple[list[float], list[float], list[list[float]]]:
    """A 7 x 7 table whose every row holds 7 numbers."""
    slews, loads = numbers(group["index_1"], f"{where} index_1"), numbers(group["index_2"], f"{where} index_2")
    values = group["values"]
    rows = [numbers(row, f"{where} values") for row in (values if isinstance(values, list) else [values])]
    if len(slews) != 7 or len(loads) != 7 or len(rows) != 7 or any(len(row) != 7 for row in rows):
        raise DrivenError(f"{where}: a 7 x 7 table expected")
    return slews, loads, rows


def read_view(path: Path) -> View:
    """The cell's inputs, output functions, slew thresholds and delay and slew tables from one Liberty file."""
    if not path.is_file():
        raise DrivenError(f"{path} is missing")
    try:
        library = parse_liberty(path.read_text())
    except Exception as error:
        raise DrivenError(f"{path.name}: not Liberty: {str(error).splitlines()[0]}") from None
    for edge in ("rise", "fall"):
        for name in ("input_threshold_pct", "output_threshold_pct"):
            if one(library, f"{name}_{edge}", path.name) != 50:
                raise DrivenError(f"{path.name}: {name}_{edge} is not 50 %")
    thresholds = {edge: (one(library, f"slew_lower_threshold_pct_{edge}", path.name),
                         one(library, f"slew_upper_threshold_pct_{edge}", path.name)) for edge in ("rise", "fall")}
    for edge, (lower, upper) in thresholds.items():
        if not 0 <= lower < upper <= 100:
            raise DrivenError(f"{path.name}: {edge} slew thresholds {lower} and {upper} %")
    cells = [g for g in library.get_groups("cell") if text_of(g.args[0]) == CELL]
    if len(cells) != 1:
        raise DrivenError(f"{path.name}: {len(cells)} cells {CELL}")
    inputs, functions, tables = [], {}, {}
    for pin in cells[0].get_groups("pin"):
        name, direction = text_of(pin.args[0]), text_of(pin["direction"])
        if direction == "input":
            inputs.append(name)
            continue
        if pin["function"] is None:
            raise DrivenError(f"{path.name}: output {name} has no function")
        functions[name] = text_of(pin["function"])
        for timing in pin.get_groups("timing"):
            key = (text_of(timing["related_pin"]), name, text_of(timing["timing_sense"]))
            where = f"{path.name} {key[0]} to {name} {key[2]}"
            found = {}
            for kind in KINDS:
                groups = timing.get_groups(kind)
                if len(groups) != 1:
                    raise DrivenError(f"{where}: {len(groups)} {kind} tables")
                found[kind] = table(groups[0], f"{where} {kind}")
            tables[key] = found
    if not inputs or not functions or not tables:
        raise DrivenError(f"{path.name}: {CELL} has no inputs, outputs or timing")
    return View(inputs, functions, tables, thresholds)


def scenarios(view: View) -> list[characterise.Scenario]:
    """Each input with each state of the other inputs in which an output follows it, as the characteriser runs it."""
    return characterise.scenarios(view.inputs, list(view.functions), view.functions)


def output_rises(sense: str, input_rises: bool) -> bool:
    return input_rises == (sense == "positive_unate")


def ramp_ns(view: View, slew_ns: float, rises: bool) -> float:
    lower, upper = view.thresholds["rise" if rises else "fall"]
    return slew_ns * 100 / (upper - lower)


def runs(view: View, corner: session.Corner, step_ns: float, points=POINTS) -> tuple[list[str], list[Run]]:
    """The control lines of every scenario, point and input edge at the step and at a quarter of it."""
    vdd = corner.vdd
    lines, order = [".control", "set num_threads=1"], []
    steps = (step_ns, step_ns / FINER)
    for scenario, (row, column), rises, step in itertools.product(scenarios(view), points, (True, False), steps):
        number = len(order)
        tables = [view.tables[(scenario.pin, output, sense)] for output, sense in scenario.toggles
                  if (scenario.pin, output, sense) in view.tables]
        if len(tables) != len(scenario.toggles):
            raise DrivenError(f"{scenario.pin} with {dict(scenario.side)}: an output follows it without a table")
        slew, load = tables[0]["cell_rise"][0][row], tables[0]["cell_rise"][1][column]
        ramp = ramp_ns(view, slew, rises)
        longest = 0.0
        for (output, sense), found in zip(scenario.toggles, tables):
            way = "rise" if output_rises(sense, rises) else "fall"
            longest = max(longest, abs(found[f"cell_{way}"][2][row][column]) + found[f"{way}_transition"][2][row][column])
        stop = session.START_NS + ramp / 2 + SETTLE_SHARE * longest + SETTLE_NS
        settings = {"ramp": f"{ramp:.6g}n", "load": f"{load:.6g}p"}
        before = dict(scenario.side, **{scenario.pin: 0 if rises else 1})
        for pin in view.inputs:
            first = before[pin]
            second = 1 - first if pin == scenario.pin else first
            settings[f"{pin.lower()}_0"], settings[f"{pin.lower()}_1"] = f"{vdd * first:g}", f"{vdd * second:g}"
        for output, function in view.functions.items():
            settings[f"{output.lower()}_ic"] = f"{vdd * logic.evaluate(function, before):g}"
        lines += [f"alterparam {key}={value}" for key, value in settings.items()]
        trtol = TRTOL * step / step_ns
        lines += ["reset", f"option trtol={trtol:.6g}", f"tran 1p {stop:.6g}n 0 {step * 1000:.6g}p"]
        way_in = "rise" if rises else "fall"
        for output, sense in scenario.toggles:
            way = "rise" if output_rises(sense, rises) else "fall"
            lower, upper = (vdd * share / 100 for share in view.thresholds[way])
            first, second = (lower, upper) if way == "rise" else (upper, lower)
            base, node = f"r{number}_{output.lower()}", f"v({output.lower()})"
            lines += [f"meas tran {base}_d trig v({scenario.pin.lower()}) val={vdd / 2:g} {way_in}=1 "
                      f"targ {node} val={vdd / 2:g} {way}=1",
                      f"meas tran {base}_t trig {node} val={first:g} {way}=1 targ {node} val={second:g} {way}=1",
                      f"meas tran {base}_s find {node} at={session.START_NS:g}n",
                      f"meas tran {base}_v find {node} at={stop * session.END_SHARE:.6g}n"]
        lines.append("destroy all")
        order.append(Run(number, scenario, (row, column), rises, step))
    return lines + [".endc", ".end", ""], order


def deck(view: View, corner: session.Corner, models: Path, netlist: Path, step_ns: float, points=POINTS
         ) -> tuple[spice.Deck, list[Run]]:
    fields = {"CORNER": corner.name, "MODELS": str(models), "NETLIST": str(netlist), "TEMP": f"{corner.temp:g}",
              "VDD": f"{corner.vdd:g}"}
    control, order = runs(view, corner, step_ns, points)
    text = spice.fill(DECK.read_text(), fields, DECK.name) + "\n".join(control)
    names = [f"r{run.number}_{output.lower()}_{kind}" for run in order for output, _ in run.scenario.toggles
             for kind in "dtsv"]
    return spice.Deck(text, names, DECK.name), order


def converged(coarse_ns: float, fine_ns: float, what: str) -> None:
    """DrivenError when a quarter of the step moves a figure by more than CONVERGED and CONVERGED_NS."""
    for value in (coarse_ns, fine_ns):
        if not (isinstance(value, (int, float)) and math.isfinite(value)):
            raise DrivenError(f"{what}: {value!r} is not a number")
    if abs(fine_ns - coarse_ns) > max(CONVERGED * abs(fine_ns), CONVERGED_NS):
        raise DrivenError(f"{what}: not converged, {coarse_ns:.6g} ns at the step and {fine_ns:.6g} ns at a quarter")


def compare(view: View, corner: session.Corner, values: dict[str, float], order: list[Run], points=POINTS
            ) -> tuple[list[str], list[str]]:
    """Every table at every point against the slowest scenario of its group at the finer step, once each run's
    start, end and convergence hold."""
    vdd, lines, failures = corner.vdd, [], []
    pairs: dict[tuple, list[Run]] = {}
    for run in order:
        pairs.setdefault((run.scenario, run.point, run.rises), []).append(run)
    fine = {}
    for found in pairs.values():
        if len({r.step_ns for r in found}) != 2 or len(found) != 2:
            raise DrivenError(f"run {found[0].number}: {len(found)} runs, one at each of two steps expected")
        coarse, run = sorted(found, key=lambda r: -r.step_ns)
        for output, sense in run.scenario.toggles:
            base, other = f"r{run.number}_{output.lower()}", f"r{coarse.number}_{output.lower()}"
            way = "rise" if output_rises(sense, run.rises) else "fall"
            what = f"{run.scenario.pin} with {dict(run.scenario.side)} to {output} {way} at {run.point}"
            lower, upper = (vdd * share / 100 for share in view.thresholds[way])
            try:
                start, end = values[f"{base}_s"], values[f"{base}_v"]
                rail = vdd if way == "fall" else 0.0
                if not abs(start - rail) <= START_MARGIN_V:
                    raise DrivenError(f"{what}: starts at {start:.4f} V, not at {rail:g} V")
                if not (end > upper if way == "rise" else end < lower):
                    raise DrivenError(f"{what}: ends at {end:.4f} V, short of its far threshold")
                for kind in "dt":
                    converged(values[f"{other}_{kind}"] * 1e9, values[f"{base}_{kind}"] * 1e9, f"{what} {kind}")
            except DrivenError as error:
                failures.append(str(error))
                continue
            key = (run.scenario.pin, output, sense, run.point, way)
            delay, slew = values[f"{base}_d"] * 1e9, abs(values[f"{base}_t"]) * 1e9
            if key not in fine or delay > fine[key][0]:
                fine[key] = (delay, slew)
    for (pin, output, sense), found in view.tables.items():
        for point in points:
            for way in ("rise", "fall"):
                key = (pin, output, sense, point, way)
                what = f"{pin} to {output} {sense} {way} at {point}"
                if key not in fine:
                    failures.append(f"{what}: no scenario re-simulated")
                    continue
                for kind, bench in ((f"cell_{way}", fine[key][0]), (f"{way}_transition", fine[key][1])):
                    stated = found[kind][2][point[0]][point[1]]
                    try:
                        difference = within(stated, bench, f"{what} {kind}")
                        lines.append(f"{what} {kind}: table {stated:.5g} ns, bench {bench:.5g} ns, "
                                     f"{difference * 1000:+.2f} ps")
                    except DrivenError as error:
                        failures.append(str(error))
                        lines.append(str(error))
    return lines, failures


@pytest.mark.slow
@pytest.mark.parametrize("corner_name", CORNERS)
def test_slow_every_table_re_simulates_within_5_percent_or_2_ps_at_its_edges(tmp_path, corner_name, extracted,
                                                                             models):
    """SLOW: every scenario at rows and columns 0, 3 and 6, both edges, at two steps, on signoff extract."""
    corner = session.corner_named(corner_name)
    view = read_view(LIB / f"ulvane_gdi__{corner_name}.lib")
    text, order = deck(view, corner, models(corner_name), extracted(CELL) / f"{CELL}.spice", STEP_NS)
    result = spice.run(tmp_path / "run", text, RUN_LIMIT_S)
    lines, failures = compare(view, corner, result.values, order)
    print(f"\n{corner_name}: {len(order)} transients in {result.seconds:.0f} s\n" + "\n".join(lines))
    assert not failures, "\n".join(failures)


@pytest.mark.slow
def test_slow_the_point_of_signoffs_open_slew_item_re_simulates_within_5_percent_or_2_ps(tmp_path, extracted,
                                                                                      models):
    """SLOW: every scenario at slew index 2 and load index 0 at ff_n40C_1v95, both edges, at two steps."""
    corner = session.corner_named("ff_n40C_1v95")
    view = read_view(LIB / "ulvane_gdi__ff_n40C_1v95.lib")
    text, order = deck(view, corner, models(corner.name), extracted(CELL) / f"{CELL}.spice", STEP_NS,
                       (SIGNOFF_POINT,))
    result = spice.run(tmp_path / "run", text, RUN_LIMIT_S)
    lines, failures = compare(view, corner, result.values, order, (SIGNOFF_POINT,))
    print("\n" + "\n".join(lines))
    assert not failures, "\n".join(failures)


# the reader, the deck and the comparison, without ngspice

TT = session.corner_named("tt_025C_1v80")
GROUPS = [("Y", "BOUT", "positive_unate"), ("BIN", "BOUT", "positive_unate"), ("X", "D", "negative_unate"),
          ("Y", "D", "negative_unate"), ("BIN", "D", "positive_unate")]


@pytest.mark.parametrize("corner_name", CORNERS)
def test_each_committed_liberty_gives_the_five_groups_of_the_cell(corner_name):
    view = read_view(LIB / f"ulvane_gdi__{corner_name}.lib")
    assert view.inputs == ["X", "Y", "BIN"]
    assert view.functions == {"BOUT": "Y | BIN", "D": "!X | !Y | BIN"}
    assert sorted(view.tables) == sorted(GROUPS)


def test_the_functions_give_six_scenarios_read_by_hand():
    view = read_view(LIB / "ulvane_gdi__tt_025C_1v80.lib")
    found = {(s.pin, s.side): s.toggles for s in scenarios(view)}
    bout, d_rise, d_fall = ("BOUT", "positive_unate"), ("D", "positive_unate"), ("D", "negative_unate")
    assert found == {
        ("X", (("Y", 1), ("BIN", 0))): (d_fall,),
        ("Y", (("X", 0), ("BIN", 0))): (bout,),
        ("Y", (("X", 1), ("BIN", 0))): (bout, d_fall),
        ("BIN", (("X", 0), ("Y", 0))): (bout,),
        ("BIN", (("X", 1), ("Y", 0))): (bout,),
        ("BIN", (("X", 1), ("Y", 1))): (d_rise,),
    }


@pytest.mark.parametrize("function", ["Y + BIN", "Y | Z", "Y |", "(Y | BIN"])
def test_a_garbled_function_fails_the_deck(tmp_path, function):
    view = read_view(LIB / "ulvane_gdi__tt_025C_1v80.lib")
    view.functions["BOUT"] = function
    with pytest.raises(logic.LogicError):
        deck(view, TT, tmp_path / "m.spice", tmp_path / "n.spice", STEP_NS)


def test_deck_runs_each_point_twice_with_one_thread_and_starts_the_outputs_at_their_rails(tmp_path):
    view = read_view(LIB / "ulvane_gdi__tt_025C_1v80.lib")
    text, order = deck(view, TT, tmp_path / "m.spice", tmp_path / "n.spice", STEP_NS)
    spice.check_threads(text.text, "case")
    assert len(order) == 6 * 9 * 2 * 2
    assert len(text.measures) == len(set(text.measures)) == 4 * 9 * 2 * 2 * 7
    options = "gmin=1e-15 klu method=gear reltol=1e-3 chgtol=1e-16 trtol=0.15 abstol=1.8e-09"
    assert re.findall(r"^\.options? .*$", text.text, re.M) == [f".options {options}"]
    assert re.findall(r"^\.ic .*$", text.text, re.M) == [".ic v(bout)={bout_ic} v(d)={d_ic}"]
    first, second = text.text.split("destroy all")[:2]
    assert order[0].scenario.pin == "X" and order[0].rises and order[0].point == (0, 0)
    for line in ("alterparam x_0=0", "alterparam x_1=1.8", "alterparam y_0=1.8", "alterparam y_1=1.8",
                 "alterparam bin_1=0", "alterparam bout_ic=1.8", "alterparam d_ic=1.8", "alterparam load=0.0005p",
                 "alterparam ramp=0.0625n", "option trtol=0.004"):
        assert line in first.splitlines(), line
    assert re.search(r"^tran 1p \S+n 0 100p$", first, re.M) and re.search(r"^tran 1p \S+n 0 25p$", second, re.M)
    assert "option trtol=0.001" in second.splitlines()
    assert "trig v(x) val=0.9 rise=1 targ v(d) val=0.9 fall=1" in first


def agreeing(view: View, order: list[Run], vdd: float = 1.8) -> dict[str, float]:
    """Figures that equal the tables, each edge starting at its rail and ending at the other."""
    values = {}
    for run in order:
        for output, sense in run.scenario.toggles:
            way = "rise" if output_rises(sense, run.rises) else "fall"
            tables = view.tables[(run.scenario.pin, output, sense)]
            base = f"r{run.number}_{output.lower()}"
            values[f"{base}_d"] = tables[f"cell_{way}"][2][run.point[0]][run.point[1]] * 1e-9
            values[f"{base}_t"] = tables[f"{way}_transition"][2][run.point[0]][run.point[1]] * 1e-9
            values[f"{base}_s"], values[f"{base}_v"] = (0.0, vdd) if way == "rise" else (vdd, 0.0)
    return values


@pytest.fixture(scope="module")
def case():
    view = read_view(LIB / "ulvane_gdi__tt_025C_1v80.lib")
    return view, deck(view, TT, Path("m"), Path("n"), STEP_NS)[1]


def test_figures_that_equal_the_tables_pass(case):
    view, order = case
    lines, failures = compare(view, TT, agreeing(view, order), order)
    assert failures == []
    assert len(lines) == len(GROUPS) * 9 * 2 * 2


def runs_of(order: list[Run], pin: str, side: dict, point: tuple[int, int], rises: bool) -> list[Run]:
    return [run for run in order if (run.scenario.pin, dict(run.scenario.side), run.point, run.rises)
            == (pin, side, point, rises)]


def test_the_slowest_scenario_of_a_group_is_taken_in_either_order(case):
    view, order = case
    table = view.tables[("Y", "BOUT", "positive_unate")]["cell_rise"][2][3][3]
    first = runs_of(order, "Y", {"X": 0, "BIN": 0}, (3, 3), True)
    second = runs_of(order, "Y", {"X": 1, "BIN": 0}, (3, 3), True)
    for slow, fast in ((first, second), (second, first)):
        values = agreeing(view, order)
        for run in slow:
            values[f"r{run.number}_bout_d"] = table * 1.06e-9
        for run in fast:
            values[f"r{run.number}_bout_d"] = table * 0.5e-9
        failures = compare(view, TT, values, order)[1]
        assert len(failures) == 1 and "Y to BOUT positive_unate rise at (3, 3) cell_rise" in failures[0], failures


@pytest.mark.parametrize("share, passes", [(1.049, True), (1.051, False), (0.951, True), (0.949, False)])
def test_a_point_is_held_to_5_percent_either_way(case, share, passes):
    view, order = case
    values = agreeing(view, order)
    table = view.tables[("BIN", "D", "positive_unate")]["rise_transition"][2][6][6]
    for run in runs_of(order, "BIN", {"X": 1, "Y": 1}, (6, 6), True):
        values[f"r{run.number}_d_t"] = table * share * 1e-9
    failures = compare(view, TT, values, order)[1]
    assert failures == [] if passes else len(failures) == 1 and "rise_transition" in failures[0], failures


@pytest.mark.parametrize("coarse, fine, passes", [
    (1.0049, 1.0, True), (1.0051, 1.0, False), (1.0, 1.0051, False), (0.9951, 1.0, True),
    (0.0504, 0.05, True), (0.0506, 0.05, False), (0.05, 0.0506, False),
])
def test_a_run_is_converged_within_half_a_percent_or_half_a_picosecond_either_way(coarse, fine, passes):
    if passes:
        converged(coarse, fine, "case")
    else:
        with pytest.raises(DrivenError, match="not converged"):
            converged(coarse, fine, "case")


@pytest.mark.parametrize("value", [math.nan, math.inf, None, "1.0"])
def test_a_figure_that_is_no_number_fails(value):
    with pytest.raises(DrivenError, match="not a number"):
        converged(value, 0.1, "case")


@pytest.mark.parametrize("measure, value, message", [
    ("s", 0.0011, "starts at 0.0011 V, not at 0 V"),
    ("v", 1.8 * 0.559, "short of its far threshold"),
    ("d", None, "d: not converged"),
])
def test_a_run_off_its_rail_short_of_its_end_or_not_converged_fails(case, measure, value, message):
    view, order = case
    values = agreeing(view, order)
    coarse, fine = runs_of(order, "BIN", {"X": 1, "Y": 1}, (3, 3), True)
    if value is None:
        values[f"r{coarse.number}_d_d"] *= 1.01
    else:
        values[f"r{fine.number}_d_{measure}"] = value
    failures = compare(view, TT, values, order)[1]
    assert any(message in failure for failure in failures), failures


def test_a_run_without_its_partner_at_the_other_step_fails(case):
    view, order = case
    with pytest.raises(DrivenError, match="one at each of two steps expected"):
        compare(view, TT, agreeing(view, order), order[:-1])


def test_a_missing_measure_fails(case):
    view, order = case
    values = agreeing(view, order)
    del values[f"r{order[-1].number}_d_t"]
    with pytest.raises(KeyError):
        compare(view, TT, values, order)


@pytest.mark.parametrize("old, new, message", [
    ("slew_upper_threshold_pct_rise : 56;", "", "no slew_upper_threshold_pct_rise"),
    ("input_threshold_pct_fall : 50;", "input_threshold_pct_fall : 40;", "input_threshold_pct_fall is not 50"),
    ('values ("', 'values ("x, ', "not a list of numbers"),
    ("fall_transition (ul_axs3_1_7x7)", "fall_transition_x (ul_axs3_1_7x7)", "0 fall_transition tables"),
    ('function : "Y | BIN";', "", "output BOUT has no function"),
    ("library (ulvane_gdi__tt_025C_1v80) {", "library (ulvane_gdi__tt_025C_1v80) {{", "not Liberty"),
])
def test_a_liberty_without_a_threshold_table_or_function_or_garbled_fails(tmp_path, old, new, message):
    text = (LIB / "ulvane_gdi__tt_025C_1v80.lib").read_text()
    assert old in text
    path = tmp_path / "ulvane_gdi__tt_025C_1v80.lib"
    path.write_text(text.replace(old, new, 1))
    with pytest.raises(DrivenError, match=message):
        read_view(path)


def test_a_missing_liberty_fails(tmp_path):
    with pytest.raises(DrivenError, match="is missing"):
        read_view(tmp_path / "ulvane_gdi__tt_025C_1v80.lib")
