from __future__ import annotations

import argparse
import concurrent.futures
import dataclasses
import hashlib
import json
import math
import os
import re
import shlex
import shutil
import sys
import time
from collections.abc import Callable
from pathlib import Path

from liberty.parser import parse_liberty

from ulvane import cells, flopcompare, session, spice, swing
from ulvane.liberty import text_of

DESCRIPTION = ("ul_tgmux2_1 with sky130_fd_sc_hd__inv_1 on A0 and A1 and ul_dfrsbq_1 on X, at one corner: the least "
               "input to CLK time that captures, from the transistors (benches/mux_path.sp) and from the Liberty, "
               "into CORNER/paths.json; exit 1 when the Liberty is early on a path")
ROOT = cells.ROOT
BENCH = ROOT / "benches" / "mux_path.sp"
DRIVER_BENCH = ROOT / "benches" / "mux_driver.sp"
MUX = "ul_tgmux2_1"
FLOP = "ul_dfrsbq_1"
INVERTER = f"{session.KIT}inv_1"
# each cell's ports in the order the benches wire them
PORTS = {MUX: ["A0", "A1", "S", "VGND", "VNB", "VPB", "VPWR", "X"],
         FLOP: ["CLK", "D", "RESET_B", "SET_B", "VGND", "VNB", "VPB", "VPWR", "Q"],
         INVERTER: ["A", "VGND", "VNB", "VPB", "VPWR", "Y"]}
CORNERS = ("tt_025C_1v80", "ss_100C_1v60", "ff_n40C_1v95")
PATHS = ("select", "data_rise", "data_fall")
# whether X, D and Q rise on the path
RISES = {"select": True, "data_rise": True, "data_fall": False}
CLOCK_SLEW_NS = 0.1225
SELECT_SLEW_NS = 0.1225
DATA_SLEW_NS = 0.1
Q_LOAD_PF = 0.01
DELAY_SHARE, SLEW_LOW_SHARE, SLEW_HIGH_SHARE = 0.5, 0.2, 0.8
# CLK stores the starting Q at STORE, falls at RELEASE and rises at EDGE, the tested edge (ns); the window ends
# WINDOW after EDGE, and Q's last level is read 10 ps before that, as ngspice refuses a find at its last time point
STORE_NS, RELEASE_NS, EDGE_NS, WINDOW_NS = 0.3, 1.3, 4.8, 3.0
END_NS = EDGE_NS + WINDOW_NS - 0.01
# D settled long before the edge, for the relaxed CLK to Q (ns before the edge)
RELAXED_NS = 2.5
# a trial passes when Q is past 50 % at the edge plus MARGIN times the relaxed CLK to Q, as for the flop's own
MARGIN = flopcompare.MARGIN
# a moving input's edge starts at least this long after CLK falls from the storing edge (ns)
CLEAR_NS = 0.5
RESOLUTION_NS = 0.002
# the inverter's input moves at DRIVER_AT and its output is read up to DRIVER_STOP (ns)
DRIVER_AT_NS, DRIVER_STOP_NS = 0.5, 2.0
# the Liberty is early where it lies below the transistors by more than both limits
LIMIT_SHARE, LIMIT_NS = 0.05, 0.002
# a trial took 1.9 s at ss_100C_1v60 and 1.4 s at tt_025C_1v80 on one core (commit 504f9eb)
RUN_LIMIT_S = 120
JOBS = 3
# the Liberty units and thresholds that the sum reads its figures in
UNITS = {"time_unit": "1ns", "input_threshold_pct_rise": 50, "input_threshold_pct_fall": 50,
         "output_threshold_pct_rise": 50, "output_threshold_pct_fall": 50, "slew_lower_threshold_pct_rise": 20,
         "slew_lower_threshold_pct_fall": 20, "slew_upper_threshold_pct_rise": 80,
         "slew_upper_threshold_pct_fall": 80}
