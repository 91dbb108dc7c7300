from __future__ import annotations

import argparse
import hashlib
import json
import math
import re
import sys
from pathlib import Path

from ulvane import cells, logic

SIZE = re.compile(r"^\s*SIZE\s+([0-9.]+)\s+BY\s+([0-9.]+)\s*;", re.M)
EDGES = ("rise", "fall")
PRINTED = 1e-5


class LibertyError(ValueError):
    """A table can't be written as Liberty; the message names the cell, the arc and the table."""


def text_of(value) -> str:
    """A Liberty attribute or group name as liberty-parser gives it, without its quotes."""
    return str(value).strip().strip('"')


def area_um2(lef: Path) -> float:
    found = SIZE.findall(lef.read_text())
    if len(found) != 1:
        raise LibertyError(f"{lef}: {len(found)} SIZE statements, one expected")
    width, height = map(float, found[0])
    return round(width * height, 4)


def check_index(values: list[float], what: str) -> None:
    if len(values) < 2:
        raise LibertyError(f"{what}: an index needs at least two values")
    for value in values:
        if not math.isfinite(value) or value <= 0:
            raise LibertyError(f"{what}: index value {value} is not a positive number")
    for low, high in zip(values, values[1:]):
        if not high > low:
            raise LibertyError(f"{what}: index {values} does not increase")


def check_table(table: list[list[float]], rows: int, columns: int, what: str) -> None:
    if not isinstance(table, list) or len(table) != rows or \
            any(not isinstance(row, list) or len(row) != columns for row in table):
        raise LibertyError(f"{what}: a {rows} x {columns} table expected")
    for row in table:
        for value in row:
            if not isinstance(value, (int, float)) or not math.isfinite(value):
                raise LibertyError(f"{what}: value {value!r} is not a number")


def check_row(values: list[float], count: int, what: str) -> None:
    if not isinstance(values, list) or len(values) != count or any(isinstance(v, list) for v in values):
        raise LibertyError(f"{what}: {count} values in one row expected")
    for value in values:
        if not isinstance(value, (int, float)) or not math.isfinite(value):
            raise LibertyError(f"{what}: value {value!r} is not a number")


def figure(value: float) -> str:
    return f"{value:.6g}" if value != 0 else "0"


def row_text(values: list[float]) -> str:
    return '"' + ", ".join(figure(v) for v in values) + '"'


def table_lines(kind: str, template: str, slews: list[float], loads: list[float] | None,
                values: list[list[float]] | list[float], indent: str) -> list[str]:
    lines = [f"{indent}{kind} ({template}) {{", f"{indent}  index_1 ({row_text(slews)});"]
    if loads is not None:
        lines.append(f"{indent}  index_2 ({row_text(loads)});")
        rows = [row_text(row) for row in values]
        joint = ", \\\n" + indent + "          "
        lines.append(f"{indent}  values ({joint.join(rows)});")
    else:
        lines.append(f"{indent}  values ({row_text(values)});")
    lines.append(f"{indent}}}")
    return lines


def driver_lines(name: str, found: dict) -> list[str]:
    """The stated driver of a pass cell's data pins, as a comment that the datasheet and the cross-checks read."""
    driver = found.get("driver")
    if driver is None:
        return []
    ohms = driver.get("ohms", {})
    for edge in EDGES:
        if not (isinstance(ohms.get(edge), (int, float)) and math.isfinite(ohms[edge]) and ohms[edge] > 0):
            raise LibertyError(f"{name}: the stated driver's {edge} resistance is {ohms.get(edge)!r}")
    pins = driver.get("pins") or []
    if not pins or not set(pins) <= set(found["inputs"]):
        raise LibertyError(f"{name}: the stated driver drives {pins}, not inputs of the cell")
    return [f"    /* driven: {' '.join(pins)} by {driver['cell']}, {ohms['rise']:.0f} ohm rising, "
            f"{ohms['fall']:.0f} ohm falling */"]


DRIVEN = re.compile(r"^ {4}/\* driven: ([A-Z0-9_ ]+) by (\S+), (\d+) ohm rising, (\d+) ohm falling \*/$", re.M)


