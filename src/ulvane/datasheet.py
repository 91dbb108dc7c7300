from __future__ import annotations

import argparse
import dataclasses
import hashlib
import math
import re
import sys
from pathlib import Path
from xml.sax.saxutils import escape

from liberty.parser import parse_liberty

from ulvane import cells
from ulvane.liberty import LibertyError, driven, text_of

ROOT = Path(__file__).resolve().parents[2]
SWING_REPORT = ROOT / "reports" / "swing.md"
CORNERS = ("tt_025C_1v80", "ss_100C_1v60", "ff_n40C_1v95")
PLOTTED = ("tt_025C_1v80", "ss_100C_1v60")
UNITS = {"time_unit": "1ns", "voltage_unit": "1V", "current_unit": "1mA", "leakage_power_unit": "1nW"}
TIMING_KINDS = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")
POWER_KINDS = ("rise_power", "fall_power")
EDGES = ("rise", "fall")
SWING_LEVELS = {"D highest 0": "d_hi0_v", "D lowest 1": "d_lo1_v", "BOUT highest 0": "bout_hi0_v",
                "BOUT lowest 1": "bout_lo1_v"}
HVT = "pfet_01v8_hvt"
DESIGN_MP3 = "pfet_01v8"
COLOURS = ("#1f5fa8", "#c0392b", "#2e8b57", "#8e44ad", "#d35400", "#16a085", "#7f6000", "#c2185b", "#455a64")


class DatasheetError(ValueError):
    """A datasheet can't be written; the message names the file, the cell and what is wrong."""


@dataclasses.dataclass
class Table:
    slews: list[float]
    loads: list[float]
    values: list[list[float]]


@dataclasses.dataclass
class View:
    """One cell as one corner's Liberty file gives it."""
    corner: str
    path: Path
    digest: str
    voltage: float
    thresholds: dict[str, float]
    area: float
    leakage: list[tuple[str, float]]
    directions: dict[str, str]
    capacitance: dict[str, tuple[float, float]]
    functions: dict[str, str]
    max_capacitance: dict[str, float]
    arcs: dict[tuple[str, str, str], dict[str, Table]]
    power: dict[tuple[str, str], dict[str, Table]]
    slews: list[float]
    loads: list[float]

    @property
    def point(self) -> tuple[int, int]:
        return len(self.slews) // 2, len(self.loads) // 2



def figure(value: float) -> str:
    text = f"{value:.4g}"
    return "0" if float(text) == 0 else text


def number(value, what: str) -> float:
    text = text_of(value)
    try:
        found = float(text)
    except ValueError:
        raise DatasheetError(f"{what}: {text!r} is not a number") from None
    if not math.isfinite(found):
        raise DatasheetError(f"{what}: {found}")
    return found


def attribute(group, key: str, what: str):
    value = group[key]
    if value is None:
        raise DatasheetError(f"{what}: no {key}")
    return value


def groups(group, name: str) -> list:
    return [g for g in group.groups if g.group_name == name]


def numbers(text: str, what: str) -> list[float]:
    return [number(part, what) for part in text_of(text).split(",")]


def table(group, what: str) -> Table:
    slews = numbers(attribute(group, "index_1", what)[0], f"{what} index_1")
    loads = numbers(attribute(group, "index_2", what)[0], f"{what} index_2")
    rows = attribute(group, "values", what)
    values = [numbers(row, f"{what} values") for row in rows]
    if len(values) != len(slews):
        raise DatasheetError(f"{what}: {len(values)} rows of values, index_1 has {len(slews)}")
    for number_of_row, row in enumerate(values):
        if len(row) != len(loads):
            raise DatasheetError(f"{what}: row {number_of_row} has {len(row)} values, index_2 has {len(loads)}")
    for name, index in (("index_1", slews), ("index_2", loads)):
        if any(b <= a for a, b in zip(index, index[1:])):
            raise DatasheetError(f"{what}: {name} does not increase")
    return Table(slews, loads, values)


def digest(text: str) -> str:
    return hashlib.sha256(text.encode()).hexdigest()[:12]


def liberty_path(directory: Path, library: str, corner: str) -> Path:
    return directory / f"{library}__{corner}.lib"


def parse(path: Path, corner: str, parsed: dict[Path, tuple]) -> tuple:
    """The parsed library and its digest, read once a run."""
    if path in parsed:
        return parsed[path]
    if not path.is_file():
        raise DatasheetError(f"no Liberty file {path.as_posix()} for corner {corner}")
    text = path.read_text()
    try:
        library = parse_liberty(text)
    except Exception as error:
        raise DatasheetError(f"{path.as_posix()}: not Liberty: {error}") from None
    where = path.as_posix()
    name = text_of(library.args[0]) if library.args else ""
    conditions = text_of(library["default_operating_conditions"] or "")
    if not name.endswith(f"__{corner}") or conditions != corner:
        raise DatasheetError(f"{where}: holds library {name} at {conditions or 'no operating conditions'}, "
                             f"not corner {corner}")
    for key, unit in UNITS.items():
        if text_of(attribute(library, key, where)) != unit:
            raise DatasheetError(f"{where}: {key} is {library[key]}, the datasheet reads {unit}")
    load_unit = attribute(library, "capacitive_load_unit", where)
    if [text_of(v) for v in load_unit] != ["1", "pf"]:
        raise DatasheetError(f"{where}: capacitive_load_unit is {load_unit}, the datasheet reads (1, pf)")
    parsed[path] = (library, digest(text))
    return parsed[path]


def operating_voltage(library, corner: str, where: str) -> float:
    for group in groups(library, "operating_conditions"):
        if group.args and text_of(group.args[0]) == corner:
            return number(attribute(group, "voltage", where), f"{where} operating_conditions voltage")
    raise DatasheetError(f"{where}: no operating_conditions ({corner})")


