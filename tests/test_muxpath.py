from __future__ import annotations

import concurrent.futures
import json
import math
import os
import re
import shutil
import subprocess
import time
from pathlib import Path

import pytest

from ulvane import muxpath, session, spice

# trial_tt.out, relaxed_tt.out and driver_tt.out: ngspice 45's output of the select path's first trial and relaxed
# run and of the inverter for data_rise at tt_025C_1v80 (python -m ulvane.muxpath --corner tt_025C_1v80, netlists
# from signoff extract); small__tt_025C_1v80.lib is made up, its lookups worked by hand below; paths_tt.json is
# tt_025C_1v80/paths.json of make mux-path; data_rise.v is the data_rise path for OpenSTA
ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).parent / "cases" / "muxpath"
SMALL = CASES / "small__tt_025C_1v80.lib"
TT = session.Corner("tt_025C_1v80", "tt", 1.8, 25.0)
PDK_ROOT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
CELLS = (muxpath.MUX, muxpath.FLOP, muxpath.INVERTER)


def square(values) -> muxpath.Table:
    return muxpath.Table(("input_net_transition", "total_output_net_capacitance"), (1.0, 2.0, 4.0),
                         (10.0, 20.0, 40.0), values, "test")


# values[i][j] at index_1 (1, 2, 4) and index_2 (10, 20, 40)
TABLE = square(((1.0, 2.0, 4.0), (3.0, 5.0, 9.0), (4.0, 8.0, 20.0)))


def small(text: str | None = None, tmp_path: Path | None = None):
    if text is None:
        return muxpath.read_liberty(SMALL)
    path = tmp_path / SMALL.name
    path.write_text(text)
    return muxpath.read_liberty(path)


def changed(old: str, new: str) -> str:
    text = SMALL.read_text()
    assert text.count(old) == 1, old
    return text.replace(old, new)


# table lookup

def test_lookup_inside_a_segment():
    # rows 2 and 4 at share 0.5, columns 10 and 20 at share 0.5: (3 + 5 + 4 + 8) / 4
    assert muxpath.lookup(TABLE, 3.0, 15.0) == pytest.approx(5.0)


def test_lookup_on_nodes_gives_the_values():
    assert muxpath.lookup(TABLE, 2.0, 40.0) == pytest.approx(9.0)
    assert muxpath.lookup(TABLE, 1.0, 10.0) == pytest.approx(1.0)
    assert muxpath.lookup(TABLE, 4.0, 40.0) == pytest.approx(20.0)


def test_lookup_below_both_ends_extrapolates_the_first_segments():
    # shares -1 (at 0 on 1..2) and -0.5 (at 5 on 10..20): 2 x 1.5 x 1 - 1 x 1.5 x 3 + 1 x 0.5 x 5 - 2 x 0.5 x 2
    assert muxpath.lookup(TABLE, 0.0, 5.0) == pytest.approx(-1.0)


def test_lookup_above_both_ends_extrapolates_the_last_segments():
    # shares 2 (at 6 on 2..4) and 2 (at 60 on 20..40): 1 x 5 - 2 x 8 + 4 x 20 - 2 x 9
    assert muxpath.lookup(TABLE, 6.0, 60.0) == pytest.approx(51.0)


def test_lookup_beyond_one_end_only():
    # row 1 at share -1 on 1..2, column 40 exactly: 2 x 4 - 1 x 9
    assert muxpath.lookup(TABLE, 0.0, 40.0) == pytest.approx(-1.0)


def test_lookup_follows_the_template_variables():
    table = muxpath.Table(("constrained_pin_transition", "related_pin_transition"), TABLE.index_1, TABLE.index_2,
                          TABLE.values, "test")
    axes = {"related_pin_transition": 15.0, "constrained_pin_transition": 3.0}
    assert muxpath.lookup_at(table, axes) == pytest.approx(5.0)
    with pytest.raises(muxpath.MuxPathError, match="axes constrained_pin_transition and related_pin_transition"):
        muxpath.lookup_at(table, {"related_pin_transition": 15.0, "total_output_net_capacitance": 3.0})


def test_lookup_at_no_number_fails():
    with pytest.raises(muxpath.MuxPathError):
        muxpath.lookup(TABLE, math.nan, 15.0)