def driven(text: str, name: str) -> dict | None:
    """The stated driver that the Liberty TEXT gives for cell NAME: its pins, cell and resistances; None where the
    cell has none."""
    start = text.find(f"  cell ({name}) {{")
    if start < 0:
        raise LibertyError(f"no cell {name}")
    end = text.find("\n  cell (", start + 1)
    found = DRIVEN.findall(text[start:end if end > 0 else len(text)])
    if len(found) > 1:
        raise LibertyError(f"{name}: {len(found)} stated drivers")
    if not found:
        return None
    pins, cell, rise, fall = found[0]
    return {"pins": pins.split(), "cell": cell, "ohms": {"rise": float(rise), "fall": float(fall)}}


def head_lines(name: str, found: dict, area: float) -> list[str]:
    """The cell's opening, its area and leakage."""
    leakage = found["leakage"]
    if not leakage:
        raise LibertyError(f"{name}: no leakage")
    for state in leakage:
        if not math.isfinite(state["nw"]) or state["nw"] < 0:
            raise LibertyError(f"{name}: leakage {state['nw']} nW when {state['when']}")
    lines = [f"  cell ({name}) {{", f"    area : {figure(area)};",
             f"    cell_leakage_power : {figure(sum(s['nw'] for s in leakage) / len(leakage))};"]
    for state in leakage:
        lines += ["    leakage_power () {", f'      when : "{state["when"]}";', f"      value : {figure(state['nw'])};",
                  "    }"]
    return lines


def supply_lines() -> list[str]:
    lines = []
    for pg, kind in (("VGND", "primary_ground"), ("VNB", "pwell"), ("VPB", "nwell"), ("VPWR", "primary_power")):
        lines += [f"    pg_pin ({pg}) {{", f"      pg_type : {kind};", f"      voltage_name : {pg};"]
        if kind in ("pwell", "nwell"):
            lines.append("      physical_connection : device_layer;")
        lines.append("    }")
    return lines


def capacitance_of(name: str, found: dict, pin: str) -> tuple[float, float]:
    capacitance = found["capacitance"].get(pin)
    if capacitance is None:
        raise LibertyError(f"{name}: no capacitance for {pin}")
    rise, fall = capacitance["rise_pf"], capacitance["fall_pf"]
    for value in (rise, fall):
        if not math.isfinite(value) or value <= 0:
            raise LibertyError(f"{name}: capacitance {value} pF on {pin}")
    return rise, fall


def output_lines(name: str, found: dict, output: str, loads: list[float]) -> list[str]:
    """An output pin's opening, up to its timing groups."""
    limit = found["max_capacitance_pf"][output]
    if not (math.isfinite(limit) and loads[0] <= limit <= loads[-1] * (1 + 1e-9)):
        raise LibertyError(f"{name}: max_capacitance {limit} pF on {output} lies outside the load index")
    return [f"    pin ({output}) {{", "      direction : output;",
            f'      function : "{found["function"][output]}";', f"      max_capacitance : {figure(limit)};",
            '      related_power_pin : VPWR;', '      related_ground_pin : VGND;']


def cell_lines(name: str, found: dict, area: float, corner: dict) -> list[str]:
    slews, loads = found["slews_ns"], found["loads_pf"]
    check_index(slews, f"{name} slew index")
    check_index(loads, f"{name} load index")
    template = f"{name}_7x7"
    lines = head_lines(name, found, area) + driver_lines(name, found) + supply_lines()
    arcs = found["arcs"]
    for pin in found["inputs"]:
        rise, fall = capacitance_of(name, found, pin)
        lines += [f"    pin ({pin}) {{", "      direction : input;", f"      capacitance : {figure(max(rise, fall))};",
                  f"      rise_capacitance : {figure(rise)};", f"      fall_capacitance : {figure(fall)};",
                  f"      max_transition : {figure(found['max_transition_ns'])};",
                  '      related_power_pin : VPWR;', '      related_ground_pin : VGND;', "    }"]
    for output in found["outputs"]:
        mine = [arc for arc in arcs if arc["output"] == output]
        pins_seen = {arc["pin"] for arc in mine}
        missing = set(logic.names(found["function"][output])) - pins_seen
        if missing:
            raise LibertyError(f"{name}: no arc from {sorted(missing)} to {output}")
        lines += output_lines(name, found, output, loads)
        for arc in mine:
            what = f"{name} {arc['pin']} to {output} ({arc['sense']})"
            lines += ["      timing () {", f"        related_pin : {arc['pin']};",
                      f"        timing_sense : {arc['sense']};", "        timing_type : combinational;"]
            for kind, key in (("cell_rise", "cell_rise"), ("rise_transition", "rise_transition"),
                              ("cell_fall", "cell_fall"), ("fall_transition", "fall_transition")):
                check_table(arc[key], len(slews), len(loads), f"{what} {kind}")
                lines += table_lines(kind, template, slews, loads, arc[key], "        ")
            lines.append("      }")
        for pin in [p for p in found["inputs"] if p in pins_seen]:
            from_pin = [arc for arc in mine if arc["pin"] == pin]
            lines += ["      internal_power () {", f"        related_pin : {pin};"]
            for edge in EDGES:
                tables = [arc[f"{edge}_energy"] for arc in from_pin]
                for table in tables:
                    check_table(table, len(slews), len(loads), f"{name} {pin} to {output} {edge}_power")
                merged = [[max(t[r][c] for t in tables) for c in range(len(loads))] for r in range(len(slews))]
                lines += table_lines(f"{edge}_power", f"{name}_power_7x7", slews, loads, merged, "        ")
            lines.append("      }")
        lines.append("    }")
    lines.append("  }")
    return lines


