from __future__ import annotations

import argparse
import dataclasses
import json
import math
import os
import shutil
import sys
from pathlib import Path

from ulvane import cells, logic, sequential, session, spice
from ulvane.session import CharacteriseError, Corner, Thresholds, number

KIT = session.KIT
POINTS = session.POINTS
PASS_SLEW_TOP_NS = 3.0
# a GDI output's weak edge, timed between thresholds just inside its swing, took up to 10.3 ns at 15.7 fF with a
# 1.5 ns input (tt_025C_1v80, make lib at 4182d53), so its library's index must reach past that
GDI_SLEW_TOP_NS = 12.0
# kit comparison: the table's corners, edge centres and centre
KIT_ROWS = (0, 3, 6)
# the first run of each scenario, at the greatest slew and load, before any delay is known
FIRST_SETTLE_NS = {"restoring": 12.0, "pass": 25.0}
# a side state is run at every slew unless, at each of the table's four corners and on both edges, its delay lies
# more than this share below the slowest of its arc
PICK_MARGIN = 0.02
PRINTED_SHARE = 2e-5
LIBRARIES = {"ulvane": "ulvane", "ulvane_gdi": "ulvane_gdi"}
# holds a GDI output at a rail from the operating point until its input edge starts; open, it leaks 1 fA a volt
HOLD_MODEL = ".model ulvane_hold sw vt=0.5 vh=0.1 ron=1 roff=1e15"
# a pass cell's data pins are driven through the stated driver's output resistance: its delay per load between
# these two loads at this input slew, over ln 2, for a rising and a falling output
DRIVER_LOADS_PF = (0.003, 0.010)
DRIVER_SLEW_NS = 0.1
DRIVER_LIMIT_S = 300
RAMP_PIECE_NS, RAMP_PIECES = 0.01, 20


@dataclasses.dataclass(frozen=True)
class Scenario:
    pin: str
    side: tuple[tuple[str, int], ...]
    toggles: tuple[tuple[str, str], ...]   # (output, positive_unate | negative_unate)

    def state(self, pin_level: int) -> dict[str, int]:
        levels = dict(self.side)
        levels[self.pin] = pin_level
        return levels


@dataclasses.dataclass
class Plan:
    tag: str                  # short name used in SPICE measure names
    cell: str                 # what the Liberty and the report call it
    subckt: str
    ports: list[str]
    inputs: list[str]
    outputs: list[str]
    function: dict[str, str]
    stage: str                # restoring | pass
    library: str
    slews_ns: list[float]
    loads_pf: list[float]
    thresholds: Thresholds
    rows: tuple[int, ...]     # slew rows run
    columns: tuple[int, ...]  # load columns run
    pick: bool                # side states scanned and the slowest taken
    netlists: list[str]
    max_load_pf: float
    compared_with: str = ""
    # each input edge in a transient of its own, every output held at a rail until the edge starts
    hold: bool = False
    node: str = ""            # the instance's node prefix in its group's circuit
    # data pins driven through the stated driver's output resistance, in ohm for a rising and a falling pin
    driven: tuple[str, ...] = ()
    driver: str = ""
    driver_ohms: dict[str, float] = dataclasses.field(default_factory=dict)

    @property
    def scenarios(self) -> list[Scenario]:
        return scenarios(self.inputs, self.outputs, self.function)

    @property
    def label(self) -> str:
        """The plan's name in the session's timing marks."""
        if self.library == "kit":
            return f"{self.cell.replace(' ', '')}:{self.compared_with}"
        return self.cell


def scenarios(inputs: list[str], outputs: list[str], function: dict[str, str]) -> list[Scenario]:
    """One scenario for each input and each state of the other inputs in which some output follows it."""
    found = []
    for pin in inputs:
        others = [name for name in inputs if name != pin]
        for side in logic.states(others):
            toggles = []
            for output in outputs:
                low = logic.evaluate(function[output], {**side, pin: 0})
                high = logic.evaluate(function[output], {**side, pin: 1})
                if low != high:
                    toggles.append((output, "positive_unate" if high else "negative_unate"))
            if toggles:
                found.append(Scenario(pin, tuple(side.items()), tuple(toggles)))
    return found


def groups(plan_scenarios: list[Scenario]) -> dict[tuple[str, str, str], list[int]]:
    """(pin, output, sense) to the scenarios that give that arc."""
    found: dict[tuple[str, str, str], list[int]] = {}
    for index, scenario in enumerate(plan_scenarios):
        for output, sense in scenario.toggles:
            found.setdefault((scenario.pin, output, sense), []).append(index)
    return found


def output_edge(sense: str, input_edge: int) -> str:
    """Input edge 1 rises, 2 falls; the output's edge that follows."""
    rises = (sense == "positive_unate") == (input_edge == 1)
    return "rise" if rises else "fall"


def input_edge(sense: str, edge: str) -> int:
    return 1 if (sense == "positive_unate") == (edge == "rise") else 2


def pick(values: dict[int, list[float]], margin: float = PICK_MARGIN) -> set[int]:
    """Scenarios within MARGIN of the slowest at any of the points (ties kept); VALUES maps scenario to delays."""
    if not values:
        raise CharacteriseError("no scenario to pick from")
    if not 0 <= margin < 1:
        raise CharacteriseError(f"a pick margin of {margin}")
    lengths = {len(v) for v in values.values()}
    if len(lengths) != 1:
        raise CharacteriseError("scenarios measured at unequal numbers of points")
    chosen = set()
    for point in range(lengths.pop()):
        column = {s: v[point] for s, v in values.items()}
        for value in column.values():
            if not math.isfinite(value):
                raise CharacteriseError(f"a delay of {value} at point {point}")
        top = max(column.values())
        chosen |= {s for s, value in column.items() if value >= (1 - margin) * top}
    return chosen


