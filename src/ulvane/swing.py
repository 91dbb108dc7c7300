from __future__ import annotations

import argparse
import dataclasses
import functools
import hashlib
import os
import re
import shlex
import shutil
import subprocess
import sys
from pathlib import Path

from ulvane import cells, spice

DESCRIPTION = "ul_axs3_1's output swing at three corners: fills benches/swing.sp, runs ngspice, states the levels."
ROOT = cells.ROOT
CELL = "ul_axs3_1"
BENCH = ROOT / "benches" / "swing.sp"
NETLIST = Path("build/extracted") / f"{CELL}.spice"
MODELS = "sky130A/libs.tech/combined/sky130.lib.spice"
KIT_SPICE = "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
# corner: (section of the combined models, VDD in V, temperature in C)
CORNERS = {
    "tt_025C_1v80": ("tt", 1.80, 25),
    "ss_100C_1v60": ("ss", 1.60, 100),
    "ff_n40C_1v95": ("ff", 1.95, -40),
}
DESIGN, RECORD = "pfet_01v8", "pfet_01v8_hvt"
VARIANTS = (DESIGN, RECORD)
PASS_PFET = "sky130_fd_pr__pfet_01v8"
# The bench wires the copies in this order; cells.toml must agree.
PORTS = ["X", "Y", "BIN", "VGND", "VNB", "VPB", "VPWR", "BOUT", "D"]
INPUTS = ("X", "Y", "BIN")
OUTPUTS = ("D", "BOUT")
TAG = {"X": "x", "Y": "y", "BIN": "b"}
EDGE_NS, READ_NS, EDGE_PS = 1.0, 11.0, 50
MODEL_TOKEN = re.compile(r"(?<![\w.=])" + PASS_PFET + r"(?!\w)", re.I)
# written by ulvane.binpoint at the end of the report; kept when this module rewrites the report
BINPOINT_HEADING = "## ul_fs_1: BIN switching point"


class SwingError(spice.SpiceError):
    """The bench could not state the swing; the message says why."""


@dataclasses.dataclass(frozen=True)
class Transition:
    start: tuple[int, int, int]  # X, Y, BIN before the edge
    pin: str                     # the input that switches

    @property
    def tag(self) -> str:
        return "c" + "".join(map(str, self.start)) + TAG[self.pin]

    @property
    def final(self) -> tuple[int, int, int]:
        index = INPUTS.index(self.pin)
        return tuple(b ^ (i == index) for i, b in enumerate(self.start))

    @property
    def label(self) -> str:
        edge = "fall" if self.start[INPUTS.index(self.pin)] else "rise"
        others = " ".join(f"{name}={bit}" for name, bit in zip(INPUTS, self.start) if name != self.pin)
        return f"{self.pin} {edge}, {others}"


STATES = [((s >> 2) & 1, (s >> 1) & 1, s & 1) for s in range(8)]
TRANSITIONS = [Transition(state, pin) for state in STATES for pin in INPUTS]


def state_label(state: tuple[int, int, int]) -> str:
    return " ".join(f"{name}={bit}" for name, bit in zip(INPUTS, state))


def state_tag(state: tuple[int, int, int]) -> str:
    return "s" + "".join(map(str, state))


def expected_names() -> list[str]:
    """Every value the bench prints: 48 levels at 10 ns, 16 settled levels, the inverter, the end mark."""
    names = [f"{out.lower()}_{t.tag}" for t in TRANSITIONS for out in OUTPUTS]
    names += [f"dc_{out.lower()}_{state_tag(s)}" for s in STATES for out in OUTPUTS]
    return names + ["inv_vm_v", "swing_end"]


def evaluate(expression: str, state: tuple[int, int, int], cell: str = CELL) -> int:
    """A Liberty expression (! & | ^, names of INPUTS) of CELL at one input state: 0 or 1."""
    values = dict(zip(INPUTS, state))

    def name(match: re.Match) -> str:
        if match.group() not in values:
            raise SwingError(f"cells.toml: [{cell}].function names {match.group()}, not an input")
        return str(values[match.group()])

    code = re.sub(r"[A-Z][A-Z0-9_]*", name, expression).replace("!", "1-")
    if not re.fullmatch(r"[01()&|^ -]+", code):
        raise SwingError(f"cells.toml: [{cell}].function {expression!r} is not a plain Liberty expression")
    return eval(code, {"__builtins__": {}}) & 1  # noqa: S307 (only 0, 1 and operators, checked above)


