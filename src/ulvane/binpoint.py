from __future__ import annotations

import argparse
import dataclasses
import functools
import hashlib
import os
import re
import shlex
import shutil
import sys
from pathlib import Path

from ulvane import cells, spice, swing

DESCRIPTION = ("ul_fs_1's BIN switching point at three corners against ul_axs3_1's stated BOUT window: fills "
               "benches/bin_switch.sp, runs ngspice, writes its section at the end of the swing report.")
ROOT = cells.ROOT
CELL = "ul_fs_1"
SOURCE = swing.CELL
BENCH = ROOT / "benches" / "bin_switch.sp"
NETLIST = Path("build/extracted") / f"{CELL}.spice"
REPORT = Path("reports/swing.md")
HEADING = swing.BINPOINT_HEADING
CORNERS = swing.CORNERS
# the bench wires the copies in this order; cells.toml must agree
PORTS = ["X", "Y", "BIN", "VGND", "VNB", "VPB", "VPWR", "BOUT", "D"]
OUTPUTS = ("D", "BOUT")
COPIES = ((0, 0), (0, 1), (1, 0), (1, 1))
# the bench measures D of every copy, and BOUT where X = Y (BOUT = BIN there)
CROSSINGS = [(copy, "D") for copy in COPIES] + [((0, 0), "BOUT"), ((1, 1), "BOUT")]
PENDING = "library:receiver:ul_fs_1_bin:{corner}"
# first and last crossing of one output: equal to ngspice's 7 printed digits when it crosses once
SAME_V = 1e-6


class BinpointError(spice.SpiceError):
    """The bench could not state ul_fs_1's BIN switching point; the message says why."""


def tag(copy: tuple[int, int]) -> str:
    return f"c{copy[0]}{copy[1]}"


def label(copy: tuple[int, int], out: str) -> str:
    return f"X={copy[0]} Y={copy[1]}, {out}"


def expected_names() -> list[str]:
    """The sweep's ends, first and last crossing of six outputs, 16 end values, the end mark."""
    names = ["bin_start_v", "bin_stop_v"]
    names += [f"{out.lower()}_{tag(copy)}_{kind}" for copy, out in CROSSINGS for kind in ("cross1_v", "crosslast_v")]
    names += [f"{out.lower()}_{tag(copy)}_{end}"
              for copy in COPIES for out in OUTPUTS for end in ("bin0_v", "binvdd_v")]
    return names + ["binpoint_end"]


def cell_entry() -> dict:
    try:
        entry = cells.load()[CELL]
    except (cells.CellTableError, KeyError) as error:
        raise BinpointError(f"cells.toml: no usable [{CELL}]: {error}") from None
    if entry["ports"] != PORTS:
        raise BinpointError(f"cells.toml: [{CELL}].ports {entry['ports']} differ from the bench's {PORTS}")
    return entry


def window(corner: str) -> tuple[float, float]:
    """ul_axs3_1's stated BOUT highest 0 and lowest 1 at CORNER, from cells.toml."""
    try:
        levels = cells.load()[SOURCE]["swing"][corner]
        return levels["bout_hi0_v"], levels["bout_lo1_v"]
    except (cells.CellTableError, KeyError) as error:
        raise BinpointError(f"cells.toml: no window for {corner} in [{SOURCE}.swing]: {error}") from None


def points(values: dict[str, float], function: dict[str, str], vdd: float, where: str) -> list[tuple[float, str]]:
    """The six switching points, each with its copy and output; BinpointError when the netlist is not ul_fs_1."""
    if abs(values["bin_start_v"]) > SAME_V or abs(values["bin_stop_v"] - vdd) > SAME_V:
        raise BinpointError(f"{where}: BIN swept from {values['bin_start_v']:g} V to {values['bin_stop_v']:g} V, "
                            f"not 0 to {vdd:g} V")
    for copy in COPIES:
        for out in OUTPUTS:
            bits = []
            for bin_bit, end in ((0, "bin0_v"), (1, "binvdd_v")):
                level = values[f"{out.lower()}_{tag(copy)}_{end}"]
                bit = swing.evaluate(function[out], (*copy, bin_bit), CELL)
                if (level > vdd / 2) != bool(bit):
                    raise BinpointError(f"{where}: {out} = {level:.3f} V at X={copy[0]} Y={copy[1]} BIN={bin_bit}, "
                                        f"where {out} = {function[out]} is {bit}: the netlist is not {CELL}")
                bits.append(bit)
            if (bits[0] != bits[1]) != ((copy, out) in CROSSINGS):
                raise BinpointError(f"{where}: cells.toml's {out} = {function[out]} "
                                    + ("switches" if bits[0] != bits[1] else "does not switch")
                                    + f" with BIN at X={copy[0]} Y={copy[1]}, and the bench disagrees")
    found = []
    for copy, out in CROSSINGS:
        first, last = (values[f"{out.lower()}_{tag(copy)}_{kind}"] for kind in ("cross1_v", "crosslast_v"))
        if abs(first - last) > SAME_V:
            raise BinpointError(f"{where}: {out} at X={copy[0]} Y={copy[1]} crosses VDD/2 more than once, first at "
                                f"BIN = {first:.4f} V, last at {last:.4f} V")
        found.append((first, label(copy, out)))
    return found