def gdi_thresholds(swing: dict, vdd: float, where: str) -> Thresholds:
    """Slew thresholds inside the stated window: above the highest 0 and below the lowest 1 of both outputs."""
    try:
        highest0 = max(swing["d_hi0_v"], swing["bout_hi0_v"])
        lowest1 = min(swing["d_lo1_v"], swing["bout_lo1_v"])
    except (KeyError, TypeError):
        raise CharacteriseError(f"{where}: no stated swing") from None
    lower = math.floor(highest0 / vdd * 100) + 1
    upper = math.ceil(lowest1 / vdd * 100) - 1
    if not lower <= 50 <= upper or not lower < upper:
        raise CharacteriseError(f"{where}: window {highest0:.3f} .. {lowest1:.3f} V leaves no room for thresholds "
                                f"around 50 % of {vdd} V")
    return Thresholds(50.0, float(lower), float(upper))


def plans(corner: Corner, table: dict, names: list[str], extracted: Path) -> list[Plan]:
    """The library's own cells (whole tables) and their kit references (nine points each)."""
    found = []
    for name in names:
        entry = table[name]
        if is_flop(entry):
            continue
        ports = entry["ports"]
        first = ports.index("VGND")
        inputs, outputs = ports[:first], ports[first + 4:]
        stage = entry.get("output_stage")
        library = entry.get("library")
        if stage not in FIRST_SETTLE_NS or library not in LIBRARIES:
            raise CharacteriseError(f"cells.toml: [{name}] needs output_stage (restoring or pass) and library")
        top_load = float(entry.get("max_load_pf", session.LOAD_TOP_PF))
        top_slew = PASS_SLEW_TOP_NS if stage == "pass" else session.SLEW_TOP_NS
        if library == "ulvane_gdi":
            top_slew = GDI_SLEW_TOP_NS
            swing = entry.get("swing", {}).get(corner.name)
            thresholds = gdi_thresholds(swing, corner.vdd, f"{name} at {corner.name}")
        else:
            thresholds = Thresholds(50.0, 20.0, 80.0)
        tag = f"p{len(found)}"
        own = Plan(tag, name, name, ports, inputs, outputs, dict(entry["function"]), stage, library,
                   session.geometric(session.SLEW_LOW_NS, top_slew), session.geometric(session.LOAD_LOW_PF, top_load),
                   thresholds, tuple(range(POINTS)), tuple(range(POINTS)), True, [str(extracted / f"{name}.spice")],
                   top_load, hold=library == "ulvane_gdi", driven=tuple(entry.get("driven", ())),
                   driver=entry.get("driver", ""))
        found.append(own)
        for reference in kit_references(own, entry):
            reference.tag = f"p{len(found)}"
            found.append(reference)
    return found


def is_flop(entry: dict) -> bool:
    """A cell whose outputs are its stored state."""
    return any(expression.strip() in ("IQ", "IQN") for expression in entry["function"].values())


@dataclasses.dataclass(frozen=True)
class KitReference:
    """How a kit reference is wired for the comparison, and how its pins read against the cell's."""
    name: str
    subckt: str
    ports: tuple[str, ...]
    function: dict[str, str]
    netlists: tuple[str, ...]
    outputs: dict[str, tuple[str, bool]]   # own output: (kit output, inverted)
    pins: dict[str, str]                   # own input: the kit cell's pin that it drives
    wiring: str

    @property
    def inputs(self) -> list[str]:
        return list(self.ports[:self.ports.index("VGND")])


KIT_REFERENCES = {
    (KIT + "fa_1", KIT + "inv_1"): KitReference(
        "fa_1 + inv_1", "ulvane_kit_fs", ("X", "Y", "BIN", "VGND", "VNB", "VPB", "VPWR", "BOUT", "SUM"),
        {"BOUT": "(!X&Y) | (!X&BIN) | (Y&BIN)", "SUM": "!(X ^ Y ^ BIN)"}, (KIT + "inv_1", KIT + "fa_1"),
        {"BOUT": ("BOUT", False), "D": ("SUM", True)}, {"X": "inv_1 A", "Y": "fa_1 B", "BIN": "fa_1 CIN"},
        "inv_1 on X into fa_1's A, Y on B, BIN on CIN. COUT is BOUT and SUM is !D, so a rise of D is compared "
        "with a fall of SUM"),
    (KIT + "mux2_1",): KitReference(
        "mux2_1", KIT + "mux2_1", ("A0", "A1", "S", "VGND", "VNB", "VPB", "VPWR", "X"), {"X": "(!S&A0) | (S&A1)"},
        (KIT + "mux2_1",), {"X": ("X", False)}, {"A0": "mux2_1 A0", "A1": "mux2_1 A1", "S": "mux2_1 S"},
        "mux2_1 with the same pin names"),
}


def kit_references(own: Plan, entry: dict) -> list[Plan]:
    reference = KIT_REFERENCES.get(tuple(entry["kit"]))
    if reference is None or reference.inputs != own.inputs:
        raise CharacteriseError(f"{own.cell}: no kit reference wired for {entry['kit']}")
    ports = list(reference.ports)
    outputs = ports[ports.index("VPWR") + 1:]
    return [Plan("", reference.name, reference.subckt, ports, reference.inputs, outputs, dict(reference.function),
                 "restoring", "kit", own.slews_ns, own.loads_pf, own.thresholds, KIT_ROWS, KIT_ROWS, False,
                 list(reference.netlists), own.max_load_pf, compared_with=own.cell)]


COMPOSITE = """.subckt ulvane_kit_fs X Y BIN VGND VNB VPB VPWR BOUT SUM
x1 X VGND VNB VPB VPWR xn sky130_fd_sc_hd__inv_1
x2 xn Y BIN VGND VNB VPB VPWR BOUT SUM sky130_fd_sc_hd__fa_1
.ends"""


@dataclasses.dataclass
class Measures:
    """What the control script prints: measures that must be there, and those that only a picked scenario prints."""
    always: list[str] = dataclasses.field(default_factory=list)
    picked: dict[str, list[str]] = dataclasses.field(default_factory=dict)   # flag name -> measures


def run_name(plan: Plan, scenario: int, row: int, column: int) -> str:
    """The name of one table point of one scenario: its transient, or with hold its pair of transients."""
    return f"{plan.tag}s{scenario}r{row}k{column}"


def column_order(plan: Plan) -> list[int]:
    """The greatest load first, whose window is fixed, then the least, then those between, sized from the two."""
    first, last = plan.columns[0], plan.columns[-1]
    return [last, first] + [c for c in plan.columns if c not in (first, last)]