def slew_thresholds(library, where: str) -> dict[str, float]:
    found = {}
    for bound in ("lower", "upper"):
        rise = number(attribute(library, f"slew_{bound}_threshold_pct_rise", where), where)
        fall = number(attribute(library, f"slew_{bound}_threshold_pct_fall", where), where)
        if rise != fall:
            raise DatasheetError(f"{where}: slew {bound} threshold {rise} % on a rise, {fall} % on a fall")
        found[bound] = rise
    return found


def read_view(path: Path, corner: str, name: str, entry: dict, parsed: dict[Path, tuple]) -> View:
    library, checksum = parse(path, corner, parsed)
    where = f"{path.as_posix()}: {name}"
    found = [c for c in groups(library, "cell") if c.args and text_of(c.args[0]) == name]
    if len(found) != 1:
        raise DatasheetError(f"{path.as_posix()}: {'no' if not found else 'more than one'} cell {name}")
    cell = found[0]
    if groups(cell, "ff"):
        return read_flop_view(path, corner, name, entry, library, checksum, cell)
    ports = entry["ports"]
    first = ports.index("VGND")
    inputs, outputs = ports[:first], ports[first + 4:]

    # pins
    directions, capacitance, functions, limits = {}, {}, {}, {}
    arcs: dict[tuple[str, str, str], dict[str, Table]] = {}
    power: dict[tuple[str, str], dict[str, Table]] = {}
    for pin in groups(cell, "pin"):
        pin_name = text_of(pin.args[0])
        at = f"{where} pin {pin_name}"
        directions[pin_name] = text_of(attribute(pin, "direction", at))
        if directions[pin_name] == "input":
            capacitance[pin_name] = (number(attribute(pin, "rise_capacitance", at), f"{at} rise_capacitance"),
                                     number(attribute(pin, "fall_capacitance", at), f"{at} fall_capacitance"))
            continue
        functions[pin_name] = text_of(attribute(pin, "function", at))
        limits[pin_name] = number(attribute(pin, "max_capacitance", at), f"{at} max_capacitance")
        for timing in groups(pin, "timing"):
            related = text_of(attribute(timing, "related_pin", at))
            sense = text_of(attribute(timing, "timing_sense", f"{at} timing from {related}"))
            key = (related, pin_name, sense)
            if key in arcs:
                raise DatasheetError(f"{where}: two timing groups from {related} to {pin_name} ({sense})")
            arcs[key] = {}
            for kind in TIMING_KINDS:
                tables = groups(timing, kind)
                what = f"{where} {related} to {pin_name} ({sense}) {kind}"
                if len(tables) != 1:
                    raise DatasheetError(f"{what}: {len(tables)} tables")
                arcs[key][kind] = table(tables[0], what)
        for internal in groups(pin, "internal_power"):
            related = text_of(attribute(internal, "related_pin", f"{at} internal_power"))
            if (related, pin_name) in power:
                raise DatasheetError(f"{where}: two internal_power groups from {related} to {pin_name}")
            power[(related, pin_name)] = {}
            for kind in POWER_KINDS:
                tables = groups(internal, kind)
                what = f"{where} {related} to {pin_name} {kind}"
                if len(tables) != 1:
                    raise DatasheetError(f"{what}: {len(tables)} tables")
                power[(related, pin_name)][kind] = table(tables[0], what)
    check_pins(where, entry, directions, functions, arcs, power)

    # one index for every table
    every = [t for kinds in list(arcs.values()) + list(power.values()) for t in kinds.values()]
    slews, loads = every[0].slews, every[0].loads
    if any(t.slews != slews or t.loads != loads for t in every):
        raise DatasheetError(f"{where}: its tables have unequal indices")

    leakage = leakage_states(cell, where)

    return View(corner, path, checksum, operating_voltage(library, corner, path.as_posix()),
                slew_thresholds(library, path.as_posix()), number(attribute(cell, "area", where), f"{where} area"),
                leakage, directions, capacitance, functions, limits,
                {key: arcs[key] for key in sorted(arcs, key=lambda k: (outputs.index(k[1]), inputs.index(k[0]), k[2]))},
                power, slews, loads)


def worst_leakage(states: list[tuple[str, float]]) -> tuple[str, float]:
    """The state of the greatest leakage, the first listed where two are equal."""
    worst = states[0]
    for state in states[1:]:
        if state[1] > worst[1]:
            worst = state
    return worst


def check_pins(where: str, entry: dict, directions: dict, functions: dict, arcs: dict, power: dict) -> None:
    """The Liberty's pins and functions are cells.toml's, and each arc has its internal_power."""
    ports = entry["ports"]
    first = ports.index("VGND")
    inputs, outputs = ports[:first], ports[first + 4:]
    if sorted(p for p, d in directions.items() if d == "input") != sorted(inputs) or \
            sorted(p for p, d in directions.items() if d == "output") != sorted(outputs):
        raise DatasheetError(f"{where}: pins {sorted(directions)} differ from cells.toml {inputs + outputs}")
    for output in outputs:
        stated = entry["function"][output]
        if functions[output].replace(" ", "") != stated.replace(" ", ""):
            raise DatasheetError(f"{where}: {output} is {functions[output]!r}, cells.toml says {stated!r}")
    if not arcs:
        raise DatasheetError(f"{where}: no timing arcs")
    if sorted(power) != sorted({(pin, output) for pin, output, _ in arcs}):
        raise DatasheetError(f"{where}: internal_power from {sorted(power)}, timing arcs from "
                             f"{sorted({(pin, output) for pin, output, _ in arcs})}")


def leakage_states(cell, where: str) -> list[tuple[str, float]]:
    """Each leakage_power's when and value in nW; the cell's stated mean must be theirs."""
    leakage = []
    for state in groups(cell, "leakage_power"):
        when = text_of(attribute(state, "when", f"{where} leakage_power"))
        value = number(attribute(state, "value", f"{where} leakage_power"), f"{where} leakage when {when}")
        leakage.append((when, value))
    if not leakage:
        raise DatasheetError(f"{where}: no leakage_power")
    stated_mean = number(attribute(cell, "cell_leakage_power", where), f"{where} cell_leakage_power")
    if not math.isclose(mean_leakage(leakage), stated_mean, rel_tol=1e-4, abs_tol=1e-12):
        raise DatasheetError(f"{where}: cell_leakage_power {stated_mean} nW is not the mean of its states, "
                             f"{mean_leakage(leakage):g} nW")
    return leakage


