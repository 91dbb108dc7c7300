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
    if len(table) != rows or any(len(row) != columns for row in table):
        raise LibertyError(f"{what}: a {rows} x {columns} table expected")
    for row in table:
        for value in row:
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


def cell_lines(name: str, found: dict, area: float, corner: dict) -> list[str]:
    slews, loads = found["slews_ns"], found["loads_pf"]
    check_index(slews, f"{name} slew index")
    check_index(loads, f"{name} load index")
    template = f"{name}_7x7"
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
    for pg, kind in (("VGND", "primary_ground"), ("VNB", "pwell"), ("VPB", "nwell"), ("VPWR", "primary_power")):
        lines += [f"    pg_pin ({pg}) {{", f"      pg_type : {kind};", f"      voltage_name : {pg};"]
        if kind in ("pwell", "nwell"):
            lines.append("      physical_connection : device_layer;")
        lines.append("    }")
    arcs = found["arcs"]
    for pin in found["inputs"]:
        capacitance = found["capacitance"].get(pin)
        if capacitance is None:
            raise LibertyError(f"{name}: no capacitance for {pin}")
        rise, fall = capacitance["rise_pf"], capacitance["fall_pf"]
        for value in (rise, fall):
            if not math.isfinite(value) or value <= 0:
                raise LibertyError(f"{name}: capacitance {value} pF on {pin}")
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
        limit = found["max_capacitance_pf"][output]
        if not (math.isfinite(limit) and loads[0] <= limit <= loads[-1] * (1 + 1e-9)):
            raise LibertyError(f"{name}: max_capacitance {limit} pF on {output} lies outside the load index")
        lines += [f"    pin ({output}) {{", "      direction : output;",
                  f'      function : "{found["function"][output]}";', f"      max_capacitance : {figure(limit)};",
                  '      related_power_pin : VPWR;', '      related_ground_pin : VGND;']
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
    for cell_name, found in chosen.items():
        for prefix, template, kind in (("", "7x7", "lu_table_template"), ("power_", "7x7", "power_lut_template")):
            lines += [f"  {kind} ({cell_name}_{prefix}{template}) {{",
                      "    variable_1 : input_net_transition;" if not prefix else
                      "    variable_1 : input_transition_time;",
                      "    variable_2 : total_output_net_capacitance;",
                      f"    index_1 ({row_text(found['slews_ns'])});", f"    index_2 ({row_text(found['loads_pf'])});",
                      "  }"]
    for cell_name, found in chosen.items():
        lines += cell_lines(cell_name, found, area_um2(lefs[cell_name]), corner)
    lines += ["}", ""]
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
                for kind in ("rise_transition", "fall_transition"):
                    table = timing.get_group(kind)
                    if table is None:
                        problems.append(f"{name}: {related} to {output} has no {kind}")
                        continue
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