# a flop's delay arcs into its output, and the output's edges that each has
FLOP_ARCS = {"rising_edge": ("rise", "fall"), "preset": ("rise",), "clear": ("fall",)}
SENSES = ("positive_unate", "negative_unate", "non_unate")
FF_KEYS = ("state", "clocked_on", "next_state", "clear", "preset", "clear_preset_var1", "clear_preset_var2")
# the constraint groups, and the tables that each must have
CONSTRAINTS = {"setup_rising": ("rise", "fall"), "hold_rising": ("rise", "fall"), "recovery_rising": (),
               "removal_rising": (), "non_seq_setup_rising": (), "non_seq_hold_rising": (), "min_pulse_width": ()}


def need(holder: dict, key: str, what: str):
    if not isinstance(holder, dict) or key not in holder:
        raise LibertyError(f"{what}: no {key}")
    return holder[key]


def ff_lines(name: str, found: dict) -> tuple[list[str], dict]:
    ff = need(found, "ff", name)
    for key in FF_KEYS:
        need(ff, key, f"{name} ff")
    state = ff["state"]
    if not (isinstance(state, list) and len(state) == 2 and
            all(isinstance(s, str) and s.isidentifier() for s in state)):
        raise LibertyError(f"{name} ff: state {state!r} is not two names")
    for key in ("clocked_on", "next_state", "clear", "preset"):
        try:
            logic.parse(ff[key])
            unknown = set(logic.names(ff[key])) - set(found["inputs"])
        except (logic.LogicError, TypeError, AttributeError):
            raise LibertyError(f"{name} ff: {key} {ff[key]!r} is not a function") from None
        if unknown:
            raise LibertyError(f"{name} ff: {key} {ff[key]!r} names {sorted(unknown)}, not inputs")
    for key in ("clear_preset_var1", "clear_preset_var2"):
        if ff[key] not in ("L", "H", "N", "T", "X"):
            raise LibertyError(f"{name} ff: {key} is {ff[key]!r}, not one of L H N T X")
    lines = [f"    ff ({state[0]}, {state[1]}) {{", f'      clocked_on : "{ff["clocked_on"]}";',
             f'      next_state : "{ff["next_state"]}";', f'      clear : "{ff["clear"]}";',
             f'      preset : "{ff["preset"]}";', f"      clear_preset_var1 : {ff['clear_preset_var1']};",
             f"      clear_preset_var2 : {ff['clear_preset_var2']};", "    }"]
    return lines, ff


def constraint_template(name: str, constraint: dict) -> str:
    if constraint["type"] == "min_pulse_width":
        return f"{name}_pulse_{len(constraint['related_slews_ns'])}"
    return f"{name}_constraint_{len(constraint['related_slews_ns'])}x{len(constraint['constrained_slews_ns'])}"