# the judgement and the worst path

@pytest.mark.parametrize("transistors, liberty, early", [
    # 5 % of 1 ns (50 ps) is the larger limit
    (1.0, 0.9499, True),
    (1.0, 0.9501, False),
    # 2 ps is the larger limit: 5 % of 20 ps is 1 ps
    (0.020, 0.0179, True),
    (0.020, 0.0181, False),
    # past 2 ps, within 5 %
    (1.0, 0.97, False),
    # past 5 %, within 2 ps
    (0.030, 0.0281, False),
    # late is never early
    (0.4, 0.9, False),
    (0.4, 0.4, False),
])
def test_early_only_past_both_limits(transistors, liberty, early):
    found = muxpath.judgement(transistors, liberty)
    assert found["early"] is early
    assert found["error_pct"] == pytest.approx((liberty - transistors) / transistors * 100)


@pytest.mark.parametrize("transistors, liberty", [
    (0.0, 0.1), (-0.2, 0.1), (math.nan, 0.1), (0.4, math.inf), (0.4, None), (True, 0.3)])
def test_judgement_without_figures_fails(transistors, liberty):
    with pytest.raises(muxpath.MuxPathError):
        muxpath.judgement(transistors, liberty)


def test_worst_is_the_least_error_in_either_order():
    assert muxpath.worst({"select": {"error_pct": -17.4}, "data_fall": {"error_pct": -9.4}}) == "select"
    assert muxpath.worst({"data_fall": {"error_pct": -9.4}, "select": {"error_pct": -17.4}}) == "select"
    assert muxpath.worst({"select": {"error_pct": 3.0}, "data_rise": {"error_pct": 8.0}}) == "select"
    assert muxpath.worst({"data_rise": {"error_pct": 8.0}, "select": {"error_pct": 3.0}}) == "select"


def test_worst_of_nothing_or_no_number_fails():
    with pytest.raises(muxpath.MuxPathError):
        muxpath.worst({})
    with pytest.raises(muxpath.MuxPathError, match="select"):
        muxpath.worst({"data_rise": {"error_pct": 1.0}, "select": {"error_pct": math.nan}})


# the capture rule

@pytest.mark.parametrize("levels, rises, passed", [
    ((0.0, 1.0, 1.8), True, True),
    ((0.0, 0.8, 1.8), True, False),      # short of 50 % at the check time
    ((1.0, 1.8, 1.8), True, False),      # already past 50 % at the edge
    ((0.0, 1.0, 0.5), True, False),      # back by the window's end
    ((1.8, 0.8, 0.0), False, True),
    ((1.8, 1.0, 0.0), False, False),
    ((0.8, 0.0, 0.0), False, False),
    ((1.8, 0.8, 1.2), False, False),
])
def test_capture_rule(levels, rises, passed):
    assert muxpath.passes(*levels, rises, 1.8) is passed


def test_capture_rule_without_a_level_fails():
    with pytest.raises(muxpath.MuxPathError):
        muxpath.passes(0.0, math.nan, 1.8, True, 1.8)


# the bisection

def scripted(outcomes: list[bool], asked: list[float]):
    """A judge that gives OUTCOMES in turn and notes each offset it is asked for."""
    left = list(outcomes)

    def judge(offset: float) -> muxpath.Trial:
        asked.append(offset)
        assert left, f"asked for a trial at {offset} past the script"
        passed = left.pop(0)
        return muxpath.Trial(offset, 0.0, 1.8 if passed else 0.0, 1.8 if passed else 0.0, passed)
    return judge


def test_bisection_from_a_script():
    asked = []
    found = muxpath.bisect(scripted([True, False, True, False, True], asked), muxpath.Bracket(0.0, 1.6, 3), "test")
    assert asked == pytest.approx([1.6, 0.0, 0.8, 0.4, 0.6])
    assert (found.ns, found.failing_ns) == pytest.approx((0.6, 0.4))
    assert [t.passed for t in found.trials] == [True, False, True, False, True]


def test_bisection_that_always_passes_after_the_bracket_ends_at_the_foot():
    asked = []
    found = muxpath.bisect(scripted([True, False, True, True, True], asked), muxpath.Bracket(0.0, 1.6, 3), "test")
    assert asked == pytest.approx([1.6, 0.0, 0.8, 0.4, 0.2])
    assert (found.ns, found.failing_ns) == pytest.approx((0.2, 0.0))


