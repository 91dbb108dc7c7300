from __future__ import annotations

import re
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
TABLE = ROOT / "cells" / "cells.toml"
SUPPLIES = ["VGND", "VNB", "VPB", "VPWR"]
SITE_UM = 0.46
HEIGHT_UM = 2.72
MODELS = {"nfet_01v8", "special_nfet_01v8", "pfet_01v8", "pfet_01v8_hvt"}
REQUIRED = {"ports": list, "function": dict, "style": str, "kit": list, "drive": int, "built": bool}
# a pass output repeats its input's edge; a restoring one drives from the rails
STAGES = ("restoring", "pass")
LIBRARIES = ("ulvane", "ulvane_gdi")
# a pass cell's data pins are characterised driven by one of these (library reference, Characterisation)
DRIVERS = ("sky130_fd_sc_hd__inv_1",)
BUILT_REQUIRED = {"sites": int, "devices": list}


USAGE = """usage: python -m ulvane.cells built | characterised | tcl CELL | check
  built      names of the built cells, one line
  characterised  names of the built cells that have a Liberty library, one line
  tcl CELL   Tcl settings for CELL's layout.tcl
  check      read the whole table; exit 1 naming a garbled entry"""


class CellTableError(ValueError):
    """cells.toml is garbled; the message names the cell and the key."""


def _on_grid(value: float) -> bool:
    return abs(value * 200 - round(value * 200)) < 1e-6


def check_cell(name: str, entry: object) -> dict:
    """Return the entry if it is whole and consistent; raise CellTableError naming what is wrong."""
    if not re.fullmatch(r"ul_[a-z0-9]+_[12]", name):
        raise CellTableError(f"cells.toml: [{name}]: a cell name is ul_<function>_<drive>")
    if not isinstance(entry, dict):
        raise CellTableError(f"cells.toml: [{name}] is not a table")
    for key, kind in REQUIRED.items():
        if key not in entry:
            raise CellTableError(f"cells.toml: [{name}] has no '{key}'")
        if not isinstance(entry[key], kind):
            raise CellTableError(f"cells.toml: [{name}].{key} must be a {kind.__name__}")
    ports = entry["ports"]
    if not all(isinstance(p, str) and re.fullmatch(r"[A-Z][A-Z0-9_]*", p) for p in ports):
        raise CellTableError(f"cells.toml: [{name}].ports: each port is an upper-case name")
    if len(set(ports)) != len(ports):
        raise CellTableError(f"cells.toml: [{name}].ports: a port is listed twice")
    supplies = [p for p in ports if p in SUPPLIES]
    if supplies != SUPPLIES:
        raise CellTableError(f"cells.toml: [{name}].ports: the supplies must be {' '.join(SUPPLIES)}, in that order")
    first = ports.index("VGND")
    inputs, outputs = ports[:first], ports[first + 4:]
    if ports[first:first + 4] != SUPPLIES or not inputs or not outputs:
        raise CellTableError(f"cells.toml: [{name}].ports: the kit's order is inputs, VGND VNB VPB VPWR, outputs")
    if sorted(entry["function"]) != sorted(outputs):
        raise CellTableError(f"cells.toml: [{name}].function: one expression for each output {outputs}")
    for out, expr in entry["function"].items():
        if not isinstance(expr, str):
            raise CellTableError(f"cells.toml: [{name}].function.{out} is not a string")
        if re.search(r"[^A-Z0-9_!&|^() ]", expr):
            raise CellTableError(f"cells.toml: [{name}].function.{out}: only ! & | ^ ( ) and names: {expr!r}")
        unknown = set(re.findall(r"[A-Z][A-Z0-9_]*", expr)) - set(inputs) - {"IQ", "IQN"}
        if unknown:
            raise CellTableError(f"cells.toml: [{name}].function.{out} names no input: {sorted(unknown)}")
    if entry["drive"] != int(name[-1]):
        raise CellTableError(f"cells.toml: [{name}].drive differs from the name's suffix")
    if entry["built"]:
        for key, kind in BUILT_REQUIRED.items():
            if not isinstance(entry.get(key), kind):
                raise CellTableError(f"cells.toml: [{name}] is built and needs '{key}' ({kind.__name__})")
        if entry["sites"] < 1:
            raise CellTableError(f"cells.toml: [{name}].sites must be at least 1")
        seen = set()
        for index, device in enumerate(entry["devices"]):
            where = f"cells.toml: [{name}].devices[{index}]"
            if not isinstance(device, dict) or set(device) != {"name", "model", "w", "l"}:
                raise CellTableError(f"{where}: needs exactly name, model, w, l")
            if device["model"] not in MODELS:
                raise CellTableError(f"{where}: model {device['model']!r} is not one of {sorted(MODELS)}")
            for key in ("w", "l"):
                value = device[key]
                if not isinstance(value, (int, float)) or value <= 0 or not _on_grid(value):
                    raise CellTableError(f"{where}: {key} = {value!r} is not a size in um on the 5 nm grid")
            if device["name"] in seen:
                raise CellTableError(f"{where}: device name {device['name']} is used twice")
            seen.add(device["name"])
    if "swing" in entry:
        check_swing(name, entry["swing"])
    if entry.get("output_stage", "restoring") not in STAGES:
        raise CellTableError(f"cells.toml: [{name}].output_stage is one of {', '.join(STAGES)}")
    if entry.get("library", "ulvane") not in LIBRARIES:
        raise CellTableError(f"cells.toml: [{name}].library is one of {', '.join(LIBRARIES)}")
    if "state_nodes" in entry:
        nodes = entry["state_nodes"]
        if not isinstance(nodes, dict) or sorted(nodes.values()) != ["!m", "!q", "m", "q"] or \
                not all(re.fullmatch(r"[a-z][a-z0-9_]*", net) for net in nodes):
            raise CellTableError(f"cells.toml: [{name}].state_nodes maps four lower-case nets to m, !m, q and !q")
    if ("driver" in entry) != ("driven" in entry):
        raise CellTableError(f"cells.toml: [{name}] needs both driver and driven, or neither")
    if "driver" in entry:
        if entry.get("output_stage") != "pass":
            raise CellTableError(f"cells.toml: [{name}].driver: only a pass cell's data pins are driven")
        if entry["driver"] not in DRIVERS:
            raise CellTableError(f"cells.toml: [{name}].driver is one of {', '.join(DRIVERS)}")
        driven = entry["driven"]
        if not isinstance(driven, list) or not driven or len(set(driven)) != len(driven) or \
                not set(driven) <= set(inputs):
            raise CellTableError(f"cells.toml: [{name}].driven lists inputs of the cell, each once")
    if "max_load_pf" in entry and not (isinstance(entry["max_load_pf"], float) and entry["max_load_pf"] > 0):
        raise CellTableError(f"cells.toml: [{name}].max_load_pf must be a positive number of pF")
    return entry