def share(values: list[float], low: int, high: int, at: int) -> float:
    return (values[at] - values[low]) / (values[high] - values[low])


def settle(plan: Plan, index: int, row: int, column: int) -> str:
    """The time after each input edge, in s, as a control-language expression. The greatest slew and load get a
    fixed time; every other point 1.3 times the delay plus slew that the runs around it took, plus 0.3 ns, read
    on a straight line between loads (on the scan's rows) or between slews (between them)."""
    first_row, last_row = plan.rows[0], plan.rows[-1]
    first, last = plan.columns[0], plan.columns[-1]

    def took(r: int, c: int) -> str:
        return f"$st_{run_name(plan, index, r, c)}"

    def between(a: str, b: str, part: float) -> str:
        return f"{a} + ({b} - {a})*{number(part)}"

    if row == last_row and column == last:
        return f"{number(FIRST_SETTLE_NS[plan.stage])}e-9"
    if row == last_row and column == first:
        base = took(last_row, last)
    elif row == first_row and column in (first, last):
        base = took(last_row, column)
    elif row in (first_row, last_row):
        base = between(took(row, first), took(row, last), share(plan.loads_pf, first, last, column))
    else:
        base = between(took(first_row, column), took(last_row, column),
                       share(plan.slews_ns, first_row, last_row, row))
    return f"{session.SETTLE_FACTOR}*({base}) + {session.SETTLE_MARGIN_NS}e-9"


def ramp_points(at: str, ramp_ns: float, start: float, stop: float, vdd: float) -> tuple[list[str], str]:
    """A straight edge from START to STOP (shares of VDD) beginning at the control-language time AT, as pwl
    points, and the lines that compute their times. The points between its ends lie on the line and only make
    ngspice step through it. On a pass cell whose output follows a 5 ns ramp a step of a twentieth of the window
    put the delay 10 % off one taken with 5 ps steps, and 20 pieces brought it within 0.5 %. On ul_axs3_1's BOUT
    following a 2.17 ns ramp of BIN, pieces of 240 ps left it 3.4 % off and 20 pieces 0.4 %. A ramp takes 20
    pieces, or pieces of 10 ps where it is shorter than 0.2 ns."""
    pieces = min(RAMP_PIECES, max(1, math.ceil(ramp_ns / RAMP_PIECE_NS - 1e-9)))
    lines, points = [], []
    for k in range(pieces + 1):
        name = f"w{k}"
        lines.append(f"let {name} = {at} + {number(ramp_ns * k / pieces)}e-9")
        level = start + (stop - start) * k / pieces
        points.append(f"$&{name} {number(vdd * level)}")
    return lines, " ".join(points)


def waveform(plan: Plan, corner: Corner, scenario: Scenario, start: int, ramp_ns: float, second: str | None
             ) -> list[str]:
    """Each input's source: the scenario's pin from START to its other level at ta, and back at SECOND; the other
    inputs held at their side levels."""
    vdd = corner.vdd
    lines = []
    for pin in plan.inputs:
        source = f"@v{plan.node}{pin.lower()}[pwl]"
        if pin != scenario.pin:
            level = number(vdd * dict(scenario.side)[pin])
            lines.append(f"alter {source} = [ 0 {level} 1 {level} ]")
            continue
        first, points = ramp_points(f"{session.START_NS}e-9", ramp_ns, start, 1 - start, vdd)
        lines += first + [f'set wave = "0 {number(vdd * start)} {points}"']
        if second is not None:
            back, points = ramp_points(second, ramp_ns, 1 - start, start, vdd)
            lines += back + [f'set wave = "$wave {points}"']
        lines.append(f"alter {source} = [ $wave ]")
    return lines


def source_node(plan: Plan, pin: str) -> str:
    """The node of PIN's source: the pin itself, or for a driven pin the driver's side of its resistance."""
    return f"{plan.node}{pin.lower()}" + ("d" if pin in plan.driven else "")


def driver_line(plan: Plan, pin: str) -> str:
    """The stated driver's output resistance between PIN's source and the pin: the rising one while the source lies
    above the pin, else the falling one. The current is zero where the two meet, so it has no step."""
    source, node = f"v({source_node(plan, pin)})", f"v({plan.node}{pin.lower()})"
    if sorted(plan.driver_ohms) != ["fall", "rise"]:
        raise CharacteriseError(f"{plan.cell}: {plan.driver}'s output resistance is not measured yet")
    rise, fall = (number(plan.driver_ohms[edge]) for edge in ("rise", "fall"))
    return (f"b{plan.node}{pin.lower()} {source_node(plan, pin)} {plan.node}{pin.lower()} "
            f"i=({source} - {node}) / ({source} > {node} ? {rise} : {fall})")


def driver_lag_ns(ramp_ns: float, tau_ns: float) -> float:
    """How long after a straight ramp from 0 to 1 over RAMP_NS crosses one half a capacitor charged from it through a
    resistance does, TAU_NS their product."""
    if not (ramp_ns > 0 and tau_ns > 0 and math.isfinite(ramp_ns) and math.isfinite(tau_ns)):
        raise CharacteriseError(f"a ramp of {ramp_ns} ns through a time constant of {tau_ns} ns")

    def level(t: float) -> float:
        if t <= ramp_ns:
            return (t - tau_ns * -math.expm1(-t / tau_ns)) / ramp_ns
        return 1 - tau_ns / ramp_ns * -math.expm1(-ramp_ns / tau_ns) * math.exp(-(t - ramp_ns) / tau_ns)

    low, high = 0.0, ramp_ns + 50 * tau_ns
    for _ in range(200):
        middle = (low + high) / 2
        if level(middle) < 0.5:
            low = middle
        else:
            high = middle
    return (low + high) / 2 - ramp_ns / 2