def mean_leakage(states: list[tuple[str, float]]) -> float:
    return sum(value for _, value in states) / len(states)


def slower_edge(arc: dict[str, Table], point: tuple[int, int]) -> str:
    """rise or fall, whichever delay is longer at POINT; rise where they are equal."""
    rise = arc["cell_rise"].values[point[0]][point[1]]
    fall = arc["cell_fall"].values[point[0]][point[1]]
    return "fall" if fall > rise else "rise"


def read_hvt_swing(path: Path) -> tuple[dict[str, dict[str, float]], dict[str, dict[str, float]], str]:
    """From the first table of reports/swing.md: the four levels a corner with MP3 as pfet_01v8_hvt and as
    pfet_01v8, and the command line and commit that wrote the report."""
    where = path.as_posix()
    if not path.is_file():
        raise DatasheetError(f"no swing report {where}")
    lines = path.read_text().splitlines()
    made = None
    block: list[str] = []
    for line in lines:
        match = re.match(r"Command: `([^`]+)`\. Commit: ([0-9a-f]{7,40})\.", line)
        if match and made is None and not block:
            made = f"{match.group(1)}, commit {match.group(2)}"
        if line.startswith("|"):
            block.append(line)
        elif block:
            break
    if made is None:
        raise DatasheetError(f"{where}: no 'Command: ... Commit: ...' line before the first table")
    if len(block) < 3 or not re.fullmatch(r"\|(\s*:?-+:?\s*\|)+", block[1].strip()):
        raise DatasheetError(f"{where}: no first table")
    header = [cell.strip() for cell in block[0].strip().strip("|").split("|")]
    needed = ["corner", "MP3"] + list(SWING_LEVELS)
    if any(column not in header for column in needed):
        raise DatasheetError(f"{where}: the first table's columns {header} lack some of {needed}")
    found: dict[str, dict[str, dict[str, float]]] = {HVT: {}, DESIGN_MP3: {}}
    for line in block[2:]:
        row = [cell.strip() for cell in line.strip().strip("|").split("|")]
        if len(row) != len(header):
            raise DatasheetError(f"{where}: row {line!r} has {len(row)} columns, the header {len(header)}")
        corner, model = row[header.index("corner")], row[header.index("MP3")]
        if model not in found:
            raise DatasheetError(f"{where}: row {line!r}: MP3 {model!r} is neither {HVT} nor {DESIGN_MP3}")
        if corner in found[model]:
            raise DatasheetError(f"{where}: two rows for {corner} with MP3 {model}")
        levels = {}
        for column, key in SWING_LEVELS.items():
            match = re.match(r"(-?\d+\.\d+)(\s|$)", row[header.index(column)])
            if not match:
                raise DatasheetError(f"{where}: {corner} {model} {column}: {row[header.index(column)]!r} is not a "
                                     f"level in V")
            levels[key] = float(match.group(1))
        found[model][corner] = levels
    for model in found:
        missing = [c for c in CORNERS if c not in found[model]]
        if missing:
            raise DatasheetError(f"{where}: the first table has no row with MP3 {model} for {', '.join(missing)}")
    return found[HVT], found[DESIGN_MP3], made


def cell_views(name: str, entry: dict, directory: Path, parsed: dict[Path, tuple]) -> dict[str, View]:
    if "library" not in entry:
        raise DatasheetError(f"cells.toml: [{name}] has no library")
    views = {corner: read_view(liberty_path(directory, entry["library"], corner), corner, name, entry, parsed)
             for corner in CORNERS}
    first = views[CORNERS[0]]
    for view in views.values():
        if view.area != first.area:
            raise DatasheetError(f"{name}: area {first.area} um2 at {first.corner}, {view.area} um2 at {view.corner}")
        if sorted(view.arcs) != sorted(first.arcs):
            raise DatasheetError(f"{name}: unequal timing arcs at {first.corner} and {view.corner}")
    return views


def markdown_table(header: list[str], rows: list[list[str]]) -> list[str]:
    def line(cells_of_row: list[str]) -> str:
        return "| " + " | ".join(c.replace("|", "\\|") for c in cells_of_row) + " |"
    return [line(header), "|" + "|".join("---" for _ in header) + "|"] + [line(row) for row in rows] + [""]


def corner_columns(words: tuple[str, ...] = EDGES) -> list[str]:
    return [f"{corner} {word}" for corner in CORNERS for word in words]


def arc_name(key: tuple[str, str, str]) -> str:
    return f"{key[0]} to {key[1]}"


def swing_lines(name: str, entry: dict, views: dict[str, View], report: Path) -> list[str]:
    hvt, design, made = read_hvt_swing(report)
    stated = entry["swing"]
    for corner in CORNERS:
        for key in SWING_LEVELS.values():
            if abs(stated[corner][key] - design[corner][key]) > 0.0005:
                raise DatasheetError(f"{name} at {corner}: cells.toml {key} = {stated[corner][key]} V, "
                                     f"{report.as_posix()} says {design[corner][key]} V with MP3 {DESIGN_MP3}")
    rows = []
    for corner in CORNERS:
        levels = stated[corner]
        rows.append([corner] + [f"{levels[key]:.3f} ({hvt[corner][key]:.3f})" for key in SWING_LEVELS.values()]
                    + [f"{levels['settled_hi0_v']:.3f}", f"{levels['settled_lo1_v']:.3f}"])
    lines = ["## Output swing (V)", "",
             f"Stated in cells/cells.toml [{name}.swing]. In brackets the same level with MP3 as {HVT}, for the "
             f"record, from the first table of {report_name(report)} ({made}).", ""]
    lines += markdown_table(["corner"] + list(SWING_LEVELS) + ["settled highest 0", "settled lowest 1"], rows)

    # slew thresholds against the window
    rows = []
    for corner in CORNERS:
        view, levels = views[corner], stated[corner]
        highest0 = max(levels["d_hi0_v"], levels["bout_hi0_v"])
        lowest1 = min(levels["d_lo1_v"], levels["bout_lo1_v"])
        lower = view.thresholds["lower"] * view.voltage / 100
        upper = view.thresholds["upper"] * view.voltage / 100
        if not highest0 < lower < upper < lowest1:
            raise DatasheetError(f"{name} at {corner}: slew thresholds {lower:.3f} and {upper:.3f} V "
                                 f"({figure(view.thresholds['lower'])} and {figure(view.thresholds['upper'])} % of "
                                 f"{figure(view.voltage)} V) do not lie inside the stated swing "
                                 f"{highest0:.3f} .. {lowest1:.3f} V")
        rows.append([corner, figure(view.voltage), f"{lower:.3f} and {upper:.3f}", f"{highest0:.3f}",
                     f"{lowest1:.3f}"])
    lines += ["At every corner the Liberty's slew thresholds lie inside the stated swing: above the highest 0 and "
              "below the lowest 1 of D and BOUT.", ""]
    lines += markdown_table(["corner", "operating voltage (V)", "slew thresholds (V)", "highest 0 (V)",
                             "lowest 1 (V)"], rows)
    return lines