def cell_entry() -> dict:
    try:
        entry = cells.load()[CELL]
    except (cells.CellTableError, KeyError) as error:
        raise SwingError(f"cells.toml: no usable [{CELL}]: {error}") from None
    if entry["ports"] != PORTS:
        raise SwingError(f"cells.toml: [{CELL}].ports {entry['ports']} differ from the bench's {PORTS}")
    if "max_load_pf" not in entry:
        raise SwingError(f"cells.toml: [{CELL}] has no max_load_pf")
    return entry


def _code(line: str) -> str:
    """A SPICE line without its inline comment ($ or ; or //)."""
    return re.split(r"\s\$|;|//", line, maxsplit=1)[0]


def logical_lines(text: str) -> list[list[int]]:
    """Physical line numbers of each statement: a line and its '+' continuations; comment lines skipped."""
    groups: list[list[int]] = []
    for number, line in enumerate(text.splitlines()):
        stripped = line.strip()
        if not stripped or stripped.startswith("*"):
            continue
        if stripped.startswith("+") and groups:
            groups[-1].append(number)
        else:
            groups.append([number])
    return groups


def _statement(lines: list[str], group: list[int]) -> list[str]:
    return " ".join(_code(lines[i]).strip().lstrip("+") for i in group).split()


def check_ports(text: str, where: str, cell: str = CELL, order: list[str] = PORTS) -> None:
    """The netlist defines CELL once, with the ports in ORDER."""
    lines = text.splitlines()
    heads = [_statement(lines, g) for g in logical_lines(text)]
    found = [h for h in heads if len(h) > 1 and h[0].lower() == ".subckt" and h[1].lower() == cell]
    if len(found) != 1:
        raise SwingError(f"{where}: {len(found)} '.subckt {cell}' lines; one is needed")
    ports = [p.upper() for p in found[0][2:] if "=" not in p]
    if ports != order:
        raise SwingError(f"{where}: .subckt {cell} has ports {' '.join(ports)}; the bench needs {' '.join(order)}")


def pass_pfets(text: str) -> list[tuple[int, int]]:
    """(line, end column) of each sky130_fd_pr__pfet_01v8 model name on a device line (X or M)."""
    lines = text.splitlines()
    hits = []
    for group in logical_lines(text):
        if lines[group[0]].strip()[:1].lower() not in ("x", "m"):
            continue
        for i in group:
            hits += [(i, match.end()) for match in MODEL_TOKEN.finditer(_code(lines[i]))]
    return hits


def variant(text: str, model: str, where: str) -> str:
    """The netlist with MP3 as MODEL. The netlist must hold exactly one sky130_fd_pr__pfet_01v8 (MP3)."""
    hits = pass_pfets(text)
    if len(hits) != 1:
        raise SwingError(f"{where}: {len(hits)} {PASS_PFET} devices; MP3, the OR's pass pFET, must be the only one")
    if model == DESIGN:
        return text
    if model != RECORD:
        raise SwingError(f"no variant {model}")
    lines = text.splitlines(keepends=True)
    line, end = hits[0]
    lines[line] = lines[line][:end] + "_hvt" + lines[line][end:]
    return "".join(lines)


def highest(candidates: list[tuple[float, str]]) -> tuple[float, str]:
    """The greatest value and its label; the first listed on a tie."""
    if not candidates:
        raise SwingError("no level to pick from")
    best = candidates[0]
    for candidate in candidates[1:]:
        if candidate[0] > best[0]:
            best = candidate
    return best


def lowest(candidates: list[tuple[float, str]]) -> tuple[float, str]:
    """The least value and its label; the first listed on a tie."""
    if not candidates:
        raise SwingError("no level to pick from")
    best = candidates[0]
    for candidate in candidates[1:]:
        if candidate[0] < best[0]:
            best = candidate
    return best