def constraint_lines(name: str, found: dict, constraint: dict) -> list[str]:
    """One timing group of the constrained pin."""
    pin, related, kind = constraint["pin"], constraint["related"], constraint["type"]
    what = f"{name} {pin} {kind} from {related}"
    if pin not in found["inputs"] or related not in found["inputs"]:
        raise LibertyError(f"{what}: {pin} and {related} must be inputs")
    if kind not in CONSTRAINTS:
        raise LibertyError(f"{what}: {kind} is not one of {', '.join(CONSTRAINTS)}")
    if kind == "min_pulse_width" and related != pin:
        raise LibertyError(f"{what}: a pulse width is related to its own pin")
    slews = need(constraint, "related_slews_ns", what)
    check_index(slews, f"{what} related_slews_ns")
    for edge in CONSTRAINTS[kind]:
        need(constraint, f"{edge}_constraint", what)
    tables = [key for key in ("rise_constraint", "fall_constraint") if key in constraint]
    if not tables:
        raise LibertyError(f"{what}: no rise_constraint or fall_constraint")
    lines = ["      timing () {", f"        related_pin : {related};", f"        timing_type : {kind};"]
    if kind == "min_pulse_width":
        for key in tables:
            check_row(constraint[key], len(slews), f"{what} {key}")
            if any(value <= 0 for value in constraint[key]):
                raise LibertyError(f"{what} {key}: pulse widths {constraint[key]} ns, not all positive")
            lines += table_lines(key, constraint_template(name, constraint), slews, None, constraint[key],
                                 "        ")
    else:
        constrained = need(constraint, "constrained_slews_ns", what)
        check_index(constrained, f"{what} constrained_slews_ns")
        for key in tables:
            check_table(constraint[key], len(slews), len(constrained), f"{what} {key}")
            lines += table_lines(key, constraint_template(name, constraint), slews, constrained, constraint[key],
                                 "        ")
    lines.append("      }")
    return lines


def flop_arc_lines(name: str, arc: dict, slews: list[float], loads: list[float]) -> list[str]:
    for key in ("pin", "output", "type", "sense"):
        need(arc, key, f"{name} arc {arc!r:.80}")
    what = f"{name} {arc['pin']} to {arc['output']} ({arc['type']})"
    if arc["type"] not in FLOP_ARCS:
        raise LibertyError(f"{what}: {arc['type']} is not one of {', '.join(FLOP_ARCS)}")
    if arc["sense"] not in SENSES:
        raise LibertyError(f"{what}: timing_sense {arc['sense']} is not one of {', '.join(SENSES)}")
    edges = FLOP_ARCS[arc["type"]]
    for edge in EDGES:
        for key in (f"cell_{edge}", f"{edge}_transition", f"{edge}_energy"):
            if edge in edges:
                check_table(need(arc, key, what), len(slews), len(loads), f"{what} {key}")
            elif key in arc:
                raise LibertyError(f"{what}: Q does not {edge} on a {arc['type']} arc, yet {key} is given")
    lines = ["      timing () {", f"        related_pin : {arc['pin']};", f"        timing_sense : {arc['sense']};",
             f"        timing_type : {arc['type']};"]
    for edge in edges:
        for kind in (f"cell_{edge}", f"{edge}_transition"):
            lines += table_lines(kind, f"{name}_7x7", slews, loads, arc[kind], "        ")
    lines.append("      }")
    return lines