def driver_deck(corner: Corner, models_file: Path, netlist: Path, driver: str) -> spice.Deck:
    """The stated driver at the two loads, its input rising and then falling."""
    ramp = Thresholds(50.0, 20.0, 80.0).ramp_ns(DRIVER_SLEW_NS)
    vdd = number(corner.vdd)
    lines = session.header(f"ulvane stated driver {driver} at {corner.name}", corner, models_file, [str(netlist)])
    lines += ["vp vp 0 {vdd}", f"va a 0 pwl(0 0 0.1n 0 {number(0.1 + ramp)}n {vdd} 2.1n {vdd} "
              f"{number(2.1 + ramp)}n 0)"]
    names = []
    for index, load in enumerate(DRIVER_LOADS_PF):
        lines += [f"x{index} a 0 0 vp vp y{index} {driver}", f"c{index} y{index} 0 {number(load)}p"]
    lines += [".control", "set num_threads=1", "tran 1p 4.1n 0 2p"]
    half = number(corner.vdd / 2)
    for index in range(len(DRIVER_LOADS_PF)):
        for way_in, way_out, start in (("rise", "fall", "0"), ("fall", "rise", "2n")):
            name = f"y{index}_{way_out}"
            lines.append(f"meas tran {name} trig v(a) val={half} {way_in}=1 td={start} "
                         f"targ v(y{index}) val={half} {way_out}=1 td={start}")
            names.append(name)
    lines += [".endc", ".end", ""]
    return spice.Deck("\n".join(lines), names, "driver.sp")


def driver_ohms(values: dict[str, float], where: str) -> dict[str, float]:
    """The output resistance for a rising and a falling output from the delays at the two loads."""
    low, high = DRIVER_LOADS_PF
    found = {}
    for edge in ("rise", "fall"):
        slope = (values[f"y1_{edge}"] - values[f"y0_{edge}"]) / ((high - low) * 1e-12)
        if not (math.isfinite(slope) and slope > 0):
            raise CharacteriseError(f"{where}: the stated driver's {edge} delay does not grow with its load")
        found[edge] = slope / math.log(2)
    return found


def measure_driver(corner: Corner, plan: Plan, extracted: Path, pdk_root: Path, folder: Path,
                   ngspice: str | None = None) -> dict[str, float]:
    """The stated driver's output resistances at CORNER, from one run of its extracted netlist."""
    netlist = extracted / f"{plan.driver}.spice"
    if not netlist.is_file():
        raise CharacteriseError(f"{netlist} is missing: run signoff extract signoff/ulvane.toml {plan.driver}")
    folder.mkdir(parents=True, exist_ok=True)
    models_file = session.models(corner, pdk_root, folder)
    where = f"{plan.cell}'s driver {plan.driver} at {corner.name}"
    result = spice.run(folder, driver_deck(corner, models_file, netlist, plan.driver), DRIVER_LIMIT_S,
                       ngspice=ngspice, where=where)
    return driver_ohms(result.values, where)


def edge_measures(plan: Plan, corner: Corner, point: str, scenario: Scenario, edge: int, start: str, end: str
                  ) -> list[str]:
    """Delay, slew, and the output's levels where the edge starts and where its window ends. A driven pin's delay
    is timed from its source."""
    vdd = corner.vdd
    mid = vdd * plan.thresholds.delay_pct / 100
    low, high = vdd * plan.thresholds.lower_pct / 100, vdd * plan.thresholds.upper_pct / 100
    source = f"v({source_node(plan, scenario.pin)})"
    way_in = "rise" if edge == 1 else "fall"
    lines = []
    for output, sense in scenario.toggles:
        out = f"v({plan.node}{output.lower()})"
        way = output_edge(sense, edge)
        base = f"{point}{output.lower()}e{edge}"
        first, second = (low, high) if way == "rise" else (high, low)
        lines += [f"meas tran {base}_d trig {source} val={number(mid)} {way_in}=1 td={start} "
                  f"targ {out} val={number(mid)} {way}=1 td={start}",
                  f"meas tran {base}_t trig {out} val={number(first)} {way}=1 td={start} "
                  f"targ {out} val={number(second)} {way}=1 td={start}",
                  f"meas tran {base}_s find {out} at={start}",
                  f"meas tran {base}_v find {out} at={end}"]
    return lines


def took_lines(point: str, scenario: Scenario, edges: tuple[int, ...], keep: bool) -> list[str]:
    """The slowest delay plus slew of the run just made (with KEEP, and of the point's run before it), kept for the
    windows of the points after it."""
    lines = [f"let st = $st_{point}"] if keep else ["let st = 0"]
    for output, _ in scenario.toggles:
        for edge in edges:
            base = f"{point}{output.lower()}e{edge}"
            lines += [f"let x = {base}_d + {base}_t", "if x > st", "let st = x", "end"]
    return lines + [f'set st_{point} = "$&st"']