def test_bracket_with_no_pass_fails():
    asked = []
    with pytest.raises(muxpath.MuxPathError, match="top, 1.6 ns, does not capture"):
        muxpath.bisect(scripted([False, False], asked), muxpath.Bracket(0.0, 1.6, 3), "test")
    assert asked == [1.6]


def test_bracket_with_no_failure_fails():
    asked = []
    with pytest.raises(muxpath.MuxPathError, match="foot, 0 ns, captures"):
        muxpath.bisect(scripted([True, True], asked), muxpath.Bracket(0.0, 1.6, 3), "test")
    assert asked == [1.6, 0.0]


def test_trial_at_another_offset_fails():
    def judge(offset):
        return muxpath.Trial(offset + 0.1, 0.0, 1.8, 1.8, True)
    with pytest.raises(muxpath.MuxPathError, match="came back"):
        muxpath.bisect(judge, muxpath.Bracket(0.0, 1.6, 3), "test")


@pytest.mark.parametrize("bracket, message", [
    (muxpath.Bracket(1.0, 1.0, 10), "not below"),
    (muxpath.Bracket(0.0, 2.048, 0), "one halving"),
    (muxpath.Bracket(0.0, 2.048, 9), "4 ps wide"),
    (muxpath.Bracket(0.0, 3.072, 11), "within 0.5 ns of CLK falling"),
    (muxpath.Bracket(-3.0, 1.096, 11), "after the window"),
])
def test_bracket_outside_the_bench_fails(bracket, message):
    with pytest.raises(muxpath.MuxPathError, match=message):
        bracket.check()


def test_the_bench_bracket_is_fine_enough():
    muxpath.BRACKET.check()
    assert muxpath.BRACKET.resolution_ns <= 0.002


# the Liberty side, on the made-up library

SELECT_SETUP = 0.8875 * 0.9775 * 0.20 + 0.1125 * 0.9775 * 0.25 + 0.1125 * 0.0225 * 0.40 + 0.8875 * 0.0225 * 0.30


def test_sum_for_select_by_hand():
    # S slew 0.1225 ns is share 0.1125 on 0.1..0.3, D's 0.004 pF share 0.5 on 0.002..0.006:
    # delay 0.5 x (0.8875 x 0.24 + 0.1125 x 0.30), slew 0.5 x (0.8875 x 0.20 + 0.1125 x 0.28); setup at CLK share
    # 0.1125 and that slew's share 0.0225
    found = muxpath.liberty_sum(small(), "select", None, "test")
    parts = found["parts"]
    assert parts["mux_delay_ns"] == pytest.approx(0.123375)
    assert parts["mux_slew_ns"] == pytest.approx(0.1045)
    assert parts["setup_ns"] == pytest.approx(SELECT_SETUP)
    assert parts["driver_delay_ns"] == 0.0
    assert found["ns"] == pytest.approx(0.123375 + SELECT_SETUP)


def test_sum_for_data_rise_by_hand():
    # slew 0.2 ns and 0.004 pF sit mid-table: delay and slew are the means of the four values;
    # setup at CLK share 0.1125 and slew 0.1 ns: 0.8875 x 0.20 + 0.1125 x 0.25
    found = muxpath.liberty_sum(small(), "data_rise", muxpath.Drive(0.05, 0.2, 0.003), "test")
    assert found["parts"]["mux_delay_ns"] == pytest.approx(0.085)
    assert found["parts"]["mux_slew_ns"] == pytest.approx(0.1)
    assert found["parts"]["setup_ns"] == pytest.approx(0.205625)
    assert found["ns"] == pytest.approx(0.05 + 0.085 + 0.205625)


def test_sum_for_data_fall_by_hand():
    # D's fall capacitance 0.006 pF is the index's end: the means of the second column; setup
    # 0.8875 x 0.22 + 0.1125 x 0.30
    found = muxpath.liberty_sum(small(), "data_fall", muxpath.Drive(0.04, 0.2, 0.0025), "test")
    assert found["parts"]["mux_delay_ns"] == pytest.approx(0.09)
    assert found["parts"]["mux_slew_ns"] == pytest.approx(0.1)
    assert found["parts"]["setup_ns"] == pytest.approx(0.229)
    assert found["ns"] == pytest.approx(0.04 + 0.09 + 0.229)