def report_name(path: Path) -> str:
    try:
        return path.resolve().relative_to(ROOT).as_posix()
    except ValueError:
        return path.as_posix()


def driver_lines(name: str, inputs: list[str], outputs: list[str], views: dict[str, View]) -> list[str]:
    """The stated driver of a pass cell's data pins, as each corner's Liberty gives it."""
    found = {}
    for corner in CORNERS:
        try:
            found[corner] = driven(views[corner].path.read_text(), name)
        except (OSError, LibertyError) as error:
            raise DatasheetError(f"{views[corner].path.as_posix()}: {error}") from None
    if not any(found.values()):
        return []
    kinds = {(tuple(d["pins"]), d["cell"]) if d else None for d in found.values()}
    if len(kinds) != 1 or None in kinds:
        raise DatasheetError(f"{name}: the corners' Liberty files state different drivers: {sorted(map(str, kinds))}")
    pins, cell = kinds.pop()
    if not set(pins) <= set(inputs):
        raise DatasheetError(f"{name}: driven pins {list(pins)} are not among its inputs {inputs}")
    named = " and ".join(pins)
    others = " and ".join(p for p in inputs if p not in pins)
    held = (f" The {others} arcs are late with real cells holding {named}, {cell} among them, because a held "
            f"output conducts more than its switching resistance." if others else "")
    lines = ["## Data-pin delay and its driver", "",
             f"{named} reach {' and '.join(outputs)} through a transmission gate, so their delay depends on the cell "
             f"that drives them. The tables were made with {named} each driven through the output resistance of "
             f"{cell} below, and a delay from {named} is timed from where the pin would cross 50 % with only its own "
             f"capacitance on that driver, which is where STA puts its arrival. The tables so hold the load that "
             f"the driver charges through the gate. The {named} arcs are late for a stronger driver than the stated "
             f"one and early for a weaker one, one whose delay grows by more per fF of load.{held}", ""]
    lines += markdown_table(["corner", "rising output (ohm)", "falling output (ohm)"],
                            [[c, f"{found[c]['ohms']['rise']:.0f}", f"{found[c]['ohms']['fall']:.0f}"]
                             for c in CORNERS])
    return lines


def page(name: str, entry: dict, views: dict[str, View], plot: str, report: Path = SWING_REPORT) -> str:
    ports = entry["ports"]
    first = ports.index("VGND")
    inputs, outputs = ports[:first], ports[first + 4:]
    tt = views[CORNERS[0]]
    lines = [f"# {name}", ""]
    lines += markdown_table(["item", "value"], [["style", entry["style"]], ["area", f"{tt.area:g} um2 (Liberty area)"],
                                       ["library", entry["library"]], ["kit cells compared", ", ".join(entry["kit"])]])
    lines += markdown_table(["pin", "direction", "function (Liberty)"],
                            [[p, "input", ""] for p in inputs] + [[p, "output", f"`{tt.functions[p]}`"]
                                                                  for p in outputs])

    lines += capacitance_lines(inputs, views)

    # the table point
    lines += ["## Delay, slew and energy at the table's centre", ""]
    lines += centre_lines(views, tt, inputs, outputs)

    lines += leakage_lines(views) + load_lines(entry, outputs, views)

    # special cases
    if "swing" in entry:
        lines += swing_lines(name, entry, views, report)
    lines += driver_lines(name, inputs, outputs, views)

    # plot and inputs
    slews = ", ".join(f"{figure(views[c].slews[views[c].point[0]])} ns at {c}" for c in PLOTTED)
    lines += ["## Delay against load", "", f"![{name} delay against load](delay.svg)", "",
              f"Plot file: {plot}, stored as delay.svg beside this page. One line an arc and corner, "
              f"{' and '.join(PLOTTED)}: the arc's slower edge (the longer delay at the table's centre) against "
              f"load, at the middle input slew ({slews}).", ""]
    read = f"cells/cells.toml, {report_name(report)}" if "swing" in entry else "cells/cells.toml"
    lines += inputs_lines(read, views)
    return "\n".join(lines)


def capacitance_lines(inputs: list[str], views: dict[str, View]) -> list[str]:
    lines = ["## Input capacitance (pF)", ""]
    lines += markdown_table(["pin"] + corner_columns(),
                            [[p] + [figure(c) for corner in CORNERS for c in views[corner].capacitance[p]]
                             for p in inputs])
    return lines