def point_lines(plan: Plan, corner: Corner, index: int, scenario: Scenario, row: int, column: int,
                keep: bool = False) -> list[str]:
    """The transients of one table point: both input edges in one window, or with hold one window each. With
    KEEP its delays are kept for the pick."""
    point = run_name(plan, index, row, column)
    ramp_ns = plan.thresholds.ramp_ns(plan.slews_ns[row])
    ramp = f"{number(ramp_ns)}e-9"
    ta = f"{session.START_NS}e-9"
    pin = f"v{plan.node}{scenario.pin.lower()}"
    lines = [f"* {plan.cell} {scenario.pin} {dict(scenario.side)} slew {plan.slews_ns[row]} ns, "
             f"load {plan.loads_pf[column]} pF"]
    lines += [f"alter c{plan.node}{output.lower()} = {number(plan.loads_pf[column])}p" for output in plan.outputs]
    lines.append(f"let sett = {settle(plan, index, row, column)}")
    if not plan.hold:
        lines += [f"let tb = {ta} + {ramp} + sett", f"let ts = tb + {ramp} + sett",
                  f"let te = ts * {session.END_SHARE}", f"let tm = ts / {session.STEPS_PER_WINDOW}",
                  'set tbs = "$&tb"', 'set tss = "$&ts"', 'set tes = "$&te"', 'set tms = "$&tm"']
        lines += waveform(plan, corner, scenario, 0, ramp_ns, "tb")
        lines += ["tran 1p $tss 0 $tms", f"echo {point}_tb = $tbs", f"echo {point}_ts = $tss"]
        lines += edge_measures(plan, corner, point, scenario, 1, ta, "$tbs")
        lines += edge_measures(plan, corner, point, scenario, 2, "$tbs", "$tes")
        lines += [f"meas tran {point}_q integ i(vp{plan.node}) from={ta} to=$tss",
                  f"meas tran {point}in1_q integ i({pin}) from={ta} to=$tbs",
                  f"meas tran {point}in2_q integ i({pin}) from=$tbs to=$tss"]
        kept = keep_lines(point, scenario, (1, 2)) if keep else []
        return lines + took_lines(point, scenario, (1, 2), False) + kept + ["destroy all"]
    for edge, run in ((1, "a"), (2, "b")):
        before = scenario.state(0 if edge == 1 else 1)
        lines += [f"let ts = {ta} + {ramp} + sett", f"let te = ts * {session.END_SHARE}",
                  f"let tm = ts / {session.STEPS_PER_WINDOW}",
                  'set tss = "$&ts"', 'set tes = "$&te"', 'set tms = "$&tm"']
        for output in plan.outputs:
            level = logic.evaluate(plan.function[output], before)
            lines.append(f"alter v{plan.node}h{output.lower()} = {number(corner.vdd * level)}")
        lines.append(f"alter @v{plan.node}g[pwl] = [ 0 1 {number(session.START_NS * 1e-9)} 1 "
                     f"{number(session.START_NS * 1e-9 + 1e-12)} 0 ]")
        lines += waveform(plan, corner, scenario, 0 if edge == 1 else 1, ramp_ns, None)
        lines += ["tran 1p $tss 0 $tms", f"echo {point}{run}_ts = $tss"]
        lines += edge_measures(plan, corner, point, scenario, edge, ta, "$tes")
        lines += [f"meas tran {point}{run}_q integ i(vp{plan.node}) from={ta} to=$tss",
                  f"meas tran {point}in{edge}_q integ i({pin}) from={ta} to=$tss"]
        kept = keep_lines(point, scenario, (edge,)) if keep else []
        lines += took_lines(point, scenario, (edge,), edge == 2) + kept + ["destroy all"]
    return lines


def point_names(plan: Plan, scenario: Scenario, point: str) -> list[str]:
    runs = [f"{point}a", f"{point}b"] if plan.hold else [point]
    found = [f"{run}_q" for run in runs] + [f"{run}_ts" for run in runs]
    if not plan.hold:
        found.append(f"{point}_tb")
    for output, _ in scenario.toggles:
        for edge in (1, 2):
            found += [f"{point}{output.lower()}e{edge}_{kind}" for kind in "dtsv"]
    return found + [f"{point}in1_q", f"{point}in2_q"]


def scan_points(plan: Plan) -> list[tuple[int, int]]:
    """The table's four corners, where the scan compares side states."""
    return [(row, column) for row in (plan.rows[0], plan.rows[-1]) for column in (plan.columns[0], plan.columns[-1])]


def keep_lines(point: str, scenario: Scenario, edges: tuple[int, ...]) -> list[str]:
    """Delays at one of the table's corners, kept as variables for the pick."""
    return [f'set d_{point}{output.lower()}e{edge} = "$&{point}{output.lower()}e{edge}_d"'
            for output, _ in scenario.toggles for edge in edges]


def pick_lines(plan: Plan) -> list[str]:
    """need_PLAN_sN = 1 for each scenario within the margin of the slowest of its arc at one of the table's four
    corners, on either edge."""
    plan_scenarios = plan.scenarios
    lines = [f"set need_{plan.tag}s{i} = 0" for i in range(len(plan_scenarios))]
    share_kept = number(1 - PICK_MARGIN)
    for (pin, output, sense), members in groups(plan_scenarios).items():
        for member in members:
            for row, column in scan_points(plan):
                for edge in (1, 2):
                    def delay(scenario: int) -> str:
                        return f"$d_{run_name(plan, scenario, row, column)}{output.lower()}e{edge}"
                    others = [f"{delay(member)} >= {share_kept}*{delay(other)}" for other in members if other != member]
                    lines += [f"if {' & '.join(others) if others else '1 > 0'}", f"set need_{plan.tag}s{member} = 1",
                              "end"]
    lines += [f"echo need_{plan.tag}s{i} = $need_{plan.tag}s{i}" for i in range(len(plan_scenarios))]
    return lines


def held_inputs(plan: Plan, levels: dict[str, int], vdd: float) -> list[str]:
    lines = []
    for pin, level in levels.items():
        value = number(vdd * level)
        lines.append(f"alter @v{plan.node}{pin.lower()}[pwl] = [ 0 {value} 1 {value} ]")
    if plan.hold:
        lines.append(f"alter @v{plan.node}g[pwl] = [ 0 0 1 0 ]")
    return lines


def leakage_lines(plan: Plan, corner: Corner) -> tuple[list[str], list[str]]:
    """Power drawn from every source at the operating point of each input state; then the inputs back at 0, so
    that the instance stays still while the group's other plans run."""
    lines, names = [f"option abstol={session.LEAKAGE_ABSTOL}"], []
    vdd = number(corner.vdd)
    for number_, levels in enumerate(logic.states(plan.inputs)):
        name = f"{plan.tag}lk{number_}"
        drawn = [f"{vdd}*i(vp{plan.node})"]
        drawn += [f"{vdd}*i(v{plan.node}{pin.lower()})" for pin, level in levels.items() if level]
        lines += held_inputs(plan, levels, corner.vdd)
        lines += ["op", f"let {name} = -({' + '.join(drawn)})", f"print {name}", "destroy all"]
        names.append(name)
    lines += held_inputs(plan, {pin: 0 for pin in plan.inputs}, corner.vdd)
    lines.append(f"option abstol={session.TRANSIENT_ABSTOL}")
    return lines, names