def test_sum_reads_the_constraint_axes_from_the_template(tmp_path):
    text = changed("variable_1 : related_pin_transition;\n    variable_2 : constrained_pin_transition;",
                   "variable_1 : constrained_pin_transition;\n    variable_2 : related_pin_transition;")
    found = muxpath.liberty_sum(small(text, tmp_path), "data_rise", muxpath.Drive(0.05, 0.2, 0.003), "test")
    # slew 0.1 ns now on the rows (share 0), CLK 0.1225 ns on the columns (share 0.1125)
    assert found["parts"]["setup_ns"] == pytest.approx(0.8875 * 0.20 + 0.1125 * 0.30)


def test_sum_with_the_driver_into_another_load_fails():
    with pytest.raises(muxpath.MuxPathError, match="drove 0.0025 pF, A0's rise_capacitance is 0.003 pF"):
        muxpath.liberty_sum(small(), "data_rise", muxpath.Drive(0.05, 0.2, 0.0025), "test")


def test_sum_without_its_driver_fails():
    with pytest.raises(muxpath.MuxPathError, match="needs the inverter"):
        muxpath.liberty_sum(small(), "data_fall", None, "test")


def test_missing_liberty_fails(tmp_path):
    with pytest.raises(muxpath.MuxPathError, match="No such file"):
        muxpath.read_liberty(tmp_path / "ulvane__tt_025C_1v80.lib")


@pytest.mark.parametrize("text, message", [
    ("", "not Liberty"),
    ("library (x) {\n  time_unit : \"1ns\";\n  cell (ul_tgmux2_1) {\n", "not Liberty"),
    ("cell (x) { }\n", "no library group"),
])
def test_garbled_liberty_fails(tmp_path, text, message):
    path = tmp_path / "garbled.lib"
    path.write_text(text)
    with pytest.raises(muxpath.MuxPathError, match=message):
        muxpath.read_liberty(path)


@pytest.mark.parametrize("old, new, message", [
    ('time_unit : "1ns";', 'time_unit : "1ps";', "time_unit '1ps'"),
    ("capacitive_load_unit (1, pf);", "capacitive_load_unit (1, ff);", "capacitive_load_unit"),
    ("slew_lower_threshold_pct_rise : 20;", "slew_lower_threshold_pct_rise : 10;", "slew_lower_threshold_pct_rise"),
    ("slew_derate_from_library : 1;", "slew_derate_from_library : 0.5;", "slew_derate_from_library"),
    ("  input_threshold_pct_fall : 50;\n", "", "0 'input_threshold_pct_fall' attributes"),
])
def test_liberty_in_other_units_fails(tmp_path, old, new, message):
    with pytest.raises(muxpath.MuxPathError, match=message):
        small(changed(old, new), tmp_path)


