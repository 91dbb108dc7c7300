from __future__ import annotations

import argparse
import math
import re
import sys
from pathlib import Path

from liberty.parser import parse_liberty

from ulvane import cells, logic
from ulvane.liberty import text_of

# the table's centre: input slew and load index 3 of 0 to 6
POINT = (3, 3)


class VerilogError(ValueError):
    """A Verilog view can't be written from the Liberty; the message names the cell and the pin."""



def read(path: Path):
    try:
        return parse_liberty(path.read_text())
    except Exception as error:
        raise VerilogError(f"{path}: not Liberty: {error}") from None


def table_value(group, point: tuple[int, int], what: str) -> float:
    values = group.get_array("values")
    if values.shape[0] <= point[0] or values.shape[1] <= point[1]:
        raise VerilogError(f"{what}: a {values.shape[0]} x {values.shape[1]} table has no point {point}")
    value = float(values[point[0]][point[1]])
    if not math.isfinite(value):
        raise VerilogError(f"{what}: {value} at {point}")
    return value


def index(group, name: str) -> list[float]:
    return [float(v) for v in group.get_array(name).flatten()]


def delays(cell, point: tuple[int, int]) -> tuple[dict[tuple[str, str], tuple[float, float]], float, float]:
    """(pin, output) to (rise, fall) in ns at POINT, the slower of each edge where two senses share a pin; and the
    point's slew and load."""
    found: dict[tuple[str, str], list[float]] = {}
    slew = load = None
    name = text_of(cell.args[0])
    for pin in cell.get_groups("pin"):
        if text_of(pin["direction"]) != "output":
            continue
        output = text_of(pin.args[0])
        for timing in pin.get_groups("timing"):
            related = text_of(timing["related_pin"])
            pair = found.setdefault((related, output), [-math.inf, -math.inf])
            for i, kind in enumerate(("cell_rise", "cell_fall")):
                table = timing.get_group(kind)
                if table is None:
                    raise VerilogError(f"{name}: {related} to {output} has no {kind}")
                pair[i] = max(pair[i], table_value(table, point, f"{name} {related} to {output} {kind}"))
                slew = index(table, "index_1")[point[0]]
                load = index(table, "index_2")[point[1]]
    if not found:
        raise VerilogError(f"{name}: no timing arcs")
    for key, (rise, fall) in found.items():
        if not (math.isfinite(rise) and math.isfinite(fall)):
            raise VerilogError(f"{name}: {key[0]} to {key[1]} lacks an edge")
    return {k: (v[0], v[1]) for k, v in found.items()}, slew, load


def expression(function: str) -> str:
    """A Liberty function as a Verilog expression: ! becomes ~."""
    logic.parse(function)
    return " ".join(function.replace("!", "~").split())


def ns(value: float) -> str:
    return f"{max(value, 0.0):.3f}"


def module(cell, entry: dict, library: Path, corner: str, point: tuple[int, int]) -> str:
    name = text_of(cell.args[0])
    ports = entry["ports"]
    first = ports.index("VGND")
    inputs, outputs, supplies = ports[:first], ports[first + 4:], ports[first:first + 4]
    arcs, slew, load = delays(cell, point)
    functions = {}
    for pin in cell.get_groups("pin"):
        if text_of(pin["direction"]) == "output":
            functions[text_of(pin.args[0])] = text_of(pin["function"])
    if sorted(functions) != sorted(outputs):
        raise VerilogError(f"{name}: Liberty outputs {sorted(functions)}, cells.toml {sorted(outputs)}")
    lines = [f"// {name}: written by python -m ulvane.verilog from {library.as_posix()}",
             f"// specify delays at {corner}, input slew {slew:g} ns, load {load:g} pF (table point {point[0]}, "
             f"{point[1]}), the slower sense where a pin has two",
             "`timescale 1ns / 1ps", "`celldefine", f"module {name} ("]
    signal = inputs + outputs
    lines += [f"    {p}," for p in signal[:-1]] + [f"    {signal[-1]}"]
    lines += ["`ifdef USE_POWER_PINS"] + [f"    , {p}" for p in supplies] + ["`endif", ");"]
    lines += [f"    input {p};" for p in inputs] + [f"    output {p};" for p in outputs]
    lines += ["`ifdef USE_POWER_PINS"] + [f"    input {p};" for p in supplies] + ["`endif", ""]
    for output in outputs:
        lines.append(f"    assign {output} = {expression(functions[output])};")
    lines += ["", "    specify"]
    for (pin, output), (rise, fall) in sorted(arcs.items(), key=lambda item: (inputs.index(item[0][0]),
                                                                               outputs.index(item[0][1]))):
        lines.append(f"        ({pin} => {output}) = ({ns(rise)}, {ns(fall)});")
    lines += ["    endspecify", "endmodule", "`endcelldefine", ""]
    return "\n".join(lines)


def write(library: Path, corner: str, out: Path, point: tuple[int, int] = POINT) -> list[Path]:
    parsed = read(library)
    table = cells.load()
    written = []
    for cell in parsed.get_groups("cell"):
        name = text_of(cell.args[0])
        if name not in table:
            raise VerilogError(f"{library}: cell {name} is not in cells.toml")
        path = out / f"{name}.v"
        out.mkdir(parents=True, exist_ok=True)
        path.write_text(module(cell, table[name], library, corner, point))
        written.append(path)
    return written


def main(argv: list[str] | None = None) -> int:
    parser = argparse.ArgumentParser(prog="python -m ulvane.verilog",
                                     description="each cell's Verilog view from a Liberty file")
    parser.add_argument("libraries", nargs="+", type=Path)
    parser.add_argument("--corner", required=True)
    parser.add_argument("--out", type=Path, default=Path("build/views"))
    args = parser.parse_args(argv)
    try:
        for library in args.libraries:
            for path in write(library, args.corner, args.out):
                print(f"wrote {path}")
    except (VerilogError, OSError) as error:
        print(f"verilog: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())


SPECIFY = re.compile(r"^\s*\((\w+)\s*=>\s*(\w+)\)\s*=\s*\(\s*([-0-9.]+)\s*,\s*([-0-9.]+)\s*\)\s*;\s*$")
STATED = re.compile(r"table point (\d+), (\d+)\)")


def misses(text: str, cell, tolerance_ns: float = 0.0005) -> list[str]:
    """Each specify delay of a Verilog view that differs from its Liberty at the table point its header states, and
    each arc that one has and the other lacks."""
    name = text_of(cell.args[0])
    stated = STATED.search(text)
    if not stated:
        return [f"{name}: the header states no table point"]
    arcs, _, _ = delays(cell, (int(stated.group(1)), int(stated.group(2))))
    found = {}
    for line in text.splitlines():
        match = SPECIFY.match(line)
        if match:
            found[(match.group(1), match.group(2))] = (float(match.group(3)), float(match.group(4)))
        elif "=>" in line:
            return [f"{name}: can't read {line.strip()!r}"]
    problems = []
    for key in sorted(set(arcs) | set(found)):
        if key not in found or key not in arcs:
            problems.append(f"{name}: {key[0]} to {key[1]} is in only one of Verilog and Liberty")
            continue
        for edge, written, table in zip(("rise", "fall"), found[key], arcs[key]):
            if abs(written - max(table, 0.0)) > tolerance_ns:
                problems.append(f"{name}: {key[0]} to {key[1]} {edge} is {written} ns, the Liberty {table:.4f} ns")
    return problems