def control(plan: Plan, corner: Corner) -> tuple[list[str], Measures]:
    """The control lines of one plan and the measures they print."""
    lines: list[str] = []
    measures = Measures()
    plan_scenarios = plan.scenarios
    if not plan_scenarios:
        raise CharacteriseError(f"{plan.cell}: no input moves an output")
    first, last = plan.rows[0], plan.rows[-1]
    middle = plan.rows[1:-1]
    corners_ = scan_points(plan) if plan.pick else []
    for index, scenario in enumerate(plan_scenarios):
        rows = (last, first) if plan.pick else (last, first) + middle
        for row in rows:
            for column in column_order(plan):
                point = run_name(plan, index, row, column)
                lines += point_lines(plan, corner, index, scenario, row, column, (row, column) in corners_)
                measures.always += point_names(plan, scenario, point)
    if plan.pick:
        lines += pick_lines(plan)
        measures.always += [f"need_{plan.tag}s{i}" for i in range(len(plan_scenarios))]
        for index, scenario in enumerate(plan_scenarios):
            flag = f"need_{plan.tag}s{index}"
            lines.append(f"if ${flag} > 0")
            names = []
            for row in middle:
                for column in column_order(plan):
                    lines += point_lines(plan, corner, index, scenario, row, column)
                    names += point_names(plan, scenario, run_name(plan, index, row, column))
            lines.append("end")
            measures.picked[flag] = names
    leak, names = leakage_lines(plan, corner)
    lines += leak
    measures.always += names
    return lines, measures


def picked_names(measures: Measures, values: dict[str, float], where: str) -> list[str]:
    """The measures of the picked scenarios; the flags themselves were among the measures that must be there."""
    wanted = []
    for flag, names in measures.picked.items():
        if values[flag] not in (0.0, 1.0):
            raise CharacteriseError(f"{where}: {flag} = {values[flag]}, neither 0 nor 1")
        if values[flag] == 1.0:
            wanted += names
    return wanted



def times(plan: Plan, values: dict[str, float], point: str) -> list[tuple[str, float, float, int]]:
    """Each run of a point: its charge's measure, and from when to when it held which level of the scenario's pin."""
    start = session.START_NS * 1e-9
    if plan.hold:
        return [(f"{point}a_q", start, values[f"{point}a_ts"], 1), (f"{point}b_q", start, values[f"{point}b_ts"], 0)]
    middle, stop = values[f"{point}_tb"], values[f"{point}_ts"]
    return [(f"{point}_q", start, middle, 1), (f"{point}_q", middle, stop, 0)]


def cycle_charge(plan: Plan, values: dict[str, float], point: str) -> float:
    """The charge that VPWR gives over the input's cycle, in C."""
    return -sum(values[name] for name in dict.fromkeys(name for name, *_ in times(plan, values, point)))


def edge_energy(plan: Plan, corner: Corner, scenario: Scenario, leak_w: dict[tuple[int, ...], float],
                values: dict[str, float], point: str, widest: str, column: int) -> float:
    """Half the energy of one input cycle from the supply, less leakage and the loads' charge where the supply gave
    it, in J, shared among the outputs that follow the input. A cycle returns every node to its start, so charge
    that an edge only lends to the supply through the wells comes back within the same integral. WIDEST names the
    same scenario and slew at the greatest load."""
    vdd = corner.vdd
    leak = sum(leak_w[tuple(scenario.state(level)[pin] for pin in plan.inputs)] * (stop - begin)
               for _, begin, stop, level in times(plan, values, point))
    energy = vdd * cycle_charge(plan, values, point) - leak
    load_f = plan.loads_pf[column] * 1e-12
    for output, sense in scenario.toggles:
        swing = rise_swing(values, point, output, sense)
        if swing > 0 and supplied(plan, values, widest, output, sense):
            energy -= vdd * load_f * swing
    return energy / 2 / len(scenario.toggles)


def supplied(plan: Plan, values: dict[str, float], widest: str, output: str, sense: str) -> bool:
    """Whether the supply charges OUTPUT's load on its rise: read at the greatest load, where the load's charge is
    most of the cycle's, so that one answer holds for every load of the row."""
    swing = rise_swing(values, widest, output, sense)
    return cycle_charge(plan, values, widest) >= 0.5 * plan.loads_pf[plan.columns[-1]] * 1e-12 * swing


def rise_swing(values: dict[str, float], point: str, output: str, sense: str) -> float:
    """How far OUTPUT rose on its rising edge at POINT, in V."""
    base = f"{point}{output.lower()}e{input_edge(sense, 'rise')}"
    return values[f"{base}_v"] - values[f"{base}_s"]


def check_windows(plan: Plan, corner: Corner, values: dict[str, float], index: int, scenario: Scenario,
                  row: int, column: int) -> None:
    """Every edge of one point starts at its rail and ends inside its window."""
    vdd = corner.vdd
    point = run_name(plan, index, row, column)
    for output, sense in scenario.toggles:
        for edge in (1, 2):
            rises = output_edge(sense, edge) == "rise"
            far = None
            if plan.hold:
                far = vdd * (plan.thresholds.upper_pct if rises else plan.thresholds.lower_pct) / 100
            base = f"{point}{output.lower()}e{edge}"
            session.edge_ended(values[f"{base}_s"], values[f"{base}_v"], rises, vdd, far,
                               f"{plan.cell} at {corner.name}, {base}")