def flop_parts(name: str, found: dict, area: float) -> tuple[list[str], list[str]]:
    """A flop's own templates, besides the 7 x 7 pair, and its cell group."""
    slews, loads = need(found, "slews_ns", name), need(found, "loads_pf", name)
    check_index(slews, f"{name} slew index")
    check_index(loads, f"{name} load index")
    inputs, outputs = found["inputs"], found["outputs"]
    ff_text, ff = ff_lines(name, found)
    constraints, energy, arcs = (need(found, key, name) for key in ("constraints", "pin_energy", "arcs"))
    lines = head_lines(name, found, area) + ff_text + supply_lines()

    # inputs, their energy and constraints
    clocks = logic.names(ff["clocked_on"])
    if not isinstance(constraints, list):
        raise LibertyError(f"{name}: constraints is not a list")
    seen = set()
    for constraint in constraints:
        if not isinstance(constraint, dict):
            raise LibertyError(f"{name}: constraint {constraint!r} is not a group")
        key = tuple(need(constraint, k, f"{name} constraint {constraint!r:.80}") for k in ("pin", "related", "type"))
        if key in seen:
            raise LibertyError(f"{name} {key[0]} {key[2]} from {key[1]}: given twice")
        seen.add(key)
    for pin in inputs:
        rise, fall = capacitance_of(name, found, pin)
        lines += [f"    pin ({pin}) {{", "      direction : input;"]
        if pin in clocks:
            lines.append("      clock : true;")
        lines += [f"      capacitance : {figure(max(rise, fall))};",
                  f"      rise_capacitance : {figure(rise)};", f"      fall_capacitance : {figure(fall)};",
                  f"      max_transition : {figure(found['max_transition_ns'])};",
                  '      related_power_pin : VPWR;', '      related_ground_pin : VGND;', "      internal_power () {"]
        own = need(energy, pin, f"{name} pin_energy")
        pin_slews = need(own, "slews_ns", f"{name} {pin} pin_energy")
        check_index(pin_slews, f"{name} {pin} pin_energy slews_ns")
        for edge in EDGES:
            values = need(own, f"{edge}_pj", f"{name} {pin} pin_energy")
            check_row(values, len(pin_slews), f"{name} {pin} pin_energy {edge}_pj")
            lines += table_lines(f"{edge}_power", f"{name}_power_{len(pin_slews)}", pin_slews, None, values,
                                 "        ")
        lines.append("      }")
        for constraint in [c for c in constraints if c["pin"] == pin]:
            lines += constraint_lines(name, found, constraint)
        lines.append("    }")
    # a constraint on no input fails here
    for constraint in constraints:
        if constraint["pin"] not in inputs:
            constraint_lines(name, found, constraint)

    # outputs
    state = ff["state"]
    for arc in arcs:
        if not isinstance(arc, dict) or arc.get("output") not in outputs:
            raise LibertyError(f"{name}: arc {arc!r:.80} does not lead to an output {outputs}")
    needed = [(p, "rising_edge") for p in clocks] + [(p, "preset") for p in logic.names(ff["preset"])] + \
        [(p, "clear") for p in logic.names(ff["clear"])]
    for output in outputs:
        function = found["function"][output]
        if not set(logic.names(function)) <= set(state):
            raise LibertyError(f"{name}: {output} is {function!r}, which names more than the state {state}")
        mine = [arc for arc in arcs if arc["output"] == output]
        given = [(arc.get("pin"), arc.get("type")) for arc in mine]
        for pin, kind in needed:
            if (pin, kind) not in given:
                raise LibertyError(f"{name}: no {kind} arc from {pin} to {output}")
        for pin, kind in given:
            if (pin, kind) not in needed:
                raise LibertyError(f"{name}: a {kind} arc from {pin} to {output} is not in the ff group")
            if given.count((pin, kind)) > 1:
                raise LibertyError(f"{name}: two {kind} arcs from {pin} to {output}")
        lines += output_lines(name, found, output, loads)
        for arc in mine:
            lines += flop_arc_lines(name, arc, slews, loads)
        for pin in [p for p in inputs if p in {arc["pin"] for arc in mine}]:
            from_pin = [arc for arc in mine if arc["pin"] == pin]
            lines += ["      internal_power () {", f"        related_pin : {pin};"]
            for edge in EDGES:
                tables = [arc[f"{edge}_energy"] for arc in from_pin if edge in FLOP_ARCS[arc["type"]]]
                if tables:
                    merged = [[max(t[r][c] for t in tables) for c in range(len(loads))] for r in range(len(slews))]
                    lines += table_lines(f"{edge}_power", f"{name}_power_7x7", slews, loads, merged, "        ")
            lines.append("      }")
        lines.append("    }")
    lines.append("  }")

    # templates, one a size, each with the first index of that size
    templates = []
    for constraint in constraints:
        template = constraint_template(name, constraint)
        if f"  lu_table_template ({template}) {{" in templates:
            continue
        templates += [f"  lu_table_template ({template}) {{", "    variable_1 : related_pin_transition;"]
        if constraint["type"] != "min_pulse_width":
            templates.append("    variable_2 : constrained_pin_transition;")
        templates.append(f"    index_1 ({row_text(constraint['related_slews_ns'])});")
        if constraint["type"] != "min_pulse_width":
            templates.append(f"    index_2 ({row_text(constraint['constrained_slews_ns'])});")
        templates.append("  }")
    for pin in inputs:
        pin_slews = energy[pin]["slews_ns"]
        if f"  power_lut_template ({name}_power_{len(pin_slews)}) {{" not in templates:
            templates += [f"  power_lut_template ({name}_power_{len(pin_slews)}) {{",
                          "    variable_1 : input_transition_time;", f"    index_1 ({row_text(pin_slews)});", "  }"]
    return templates, lines