def centre_lines(views: dict, tt, inputs: list[str], outputs: list[str], types: dict | None = None) -> list[str]:
    """Delay, slew and energy of each arc at each corner's table point; an edge an arc lacks reads none. TYPES, where
    given, adds each arc's timing type."""
    lines = point_lines(views)

    def value(tables: dict, kind: str, corner: str) -> str:
        point = views[corner].point
        return figure(tables[kind].values[point[0]][point[1]]) if kind in tables else "none"

    for title, kinds in (("Delay (ns)", ("cell_rise", "cell_fall")),
                         ("Output slew (ns)", ("rise_transition", "fall_transition"))):
        lines += [f"### {title}", ""]
        rows = []
        for key in tt.arcs:
            rows.append([arc_name(key)] + ([types[key]] if types else []) + [key[2]] + [
                value(views[c].arcs[key], kind, c) for c in CORNERS for kind in kinds])
        lines += markdown_table(["arc"] + (["type"] if types else []) + ["sense"] + corner_columns(), rows)
    lines += ["### Energy per transition (internal_power, pJ)", ""]
    rows = []
    for key in sorted(tt.power, key=lambda k: (outputs.index(k[1]), inputs.index(k[0]))):
        rows.append([f"{key[0]} to {key[1]}"] + [value(views[c].power[key], kind, c)
                                                 for c in CORNERS for kind in POWER_KINDS])
    lines += markdown_table(["arc"] + corner_columns(), rows)
    return lines


def point_lines(views: dict[str, View]) -> list[str]:
    rows = []
    for corner in CORNERS:
        view = views[corner]
        row, column = view.point
        rows.append([corner, f"({row}, {column})", figure(view.slews[row]), figure(view.loads[column]),
                     f"{figure(view.thresholds['lower'])} to {figure(view.thresholds['upper'])}"])
    lines = ["Every figure below is read at this point of the corner's tables (index counted from 0). Rise and "
             "fall name the output's edge.", ""]
    lines += markdown_table(["corner", "index point", "input slew (ns)", "load (pF)", "slew thresholds (% of VPWR)"],
                            rows)
    return lines


def leakage_lines(views: dict[str, View]) -> list[str]:
    lines = ["## Leakage (nW)", ""]
    rows = []
    for corner in CORNERS:
        states = views[corner].leakage
        when, worst = worst_leakage(states)
        rows.append([corner, f"`{when}`", figure(worst), figure(mean_leakage(states)), str(len(states))])
    lines += markdown_table(["corner", "worst state", "worst", "mean", "states"], rows)
    return lines


def load_lines(entry: dict, outputs: list[str], views: dict[str, View]) -> list[str]:
    lines = ["## Load limit (pF)", ""]
    lines += markdown_table(["output"] + [f"{corner} max_capacitance" for corner in CORNERS],
                            [[p] + [figure(views[corner].max_capacitance[p]) for corner in CORNERS]
                             for p in outputs])
    if "max_load_pf" in entry:
        lines += [f"cells.toml max_load_pf: {figure(entry['max_load_pf'])} pF.", ""]
    return lines


def inputs_lines(read: str, views: dict[str, View]) -> list[str]:
    lines = ["## Inputs", "", f"Written by `python -m ulvane.datasheet` from {read} and the Liberty files below.", ""]
    lines += markdown_table(["corner", "Liberty file", "sha256"],
                            [[c, views[c].path.as_posix(), views[c].digest] for c in CORNERS])
    return lines


# a flop's delay arcs and the output edges each has
FLOP_EDGES = {"rising_edge": EDGES, "preset": ("rise",), "clear": ("fall",)}
FLOP_CHECKS = ("setup_rising", "hold_rising", "recovery_rising", "removal_rising", "non_seq_setup_rising",
               "non_seq_hold_rising")


@dataclasses.dataclass
class FlopView(View):
    """A flop as one corner's Liberty file gives it: besides a View's, its ff group, clock pins, arc types,
    constraint tables, pulse widths and input energy."""
    ff: dict[str, str]
    clocks: list[str]
    types: dict[tuple[str, str, str], str]
    checks: dict[tuple[str, str, str, str], Table]
    pulses: dict[tuple[str, str], tuple[list[float], list[float]]]
    input_power: dict[str, dict[str, tuple[list[float], list[float]]]]

    @property
    def check_point(self) -> tuple[int, int]:
        first = next(iter(self.checks.values()))
        return len(first.slews) // 2, len(first.loads) // 2

    @property
    def pulse_point(self) -> int:
        return len(next(iter(self.pulses.values()))[0]) // 2


def row_table(group, what: str) -> tuple[list[float], list[float]]:
    """A 1-D table: its index and its one row of values."""
    slews = numbers(attribute(group, "index_1", what)[0], f"{what} index_1")
    rows = attribute(group, "values", what)
    if len(rows) != 1:
        raise DatasheetError(f"{what}: {len(rows)} rows of values, one expected")
    values = numbers(rows[0], f"{what} values")
    if len(values) != len(slews):
        raise DatasheetError(f"{what}: {len(values)} values, index_1 has {len(slews)}")
    if any(b <= a for a, b in zip(slews, slews[1:])):
        raise DatasheetError(f"{what}: index_1 does not increase")
    return slews, values


def only_edge(arc: dict[str, Table]) -> str:
    return "rise" if "cell_rise" in arc else "fall"