@dataclasses.dataclass(frozen=True)
class Verdict:
    corner: str
    hi0: float
    lo1: float
    lowest: tuple[float, str]
    highest: tuple[float, str]

    @property
    def below(self) -> float:
        return self.lowest[0] - self.hi0

    @property
    def above(self) -> float:
        return self.lo1 - self.highest[0]

    @property
    def text(self) -> str:
        sides = [side for side, margin in (("below", self.below), ("above", self.above)) if margin <= 0]
        return "miss " + " and ".join(sides) if sides else "inside"

    @property
    def reason(self) -> str:
        """Why a miss needs its signoff/pending row, or '' when inside."""
        parts = []
        if self.below <= 0:
            parts.append(f"lowest {swing.volts(self.lowest[0])} V ({self.lowest[1]}) is not above {SOURCE}'s BOUT "
                         f"highest 0, {swing.volts(self.hi0)} V, so a weak 0 on BIN may read as 1")
        if self.above <= 0:
            parts.append(f"highest {swing.volts(self.highest[0])} V ({self.highest[1]}) is not below {SOURCE}'s "
                         f"BOUT lowest 1, {swing.volts(self.lo1)} V, so a weak 1 on BIN may read as 0")
        if not parts:
            return ""
        return f"{CELL}'s BIN switching point at {self.corner}: " + "; ".join(parts) + " (reports/swing.md)"


def judge(corner: str, found: list[tuple[float, str]], hi0: float, lo1: float) -> Verdict:
    return Verdict(corner, hi0, lo1, swing.lowest(found), swing.highest(found))


@dataclasses.dataclass
class Run:
    corner: str
    folder: Path
    deck: spice.Deck
    seconds: float = 0.0
    points: list[tuple[float, str]] = dataclasses.field(default_factory=list)


def fields(corner: str, pdk_root: Path) -> dict[str, str]:
    """The values of benches/bin_switch.sp's @FIELD@s at CORNER; the netlist sits beside the deck."""
    section, vdd, temp = CORNERS[corner]
    return {"LIB": str(pdk_root / swing.MODELS), "CORNER": section, "NETLIST": "netlist.spice",
            "TEMP": f"{temp:g}", "VDD": f"{vdd:g}"}


def prepare(run_dir: Path, corner: str, netlist: str, pdk_root: Path) -> Run:
    """A fresh RUN_DIR/CORNER with netlist.spice, and the filled deck that spice.run writes as bin_switch.sp."""
    folder = run_dir / corner
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    (folder / "netlist.spice").write_text(netlist)
    try:
        template = BENCH.read_text()
    except OSError as error:
        raise BinpointError(f"{BENCH}: {error}") from None
    text = spice.fill(template, fields(corner, pdk_root), BENCH.name)
    return Run(corner, folder, spice.Deck(text, expected_names(), BENCH.name))


def simulate(run: Run, ngspice: str, function: dict[str, str], timeout: float) -> Run:
    where = f"{run.corner} ({run.folder})"
    result = spice.run(run.folder, run.deck, timeout, ngspice=ngspice, where=where)
    run.seconds = result.seconds
    run.points = points(result.values, function, CORNERS[run.corner][1], where)
    return run


def run_all(args: argparse.Namespace) -> tuple[list[Run], str]:
    """One run per corner; returns them in CORNERS order with the netlist's sha256 (12 digits)."""
    entry = cell_entry()
    if args.jobs < 1:
        raise BinpointError("-j must be at least 1")
    try:
        netlist = args.netlist.read_text()
    except OSError as error:
        hint = ""
        if args.netlist == NETLIST:
            hint = f" (make it with: signoff extract signoff/ulvane.toml {CELL}"
            hint += ", once cells.toml has it built)" if not entry["built"] else ")"
        raise BinpointError(f"{args.netlist}: {error.strerror or error}{hint}") from None
    swing.check_ports(netlist, str(args.netlist), CELL, entry["ports"])
    digest = hashlib.sha256(netlist.encode()).hexdigest()[:12]
    ngspice = spice.find_ngspice()
    if not os.environ.get("PDK_ROOT"):
        raise BinpointError("PDK_ROOT is not set")
    pdk_root = Path(os.environ["PDK_ROOT"])
    if not (pdk_root / swing.MODELS).is_file():
        raise BinpointError(f"{pdk_root / swing.MODELS}: no such file")
    runs = [prepare(args.run_dir, corner, netlist, pdk_root) for corner in CORNERS]
    failures = spice.run_each([functools.partial(simulate, run, ngspice, entry["function"], args.timeout)
                               for run in runs], args.jobs)
    if failures:
        raise BinpointError("\n  ".join([f"{len(failures)} of {len(runs)} runs failed:", *failures]))
    return runs, digest