SLEW_AXES = ("input_net_transition", "input_transition_time")
LOAD_AXIS = "total_output_net_capacitance"
CONSTRAINT_AXES = ("related_pin_transition", "constrained_pin_transition")
NUMBER = re.compile(r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?")


class MuxPathError(spice.SpiceError):
    """The path bench could not state a figure; the message says where and why."""


@dataclasses.dataclass(frozen=True)
class Bracket:
    """The first two trials of each search (ns) and the halvings after them."""
    lo: float = 0.0
    hi: float = 2.048
    halvings: int = 10

    @property
    def resolution_ns(self) -> float:
        return (self.hi - self.lo) / 2 ** self.halvings

    def check_order(self) -> None:
        if not (math.isfinite(self.lo) and math.isfinite(self.hi) and self.lo < self.hi):
            raise MuxPathError(f"bracket {self}: its foot {self.lo} ns is not below its top {self.hi} ns")
        if not isinstance(self.halvings, int) or self.halvings < 1:
            raise MuxPathError(f"bracket {self}: needs at least one halving")

    def check(self) -> None:
        """In order, fine enough, and every trial inside the bench's timeline."""
        self.check_order()
        if self.resolution_ns > RESOLUTION_NS * (1 + 1e-9):
            raise MuxPathError(f"bracket {self}: ends {self.resolution_ns * 1000:g} ps wide, "
                               f"{RESOLUTION_NS * 1000:g} ps at most")
        ramp = max(SELECT_SLEW_NS, DATA_SLEW_NS) / (SLEW_HIGH_SHARE - SLEW_LOW_SHARE)
        first = EDGE_NS - max(self.hi, RELAXED_NS) - ramp / 2
        if first < RELEASE_NS + CLEAR_NS:
            raise MuxPathError(f"bracket {self}: an input edge may start at {first:g} ns, within {CLEAR_NS} ns of "
                               f"CLK falling at {RELEASE_NS} ns")
        if EDGE_NS - self.lo + ramp / 2 >= END_NS:
            raise MuxPathError(f"bracket {self}: an input edge may end after the window, at {END_NS} ns")


BRACKET = Bracket()


@dataclasses.dataclass(frozen=True)
class Trial:
    offset_ns: float
    edge_v: float
    check_v: float
    end_v: float
    passed: bool


@dataclasses.dataclass(frozen=True)
class Search:
    ns: float              # least passing offset
    failing_ns: float      # greatest failing offset
    trials: tuple[Trial, ...]


@dataclasses.dataclass(frozen=True)
class Drive:
    delay_ns: float
    slew_ns: float
    load_pf: float


@dataclasses.dataclass(frozen=True)
class Table:
    variables: tuple[str, str]
    index_1: tuple[float, ...]
    index_2: tuple[float, ...]
    values: tuple[tuple[float, ...], ...]
    where: str


def passes(edge_v: float, check_v: float, end_v: float, rises: bool, vdd: float) -> bool:
    """The flop comparison's capture rule, on levels that must all be numbers."""
    levels = (edge_v, check_v, end_v)
    if not all(isinstance(v, (int, float)) and math.isfinite(v) for v in levels):
        raise MuxPathError(f"Q levels {levels}: not all numbers")
    return flopcompare.captures(edge_v, check_v, end_v, rises, vdd)


def bisect(judge: Callable[[float], Trial], bracket: Bracket, where: str) -> Search:
    """The top of the bracket must pass and its foot fail; then each halving keeps the half that holds the change."""
    bracket.check_order()
    trials: list[Trial] = []

    def run(offset: float) -> bool:
        trial = judge(offset)
        if not isinstance(trial, Trial) or not isinstance(trial.passed, bool) or trial.offset_ns != offset:
            raise MuxPathError(f"{where}: the trial at {offset:g} ns came back as {trial!r}")
        trials.append(trial)
        return trial.passed

    if not run(bracket.hi):
        raise MuxPathError(f"{where}: the bracket's top, {bracket.hi:g} ns, does not capture; no figure stated")
    if run(bracket.lo):
        raise MuxPathError(f"{where}: the bracket's foot, {bracket.lo:g} ns, captures; no figure stated")
    lo, hi = bracket.lo, bracket.hi
    for _ in range(bracket.halvings):
        middle = (lo + hi) / 2
        if run(middle):
            hi = middle
        else:
            lo = middle
    return Search(hi, lo, tuple(trials))


def judgement(transistor_ns: float, liberty_ns: float) -> dict:
    """The Liberty's error against the transistors (%), and whether it is early beyond both limits."""
    for name, value in (("transistors", transistor_ns), ("Liberty", liberty_ns)):
        if not isinstance(value, (int, float)) or isinstance(value, bool) or not math.isfinite(value):
            raise MuxPathError(f"the {name}' figure {value!r} is not a number")
    if not transistor_ns > 0:
        raise MuxPathError(f"the transistors' figure {transistor_ns:g} ns is not above zero")
    shortfall = transistor_ns - liberty_ns
    early = shortfall > LIMIT_SHARE * transistor_ns and shortfall > LIMIT_NS
    return {"error_pct": (liberty_ns - transistor_ns) / transistor_ns * 100, "early": early}


def worst(paths: dict[str, dict]) -> str:
    """The path whose Liberty figure lies furthest below its transistors' (the least error); the first on a tie."""
    if not paths:
        raise MuxPathError("no paths to pick the worst of")
    found = None
    for name, path in paths.items():
        error = path["error_pct"]
        if not isinstance(error, (int, float)) or not math.isfinite(error):
            raise MuxPathError(f"{name}: error {error!r} % is not a number")
        if found is None or error < paths[found]["error_pct"]:
            found = name
    return found


# the Liberty side

def read_liberty(path: Path):
    """The parsed library group of PATH; MuxPathError when it is missing, garbled or not in ns, pF and 20/50/80 %."""
    try:
        text = Path(path).read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise MuxPathError(f"{path}: {getattr(error, 'strerror', None) or error}") from None
    try:
        library = parse_liberty(text)
    except Exception as error:
        # liberty-parser raises its own errors on most text, and lark's or Python's on some
        first = str(error).splitlines()[0] if str(error) else type(error).__name__
        raise MuxPathError(f"{path}: not Liberty: {first}") from None
    if getattr(library, "group_name", None) != "library":
        raise MuxPathError(f"{path}: no library group")
    check_units(library, str(path))
    return library


def attribute(group, name: str, where: str):
    found = [a.value for a in group.attributes if a.name == name]
    if len(found) != 1:
        raise MuxPathError(f"{where}: {len(found)} '{name}' attributes, one expected")
    return found[0]


def number(value, where: str) -> float:
    text = text_of(value)
    if not NUMBER.fullmatch(text) or not math.isfinite(float(text)):
        raise MuxPathError(f"{where}: {text!r} is not a number")
    return float(text)


def numbers(value, where: str) -> tuple[float, ...]:
    text = text_of(value)
    return tuple(number(part.strip(), where) for part in text.split(","))


def check_units(library, where: str) -> None:
    for name, expected in UNITS.items():
        value = attribute(library, name, where)
        if isinstance(expected, str):
            if text_of(value) != expected:
                raise MuxPathError(f"{where}: {name} {text_of(value)!r}, the sum reads {expected!r}")
        elif number(value, f"{where} {name}") != expected:
            raise MuxPathError(f"{where}: {name} {text_of(value)}, the sum reads {expected}")
    load = attribute(library, "capacitive_load_unit", where)
    if not isinstance(load, list) or len(load) != 2 or number(load[0], where) != 1 or \
            text_of(load[1]).lower() != "pf":
        raise MuxPathError(f"{where}: capacitive_load_unit {load!r}, the sum reads (1, pf)")
    derate = [a.value for a in library.attributes if a.name == "slew_derate_from_library"]
    if len(derate) > 1 or (derate and number(derate[0], where) != 1):
        raise MuxPathError(f"{where}: slew_derate_from_library {derate}, the sum reads 1")


def named(group, kind: str, name: str, where: str):
    found = [g for g in group.get_groups(kind) if g.args and text_of(g.args[0]) == name]
    if len(found) != 1:
        raise MuxPathError(f"{where}: {len(found)} {kind} groups named {name}, one expected")
    return found[0]


def capacitance(pin, edge: str, where: str) -> float:
    value = number(attribute(pin, f"{edge}_capacitance", where), f"{where} {edge}_capacitance")
    if not value > 0:
        raise MuxPathError(f"{where}: {edge}_capacitance {value:g} pF")
    return value


def timing_of(pin, related: str, where: str, timing_type: str | None = None, sense: str | None = None):
    """The one timing group of PIN from RELATED of that type and sense."""
    found = []
    for timing in pin.get_groups("timing"):
        if text_of(attribute(timing, "related_pin", where)) != related:
            continue
        kinds = [text_of(a.value) for a in timing.attributes if a.name == "timing_type"]
        senses = [text_of(a.value) for a in timing.attributes if a.name == "timing_sense"]
        if timing_type is not None and kinds != [timing_type]:
            continue
        if sense is not None and senses != [sense]:
            continue
        found.append(timing)
    what = " ".join(part for part in (timing_type, sense) if part)
    if len(found) != 1:
        raise MuxPathError(f"{where}: {len(found)} {what or 'timing'} groups from {related}, one expected")
    return found[0]


def check_index(index: tuple[float, ...], where: str) -> None:
    if len(index) < 2 or any(not b > a for a, b in zip(index, index[1:])):
        raise MuxPathError(f"{where}: index {list(index)} does not rise over two or more values")


def table_of(library, timing, kind: str, where: str) -> Table:
    """Table KIND of TIMING, its axes named by its template and its indexes its own or the template's."""
    where = f"{where} {kind}"
    groups = timing.get_groups(kind)
    if len(groups) != 1:
        raise MuxPathError(f"{where}: {len(groups)} tables, one expected")
    group = groups[0]
    if not group.args:
        raise MuxPathError(f"{where}: no template named")
    template = named(library, "lu_table_template", text_of(group.args[0]), where)
    variables = []
    for key in ("variable_1", "variable_2"):
        variables.append(text_of(attribute(template, key, f"{where} template")))
    if [a for a in template.attributes if a.name == "variable_3"]:
        raise MuxPathError(f"{where}: a third axis; the sum reads two")
    indexes = []
    for key in ("index_1", "index_2"):
        own = [a.value for a in group.attributes if a.name == key]
        source = own if own else [a.value for a in template.attributes if a.name == key]
        if len(source) != 1 or not isinstance(source[0], list) or len(source[0]) != 1:
            raise MuxPathError(f"{where}: {key} is not one list")
        index = numbers(source[0][0], f"{where} {key}")
        check_index(index, f"{where} {key}")
        indexes.append(index)
    rows = attribute(group, "values", where)
    if not isinstance(rows, list):
        raise MuxPathError(f"{where}: values are not rows")
    values = tuple(numbers(row, f"{where} values") for row in rows)
    if len(values) != len(indexes[0]) or any(len(row) != len(indexes[1]) for row in values):
        raise MuxPathError(f"{where}: {len(values)} rows of {sorted({len(r) for r in values})} values, the indexes "
                           f"give {len(indexes[0])} by {len(indexes[1])}")
    return Table((variables[0], variables[1]), indexes[0], indexes[1], values, where)


def segment(index: tuple[float, ...], at: float) -> tuple[int, float]:
    """The segment of INDEX that a lookup at AT uses and AT's share along it: the end segments beyond the ends,
    so that a lookup there extrapolates (OpenSTA's TableAxis::findAxisIndex)."""
    if not math.isfinite(at):
        raise MuxPathError(f"lookup at {at!r}")
    last = len(index) - 1
    if at <= index[0]:
        low = 0
    elif at >= index[last]:
        low = last - 1
    else:
        low = max(i for i in range(last) if index[i] <= at)
    return low, (at - index[low]) / (index[low + 1] - index[low])


def lookup(table: Table, first: float, second: float) -> float:
    """Bilinear in the segment, linear beyond the ends (OpenSTA's Table2::findValue)."""
    row, share_1 = segment(table.index_1, first)
    column, share_2 = segment(table.index_2, second)
    v = table.values
    return ((1 - share_1) * (1 - share_2) * v[row][column] + share_1 * (1 - share_2) * v[row + 1][column]
            + share_1 * share_2 * v[row + 1][column + 1] + (1 - share_1) * share_2 * v[row][column + 1])


def lookup_at(table: Table, axes: dict[str, float]) -> float:
    """TABLE at the value of each of its variables, from AXES (variable name to value)."""
    if table.variables[0] == table.variables[1] or any(v not in axes for v in table.variables):
        raise MuxPathError(f"{table.where}: axes {' and '.join(table.variables)}, the sum gives {', '.join(axes)}")
    return lookup(table, axes[table.variables[0]], axes[table.variables[1]])


def liberty_sum(library, path: str, drive: Drive | None, where: str) -> dict:
    """The path as STA sums it: the driver's simulated delay, ul_tgmux2_1's table at its slew and D's capacitance,
    then ul_dfrsbq_1's setup at the CLK slew and X's slew. ns and pF."""
    edge = "rise" if RISES[path] else "fall"
    mux = named(library, "cell", MUX, where)
    flop = named(library, "cell", FLOP, where)
    x = named(mux, "pin", "X", f"{where} {MUX}")
    d = named(flop, "pin", "D", f"{where} {FLOP}")
    load = capacitance(d, edge, f"{where} {FLOP} D")
    if path == "select":
        if drive is not None:
            raise MuxPathError(f"{where}: S has an ideal ramp, not a driver")
        related, driver_delay, slew_in = "S", 0.0, SELECT_SLEW_NS
    else:
        if drive is None:
            raise MuxPathError(f"{where}: {path} needs the inverter's simulated delay and slew")
        a0_load = capacitance(named(mux, "pin", "A0", f"{where} {MUX}"), edge, f"{where} {MUX} A0")
        if not math.isclose(drive.load_pf, a0_load, rel_tol=1e-9):
            raise MuxPathError(f"{where}: the inverter drove {drive.load_pf:g} pF, A0's {edge}_capacitance is "
                               f"{a0_load:g} pF")
        related, driver_delay, slew_in = "A0", drive.delay_ns, drive.slew_ns
    arc = timing_of(x, related, f"{where} {MUX} X", "combinational", "positive_unate")
    axes = {name: slew_in for name in SLEW_AXES} | {LOAD_AXIS: load}
    at = f"{where} {MUX} {related} to X"
    tables = {kind: table_of(library, arc, kind, at) for kind in (f"cell_{edge}", f"{edge}_transition")}
    for table in tables.values():
        if LOAD_AXIS not in table.variables:
            raise MuxPathError(f"{table.where}: axes {' and '.join(table.variables)}, no {LOAD_AXIS}")
    mux_delay = lookup_at(tables[f"cell_{edge}"], axes)
    # OpenSTA clips a negative slew to zero
    mux_slew = max(0.0, lookup_at(tables[f"{edge}_transition"], axes))
    check = timing_of(d, "CLK", f"{where} {FLOP} D", "setup_rising")
    setup = lookup_at(table_of(library, check, f"{edge}_constraint", f"{where} {FLOP} CLK to D setup"),
                      dict(zip(CONSTRAINT_AXES, (CLOCK_SLEW_NS, mux_slew))))
    parts = {"driver_delay_ns": driver_delay, "driver_slew_ns": slew_in, "x_load_pf": load,
             "mux_delay_ns": mux_delay, "mux_slew_ns": mux_slew, "setup_ns": setup}
    return {"ns": driver_delay + mux_delay + setup, "parts": parts}


# the transistor side

def figure(value: float) -> str:
    return f"{value:.9g}"


def netlist_of(extracted: Path, cell: str) -> str:
    path = Path(extracted) / f"{cell}.spice"
    try:
        text = path.read_text()
    except OSError as error:
        raise MuxPathError(f"{path}: {error.strerror or error} (make it with: signoff extract signoff/ulvane.toml "
                           f"{cell})") from None
    swing.check_ports(text, str(path), cell, PORTS[cell])
    return text


def template(path: Path) -> str:
    try:
        return path.read_text()
    except OSError as error:
        raise MuxPathError(f"{path}: {error.strerror or error}") from None


@dataclasses.dataclass(frozen=True)
class Setting:
    """What every run of a corner shares: the corner, its models file, the netlists and the program."""
    corner: session.Corner
    models: Path
    netlists: dict[str, Path]
    ngspice: str | None = None


def common_fields(setting: Setting) -> dict[str, str]:
    corner = setting.corner
    return {"MODELS": str(setting.models), "NETLIST_INVERTER": str(setting.netlists[INVERTER]),
            "TEMP": f"{corner.temp:g}", "VDD": f"{corner.vdd:g}"}


def sources(path: str, offset_ns: float) -> dict[str, str]:
    """The S and inverter-input sources of PATH, its moving input's 50 % point OFFSET before the tested edge."""
    at = figure(EDGE_NS - offset_ns)
    if path == "select":
        # A0 = 0 and A1 = 1, so X follows S
        found = {"S_FROM": "0", "S_TO": "1", "IN0_FROM": "1", "IN0_TO": "1"}
    elif path in ("data_rise", "data_fall"):
        level = "1" if path == "data_rise" else "0"
        found = {"S_FROM": "0", "S_TO": "0", "IN0_FROM": level, "IN0_TO": str(1 - int(level))}
    else:
        raise MuxPathError(f"no path {path!r}; the paths are {', '.join(PATHS)}")
    return found | {"S_AT": at, "IN0_AT": at, "IN1": "0"}


def path_fields(setting: Setting, path: str, offset_ns: float, check_ns: float | None) -> dict[str, str]:
    """A trial at OFFSET read at CHECK, or with CHECK None the relaxed run, which reads Q at its own check time."""
    vdd = setting.corner.vdd
    return common_fields(setting) | sources(path, offset_ns) | {
        "NETLIST_MUX": str(setting.netlists[MUX]), "NETLIST_FLOP": str(setting.netlists[FLOP]),
        "CLOCK_SLEW": figure(CLOCK_SLEW_NS), "SELECT_SLEW": figure(SELECT_SLEW_NS), "DATA_SLEW": figure(DATA_SLEW_NS),
        "STORE": figure(STORE_NS), "RELEASE": figure(RELEASE_NS), "EDGE": figure(EDGE_NS),
        "STOP": figure(EDGE_NS + WINDOW_NS), "END": figure(END_NS), "Q_LOAD": figure(Q_LOAD_PF),
        "HALF": figure(DELAY_SHARE * vdd), "MARGIN": figure(MARGIN),
        "RELAXED": "1" if check_ns is None else "0", "CHECK": figure(EDGE_NS if check_ns is None else check_ns)}


def run_deck(folder: Path, bench: Path, fields: dict[str, str], measures: tuple[str, ...], setting: Setting,
             where: str) -> dict[str, float]:
    deck = spice.Deck(spice.fill(template(bench), fields, bench.name), measures, bench.name)
    if folder.exists():
        shutil.rmtree(folder)
    values = spice.run(folder, deck, RUN_LIMIT_S, ngspice=setting.ngspice, where=where).values
    for name, value in values.items():
        if not math.isfinite(value):
            raise MuxPathError(f"{where}: {name} = {value!r}")
    return values


def trial(setting: Setting, path: str, offset_ns: float, check_ns: float, folder: Path) -> Trial:
    where = f"{path} at {setting.corner.name}, trial at {offset_ns:g} ns"
    values = run_deck(folder, BENCH, path_fields(setting, path, offset_ns, check_ns), ("q_edge", "q_end", "q_check"),
                      setting, where)
    return Trial(offset_ns, values["q_edge"], values["q_check"], values["q_end"],
                 passes(values["q_edge"], values["q_check"], values["q_end"], RISES[path], setting.corner.vdd))


def relaxed(setting: Setting, path: str, folder: Path) -> float:
    """CLK to Q (ns) with the moving input RELAXED_NS before the edge; the run must capture by its own rule."""
    where = f"{path} at {setting.corner.name}, relaxed run"
    values = run_deck(folder, BENCH, path_fields(setting, path, RELAXED_NS, None),
                      ("q_edge", "q_end", "q_check", "clk_to_q"), setting, where)
    clk_to_q = values["clk_to_q"] * 1e9
    if not (0 < clk_to_q and EDGE_NS + MARGIN * clk_to_q < END_NS):
        raise MuxPathError(f"{where}: CLK to Q {clk_to_q:g} ns; the check time must fall inside the window")
    if not passes(values["q_edge"], values["q_check"], values["q_end"], RISES[path], setting.corner.vdd):
        raise MuxPathError(f"{where}: does not capture (Q {values['q_edge']:.4g} V at the edge, "
                           f"{values['q_check']:.4g} V at the check time, {values['q_end']:.4g} V at the end)")
    return clk_to_q


def search(setting: Setting, path: str, folder: Path, bracket: Bracket = BRACKET) -> dict:
    """The relaxed run, then the bisection, each run in a folder of its own."""
    clk_to_q = relaxed(setting, path, folder / "relaxed")
    check_ns = EDGE_NS + MARGIN * clk_to_q
    count = 0

    def judge(offset: float) -> Trial:
        nonlocal count
        count += 1
        return trial(setting, path, offset, check_ns, folder / f"trial{count:02d}")
    found = bisect(judge, bracket, f"{path} at {setting.corner.name}")
    return {"ns": found.ns, "failing_ns": found.failing_ns, "relaxed_clk_to_q_ns": clk_to_q, "check_ns": check_ns,
            "trials": [dataclasses.astuple(t) for t in found.trials]}


def drive(setting: Setting, load_pf: float, input_rises: bool, folder: Path) -> Drive:
    """The inverter's delay and output slew (ns) into LOAD_PF, its input ramp DATA_SLEW_NS."""
    vdd = setting.corner.vdd
    output_rises = not input_rises
    start, end = (SLEW_LOW_SHARE, SLEW_HIGH_SHARE) if output_rises else (SLEW_HIGH_SHARE, SLEW_LOW_SHARE)
    ramp = DATA_SLEW_NS / (SLEW_HIGH_SHARE - SLEW_LOW_SHARE)
    fields = common_fields(setting) | {
        "DATA_SLEW": figure(DATA_SLEW_NS), "IN_FROM": "0" if input_rises else "1", "IN_TO": "1" if input_rises else "0",
        "IN_AT": figure(DRIVER_AT_NS), "LOAD": figure(load_pf), "STOP": figure(DRIVER_STOP_NS),
        "HALF": figure(DELAY_SHARE * vdd), "SLEW_START": figure(start * vdd), "SLEW_END": figure(end * vdd),
        "BEFORE": figure(DRIVER_AT_NS - ramp), "END": figure(DRIVER_STOP_NS - 0.01)}
    where = f"{INVERTER} at {setting.corner.name}, input {'rising' if input_rises else 'falling'}"
    values = run_deck(folder, DRIVER_BENCH, fields, ("delay", "slew", "y_start", "y_end"), setting, where)
    session.edge_ended(values["y_start"], values["y_end"], output_rises, vdd, None, where)
    delay, slew = values["delay"] * 1e9, values["slew"] * 1e9
    if not (0 < delay < DRIVER_STOP_NS and 0 < slew < DRIVER_STOP_NS):
        raise MuxPathError(f"{where}: delay {delay:g} ns, slew {slew:g} ns")
    return Drive(delay, slew, load_pf)


def digest(text: str) -> str:
    return hashlib.sha256(text.encode()).hexdigest()[:12]


def prepare(corner: session.Corner, folder: Path, extracted: Path, lib_dir: Path, pdk_root: Path,
            ngspice: str | None) -> tuple:
    """The run folder (made afresh) with the netlists and the models, the corner's Liberty read and every table
    that the sum reads tried once, so that a Liberty the sum can't read fails before any run; and A0's load for
    each data path."""
    lib_path = Path(lib_dir) / f"ulvane__{corner.name}.lib"
    library = read_liberty(lib_path)
    texts = {cell: netlist_of(extracted, cell) for cell in PORTS}
    if folder.exists():
        shutil.rmtree(folder)
    (folder / "netlists").mkdir(parents=True)
    netlists = {}
    for cell, text in texts.items():
        netlists[cell] = (folder / "netlists" / f"{cell}.spice").resolve()
        netlists[cell].write_text(text)
    setting = Setting(corner, session.models(corner, pdk_root, folder), netlists, ngspice)

    mux = named(library, "cell", MUX, str(lib_path))
    a0 = named(mux, "pin", "A0", f"{lib_path} {MUX}")
    loads = {path: capacitance(a0, "rise" if RISES[path] else "fall", f"{lib_path} {MUX} A0")
             for path in PATHS if path != "select"}
    # every table read once before the runs, so that a Liberty the sum can't read fails at once
    for path in PATHS:
        liberty_sum(library, path, Drive(0.0, DATA_SLEW_NS, loads[path]) if path in loads else None, str(lib_path))
    return setting, library, lib_path, loads, texts


def decisive_ns(liberty_ns: float) -> float:
    """The latest capture time (ns) at which the Liberty's figure is not yet early: the greater of 5 % and 2 ps
    above it, as judgement() reads the limits."""
    if not (isinstance(liberty_ns, (int, float)) and math.isfinite(liberty_ns) and liberty_ns > 0):
        raise MuxPathError(f"the Liberty's figure {liberty_ns!r} ns is not above zero")
    return max(liberty_ns / (1 - LIMIT_SHARE), liberty_ns + LIMIT_NS)


def check_path(setting: Setting, path: str, liberty_ns: float, folder: Path) -> dict:
    """The relaxed run and one trial at decisive_ns(LIBERTY_NS). Capture there puts the least capturing time at or
    below it, so the Liberty is not early; no capture puts it above, so the Liberty is early. Both read capture
    as growing with the time before the edge, as the bisection does."""
    at = decisive_ns(liberty_ns)
    if not BRACKET.lo < at < BRACKET.hi:
        raise MuxPathError(f"{path} at {setting.corner.name}: a trial at {at:g} ns lies outside the bench's "
                           f"{BRACKET.lo:g} to {BRACKET.hi:g} ns")
    clk_to_q = relaxed(setting, path, folder / "relaxed")
    found = trial(setting, path, at, EDGE_NS + MARGIN * clk_to_q, folder / "decisive")
    return {"liberty_ns": liberty_ns, "decisive_ns": at, "captures": found.passed, "early": not found.passed,
            "relaxed_clk_to_q_ns": clk_to_q, "trial": dataclasses.astuple(found)}


def submit_drives(pool, setting: Setting, loads: dict[str, float], folder: Path) -> dict:
    """The inverter's run for each data path, into A0's load; its input edge is the opposite of A0's."""
    return {path: pool.submit(drive, setting, load, not RISES[path], folder / "drivers" / path)
            for path, load in loads.items()}


def check_corner(corner: session.Corner, folder: Path, extracted: Path, lib_dir: Path, pdk_root: Path,
                 jobs: int = JOBS, ngspice: str | None = None) -> dict:
    """Whether the Liberty is early on each path of CORNER, by one trial a path at the edge of the limits: two
    ngspice runs a path against the search's thirteen."""
    if jobs < 1:
        raise MuxPathError("--jobs must be at least 1")
    setting, library, lib_path, loads, _ = prepare(corner, folder, extracted, lib_dir, pdk_root, ngspice)
    with concurrent.futures.ThreadPoolExecutor(max_workers=jobs) as pool:
        drives = submit_drives(pool, setting, loads, folder)
        sums = {path: liberty_sum(library, path, drives[path].result() if path in drives else None,
                                  str(lib_path))["ns"] for path in PATHS}
        checks = {path: pool.submit(check_path, setting, path, sums[path], folder / path) for path in PATHS}
        return {path: future.result() for path, future in checks.items()}


def run_corner(corner: session.Corner, folder: Path, extracted: Path, lib_dir: Path, pdk_root: Path, command: str,
               jobs: int = JOBS, bracket: Bracket = BRACKET, ngspice: str | None = None) -> dict:
    """Every path of CORNER, the runs in FOLDER (made afresh), the Liberty from LIB_DIR; the figures and their
    sources."""
    start = time.monotonic()
    bracket.check()
    if jobs < 1:
        raise MuxPathError("--jobs must be at least 1")
    setting, library, lib_path, loads, texts = prepare(corner, folder, extracted, lib_dir, pdk_root, ngspice)
    with concurrent.futures.ThreadPoolExecutor(max_workers=jobs) as pool:
        drives = submit_drives(pool, setting, loads, folder)
        searches = {path: pool.submit(search, setting, path, folder / path, bracket) for path in PATHS}
        found_drives = {path: future.result() for path, future in drives.items()}
        found_searches = {path: future.result() for path, future in searches.items()}

    paths = {}
    for path in PATHS:
        transistors = found_searches[path]
        liberty = liberty_sum(library, path, found_drives.get(path), str(lib_path))
        paths[path] = {"transistor_ns": transistors["ns"], "liberty_ns": liberty["ns"],
                       **judgement(transistors["ns"], liberty["ns"]), "liberty_parts": liberty["parts"],
                       "search": transistors}
    return {"corner": dataclasses.asdict(corner), "command": command, "commit": swing.commit(),
            "bench": str(BENCH.relative_to(ROOT)), "driver_bench": str(DRIVER_BENCH.relative_to(ROOT)),
            "liberty": {"path": str(lib_path), "sha256": digest(lib_path.read_text())},
            "netlists": {cell: {"netlist": str(Path(extracted) / f"{cell}.spice"), "sha256": digest(text)}
                         for cell, text in texts.items()},
            "clock_slew_ns": CLOCK_SLEW_NS, "select_slew_ns": SELECT_SLEW_NS, "data_slew_ns": DATA_SLEW_NS,
            "q_load_pf": Q_LOAD_PF, "margin": MARGIN, "bracket": dataclasses.asdict(bracket),
            "resolution_ns": bracket.resolution_ns, "limit_pct": LIMIT_SHARE * 100, "limit_ns": LIMIT_NS,
            "trial_fields": [f.name for f in dataclasses.fields(Trial)],
            "seconds": round(time.monotonic() - start, 1), "worst": worst(paths), "paths": paths}


def path_line(corner: str, path: str, found: dict) -> str:
    return (f"{corner} {path}: transistors {found['transistor_ns']:.4f} ns, Liberty {found['liberty_ns']:.4f} ns, "
            f"{found['error_pct']:+.1f} %, {'early' if found['early'] else 'not early'}")


# the report

def field(data, where: str, *keys):
    for key in keys:
        if not isinstance(data, dict) or key not in data:
            raise MuxPathError(f"{where}: no {'/'.join(keys)}")
        data = data[key]
    return data


def stated(data, where: str, *keys) -> float:
    value = field(data, where, *keys)
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise MuxPathError(f"{where}: {'/'.join(keys)} = {value!r} is not a number")
    return float(value)


def load_corner(folder: Path, corner: str) -> dict:
    """CORNER/paths.json, each path's judgement made again from its figures."""
    path = Path(folder) / corner / "paths.json"
    where = str(path)
    try:
        data = json.loads(path.read_text())
    except OSError as error:
        raise MuxPathError(f"{path}: {error.strerror or error} (make it with: make mux-path)") from None
    except json.JSONDecodeError as error:
        raise MuxPathError(f"{path}: not JSON: {error}") from None
    if field(data, where, "corner", "name") != corner:
        raise MuxPathError(f"{path}: corner {field(data, where, 'corner', 'name')!r}, expected {corner}")
    made = field(data, where, "commit")
    if not isinstance(made, str) or not re.fullmatch(r"[0-9a-f]{7,40}", made):
        raise MuxPathError(f"{path}: commit {made!r}; the figures must come from a committed tree")
    liberty = field(data, where, "liberty", "path")
    if not isinstance(liberty, str) or not liberty.endswith(f"__{corner}.lib"):
        raise MuxPathError(f"{path}: Liberty {liberty!r} is not a library of {corner}")
    command = field(data, where, "command")
    if not isinstance(command, str) or not command.startswith("python -m ulvane.muxpath ") or \
            f" --corner {corner}" not in command:
        raise MuxPathError(f"{path}: command {command!r} is not python -m ulvane.muxpath at {corner}")
    for name in PATHS:
        found = field(data, where, "paths", name)
        at = f"{where} paths/{name}"
        transistors, liberty = stated(found, at, "transistor_ns"), stated(found, at, "liberty_ns")
        again = judgement(transistors, liberty)
        if found.get("early") is not again["early"] or \
                not math.isclose(stated(found, at, "error_pct"), again["error_pct"], rel_tol=1e-9, abs_tol=1e-9):
            raise MuxPathError(f"{at}: error {found.get('error_pct')!r} % and early {found.get('early')!r} do not "
                               f"follow from {transistors:g} ns and {liberty:g} ns")
        parts = [stated(found, at, "liberty_parts", key) for key in ("driver_delay_ns", "mux_delay_ns", "setup_ns")]
        if not math.isclose(sum(parts), liberty, rel_tol=1e-9, abs_tol=1e-12):
            raise MuxPathError(f"{at}: the parts sum to {sum(parts):g} ns, the Liberty figure is {liberty:g} ns")
        failing = stated(found, at, "search", "failing_ns")
        if not failing < transistors or transistors - failing > RESOLUTION_NS * (1 + 1e-9):
            raise MuxPathError(f"{at}: failing at {failing:g} ns, capturing at {transistors:g} ns")
    return data


def render(found: list[dict], folder: str, commit: str) -> str:
    first = found[0]
    for key in ("commit", "clock_slew_ns", "select_slew_ns", "data_slew_ns", "q_load_pf", "margin", "resolution_ns",
                "limit_pct", "limit_ns"):
        if len({json.dumps(data[key]) for data in found}) != 1:
            raise MuxPathError(f"{folder}: the corners' paths.json differ in {key}")
    command = first["command"].replace(f" --corner {first['corner']['name']}", " --corner CORNER")
    liberty = first["liberty"]["path"].replace(first["corner"]["name"], "CORNER")
    lines = [
        f"# {MUX} between real cells", "",
        f"Generated by `make mux-path-report`, which runs `python -m ulvane.muxpath --report {folder} {commit}`",
        f"after `make mux-path`, at commit {commit}; do not edit by hand. The figures are from",
        f"{folder}/CORNER/paths.json, written at commit {first['commit']} by `{command}` on",
        f"{liberty}.", "",
        f"X is A0 or A1 passed through a transmission gate. A0 and A1 are each driven by {INVERTER}, X drives",
        f"{FLOP}'s D with SET_B and RESET_B high, and Q carries {figure(first['q_load_pf'])} pF. A figure is the",
        "least time from the moving input's 50 % to CLK's 50 % at which the flop captures.", "",
        "| path | moving input | slew (ns) | held | X |", "|---|---|---|---|---|",
        f"| select | S rises | {figure(first['select_slew_ns'])} | A0 = 0, A1 = 1 | rises |",
        f"| data_rise | the input of A0's inverter falls | {figure(first['data_slew_ns'])} | S = 0, A1 = 1 | rises |",
        f"| data_fall | the input of A0's inverter rises | {figure(first['data_slew_ns'])} | S = 0, A1 = 1 | falls |",
        "",
        f"Transistors: ngspice on the extracted netlists, CLK slew {figure(first['clock_slew_ns'])} ns, bisection to "
        f"{figure(first['resolution_ns'] * 1000)} ps.",
        f"A trial captures when Q is past 50 % {figure(first['margin'])} times the relaxed CLK to Q after CLK's edge "
        "and stays there.",
        "Liberty: the inverter simulated into A0's Liberty capacitance, then the mux's table at D's capacitance and",
        "the flop's setup_rising at X's slew, looked up as OpenSTA does. Early: the Liberty below the transistors by",
        f"more than {figure(first['limit_pct'])} % and more than {figure(first['limit_ns'] * 1000)} ps.", "",
        "| corner | path | transistors (ns) | Liberty (ns) | inverter (ns) | mux (ns) | setup (ns) | error (%) "
        "| early |",
        "|---|---|---|---|---|---|---|---|---|",
    ]
    for data in found:
        for name in PATHS:
            path = data["paths"][name]
            parts = path["liberty_parts"]
            driver = "none" if name == "select" else f"{parts['driver_delay_ns']:.4f}"
            lines.append(f"| {data['corner']['name']} | {name} | {path['transistor_ns']:.4f} | "
                         f"{path['liberty_ns']:.4f} | {driver} | {parts['mux_delay_ns']:.4f} | "
                         f"{parts['setup_ns']:.4f} | {path['error_pct']:+.1f} | {'yes' if path['early'] else 'no'} |")
    early = [f"{data['corner']['name']} {name}" for data in found for name in PATHS if data["paths"][name]["early"]]
    lines += ["", f"Early: {', '.join(early)}." if early else "Early: none."]
    return "\n".join(lines) + "\n"


def report(folder: Path, commit: str) -> str:
    if not re.fullmatch(r"[0-9a-f]{7,40}", commit):
        raise MuxPathError(f"commit {commit!r} is not a commit hash")
    return render([load_corner(folder, corner) for corner in CORNERS], str(folder), commit)


def main(argv: list[str] | None = None) -> int:
    argv = sys.argv[1:] if argv is None else argv
    parser = argparse.ArgumentParser(prog="python -m ulvane.muxpath", description=DESCRIPTION)
    parser.add_argument("--corner")
    parser.add_argument("--out", type=Path, default=Path("build/muxpath"))
    parser.add_argument("--extracted", type=Path, default=Path("build/extracted"))
    parser.add_argument("--lib", type=Path, default=Path("lib"))
    parser.add_argument("--jobs", type=int, default=JOBS)
    parser.add_argument("--report", nargs=2, metavar=("FOLDER", "COMMIT"),
                        help="write reports/mux_path.md's text from FOLDER/CORNER/paths.json to stdout")
    args = parser.parse_args(argv)
    if (args.corner is None) == (args.report is None):
        parser.error("give --corner or --report, one of them")
    if args.report is not None:
        try:
            text = report(Path(args.report[0]), args.report[1])
        except MuxPathError as error:
            print(f"muxpath: error: {error}", file=sys.stderr)
            return 2
        sys.stdout.write(text)
        return 0

    command = shlex.join(["python", "-m", "ulvane.muxpath", *argv])
    pdk_root = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
    target = args.out / args.corner / "paths.json"
    try:
        if target.exists():
            target.unlink()
        corner = session.corner_named(args.corner)
        found = run_corner(corner, args.out / args.corner / "run", args.extracted, args.lib, pdk_root, command,
                           args.jobs)
        part = target.with_name(target.name + ".part")
        part.write_text(json.dumps(found, indent=1) + "\n")
        part.replace(target)
    except (spice.SpiceError, OSError) as error:
        print(f"muxpath: error: {error}", file=sys.stderr)
        print("muxpath: no figures stated", file=sys.stderr)
        return 2
    for path in PATHS:
        print(path_line(args.corner, path, found["paths"][path]))
    print(f"{args.corner}: {target} in {found['seconds']} s")
    return 1 if any(found["paths"][path]["early"] for path in PATHS) else 0


if __name__ == "__main__":
    sys.exit(main())