def read_flop_view(path: Path, corner: str, name: str, entry: dict, library, checksum: str, cell) -> FlopView:
    where = f"{path.as_posix()}: {name}"
    ports = entry["ports"]
    first = ports.index("VGND")
    inputs, outputs = ports[:first], ports[first + 4:]
    ff_group = groups(cell, "ff")[0]
    ff = {"state": ", ".join(text_of(a) for a in ff_group.args)}
    for key in ("clocked_on", "next_state", "clear", "preset", "clear_preset_var1", "clear_preset_var2"):
        ff[key] = text_of(attribute(ff_group, key, f"{where} ff"))

    # pins
    directions, capacitance, functions, limits, clocks = {}, {}, {}, {}, []
    arcs: dict[tuple[str, str, str], dict[str, Table]] = {}
    types: dict[tuple[str, str, str], str] = {}
    power: dict[tuple[str, str], dict[str, Table]] = {}
    checks: dict[tuple[str, str, str, str], Table] = {}
    pulses: dict[tuple[str, str], tuple[list[float], list[float]]] = {}
    input_power: dict[str, dict[str, tuple[list[float], list[float]]]] = {}
    for pin in groups(cell, "pin"):
        pin_name = text_of(pin.args[0])
        at = f"{where} pin {pin_name}"
        directions[pin_name] = text_of(attribute(pin, "direction", at))
        if directions[pin_name] == "input":
            capacitance[pin_name] = (number(attribute(pin, "rise_capacitance", at), f"{at} rise_capacitance"),
                                     number(attribute(pin, "fall_capacitance", at), f"{at} fall_capacitance"))
            if pin["clock"] is not None and text_of(pin["clock"]) == "true":
                clocks.append(pin_name)
            internal = groups(pin, "internal_power")
            if len(internal) != 1:
                raise DatasheetError(f"{at}: {len(internal)} internal_power groups, one expected")
            input_power[pin_name] = {}
            for kind in POWER_KINDS:
                tables = groups(internal[0], kind)
                if len(tables) != 1:
                    raise DatasheetError(f"{at} internal_power {kind}: {len(tables)} tables")
                input_power[pin_name][kind] = row_table(tables[0], f"{at} internal_power {kind}")
            for timing in groups(pin, "timing"):
                related = text_of(attribute(timing, "related_pin", f"{at} timing"))
                kind = text_of(attribute(timing, "timing_type", f"{at} timing from {related}"))
                what = f"{where} {pin_name} {kind} from {related}"
                if kind not in FLOP_CHECKS and kind != "min_pulse_width":
                    raise DatasheetError(f"{what}: not a check this page shows")
                found_edges = [edge for edge in EDGES if groups(timing, f"{edge}_constraint")]
                if not found_edges:
                    raise DatasheetError(f"{what}: no rise_constraint or fall_constraint")
                for edge in found_edges:
                    tables = groups(timing, f"{edge}_constraint")
                    if len(tables) != 1:
                        raise DatasheetError(f"{what} {edge}_constraint: {len(tables)} tables")
                    if kind == "min_pulse_width":
                        pulses[(pin_name, edge)] = row_table(tables[0], f"{what} {edge}_constraint")
                    else:
                        if (pin_name, related, kind, edge) in checks:
                            raise DatasheetError(f"{what}: two {edge}_constraint groups")
                        checks[(pin_name, related, kind, edge)] = table(tables[0], f"{what} {edge}_constraint")
            continue
        functions[pin_name] = text_of(attribute(pin, "function", at))
        limits[pin_name] = number(attribute(pin, "max_capacitance", at), f"{at} max_capacitance")
        for timing in groups(pin, "timing"):
            related = text_of(attribute(timing, "related_pin", at))
            sense = text_of(attribute(timing, "timing_sense", f"{at} timing from {related}"))
            kind = text_of(attribute(timing, "timing_type", f"{at} timing from {related}"))
            if kind not in FLOP_EDGES:
                raise DatasheetError(f"{where} {related} to {pin_name}: timing_type {kind} is not one of "
                                     f"{', '.join(FLOP_EDGES)}")
            key = (related, pin_name, sense)
            if key in arcs:
                raise DatasheetError(f"{where}: two timing groups from {related} to {pin_name} ({sense})")
            arcs[key], types[key] = {}, kind
            for edge in EDGES:
                for table_kind in (f"cell_{edge}", f"{edge}_transition"):
                    tables = groups(timing, table_kind)
                    what = f"{where} {related} to {pin_name} ({kind}) {table_kind}"
                    if len(tables) != (1 if edge in FLOP_EDGES[kind] else 0):
                        raise DatasheetError(f"{what}: {len(tables)} tables")
                    if tables:
                        arcs[key][table_kind] = table(tables[0], what)
        for internal in groups(pin, "internal_power"):
            related = text_of(attribute(internal, "related_pin", f"{at} internal_power"))
            if (related, pin_name) in power:
                raise DatasheetError(f"{where}: two internal_power groups from {related} to {pin_name}")
            power[(related, pin_name)] = {}
            edges = {edge for key, kind in types.items() if key[:2] == (related, pin_name)
                     for edge in FLOP_EDGES[kind]}
            for kind in POWER_KINDS:
                tables = groups(internal, kind)
                what = f"{where} {related} to {pin_name} {kind}"
                if len(tables) != (1 if kind.split("_")[0] in edges else 0):
                    raise DatasheetError(f"{what}: {len(tables)} tables")
                if tables:
                    power[(related, pin_name)][kind] = table(tables[0], what)
    check_pins(where, entry, directions, functions, arcs, power)
    if not checks or not pulses:
        raise DatasheetError(f"{where}: no {'constraint tables' if not checks else 'pulse widths'}")

    # one index for the delay tables, one for the constraint tables, one for the pulse widths
    every = [t for kinds in list(arcs.values()) + list(power.values()) for t in kinds.values()]
    slews, loads = every[0].slews, every[0].loads
    if any(t.slews != slews or t.loads != loads for t in every):
        raise DatasheetError(f"{where}: its tables have unequal indices")
    square = next(iter(checks.values()))
    if any(t.slews != square.slews or t.loads != square.loads for t in checks.values()):
        raise DatasheetError(f"{where}: its constraint tables have unequal indices")
    pulse_slews = next(iter(pulses.values()))[0]
    if any(index != pulse_slews for index, _ in pulses.values()):
        raise DatasheetError(f"{where}: its pulse widths have unequal indices")

    leakage = leakage_states(cell, where)

    order = {key: (outputs.index(key[1]), inputs.index(key[0]), key[2]) for key in arcs}
    return FlopView(corner, path, checksum, operating_voltage(library, corner, path.as_posix()),
                    slew_thresholds(library, path.as_posix()), number(attribute(cell, "area", where), f"{where} area"),
                    leakage, directions, capacitance, functions, limits,
                    {key: arcs[key] for key in sorted(arcs, key=order.get)}, power, slews, loads, ff, clocks,
                    types, checks, pulses, input_power)