def tables(plan: Plan, corner: Corner, values: dict[str, float], needed: set[int]) -> dict:
    """Liberty tables of one plan from the printed measures: each point the slowest of the scenarios run there."""
    plan_scenarios = plan.scenarios
    leak_w = {}
    for number_, levels in enumerate(logic.states(plan.inputs)):
        leak_w[tuple(levels.values())] = values[f"{plan.tag}lk{number_}"]
    capacitance = {}
    first_row, first_column = plan.rows[0], plan.columns[0]
    for pin in plan.inputs:
        rise, fall = [], []
        for index, scenario in enumerate(plan_scenarios):
            if scenario.pin != pin:
                continue
            name = run_name(plan, index, first_row, first_column)
            rise.append(-values[f"{name}in1_q"] / corner.vdd * 1e12)
            fall.append(values[f"{name}in2_q"] / corner.vdd * 1e12)
        if not rise:
            raise CharacteriseError(f"{plan.cell}: input {pin} moves no output, so it has no measured capacitance")
        capacitance[pin] = {"rise_pf": max(rise), "fall_pf": max(fall)}
    arcs = []
    for (pin, output, sense), members in groups(plan_scenarios).items():
        members = [m for m in members if m in needed]
        if not members:
            raise CharacteriseError(f"{plan.cell}: {pin} to {output} ({sense}): no scenario was run")
        arc = {"pin": pin, "output": output, "sense": sense, "scenarios": members,
               "states": [logic.when(dict(plan_scenarios[m].side)) for m in members]}
        for edge_name in ("rise", "fall"):
            edge = input_edge(sense, edge_name)
            lags = driver_lags(plan, pin, edge, capacitance)

            def point(row: int, column: int) -> session.Point:
                best = None
                for member in members:
                    name = run_name(plan, member, row, column)
                    base = f"{name}{output.lower()}e{edge}"
                    d = values[f"{base}_d"]
                    if not math.isfinite(d):
                        raise CharacteriseError(f"{plan.cell}: {base}_d = {d}")
                    if best is None or d > best.delay_ns * 1e-9:
                        widest = run_name(plan, member, row, plan.columns[-1])
                        e = edge_energy(plan, corner, plan_scenarios[member], leak_w, values, name, widest, column)
                        best = session.Point(d * 1e9 - lags[row], values[f"{base}_t"] * 1e9, e * 1e12, member)
                return best

            delay, slew, energy, chosen = session.slowest_tables(plan.rows, plan.columns, point)
            arc[f"cell_{edge_name}"] = delay
            arc[f"{edge_name}_transition"] = slew
            arc[f"{edge_name}_energy"] = energy
            arc[f"{edge_name}_scenario"] = chosen
        arcs.append(arc)
    leakage = [{"when": logic.when(levels), "nw": leak_w[tuple(levels.values())] * 1e9}
               for levels in logic.states(plan.inputs)]
    return {"arcs": arcs, "capacitance": capacitance, "leakage": leakage}


def driver_lags(plan: Plan, pin: str, edge: int, capacitance: dict) -> dict[int, float]:
    """For each slew row, in ns: how long after its source a driven pin would cross half its swing with only its
    own capacitance on the driver, which is where STA's arrival at the pin stands. A table's delay is timed from
    there, so that it holds what the driver charges through the gate. Zero for a pin driven from an ideal source."""
    if pin not in plan.driven:
        return {row: 0.0 for row in plan.rows}
    way = "rise" if edge == 1 else "fall"
    tau_ns = plan.driver_ohms[way] * capacitance[pin][f"{way}_pf"] * 1e-3
    return {row: driver_lag_ns(plan.thresholds.ramp_ns(plan.slews_ns[row]), tau_ns) for row in plan.rows}


def scanned(plan: Plan, values: dict[str, float]) -> set[int]:
    """The scenarios that the scan needs run at every slew. The control script compares delays rounded to six
    digits, and they are printed to seven, so a scenario within that rounding of the margin may go either way: it is
    needed here only when it is inside the margin by more."""
    chosen = set()
    for (pin, output, sense), members in groups(plan.scenarios).items():
        for edge in (1, 2):
            delays = {m: [values[f"{run_name(plan, m, row, column)}{output.lower()}e{edge}_d"]
                          for row, column in scan_points(plan)] for m in members}
            chosen |= pick(delays, PICK_MARGIN - PRINTED_SHARE)
    return chosen


def plan_results(plan: Plan, corner: Corner, values: dict[str, float]) -> tuple[dict, int]:
    """One plan's results.json entry and its count of copy-transients."""
    plan_scenarios = plan.scenarios
    runs_a_point = 2 if plan.hold else 1
    if plan.pick:
        flags = {i for i in range(len(plan_scenarios)) if values[f"need_{plan.tag}s{i}"] == 1.0}
        expected = scanned(plan, values)
        # a scenario the script ran and Python did not pick can only come from a tie at the margin; one that the
        # scan needs and ngspice skipped is an error
        if not expected <= flags:
            raise CharacteriseError(f"{plan.cell}: ngspice ran scenarios {sorted(flags)}, the scan needs "
                                    f"{sorted(expected)}")
        needed = flags
        rows_run = {i: (plan.rows if i in needed else (plan.rows[0], plan.rows[-1]))
                    for i in range(len(plan_scenarios))}
    else:
        needed = set(range(len(plan_scenarios)))
        rows_run = {i: plan.rows for i in needed}
    count = 0
    for index, rows in rows_run.items():
        for row in rows:
            for column in plan.columns:
                check_windows(plan, corner, values, index, plan_scenarios[index], row, column)
                count += runs_a_point
    found = tables(plan, corner, values, needed)
    found.update({"slews_ns": [plan.slews_ns[r] for r in plan.rows],
                  "loads_pf": [plan.loads_pf[c] for c in plan.columns],
                  "thresholds": dataclasses.asdict(plan.thresholds), "function": plan.function,
                  "inputs": plan.inputs, "outputs": plan.outputs, "stage": plan.stage,
                  "library": plan.library, "scenarios_run": sorted(needed),
                  "scenarios": [{"pin": s.pin, "side": dict(s.side)} for s in plan_scenarios]})
    if plan.driven:
        found["driver"] = {"cell": plan.driver, "pins": list(plan.driven), "ohms": dict(plan.driver_ohms),
                           "loads_pf": list(DRIVER_LOADS_PF), "slew_ns": DRIVER_SLEW_NS}
    if plan.library == "kit":
        found["compared_with"] = plan.compared_with
        return found, count
    limits = {}
    for output in plan.outputs:
        if plan.stage == "pass":
            limits[output] = plan.max_load_pf
            continue
        # every row: a slew near the top of the index can peak below the greatest input slew
        rows = [row for arc in found["arcs"] if arc["output"] == output for edge in ("rise", "fall")
                for row in arc[f"{edge}_transition"]]
        limits[output] = session.max_capacitance(found["loads_pf"], rows, plan.slews_ns[-1],
                                                 f"{plan.cell} {output} at {corner.name}")
    found["max_capacitance_pf"] = limits
    found["max_transition_ns"] = session.SLEW_TOP_NS
    return found, count