@pytest.mark.parametrize("path, old, new, message", [
    ("select", "cell (ul_dfrsbq_1)", "cell (ul_dfrsbq_2)", "0 cell groups named ul_dfrsbq_1"),
    ("select", "      rise_capacitance : 0.004;\n", "", "0 'rise_capacitance' attributes"),
    ("select", "rise_capacitance : 0.004;", "rise_capacitance : 0.004x;", "'0.004x' is not a number"),
    ("data_rise", "timing_sense : positive_unate;\n        timing_type : combinational;\n        cell_rise "
     "(delay_2x2) {\n          values (\"0.05, 0.09\"",
     "timing_sense : negative_unate;\n        timing_type : combinational;\n        cell_rise "
     "(delay_2x2) {\n          values (\"0.05, 0.09\"", "0 combinational positive_unate groups from A0"),
    ("select", "timing_type : hold_rising;", "timing_type : setup_rising;", "2 setup_rising groups from CLK"),
    ("data_rise", 'values ("0.05, 0.09", "0.07, 0.13");', 'values ("0.05, 0.09");', "1 rows of"),
    ("data_rise", 'values ("0.05, 0.09", "0.07, 0.13");', 'values ("0.05, 0.09", "0.07");', "1, 2"),
    ("data_rise", 'values ("0.05, 0.09", "0.07, 0.13");', 'values ("0.05, 0.09", "0.07, nan");',
     "'nan' is not a number"),
    ("data_rise", 'values ("0.05, 0.09", "0.07, 0.13");', 'values ("0.05, 0.09", "0.07, ");', "'' is not a number"),
    ("data_rise", 'cell_rise (delay_2x2) {\n          values ("0.05, 0.09", "0.07, 0.13");\n        }\n', "",
     "0 tables"),
    ("select", 'rise_constraint (setup_2x2) {\n          values ("0.20',
     'rise_constraint (setup_3x3) {\n          values ("0.20', "0 lu_table_template groups named setup_3x3"),
    ("select", 'index_1 ("0.1, 0.3");\n    index_2 ("0.1, 0.3");', 'index_1 ("0.3, 0.1");\n    index_2 ("0.1, 0.3");',
     "does not rise"),
    ("select", "variable_2 : constrained_pin_transition;", "variable_2 : related_pin_transition;", "axes"),
    ("select", "variable_2 : total_output_net_capacitance;", "variable_2 : input_transition_time;",
     "no total_output_net_capacitance"),
])
def test_missing_or_garbled_table_fails(tmp_path, path, old, new, message):
    drive = {"select": None, "data_rise": muxpath.Drive(0.05, 0.2, 0.003)}[path]
    with pytest.raises(muxpath.MuxPathError, match=re.escape(message)):
        muxpath.liberty_sum(small(changed(old, new), tmp_path), path, drive, "test")


def test_committed_liberty_reads_at_tt():
    library = muxpath.read_liberty(ROOT / "lib" / "ulvane__tt_025C_1v80.lib")
    found = muxpath.liberty_sum(library, "select", None, "lib")
    assert 0 < found["parts"]["mux_delay_ns"] < found["ns"] < 2


# the benches as the module fills them

def setting(ngspice: str | None = None) -> muxpath.Setting:
    return muxpath.Setting(TT, Path("/pdk/models_tt.spice"), {cell: Path(f"/x/{cell}.spice") for cell in CELLS},
                           ngspice)


@pytest.mark.parametrize("path", muxpath.PATHS)
@pytest.mark.parametrize("check_ns", [None, 5.6])
def test_path_bench_fills(path, check_ns):
    text = spice.fill(muxpath.BENCH.read_text(), muxpath.path_fields(setting(), path, 0.45, check_ns), "mux_path.sp")
    spice.check_threads(text, "mux_path.sp")
    assert "@" not in text
    assert re.search(r"^Xmux a0 a1 s 0 0 vdd vdd x ul_tgmux2_1$", text, re.M)
    assert re.search(r"^Xflop clk x vdd vdd 0 0 vdd vdd q ul_dfrsbq_1$", text, re.M)
    assert f"if {0 if check_ns else 1}\n" in text


def test_sources_of_each_path():
    assert muxpath.sources("select", 0.5) == {"S_FROM": "0", "S_TO": "1", "IN0_FROM": "1", "IN0_TO": "1",
                                              "S_AT": "4.3", "IN0_AT": "4.3", "IN1": "0"}
    assert muxpath.sources("data_rise", 0.5)["IN0_FROM"] == "1"
    assert muxpath.sources("data_fall", 0.5)["IN0_TO"] == "1"
    with pytest.raises(muxpath.MuxPathError):
        muxpath.sources("hold", 0.5)


# ngspice's output, through a stand-in program

def program(tmp_path: Path, output: str, code: int = 0, pause_s: float = 0.0) -> str:
    """A stand-in for ngspice that prints OUTPUT and exits with CODE."""
    printed = tmp_path / f"printed{len(list(tmp_path.glob('printed*')))}.out"
    printed.write_text(output)
    script = tmp_path / f"ngspice{len(list(tmp_path.glob('ngspice*')))}"
    script.write_text(f"#!/bin/sh\nsleep {pause_s}\ncat {printed}\nexit {code}\n")
    script.chmod(0o755)
    return str(script)


def replace_line(text: str, name: str, line: str) -> str:
    new, count = re.subn(rf"^{name}\s*=.*$", line, text, flags=re.M)
    assert count == 1, name
    return new