def flop_page(name: str, entry: dict, views: dict[str, View], plot: str) -> str:
    ports = entry["ports"]
    first = ports.index("VGND")
    inputs, outputs = ports[:first], ports[first + 4:]
    tt = views[CORNERS[0]]
    for view in views.values():
        if sorted(view.checks) != sorted(tt.checks) or sorted(view.pulses) != sorted(tt.pulses):
            raise DatasheetError(f"{name}: unequal timing checks at {tt.corner} and {view.corner}")
    lines = [f"# {name}", ""]
    lines += markdown_table(["item", "value"], [["style", entry["style"]], ["area", f"{tt.area:g} um2 (Liberty area)"],
                                       ["library", entry["library"]], ["kit cells compared", ", ".join(entry["kit"])]])
    lines += markdown_table(["pin", "direction", "function (Liberty)"],
                            [[p, "input, clock" if p in tt.clocks else "input", ""] for p in inputs] +
                            [[p, "output", f"`{tt.functions[p]}`"] for p in outputs])

    # state
    lines += ["## State", "", f"The Liberty's ff group, state ({tt.ff['state']}), as at every corner.", ""]
    lines += markdown_table(["item", "value"], [
        ["clocked_on", f"`{tt.ff['clocked_on']}`"], ["next_state", f"`{tt.ff['next_state']}`"],
        ["clear", f"`{tt.ff['clear']}`"], ["preset", f"`{tt.ff['preset']}`"],
        ["clear and preset together (clear_preset_var1, clear_preset_var2)",
         " and ".join(f"{state} {tt.ff[key]}" for state, key in zip(tt.ff["state"].split(", "),
                                                                      ("clear_preset_var1", "clear_preset_var2")))]])
    for view in views.values():
        if view.ff != tt.ff:
            raise DatasheetError(f"{name}: the ff group at {view.corner} differs from the one at {tt.corner}")
    lines += capacitance_lines(inputs, views)

    # delays
    lines += ["## Clock to output, preset and clear at the table's centre", ""]
    lines += centre_lines(views, tt, inputs, outputs, tt.types)

    # constraints
    lines += ["## Timing checks at the constraint tables' centre (ns)", ""]
    rows = []
    for corner in CORNERS:
        view = views[corner]
        row, column = view.check_point
        square = next(iter(view.checks.values()))
        rows.append([corner, f"({row}, {column})", figure(square.slews[row]), figure(square.loads[column])])
    size = next(iter(tt.checks.values()))
    lines += [f"Read at this point of the corner's {len(size.slews)} x {len(size.loads)} tables (index counted from "
              "0). The edge is the constrained pin's; the related pin's edge is its rise. A negative setup lets the "
              "pin change after that edge, a negative hold before it.", ""]
    lines += markdown_table(["corner", "index point", "related pin slew (ns)", "constrained pin slew (ns)"], rows)
    rows = []
    for key in sorted(tt.checks, key=lambda k: (inputs.index(k[0]), inputs.index(k[1]), FLOP_CHECKS.index(k[2]),
                                                EDGES.index(k[3]))):
        rows.append(list(key) + [figure(views[c].checks[key].values[views[c].check_point[0]][views[c].check_point[1]])
                                 for c in CORNERS])
    lines += markdown_table(["pin", "related pin", "check", "edge"] + list(CORNERS), rows)

    # pulse widths
    lines += ["## Minimum pulse width (ns)", ""]
    at = ", ".join(f"{figure(views[c].pulses[next(iter(views[c].pulses))][0][views[c].pulse_point])} ns at {c}"
                   for c in CORNERS)
    lines += [f"Read at index {tt.pulse_point} of the pin's slew ({at}). A high pulse is the rise_constraint, a low "
              "pulse the fall_constraint.", ""]
    rows = []
    for key in sorted(tt.pulses, key=lambda k: (inputs.index(k[0]), EDGES.index(k[1]))):
        rows.append([key[0], "high" if key[1] == "rise" else "low"] + [
            figure(views[c].pulses[key][1][views[c].pulse_point]) for c in CORNERS])
    lines += markdown_table(["pin", "pulse"] + list(CORNERS), rows)

    # input energy
    lines += ["## Input energy (internal_power of the inputs, pJ)", ""]
    lines += ["The energy of an input's edge while Q holds, at the middle of the pin's slew index.", ""]
    rows = []
    for pin in inputs:
        rows.append([pin] + [figure(views[c].input_power[pin][kind][1][len(views[c].input_power[pin][kind][0]) // 2])
                             for c in CORNERS for kind in POWER_KINDS])
    lines += markdown_table(["pin"] + corner_columns(), rows)

    lines += leakage_lines(views) + load_lines(entry, outputs, views)

    # plot and inputs
    slews = ", ".join(f"{figure(views[c].slews[views[c].point[0]])} ns at {c}" for c in PLOTTED)
    lines += ["## Delay against load", "", f"![{name} delay against load](delay.svg)", "",
              f"Plot file: {plot}, stored as delay.svg beside this page. One line an arc and corner, "
              f"{' and '.join(PLOTTED)}: the arc's slower edge (the longer delay at the table's centre), or a preset's "
              f"rise and a clear's fall, against load, at the middle input slew ({slews}).", ""]
    lines += inputs_lines("cells/cells.toml", views)
    return "\n".join(lines)


def nice_step(span: float) -> float:
    raw = span / 5
    magnitude = 10 ** math.floor(math.log10(raw))
    for multiple in (1, 2, 5, 10):
        if multiple * magnitude >= raw * (1 - 1e-9):
            return multiple * magnitude
    raise AssertionError("unreachable")


def axis(low: float, high: float) -> tuple[float, float, float, int]:
    """Rounded ends, tick step and label decimals for values from LOW to HIGH."""
    step = nice_step(max(high - min(low, 0.0), 1e-12))
    start = 0.0 if low >= 0 else math.floor(low / step) * step
    end = math.ceil(high / step - 1e-9) * step
    return start, end, step, max(0, -math.floor(math.log10(step)))


def svg(name: str, views: dict[str, View]) -> str:
    left, right, top, bottom = 80, 500, 60, 390
    series = []
    for number_of_arc, key in enumerate(views[CORNERS[0]].arcs):
        for corner in PLOTTED:
            view = views[corner]
            edge = slower_edge(view.arcs[key], view.point) if len(view.arcs[key]) == len(TIMING_KINDS) else \
                only_edge(view.arcs[key])
            data = view.arcs[key][f"cell_{edge}"]
            series.append((f"{arc_name(key)} ({key[2]}), {edge}, {corner}", COLOURS[number_of_arc % len(COLOURS)],
                           corner != PLOTTED[0], list(zip(data.loads, data.values[view.point[0]]))))
    loads = [x for *_, points in series for x, _ in points]
    delays = [y for *_, points in series for _, y in points]
    width, height = 860, max(460, top + 8 + 18 * len(series) + 20)
    x0, x1, x_step, x_decimals = axis(0.0, max(loads))
    y0, y1, y_step, y_decimals = axis(min(delays), max(delays))

    def x_of(value: float) -> float:
        return left + (value - x0) / (x1 - x0) * (right - left)

    def y_of(value: float) -> float:
        return bottom - (value - y0) / (y1 - y0) * (bottom - top)

    slews = ", ".join(f"{figure(views[c].slews[views[c].point[0]])} ns at {c}" for c in PLOTTED)
    out = ['<?xml version="1.0" encoding="UTF-8"?>',
           f'<svg xmlns="http://www.w3.org/2000/svg" version="1.1" width="{width}" height="{height}" '
           f'viewBox="0 0 {width} {height}" font-family="sans-serif" font-size="11">',
           f"<title>{escape(name)}: delay against load</title>",
           f'<rect x="0" y="0" width="{width}" height="{height}" fill="white"/>',
           f'<text x="{left}" y="24" font-size="14">{escape(name)}: delay against load, each arc\'s slower edge</text>',
           f'<text x="{left}" y="42">input slew {escape(slews)}; written by python -m ulvane.datasheet</text>']

    # axes and ticks
    out.append(f'<path d="M {left} {top} L {left} {bottom} L {right} {bottom}" fill="none" stroke="black"/>')
    for k in range(round((x1 - x0) / x_step) + 1):
        value = x0 + k * x_step
        x = x_of(value)
        out.append(f'<line x1="{x:.2f}" y1="{bottom}" x2="{x:.2f}" y2="{bottom + 5}" stroke="black"/>')
        out.append(f'<text x="{x:.2f}" y="{bottom + 18}" text-anchor="middle">{value:.{x_decimals}f}</text>')
    for k in range(round((y1 - y0) / y_step) + 1):
        value = y0 + k * y_step
        y = y_of(value)
        out.append(f'<line x1="{left - 5}" y1="{y:.2f}" x2="{left}" y2="{y:.2f}" stroke="black"/>')
        out.append(f'<line x1="{left}" y1="{y:.2f}" x2="{right}" y2="{y:.2f}" stroke="#dddddd"/>')
        out.append(f'<text x="{left - 8}" y="{y + 4:.2f}" text-anchor="end">{value:.{y_decimals}f}</text>')
    out.append(f'<text x="{(left + right) / 2:.2f}" y="{bottom + 40}" text-anchor="middle">load (pF)</text>')
    out.append(f'<text x="20" y="{(top + bottom) / 2:.2f}" text-anchor="middle" '
               f'transform="rotate(-90 20 {(top + bottom) / 2:.2f})">delay (ns)</text>')

    # one polyline an arc and corner
    for label, colour, dashed, points in series:
        dash = ' stroke-dasharray="6 3"' if dashed else ""
        text = " ".join(f"{x_of(x):.2f},{y_of(y):.2f}" for x, y in points)
        out.append(f'<polyline points="{text}" fill="none" stroke="{colour}" stroke-width="1.5"{dash}/>')
        for x, y in points:
            out.append(f'<circle cx="{x_of(x):.2f}" cy="{y_of(y):.2f}" r="2" fill="{colour}"/>')

    # legend
    for k, (label, colour, dashed, _) in enumerate(series):
        y = top + 8 + 18 * k
        dash = ' stroke-dasharray="6 3"' if dashed else ""
        out.append(f'<line x1="{right + 20}" y1="{y}" x2="{right + 50}" y2="{y}" stroke="{colour}" '
                   f'stroke-width="1.5"{dash}/>')
        out.append(f'<text x="{right + 56}" y="{y + 4}">{escape(label)}</text>')
    out += ["</svg>", ""]
    return "\n".join(out)


def write(names: list[str], directory: Path, out: Path, table: dict[str, dict] | None = None,
          report: Path = SWING_REPORT) -> list[Path]:
    table = cells.load() if table is None else table
    parsed: dict[Path, tuple] = {}
    pages = {}
    for name in names:
        if name not in table:
            raise DatasheetError(f"cells.toml: no cell {name}")
        views = cell_views(name, table[name], directory, parsed)
        plot = f"{name}.delay.svg"
        writer = flop_page(name, table[name], views, plot) if isinstance(views[CORNERS[0]], FlopView) else \
            page(name, table[name], views, plot, report)
        pages[name] = (writer, svg(name, views))
    out.mkdir(parents=True, exist_ok=True)
    written = []
    for name, (text, drawing) in pages.items():
        for path, content in ((out / f"{name}.datasheet.md", text), (out / f"{name}.delay.svg", drawing)):
            path.write_text(content)
            written.append(path)
    return written


def main(argv: list[str] | None = None) -> int:
    parser = argparse.ArgumentParser(prog="python -m ulvane.datasheet",
                                     description="each cell's datasheet page and delay plot from its Liberty files")
    parser.add_argument("cells", nargs="+", metavar="CELL")
    parser.add_argument("--lib", type=Path, required=True)
    parser.add_argument("--out", type=Path, required=True)
    args = parser.parse_args(argv)
    try:
        for path in write(args.cells, args.lib, args.out):
            print(f"wrote {path.as_posix()}")
    except (DatasheetError, cells.CellTableError, OSError) as error:
        print(f"datasheet: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