def library_text(library: str, results: dict, names: list[str], lefs: dict[str, Path], inputs: list[str],
                 source: str = "the characteriser's results") -> str:
    corner = results["corner"]
    name = f"{library}__{corner['name']}"
    chosen = {n: results["cells"][n] for n in names}
    if not chosen:
        raise LibertyError(f"{name}: no cells")
    thresholds = {tuple(sorted(c["thresholds"].items())) for c in chosen.values()}
    if len(thresholds) != 1:
        raise LibertyError(f"{name}: its cells were measured at unequal thresholds")
    limits = dict(thresholds.pop())
    lines = [f"/* {name}: written by python -m ulvane.liberty from {source},",
             f"   which python -m ulvane.characterise measured with ngspice on " + ", ".join(inputs) + " */",
             f"library ({name}) {{", "  technology (cmos);", "  delay_model : table_lookup;",
             '  time_unit : "1ns";', '  voltage_unit : "1V";', '  current_unit : "1mA";',
             '  pulling_resistance_unit : "1kohm";', '  leakage_power_unit : "1nW";',
             "  capacitive_load_unit (1, pf);", f"  nom_process : 1;", f"  nom_temperature : {figure(corner['temp'])};",
             f"  nom_voltage : {figure(corner['vdd'])};",
             f"  operating_conditions ({corner['name']}) {{", "    process : 1;",
             f"    temperature : {figure(corner['temp'])};", f"    voltage : {figure(corner['vdd'])};",
             "    tree_type : balanced_tree;", "  }", f"  default_operating_conditions : {corner['name']};",
             f"  voltage_map (VPWR, {figure(corner['vdd'])});", f"  voltage_map (VPB, {figure(corner['vdd'])});",
             "  voltage_map (VGND, 0);", "  voltage_map (VNB, 0);"]
    for edge in EDGES:
        lines += [f"  input_threshold_pct_{edge} : {figure(limits['delay_pct'])};",
                  f"  output_threshold_pct_{edge} : {figure(limits['delay_pct'])};",
                  f"  slew_lower_threshold_pct_{edge} : {figure(limits['lower_pct'])};",
                  f"  slew_upper_threshold_pct_{edge} : {figure(limits['upper_pct'])};"]
    lines += ["  slew_derate_from_library : 1;", "  default_max_transition : 1.5;",
              "  default_input_pin_cap : 0;", "  default_output_pin_cap : 0;", "  default_inout_pin_cap : 0;",
              "  default_cell_leakage_power : 0;", "  default_leakage_power_density : 0;",
              "  default_fanout_load : 1;"]
    templates, bodies = {}, []
    for cell_name, found in chosen.items():
        kind = found.get("kind", "combinational")
        if kind == "flop":
            templates[cell_name], body = flop_parts(cell_name, found, area_um2(lefs[cell_name]))
        elif kind == "combinational":
            templates[cell_name], body = [], cell_lines(cell_name, found, area_um2(lefs[cell_name]), corner)
        else:
            raise LibertyError(f"{cell_name}: kind {kind!r} is neither flop nor combinational")
        bodies += body
    for cell_name, found in chosen.items():
        for prefix, template, kind in (("", "7x7", "lu_table_template"), ("power_", "7x7", "power_lut_template")):
            lines += [f"  {kind} ({cell_name}_{prefix}{template}) {{",
                      "    variable_1 : input_net_transition;" if not prefix else
                      "    variable_1 : input_transition_time;",
                      "    variable_2 : total_output_net_capacitance;",
                      f"    index_1 ({row_text(found['slews_ns'])});", f"    index_2 ({row_text(found['loads_pf'])});",
                      "  }"]
        lines += templates[cell_name]
    lines += bodies + ["}", ""]
    return "\n".join(lines)


def shown(path: Path) -> str:
    """PATH relative to the project's root where it lies inside it."""
    try:
        return path.resolve().relative_to(cells.ROOT).as_posix()
    except ValueError:
        return path.as_posix()


def digest(path: Path) -> str:
    return hashlib.sha256(path.read_bytes()).hexdigest()[:12]