TRIAL = (CASES / "trial_tt.out").read_text()
RELAXED = (CASES / "relaxed_tt.out").read_text()
DRIVER = (CASES / "driver_tt.out").read_text()


def test_trial_output_reads(tmp_path):
    found = muxpath.trial(setting(program(tmp_path, TRIAL)), "select", 2.048, 5.5927216, tmp_path / "run")
    assert found == muxpath.Trial(2.048, -4.105566e-05, 1.254189, 1.8, True)


def test_relaxed_output_reads(tmp_path):
    assert muxpath.relaxed(setting(program(tmp_path, RELAXED)), "select", tmp_path / "run") == \
        pytest.approx(0.720656)


def test_driver_output_reads(tmp_path):
    found = muxpath.drive(setting(program(tmp_path, DRIVER)), 0.00324336, False, tmp_path / "run")
    assert found == muxpath.Drive(pytest.approx(0.08657049), pytest.approx(0.05431461), 0.00324336)


@pytest.mark.parametrize("change, code, message", [
    (lambda t: replace_line(t, "q_check", ""), 0, "measure q_check is missing"),
    (lambda t: replace_line(t, "q_check", "q_check             =  1.2O4189e+00"), 0, "is not a number"),
    (lambda t: t + "q_end = 1.8\n", 0, "q_end is printed twice"),
    (lambda t: t + "Error: timestep too small\n", 0, "timestep too small"),
    (lambda t: t, 1, "exited with 1"),
    (lambda t: "", 0, "printed nothing"),
])
def test_bad_trial_output_fails(tmp_path, change, code, message):
    with pytest.raises(spice.SpiceError, match=message):
        muxpath.trial(setting(program(tmp_path, change(TRIAL), code)), "select", 2.048, 5.59, tmp_path / "run")


def test_relaxed_run_that_does_not_capture_fails(tmp_path):
    text = replace_line(RELAXED, "q_end", "q_end               =  1.000000e-03")
    with pytest.raises(muxpath.MuxPathError, match="relaxed run: does not capture"):
        muxpath.relaxed(setting(program(tmp_path, text)), "select", tmp_path / "run")


def test_relaxed_run_without_clk_to_q_fails(tmp_path):
    with pytest.raises(spice.SpiceError, match="measure clk_to_q is missing"):
        muxpath.relaxed(setting(program(tmp_path, TRIAL)), "select", tmp_path / "run")


@pytest.mark.parametrize("name, value, message", [
    ("y_end", "1.200000e+00", "window is too short, the output is at 1.2 V"),
    # the input falls, so the output leaves the 0 V rail
    ("y_start", "9.000000e-01", "starts at 0.9 V, not at the 0 V rail"),
    ("slew", "-5.431461e-11", "slew -0.0543146 ns"),
    ("delay", "garbage", "is not a number"),
])
def test_bad_driver_output_fails(tmp_path, name, value, message):
    text = replace_line(DRIVER, name, f"{name:<20}=  {value}")
    with pytest.raises(spice.SpiceError, match=message):
        muxpath.drive(setting(program(tmp_path, text)), 0.00324336, False, tmp_path / "run")


def test_run_past_its_time_limit_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(muxpath, "RUN_LIMIT_S", 0.5)
    with pytest.raises(spice.SpiceError, match="ran over 0.5 s"):
        muxpath.trial(setting(program(tmp_path, TRIAL, pause_s=5)), "select", 2.048, 5.59, tmp_path / "run")


# the report

def corner_files(tmp_path: Path, change=None) -> Path:
    base = json.loads((CASES / "paths_tt.json").read_text())
    for name in muxpath.CORNERS:
        data = json.loads(json.dumps(base))
        data["corner"]["name"] = name
        data["command"] = data["command"].replace("tt_025C_1v80", name)
        data["liberty"]["path"] = data["liberty"]["path"].replace("tt_025C_1v80", name)
        if change is not None:
            change(name, data)
        (tmp_path / name).mkdir()
        (tmp_path / name / "paths.json").write_text(json.dumps(data))
    return tmp_path