def levels(values: dict[str, float], function: dict[str, str], vdd: float, where: str) -> dict:
    """Highest 0 and lowest 1 of each output at 10 ns (with the transition) and settled (with the state)."""
    result = {}
    settled: dict[int, list[tuple[float, str]]] = {0: [], 1: []}
    for out in OUTPUTS:
        key = out.lower()
        at = {bit: [(values[f"{key}_{t.tag}"], t.label) for t in TRANSITIONS if evaluate(function[out], t.final) == bit]
              for bit in (0, 1)}
        result[f"{key}_hi0"], result[f"{key}_lo1"] = highest(at[0]), lowest(at[1])
        held: dict[int, list[tuple[float, str]]] = {0: [], 1: []}
        for state in STATES:
            level, bit = values[f"dc_{key}_{state_tag(state)}"], evaluate(function[out], state)
            if (level > vdd / 2) != bool(bit):
                raise SwingError(f"{where}: settled {out} = {level:.3f} V at {state_label(state)}, where "
                                 f"{out} = {function[out]} is {bit}: the netlist is not {CELL}")
            held[bit].append((level, f"{out}, {state_label(state)}"))
            settled[bit].append((level, f"{out}, {state_label(state)}"))
        result[f"settled_{key}_hi0"], result[f"settled_{key}_lo1"] = highest(held[0]), lowest(held[1])
    result["settled_hi0"], result["settled_lo1"] = highest(settled[0]), lowest(settled[1])
    result["inv_vm"] = values["inv_vm_v"]
    return result


@dataclasses.dataclass
class Run:
    corner: str
    model: str
    folder: Path
    seconds: float = 0.0
    levels: dict = dataclasses.field(default_factory=dict)
    deck: spice.Deck | None = None


def fields(corner: str, pdk_root: Path, load_pf: float) -> dict[str, str]:
    """The values of benches/swing.sp's @FIELD@s at CORNER; the netlist sits beside the deck."""
    section, vdd, temp = CORNERS[corner]
    return {"LIB": str(pdk_root / MODELS), "CORNER": section, "KIT": str(pdk_root / KIT_SPICE),
            "NETLIST": "netlist.spice", "TEMP": f"{temp:g}", "VDD": f"{vdd:g}", "LOAD": f"{load_pf:g}"}


def prepare(run_dir: Path, corner: str, model: str, netlist: str, where: str, load_pf: float,
            pdk_root: Path) -> Run:
    """A fresh RUN_DIR/CORNER/MODEL with netlist.spice, and the filled deck that spice.run writes as swing.sp."""
    folder = run_dir / corner / model
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    (folder / "netlist.spice").write_text(variant(netlist, model, where))
    try:
        template = BENCH.read_text()
    except OSError as error:
        raise SwingError(f"{BENCH}: {error}") from None
    text = spice.fill(template, fields(corner, pdk_root, load_pf), BENCH.name)
    return Run(corner, model, folder, deck=spice.Deck(text, expected_names(), BENCH.name))


def simulate(run: Run, ngspice: str, function: dict[str, str], timeout: float) -> Run:
    where = f"{run.corner} {run.model} ({run.folder})"
    if run.deck is None:
        raise SwingError(f"{where}: no deck; swing.prepare makes it")
    result = spice.run(run.folder, run.deck, timeout, ngspice=ngspice, where=where)
    run.seconds = result.seconds
    run.levels = levels(result.values, function, CORNERS[run.corner][1], where)
    return run


def complete(runs: list[Run]) -> dict[tuple[str, str], Run]:
    """Every corner and model, once each; raises SwingError naming a missing run."""
    found = {(run.corner, run.model): run for run in runs}
    for corner in CORNERS:
        for model in VARIANTS:
            if (corner, model) not in found or not found[(corner, model)].levels:
                raise SwingError(f"no run for {corner} with MP3 as {model}")
    return found


def volts(value: float) -> str:
    rounded = round(value, 3)
    return f"{rounded if rounded else 0.0:.3f}"


def commit() -> str:
    def git(*args: str) -> subprocess.CompletedProcess | None:
        try:
            return subprocess.run(["git", *args], cwd=ROOT, capture_output=True, text=True, timeout=30)
        except (OSError, subprocess.TimeoutExpired):
            return None
    head, status = git("rev-parse", "--short", "HEAD"), git("status", "--porcelain")
    name = head.stdout.strip() if head and head.returncode == 0 and head.stdout.strip() else "none yet"
    if status is None or status.returncode != 0:
        return f"{name}, tree state unknown"
    return f"{name}, uncommitted changes" if status.stdout.strip() else name