def write(results_path: Path, out: Path, extracted: Path) -> list[Path]:
    results = json.loads(results_path.read_text())
    table = cells.load()
    by_library: dict[str, list[str]] = {}
    for name in results["cells"]:
        by_library.setdefault(table[name]["library"], []).append(name)
    written = []
    for library, names in sorted(by_library.items()):
        inputs = [f"{shown(extracted / f'{n}.spice')} (sha256 {digest(extracted / f'{n}.spice')})" for n in names]
        lefs = {n: cells.ROOT / "cells" / n / f"{n}.lef" for n in names}
        text = library_text(library, results, names, lefs, inputs, shown(results_path))
        path = out / f"{library}__{results['corner']['name']}.lib"
        path.write_text(text)
        written.append(path)
    return written


def main(argv: list[str] | None = None) -> int:
    parser = argparse.ArgumentParser(prog="python -m ulvane.liberty",
                                     description="Liberty files from the characteriser's results of one corner")
    parser.add_argument("results", type=Path)
    parser.add_argument("--out", type=Path, default=Path("build/lib"))
    parser.add_argument("--extracted", type=Path, default=Path("build/extracted"))
    args = parser.parse_args(argv)
    try:
        for path in write(args.results, args.out, args.extracted):
            print(f"wrote {path}")
    except (LibertyError, OSError, KeyError, ValueError) as error:
        print(f"liberty: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())


def _interpolate(index: list[float], values: list[float], at: float) -> float:
    for i in range(1, len(index)):
        if at <= index[i]:
            share = (at - index[i - 1]) / (index[i] - index[i - 1])
            return values[i - 1] + share * (values[i] - values[i - 1])
    return values[-1]


def slew_misses(text: str) -> list[str]:
    """Output slews past the top of their table's slew index, for input slews up to the related pin's
    max_transition and loads up to the output's max_capacitance, the limits included by straight lines."""
    from liberty.parser import parse_liberty
    parsed = parse_liberty(text)
    default = parsed["default_max_transition"]
    problems = []
    for cell in parsed.get_groups("cell"):
        name = text_of(cell.args[0])
        limits = {}
        for pin in cell.get_groups("pin"):
            if text_of(pin["direction"]) == "input":
                value = pin["max_transition"] if pin["max_transition"] is not None else default
                if value is None:
                    problems.append(f"{name}: input {pin.args[0]} has no max_transition")
                    continue
                limits[text_of(pin.args[0])] = float(value)
        for pin in cell.get_groups("pin"):
            if text_of(pin["direction"]) != "output":
                continue
            output = text_of(pin.args[0])
            if pin["max_capacitance"] is None:
                problems.append(f"{name}: {output} has no max_capacitance")
                continue
            load_limit = float(pin["max_capacitance"])
            for timing in pin.get_groups("timing"):
                related = text_of(timing["related_pin"])
                if related not in limits:
                    problems.append(f"{name}: {related} to {output}: no max_transition for {related}")
                    continue
                # a flop's preset only rises its output and its clear only falls it
                kinds = {"preset": ("rise_transition",), "clear": ("fall_transition",)}.get(
                    text_of(timing["timing_type"]), ("rise_transition", "fall_transition"))
                for kind in kinds:
                    tables = timing.get_groups(kind)
                    if len(tables) != 1:
                        problems.append(f"{name}: {related} to {output} has {len(tables)} {kind} tables")
                        continue
                    table = tables[0]
                    slews = [float(v) for v in table.get_array("index_1").flatten()]
                    loads = [float(v) for v in table.get_array("index_2").flatten()]
                    values = [[float(v) for v in row] for row in table.get_array("values")]
                    slew_limit = min(limits[related], slews[-1])
                    rows = [values[i] for i, s in enumerate(slews) if s <= slew_limit]
                    if slew_limit not in slews:
                        rows.append([_interpolate(slews, [values[i][j] for i in range(len(slews))], slew_limit)
                                     for j in range(len(loads))])
                    for row in rows:
                        reach = [row[j] for j, load in enumerate(loads) if load <= load_limit]
                        if load_limit not in loads:
                            reach.append(_interpolate(loads, row, load_limit))
                        worst = max(reach)
                        # the tables hold six digits: a slew read between them is as good as that
                        if worst > slews[-1] * (1 + PRINTED):
                            problems.append(f"{name}: {related} to {output} {kind} reaches {worst:.4g} ns, past "
                                            f"the index's {slews[-1]:g} ns")
                            break
    return problems