def section(runs: list[Run], verdicts: list[Verdict], command: str, made: str, netlist: Path, digest: str) -> str:
    lines = [HEADING, "", *swing.provenance(command, made, netlist, digest, NETLIST, CELL, "figures")]
    lines += [
        f"Bench: benches/bin_switch.sp, ngspice -b, one run per corner, set num_threads=1, gmin 1e-15, ngbehavior "
        f"{spice.BEHAVIOUR}, $PDK_ROOT/{swing.MODELS} with the corner's section.",
        f"Four copies of {CELL} with X Y at 00, 01, 10 and 11, no load; BIN swept by DC from 0 to VDD in 1 mV steps. "
        "A switching point is the BIN voltage where D of a copy crosses VDD/2, or BOUT of a copy with X = Y "
        "(BOUT = BIN there); each output crosses once. The window is "
        f"{SOURCE}'s stated BOUT swing 10 ns after the edge (cells.toml [{SOURCE}.swing]).",
        "Margin below is the lowest switching point less the highest 0; margin above is the lowest 1 less the "
        "highest switching point. A corner is inside when both are above 0.",
        "",
        "| corner | window (highest 0 .. lowest 1) | lowest switching point (copy, output) "
        "| highest switching point (copy, output) | margin below | margin above | verdict |",
        "|---|---|---|---|---|---|---|",
    ]
    v = swing.volts
    for verdict in verdicts:
        lines.append(f"| {verdict.corner} | {v(verdict.hi0)} .. {v(verdict.lo1)} "
                     f"| {v(verdict.lowest[0])} ({verdict.lowest[1]}) | {v(verdict.highest[0])} ({verdict.highest[1]}) "
                     f"| {v(verdict.below)} | {v(verdict.above)} | {verdict.text} |")
    lines += ["", "All figures in V.", ""]
    misses = [verdict for verdict in verdicts if verdict.reason]
    if misses:
        lines += ["Each miss needs its row in signoff/pending:", ""]
        lines += [f"- `{PENDING.format(corner=verdict.corner)}` {verdict.reason}" for verdict in misses]
    else:
        lines.append("No miss.")
    lines += ["", "| corner | run folder | ngspice time (s) |", "|---|---|---|"]
    lines += [f"| {run.corner} | {run.folder} | {run.seconds:.1f} |" for run in runs]
    return "\n".join(lines) + "\n"


def splice(report: str, text: str, where: str) -> str:
    """REPORT with its binpoint section (from HEADING to the end) replaced by TEXT, or TEXT appended."""
    heads = list(re.finditer(rf"^{re.escape(HEADING)}[ \t]*$", report, re.M))
    if len(heads) > 1:
        raise BinpointError(f"{where}: {len(heads)} '{HEADING}' headings; one section is kept")
    kept = report[:heads[0].start()] if heads else report
    return kept.rstrip("\n") + "\n\n" + text


def read_report(path: Path) -> str:
    try:
        return path.read_text()
    except OSError as error:
        raise BinpointError(f"{path}: {error.strerror or error} (make swing writes it)") from None


def main(argv: list[str] | None = None) -> int:
    argv = sys.argv[1:] if argv is None else argv
    parser = argparse.ArgumentParser(prog="python -m ulvane.binpoint", description=DESCRIPTION)
    parser.add_argument("--netlist", type=Path, default=NETLIST, help=f"the cell's netlist (default {NETLIST})")
    parser.add_argument("--run-dir", type=Path, default=Path("build/binpoint"), help="one folder per corner under it")
    parser.add_argument("--report", type=Path, default=REPORT, help=f"the swing report to end with the section "
                                                                     f"(default {REPORT})")
    parser.add_argument("-j", "--jobs", type=int, default=min(3, os.cpu_count() or 1), help="runs at once")
    parser.add_argument("--timeout", type=float, default=900.0, help="seconds for one ngspice run")
    args = parser.parse_args(argv)
    command = shlex.join(["python", "-m", "ulvane.binpoint", *argv])
    try:
        read_report(args.report)
        windows = {corner: window(corner) for corner in CORNERS}
        runs, digest = run_all(args)
        verdicts = [judge(run.corner, run.points, *windows[run.corner]) for run in runs]
        text = section(runs, verdicts, command, swing.commit(), args.netlist, digest)
        report = splice(read_report(args.report), text, str(args.report))
        try:
            swing.write(args.report, report)
        except OSError as error:
            raise BinpointError(f"can't write {args.report}: {error}") from None
    except spice.SpiceError as error:
        print(f"binpoint: error: {error}", file=sys.stderr)
        print("binpoint: no switching point stated", file=sys.stderr)
        return 1
    print(text, end="")
    return 0


if __name__ == "__main__":
    sys.exit(main())