class CellGroup:
    """Combinational cells in one circuit, one copy each: plans of the same subcircuit share the copy."""

    def __init__(self, plan_list: list[Plan], extracted: Path):
        self.plans = plan_list
        self.extracted = extracted
        nodes: dict[str, str] = {}
        for plan in plan_list:
            plan.node = nodes.setdefault(plan.subckt, f"n{len(nodes)}")
        self.measures: list[Measures] = []

    def labels(self) -> list[str]:
        return [plan.label for plan in self.plans]

    def circuit(self, title: str, corner: Corner, models_file: Path) -> str:
        includes = []
        for plan in self.plans:
            for netlist in plan.netlists:
                path = netlist if netlist.endswith(".spice") else str(self.extracted / f"{netlist}.spice")
                if path not in includes:
                    includes.append(path)
        trtol = session.GDI_TRTOL if any(plan.library == "ulvane_gdi" for plan in self.plans) else session.TRTOL
        lines = session.header(title, corner, models_file, includes, trtol)
        if any(plan.subckt == "ulvane_kit_fs" for plan in self.plans):
            lines.append(COMPOSITE)
        if any(plan.hold for plan in self.plans):
            lines.append(HOLD_MODEL)
        done = set()
        for plan in self.plans:
            n = plan.node
            if n in done:
                continue
            done.add(n)
            lines.append(f"vp{n} vp{n} 0 {{vdd}}")
            wires = {"VGND": "0", "VNB": "0", "VPB": f"vp{n}", "VPWR": f"vp{n}"}
            # placeholders: every run sets each input's whole waveform with alter
            for pin in plan.inputs:
                lines.append(f"v{n}{pin.lower()} {source_node(plan, pin)} 0 pwl(0 0 1 0)")
                if pin in plan.driven:
                    lines.append(driver_line(plan, pin))
                wires[pin] = f"{n}{pin.lower()}"
            wires.update({out: f"{n}{out.lower()}" for out in plan.outputs})
            lines.append(f"x{n} " + " ".join(wires[port] for port in plan.ports) + f" {plan.subckt}")
            for out in plan.outputs:
                lines.append(f"c{n}{out.lower()} {n}{out.lower()} 0 {number(plan.loads_pf[plan.columns[0]])}p")
            if plan.hold:
                lines.append(f"v{n}g {n}g 0 pwl(0 0 1 0)")
                for out in plan.outputs:
                    lines += [f"s{n}{out.lower()} {n}{out.lower()} {n}h{out.lower()} {n}g 0 ulvane_hold",
                              f"v{n}h{out.lower()} {n}h{out.lower()} 0 0"]
        lines.append("")
        return "\n".join(lines)

    def control(self, corner: Corner) -> tuple[list[list[str]], list[str]]:
        parts, names = [], []
        self.measures = []
        for plan in self.plans:
            lines, measures = control(plan, corner)
            parts.append(lines)
            names += measures.always
            self.measures.append(measures)
        return parts, names

    def later(self, values: dict[str, float], where: str) -> list[str]:
        return [name for measures in self.measures for name in picked_names(measures, values, where)]

    def results(self, corner: Corner, values: dict[str, float]) -> tuple[dict, dict, int]:
        own, kit, count = {}, {}, 0
        for plan in self.plans:
            found, runs = plan_results(plan, corner, values)
            count += runs
            if plan.library == "kit":
                kit[plan.compared_with] = found
            else:
                own[plan.cell] = found
        return own, kit, count


def session_groups(corner: Corner, table: dict, names: list[str], extracted: Path) -> list:
    """The corner's circuits: one for each subcircuit, so that no cell is evaluated in a run that is not its own
    (a still copy costs its devices' evaluation in every run), with the kit references of one subcircuit
    together; then each flop."""
    by_subckt: dict[str, list[Plan]] = {}
    for plan in plans(corner, table, names, extracted):
        by_subckt.setdefault(plan.subckt, []).append(plan)
    found: list = [CellGroup(chunk, extracted) for chunk in by_subckt.values()]
    found += [sequential.FlopGroup(sequential.plan(name, table[name], extracted))
              for name in names if is_flop(table[name])]
    return found


def characterise(corner: Corner, names: list[str], folder: Path, extracted: Path, pdk_root: Path,
                 ngspice: str | None = None) -> dict:
    table = cells.load()
    found_groups = session_groups(corner, table, names, extracted)
    for group in found_groups:
        for path in group_netlists(group, extracted):
            if not path.is_file():
                raise CharacteriseError(f"{path} is missing: run signoff extract signoff/ulvane.toml first")
    for group in found_groups:
        for plan in getattr(group, "plans", []):
            if plan.driven:
                plan.driver_ohms = measure_driver(corner, plan, extracted, pdk_root, folder / f"driver_{plan.tag}",
                                                  ngspice)
    return session.run(corner, found_groups, folder, pdk_root, ngspice)


def group_netlists(group, extracted: Path) -> list[Path]:
    if isinstance(group, CellGroup):
        return [Path(n) if n.endswith(".spice") else extracted / f"{n}.spice"
                for plan in group.plans for n in plan.netlists]
    return [Path(group.flop.netlist)]


def main(argv: list[str] | None = None) -> int:
    parser = argparse.ArgumentParser(prog="python -m ulvane.characterise",
                                     description="one ngspice session for one corner: the built cells' tables and "
                                                 "their kit references, written as JSON")
    parser.add_argument("--corner", required=True)
    parser.add_argument("--out", type=Path, default=Path("build/lib"))
    parser.add_argument("--extracted", type=Path, default=Path("build/extracted"))
    parser.add_argument("cells", nargs="*")
    args = parser.parse_args(argv)
    pdk_root = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
    try:
        corner = session.corner_named(args.corner)
        table = cells.load()
        names = args.cells or [n for n, e in table.items() if e.get("built") and "library" in e]
        folder = args.out / args.corner
        if folder.exists():
            shutil.rmtree(folder)
        found = characterise(corner, names, folder / "run", args.extracted.resolve(), pdk_root)
    except (spice.SpiceError, OSError, KeyError, logic.LogicError, cells.CellTableError) as error:
        print(f"characterise: {error}", file=sys.stderr)
        return 1
    (folder / "results.json").write_text(json.dumps(found, indent=1) + "\n")
    for part in found["parts"]:
        print(f"{args.corner}: {part['part']} {part['cpu_s']} s of processor time, {part['wall_s']} s of wall time")
    print(f"{args.corner}: {found['copy_transients']} copy-transients in {found['seconds']} s")
    return 0


if __name__ == "__main__":
    sys.exit(main())