SWING_CORNERS = ("tt_025C_1v80", "ss_100C_1v60", "ff_n40C_1v95")
SWING_KEYS = ("d_hi0_v", "d_lo1_v", "bout_hi0_v", "bout_lo1_v", "settled_hi0_v", "settled_lo1_v")


def check_swing(name: str, swing: object) -> None:
    """A stated swing: the three corners, each with the six levels in V, every 0 below every 1."""
    if not isinstance(swing, dict) or sorted(swing) != sorted(SWING_CORNERS):
        raise CellTableError(f"cells.toml: [{name}.swing] needs exactly the corners {', '.join(SWING_CORNERS)}")
    for corner, levels in swing.items():
        where = f"cells.toml: [{name}.swing.{corner}]"
        if not isinstance(levels, dict) or sorted(levels) != sorted(SWING_KEYS):
            raise CellTableError(f"{where} needs exactly {', '.join(SWING_KEYS)}")
        for key, value in levels.items():
            if not isinstance(value, float) or not 0.0 <= value <= 2.0:
                raise CellTableError(f"{where}.{key} = {value!r} is not a level in V")
        if max(v for k, v in levels.items() if "hi0" in k) >= min(v for k, v in levels.items() if "lo1" in k):
            raise CellTableError(f"{where}: a highest 0 is not below every lowest 1")


def load(path: Path | None = None) -> dict[str, dict]:
    path = TABLE if path is None else path
    try:
        with open(path, "rb") as handle:
            table = tomllib.load(handle)
    except FileNotFoundError:
        raise CellTableError(f"{path}: no such file") from None
    except tomllib.TOMLDecodeError as error:
        raise CellTableError(f"{path}: not TOML: {error}") from None
    if not table:
        raise CellTableError(f"{path}: no cells")
    return {name: check_cell(name, entry) for name, entry in table.items()}


def built(table: dict[str, dict]) -> list[str]:
    """Names of the built cells, in the table's order."""
    return [name for name, entry in table.items() if entry["built"]]


def characterised(table: dict[str, dict]) -> list[str]:
    """Built cells that have a Liberty library, in the table's order."""
    return [name for name, entry in table.items() if entry["built"] and "library" in entry]


def width_um(entry: dict) -> float:
    return round(entry["sites"] * SITE_UM, 3)


def tcl(name: str, table: dict[str, dict]) -> str:
    """Tcl settings read by cells/scripts/layout.tcl before it sources the cell's layout.tcl."""
    if name not in table:
        raise CellTableError(f"cells.toml: no cell {name}")
    entry = table[name]
    if not entry["built"]:
        raise CellTableError(f"cells.toml: [{name}] is not built")
    devices = " ".join(f"{{{d['name']} {d['model']} {d['w']} {d['l']}}}" for d in entry["devices"])
    return "\n".join([
        f"# generated by python -m ulvane.cells tcl {name} from cells/cells.toml",
        f"set cell_name {name}",
        f"set cell_ports {{{' '.join(entry['ports'])}}}",
        f"set cell_sites {entry['sites']}",
        f"set cell_devices {{{devices}}}",
        "",
    ])


def main(argv: list[str]) -> int:
    try:
        table = load()
        if argv[:1] == ["built"]:
            print(" ".join(built(table)))
        elif argv[:1] == ["characterised"]:
            print(" ".join(characterised(table)))
        elif argv[:1] == ["tcl"] and len(argv) == 2:
            sys.stdout.write(tcl(argv[1], table))
        elif argv[:1] == ["check"]:
            print(f"cells.toml: {len(table)} cells, {sum(e['built'] for e in table.values())} built")
        else:
            print(USAGE, file=sys.stderr)
            return 2
    except CellTableError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