def tables(found: dict[tuple[str, str], Run]) -> str:
    rows = [
        "At 10 ns after the edge (V); the transition that gave each level in brackets:",
        "",
        "| corner | MP3 | D highest 0 | D lowest 1 | BOUT highest 0 | BOUT lowest 1 | inv_1 switching point |",
        "|---|---|---|---|---|---|---|",
    ]
    for (corner, model), run in found.items():
        cols = [f"{volts(run.levels[k][0])} ({run.levels[k][1]})" for k in ("d_hi0", "d_lo1", "bout_hi0", "bout_lo1")]
        rows.append(f"| {corner} | {model} | " + " | ".join(cols) + f" | {volts(run.levels['inv_vm'])} |")
    rows += [
        "",
        "Settled: operating point (.op) of the 8 held input states (V), the state that gave the worst in brackets:",
        "",
        "| corner | MP3 | D highest 0 | D lowest 1 | BOUT highest 0 | BOUT lowest 1 | worst 0 | worst 1 |",
        "|---|---|---|---|---|---|---|---|",
    ]
    for (corner, model), run in found.items():
        lv = run.levels
        cols = [volts(lv[k][0]) for k in ("settled_d_hi0", "settled_d_lo1", "settled_bout_hi0", "settled_bout_lo1")]
        cols += [f"{volts(lv[k][0])} ({lv[k][1]})" for k in ("settled_hi0", "settled_lo1")]
        rows.append(f"| {corner} | {model} | " + " | ".join(cols) + " |")
    rows += ["", "| corner | MP3 | run folder | ngspice time (s) |", "|---|---|---|---|"]
    for (corner, model), run in found.items():
        rows.append(f"| {corner} | {model} | {run.folder} | {run.seconds:.1f} |")
    return "\n".join(rows) + "\n"


def toml_fragment(found: dict[tuple[str, str], Run], header: str) -> str:
    keys = {"d_hi0_v": "d_hi0", "d_lo1_v": "d_lo1", "bout_hi0_v": "bout_hi0", "bout_lo1_v": "bout_lo1",
            "settled_hi0_v": "settled_hi0", "settled_lo1_v": "settled_lo1"}
    parts = [f"# {header}"]
    for corner in CORNERS:
        lv = found[(corner, DESIGN)].levels
        parts += ["", f"[{CELL}.swing.{corner}]"] + [f"{key} = {volts(lv[name][0])}" for key, name in keys.items()]
    return "\n".join(parts) + "\n"


def provenance(command: str, made: str, netlist: Path, digest: str, default: Path, cell: str, what: str) -> list[str]:
    """The report's first lines: command, commit, netlist; a warning when the netlist is not DEFAULT."""
    lines = [
        f"Command: `{command}`. Commit: {made}.",
        f"Netlist: {netlist} (sha256 {digest}).",
    ]
    if netlist.resolve() != (ROOT / default).resolve():
        lines.append(f"This is not {default}: these {what} are not {cell}'s statement.")
    return lines


def describe(command: str, made: str, netlist: Path, digest: str, load_pf: float) -> str:
    lines = provenance(command, made, netlist, digest, NETLIST, CELL, "levels")
    lines += [
        f"Bench: benches/swing.sp, ngspice -b, one session per corner and MP3 model, set num_threads=1, gmin 1e-15,"
        f" $PDK_ROOT/{MODELS} with the corner's section.",
        f"Load {load_pf:g} pF on D and on BOUT (cells.toml max_load_pf). Inputs: ideal sources, {EDGE_PS} ps linear"
        f" edges from {EDGE_NS:.2f} ns; each copy starts at its first state's operating point; levels read at"
        f" {READ_NS:.2f} ns, 10 ns after the edge starts. 24 single-input transitions (8 states x 3 inputs).",
        "MP3 (the OR's pass pFET) as sky130_fd_pr__pfet_01v8 is the design; as pfet_01v8_hvt it is for the record.",
        "inv_1 switching point: sky130_fd_sc_hd__inv_1, DC sweep of its input in 1 mV steps, where output = input.",
    ]
    return "\n".join(lines) + "\n"