def test_report_names_the_commit_and_every_path(tmp_path):
    base = json.loads((CASES / "paths_tt.json").read_text())
    text = muxpath.report(corner_files(tmp_path), "abcdef1")
    assert "at commit abcdef1" in text
    assert f"written at commit {base['commit']}" in text
    assert "`python -m ulvane.muxpath --corner CORNER" in text
    rows = re.findall(r"^\| (\w+) \| (select|data_rise|data_fall) \| ([\d.]+) \| ([\d.]+) \|", text, re.M)
    assert len(rows) == 9
    select = base["paths"]["select"]
    assert ("tt_025C_1v80", "select", f"{select['transistor_ns']:.4f}", f"{select['liberty_ns']:.4f}") in rows


@pytest.mark.parametrize("change, message", [
    (lambda name, data: data["paths"]["select"].update(early=not data["paths"]["select"]["early"]),
     "do not follow"),
    (lambda name, data: data["paths"]["data_fall"].update(liberty_ns=0.0), "do not follow"),
    (lambda name, data: data["paths"]["data_rise"].pop("transistor_ns"), "no transistor_ns"),
    (lambda name, data: data.update(commit="0455222, uncommitted changes"), "committed tree"),
    (lambda name, data: data["paths"]["select"]["liberty_parts"].update(setup_ns=0.0), "parts sum"),
    (lambda name, data: data["paths"]["select"]["search"].update(failing_ns=0.1), "failing at 0.1 ns"),
    (lambda name, data: name == "ff_n40C_1v95" and data.update(q_load_pf=0.02), "differ in q_load_pf"),
])
def test_report_on_figures_that_do_not_hold_fails(tmp_path, change, message):
    with pytest.raises(muxpath.MuxPathError, match=message):
        muxpath.report(corner_files(tmp_path, change), "abcdef1")


def test_report_without_a_corner_fails(tmp_path):
    folder = corner_files(tmp_path)
    (folder / "ss_100C_1v60" / "paths.json").unlink()
    with pytest.raises(muxpath.MuxPathError, match="ss_100C_1v60/paths.json: No such file"):
        muxpath.report(folder, "abcdef1")
    (folder / "ss_100C_1v60" / "paths.json").write_text("{")
    with pytest.raises(muxpath.MuxPathError, match="not JSON"):
        muxpath.report(folder, "abcdef1")


def test_report_command_on_no_figures_exits_2(tmp_path, capsys):
    assert muxpath.main(["--report", str(tmp_path), "abcdef1"]) == 2
    assert "No such file" in capsys.readouterr().err


# the whole bench, and OpenSTA's sum of one path

def check_corners(extracted_folder: Path, out: Path) -> dict[str, dict]:
    def one(name: str) -> dict:
        corner = session.corner_named(name)
        return muxpath.check_corner(corner, out / name, extracted_folder, ROOT / "lib", PDK_ROOT)
    with concurrent.futures.ThreadPoolExecutor(max_workers=len(muxpath.CORNERS)) as pool:
        return dict(zip(muxpath.CORNERS, pool.map(one, muxpath.CORNERS)))


# fails on a Liberty whose mux tables were made with ideal sources on A0 and A1, as lib/ had them when this bench
# was written; it passes once the Liberty times these paths within the limits. One trial a path at the edge of
# the limits decides it; make mux-path searches each path's figure
@pytest.mark.slow
def test_no_path_is_early_at_any_corner(tmp_path, extracted):
    start = time.monotonic()
    found = check_corners(extracted(*CELLS), tmp_path)
    lines = [f"{name} {path}: Liberty {found[name][path]['liberty_ns']:.4f} ns, the flop "
             f"{'captures' if found[name][path]['captures'] else 'does not capture'} at "
             f"{found[name][path]['decisive_ns']:.4f} ns, {'early' if found[name][path]['early'] else 'not early'}"
             for name in muxpath.CORNERS for path in muxpath.PATHS]
    print("\n".join(lines) + f"\nbench {time.monotonic() - start:.0f} s")
    early = [line for line in lines if line.endswith(", early")]
    assert early == [], "the Liberty times these paths early:\n" + "\n".join(early)


# "setup  required  library setup time", and "arrival  data arrival time" in the path, then negated in the summary
SETUP_LINE = re.compile(r"^\s*(-?\d+\.\d+)\s+-?\d+\.\d+\s+library setup time\s*$")
ARRIVAL_LINE = re.compile(r"^\s*(-?\d+\.\d+)\s+data arrival time\s*$")


def opensta_sum(tmp_path: Path, library: Path, drive: muxpath.Drive) -> float:
    """OpenSTA's data arrival plus library setup at ul_dfrsbq_1's D for A0 rising, in ns."""
    sta = shutil.which("sta")
    assert sta, "sta (OpenSTA) is not on PATH"
    script = tmp_path / "data_rise.tcl"
    script.write_text("\n".join([
        f"read_liberty {library}",
        f"read_verilog {CASES / 'data_rise.v'}",
        "link_design mux_path",
        "create_clock -name clk -period 10 [get_ports CLK]",
        f"set_clock_transition {muxpath.CLOCK_SLEW_NS} [get_clocks clk]",
        f"set_input_transition -rise {drive.slew_ns!r} [get_ports A0]",
        f"set_input_delay -clock clk -rise {drive.delay_ns!r} [get_ports A0]",
        "report_checks -rise_from [get_ports A0] -to [get_pins flop/D] -path_delay max -digits 7 -format full",
        ""]))
    run = subprocess.run([sta, "-no_init", "-no_splash", "-exit", str(script)], capture_output=True, text=True,
                         timeout=120, cwd=tmp_path)
    assert run.returncode == 0, run.stdout + run.stderr
    assert "Error" not in run.stdout + run.stderr, run.stdout + run.stderr
    lines = run.stdout.splitlines()
    setups = [float(m.group(1)) for m in map(SETUP_LINE.match, lines) if m]
    arrivals = [float(m.group(1)) for m in map(ARRIVAL_LINE.match, lines) if m]
    assert "A0 (in)" in run.stdout and "flop/D (ul_dfrsbq_1)" in run.stdout, run.stdout
    assert len(setups) == 1 and len(arrivals) == 2 and arrivals[0] == -arrivals[1] > 0, run.stdout
    # the setup time is printed as what it takes off the required time
    return arrivals[0] - setups[0]


@pytest.mark.slow
def test_opensta_sums_data_rise_at_tt_as_the_module_does(tmp_path, extracted, models):
    folder = extracted(muxpath.INVERTER)
    library_path = ROOT / "lib" / "ulvane__tt_025C_1v80.lib"
    library = muxpath.read_liberty(library_path)
    a0 = muxpath.named(muxpath.named(library, "cell", muxpath.MUX, "lib"), "pin", "A0", "lib")
    load = muxpath.capacitance(a0, "rise", "lib")
    netlist = tmp_path / f"{muxpath.INVERTER}.spice"
    netlist.write_text(muxpath.netlist_of(folder, muxpath.INVERTER))
    drive = muxpath.drive(muxpath.Setting(TT, models(TT.name), {muxpath.INVERTER: netlist}), load, False,
                          tmp_path / "driver")
    mine = muxpath.liberty_sum(library, "data_rise", drive, str(library_path))["ns"]
    theirs = opensta_sum(tmp_path, library_path, drive)
    print(f"data_rise at tt_025C_1v80: module {mine:.7f} ns, OpenSTA {theirs:.7f} ns, {(theirs - mine) * 1e3:+.4f} ps")
    assert theirs == pytest.approx(mine, abs=0.001)


@pytest.mark.parametrize("liberty_ns, decisive", [
    # 5 % is the wider limit above 40 ps: 0.1 ns is early past 0.1 / 0.95
    (0.1, 0.1 / 0.95),
    # 2 ps is the wider below it
    (0.02, 0.022),
    (0.038, 0.04), (0.039, 0.039 / 0.95),
])
def test_the_decisive_trial_lies_where_the_judgement_turns_early(liberty_ns, decisive):
    at = muxpath.decisive_ns(liberty_ns)
    assert at == pytest.approx(decisive, rel=1e-9)
    assert not muxpath.judgement(at * (1 - 1e-9), liberty_ns)["early"]
    assert muxpath.judgement(at * (1 + 1e-6), liberty_ns)["early"]


@pytest.mark.parametrize("liberty_ns", [0.0, -0.1, math.nan, math.inf, None])
def test_no_decisive_trial_for_a_figure_that_is_not_above_zero(liberty_ns):
    with pytest.raises(muxpath.MuxPathError):
        muxpath.decisive_ns(liberty_ns)