def kept_section(path: Path) -> str:
    """The report's part from BINPOINT_HEADING to its end, or '' when the report or the heading is not there."""
    try:
        text = path.read_text()
    except FileNotFoundError:
        return ""
    except OSError as error:
        raise SwingError(f"{path}: {error}") from None
    match = re.search(rf"^{re.escape(BINPOINT_HEADING)}[ \t]*$", text, re.M)
    return text[match.start():] if match else ""


def write(path: Path, text: str) -> None:
    path.parent.mkdir(parents=True, exist_ok=True)
    part = path.with_name(path.name + ".part")
    part.write_text(text)
    part.replace(path)


def main(argv: list[str] | None = None) -> int:
    argv = sys.argv[1:] if argv is None else argv
    parser = argparse.ArgumentParser(prog="python -m ulvane.swing", description=DESCRIPTION)
    parser.add_argument("--netlist", type=Path, default=NETLIST, help=f"the cell's netlist (default {NETLIST})")
    parser.add_argument("--run-dir", type=Path, default=Path("build/swing"), help="one folder per run under it")
    parser.add_argument("--report", type=Path, help="write the markdown report here (e.g. reports/swing.md)")
    parser.add_argument("-j", "--jobs", type=int, default=min(6, os.cpu_count() or 1), help="runs at once")
    parser.add_argument("--timeout", type=float, default=900.0, help="seconds for one ngspice run")
    args = parser.parse_args(argv)
    command = shlex.join(["python", "-m", "ulvane.swing", *argv])
    try:
        found, digest, load_pf = run_all(args)
        made = commit()
        header = describe(command, made, args.netlist, digest, load_pf)
        body = tables(found)
        fragment = toml_fragment(found, f"{CELL} swing, from {command}, commit {made}, netlist {args.netlist}")
        kept = kept_section(args.report) if args.report else ""
        try:
            write(args.run_dir / "swing.toml", fragment)
            if args.report:
                text = f"# {CELL}: output swing\n\n{header}\n{body}\n## For cells.toml\n\n```toml\n{fragment}```\n"
                write(args.report, text + (f"\n{kept}" if kept else ""))
        except OSError as error:
            raise SwingError(f"can't write the results: {error}") from None
    except spice.SpiceError as error:
        print(f"swing: error: {error}", file=sys.stderr)
        print("swing: no levels stated", file=sys.stderr)
        return 1
    print(f"{CELL} swing\n\n{header}\n{body}\nFor cells.toml ({args.run_dir / 'swing.toml'}):\n\n{fragment}", end="")
    return 0


def run_all(args: argparse.Namespace) -> tuple[dict[tuple[str, str], Run], str, float]:
    """The six runs; returns them with the netlist's sha256 (12 digits) and the load in pF."""
    entry = cell_entry()
    stale = args.run_dir / "swing.toml"
    if stale.exists():
        stale.unlink()
    if args.jobs < 1:
        raise SwingError("-j must be at least 1")
    ngspice = spice.find_ngspice()
    if not os.environ.get("PDK_ROOT"):
        raise SwingError("PDK_ROOT is not set")
    pdk_root = Path(os.environ["PDK_ROOT"])
    for needed in (MODELS, KIT_SPICE):
        if not (pdk_root / needed).is_file():
            raise SwingError(f"{pdk_root / needed}: no such file")
    try:
        netlist = args.netlist.read_text()
    except OSError as error:
        raise SwingError(f"{args.netlist}: {error.strerror or error}"
                         + (f" (make it with: signoff extract signoff/ulvane.toml {CELL})" if args.netlist == NETLIST
                            else "")) from None
    check_ports(netlist, str(args.netlist))
    digest = hashlib.sha256(netlist.encode()).hexdigest()[:12]
    runs = [prepare(args.run_dir, corner, model, netlist, str(args.netlist), entry["max_load_pf"], pdk_root)
            for corner in CORNERS for model in VARIANTS]
    failures = spice.run_each([functools.partial(simulate, run, ngspice, entry["function"], args.timeout)
                               for run in runs], args.jobs)
    if failures:
        raise SwingError("\n  ".join([f"{len(failures)} of {len(runs)} runs failed:", *failures]))
    return complete(runs), digest, entry["max_load_pf"]


if __name__ == "__main__":
    sys.exit(main())
