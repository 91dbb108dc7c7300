from __future__ import annotations

import argparse
import dataclasses
import hashlib
import json
import math
import os
import re
import shlex
import shutil
import sys
from pathlib import Path

from ulvane import cells, session, spice, swing

DESCRIPTION = ("ul_dfrsbq_1 against the kit's dfbbp_1, dfrtp_1 and dfstp_1 at one corner: fills benches/compare.sp, "
               "runs ngspice once, writes CORNER/flops.json")
ROOT = cells.ROOT
BENCH = ROOT / "benches" / "compare.sp"
KIT = session.KIT
# the bench's tag of each flop, its cell and its ports in the order the bench wires them
FLOPS = {
    "dfrsbq": ("ul_dfrsbq_1", ["CLK", "D", "RESET_B", "SET_B", "VGND", "VNB", "VPB", "VPWR", "Q"]),
    "dfbbp": (f"{KIT}dfbbp_1", ["CLK", "D", "RESET_B", "SET_B", "VGND", "VNB", "VPB", "VPWR", "Q", "Q_N"]),
    "dfrtp": (f"{KIT}dfrtp_1", ["CLK", "D", "RESET_B", "VGND", "VNB", "VPB", "VPWR", "Q"]),
    "dfstp": (f"{KIT}dfstp_1", ["CLK", "D", "SET_B", "VGND", "VNB", "VPB", "VPWR", "Q"]),
}
TESTS = ("setup_rise", "hold_rise", "setup_fall", "hold_fall")
# each test's tested CLK edge (ns) and whether Q rises there, as benches/compare.sp has them
EDGE_NS = {"setup_rise": 3.8, "hold_rise": 11.3, "setup_fall": 18.8, "hold_fall": 26.3}
Q_RISES = {"setup_rise": True, "hold_rise": False, "setup_fall": False, "hold_fall": True}
# the offsets (ns) the bench's timeline holds: a setup trial's D edge stays after the storing edge, a hold trial's
# before the next test's storing edge
OFFSET_RANGE_NS = {"setup": (-1.0, 1.8), "hold": (-1.2, 1.6)}
# energy windows and the leakage window (ns), as the bench's meas lines have them
WINDOWS_NS = {"q_fall": (31.5, 35.0), "clock_low": (35.5, 39.0), "q_rise": (39.9, 43.4),
              "clock_high": (43.9, 47.4), "data": (47.9, 51.4)}
LEAK_NS = (52.9, 54.4)
# the middle of the library's slew and load indexes
SLEW_NS = session.geometric(session.SLEW_LOW_NS, session.SLEW_TOP_NS)[3]
LOAD_PF = session.geometric(session.LOAD_LOW_PF, session.LOAD_TOP_PF)[3]
THRESHOLDS = {"delay_pct": 50, "lower_pct": 20, "upper_pct": 80}
# a trial passes when Q is past 50 % at the edge + MARGIN x the relaxed CLK to Q
MARGIN = 1.1
# ngspice's largest step: on probe runs of the four flops at tt, not kept, delays came within 0.5 ps and slews
# within 0.5 % of 5 ps steps
STEP = "20p"
SESSION_LIMIT_S = session.SESSION_LIMIT_S
# the deck writes its figures to FIGURES in the run folder and ends both that file and ngspice.out with END
FIGURES = "figures.txt"
END = "compare_end"
MODELS = session.MODELS


class FlopCompareError(spice.SpiceError):
    """The comparison could not state its figures; the message says where and why."""


@dataclasses.dataclass(frozen=True)
class Bracket:
    """First bounds of each search (ns), the widening step (ns) and the counts of trials."""
    setup_hi: float = 0.6
    setup_lo: float = -0.2
    hold_hi: float = 0.4
    hold_lo: float = -0.4
    widen: float = 0.4
    steps: int = 4
    halvings: int = 6

    @property
    def trials(self) -> int:
        return self.steps + self.halvings

    def check(self) -> None:
        """The first bounds in order, and every trial the bracket may ask for inside the bench's timeline."""
        if self.steps < 2 or self.halvings < 1 or not self.widen > 0:
            raise FlopCompareError(f"bracket {self}: needs at least 2 bracket steps, 1 halving and a widening step")
        for kind in ("setup", "hold"):
            hi, lo = getattr(self, f"{kind}_hi"), getattr(self, f"{kind}_lo")
            low, high = OFFSET_RANGE_NS[kind]
            # upwards from a failing first trial, or downwards from min(lo, hi - widen) after a passing one
            top, bottom = hi + (self.steps - 1) * self.widen, min(lo, hi - self.widen) - (self.steps - 2) * self.widen
            if not lo < hi:
                raise FlopCompareError(f"bracket {self}: {kind} lower bound {lo} ns not below {hi} ns")
            if top > high + 1e-9 or bottom < low - 1e-9:
                raise FlopCompareError(f"bracket {self}: {kind} trials may reach {bottom:g} to {top:g} ns, the "
                                       f"bench holds {low:g} to {high:g} ns")


BRACKET = Bracket()


@dataclasses.dataclass(frozen=True)
class Trial:
    offset_ns: float
    edge_v: float
    check_v: float
    final_v: float
    passed: bool     # as the deck called it


def search_name(test: str, tag: str) -> str:
    return f"{test}_{tag}"


def measure_names(bracket: Bracket = BRACKET) -> list[str]:
    names = []
    for tag in FLOPS:
        names += [f"{kind}_{edge}_{tag}" for kind in ("delay", "slew") for edge in ("rise", "fall")]
        names += [f"charge_{window}_{tag}" for window in WINDOWS_NS] + [f"current_leak_{tag}"]
    for test in TESTS:
        for tag in FLOPS:
            name = search_name(test, tag)
            names += [f"{key}_{name}" for key in ("relaxed", "check_time", "nopass", "overrun", "trials",
                                                  "found_pass", "found_fail", "lo", "hi")]
            for number in range(1, bracket.trials + 1):
                names += [f"{key}{number}_{name}" for key in ("ran", "offset", "edge", "check", "final", "pass")]
    return names + [END]


def check_bench(text: str, where: str = BENCH.name) -> None:
    """The bench's tested edges, energy windows and leakage window are this module's."""
    edges = {name: float(value) * 1e9 for name, value in re.findall(r"^let edge_(\w+) = (\S+)$", text, re.M)}
    if edges.keys() != EDGE_NS.keys() or any(not math.isclose(edges[k], EDGE_NS[k]) for k in EDGE_NS):
        raise FlopCompareError(f"{where}: tested edges {edges} ns, this module reads {EDGE_NS}")
    clock = re.search(r"^Vclk .*(?:\n\+.*)*", text, re.M)
    pairs = re.findall(r"\{([\d.]+)n-ramp/2\} 0 \{([\d.]+)n\+ramp/2\} \{vdd\}", clock.group() if clock else "")
    rising = {float(a) for a, b in pairs if a == b}
    if not set(EDGE_NS.values()) <= rising:
        raise FlopCompareError(f"{where}: CLK rises at {sorted(rising)} ns, not at every tested edge {EDGE_NS}")
    windows = {name: (float(a), float(b)) for name, a, b in
               re.findall(r"^ *meas tran charge_(\w+)\$cell integ i\(vdd\$cell\) from=(\S+)n to=(\S+)n$", text, re.M)}
    if windows != WINDOWS_NS:
        raise FlopCompareError(f"{where}: energy windows {windows} ns, this module reads {WINDOWS_NS}")
    leak = re.findall(r"^ *meas tran current_leak\$cell avg i\(vdd\$cell\) from=(\S+)n to=(\S+)n$", text, re.M)
    if [tuple(map(float, pair)) for pair in leak] != [LEAK_NS]:
        raise FlopCompareError(f"{where}: leakage window {leak} ns, this module reads {LEAK_NS}")


def fields(corner: session.Corner, models: str, netlists: dict[str, str], bracket: Bracket = BRACKET
           ) -> dict[str, str]:
    """The bench's fields; the corner's model section (MODELS) and the netlists sit beside the deck."""
    bracket.check()
    found = {"MODELS": models, "TEMP": f"{corner.temp:g}",
             "VDD": f"{corner.vdd:g}", "SLEW": f"{SLEW_NS:g}", "LOAD": f"{LOAD_PF:g}", "STEP": STEP,
             "SETUP_HI": f"{bracket.setup_hi:g}", "SETUP_LO": f"{bracket.setup_lo:g}",
             "HOLD_HI": f"{bracket.hold_hi:g}", "HOLD_LO": f"{bracket.hold_lo:g}", "WIDEN": f"{bracket.widen:g}",
             "BRACKET_STEPS": str(bracket.steps), "HALVINGS": str(bracket.halvings), "MARGIN": f"{MARGIN:g}"}
    found.update({f"NETLIST_{tag.upper()}": netlists[tag] for tag in FLOPS})
    return found


def flag(values: dict[str, float], name: str) -> bool:
    value = values[name]
    if value not in (0.0, 1.0):
        raise FlopCompareError(f"{name} = {value:g}, where 0 or 1 belongs")
    return value == 1.0


def captures(edge_v: float, check_v: float, final_v: float, q_rises: bool, vdd: float) -> bool:
    """Q on its starting side at the tested edge, past 50 % towards the right value at the check time, still there
    at the end of the window."""
    half, sign = vdd / 2, 1 if q_rises else -1
    return sign * (edge_v - half) < 0 and sign * (check_v - half) > 0 and sign * (final_v - half) > 0


def passes(trial: Trial, q_rises: bool, vdd: float) -> bool:
    return captures(trial.edge_v, trial.check_v, trial.final_v, q_rises, vdd)


def trials_of(values: dict[str, float], name: str, bracket: Bracket) -> list[Trial]:
    """The trials the deck ran, in order; the padding after them must be zeros."""
    ran = [flag(values, f"ran{number}_{name}") for number in range(1, bracket.trials + 1)]
    count = sum(ran)
    if ran != [True] * count + [False] * (bracket.trials - count):
        raise FlopCompareError(f"{name}: trials ran out of order: {[int(r) for r in ran]}")
    if values[f"trials_{name}"] != count:
        raise FlopCompareError(f"{name}: the deck counts {values[f'trials_{name}']:g} trials, it printed {count}")
    found = []
    for number in range(1, bracket.trials + 1):
        keys = [f"{key}{number}_{name}" for key in ("offset", "edge", "check", "final")]
        if number > count:
            if any(values[key] != 0 for key in keys) or flag(values, f"pass{number}_{name}"):
                raise FlopCompareError(f"{name}: trial {number} did not run, yet its padding is not zero")
            continue
        found.append(Trial(*(values[key] for key in keys), flag(values, f"pass{number}_{name}")))
    return found


def search(values: dict[str, float], test: str, tag: str, vdd: float, bracket: Bracket = BRACKET) -> dict:
    """One search re-checked against the criterion: the least passing offset (ns), the greatest failing one below
    it, and the relaxed CLK to Q it was judged by."""
    name = search_name(test, tag)
    kind = test.split("_")[0]
    relaxed = values[f"relaxed_{name}"]
    if not relaxed > 0:
        raise FlopCompareError(f"{name}: relaxed CLK to Q {relaxed:g} s")
    expected = EDGE_NS[test] * 1e-9 + MARGIN * relaxed
    if not math.isclose(values[f"check_time_{name}"], expected, rel_tol=1e-5):
        raise FlopCompareError(f"{name}: check time {values[f'check_time_{name}']:g} s, the edge plus {MARGIN:g} x "
                               f"the relaxed CLK to Q is {expected:g} s")
    if flag(values, f"nopass_{name}"):
        raise FlopCompareError(f"{name}: no trial passed in the {bracket.steps} bracket trials; no {kind} stated")
    if flag(values, f"overrun_{name}"):
        raise FlopCompareError(f"{name}: the search ran past its step count of {bracket.steps} bracket trials "
                               f"without a failing trial and stopped; no {kind} stated")
    trials = trials_of(values, name, bracket)
    closed = None
    for number, trial in enumerate(trials, start=1):
        mine = passes(trial, Q_RISES[test], vdd)
        if mine != trial.passed:
            raise FlopCompareError(f"{name}: trial {number} at {trial.offset_ns:g} ns: the deck calls it "
                                   f"{'a pass' if trial.passed else 'a fail'}, its levels make it "
                                   f"{'a pass' if mine else 'a fail'}")
        seen = {t.passed for t in trials[:number]}
        if closed is None and seen == {True, False}:
            closed = number
    passing = [t.offset_ns for t in trials if t.passed]
    failing = [t.offset_ns for t in trials if not t.passed]
    if not passing:
        raise FlopCompareError(f"{name}: no trial passed and the deck did not say so; no {kind} stated")
    if not failing or closed is None:
        raise FlopCompareError(f"{name}: no trial failed and the deck did not say so; no {kind} stated")
    if closed > bracket.steps or len(trials) - closed != bracket.halvings:
        raise FlopCompareError(f"{name}: {closed} trials to the bracket and {len(trials) - closed} after it, the "
                               f"search takes at most {bracket.steps} and then {bracket.halvings}")
    least, failed = min(passing), max(failing)
    if failed >= least:
        raise FlopCompareError(f"{name}: a trial at {failed:g} ns failed above one at {least:g} ns that passed")
    deck = {"found_pass": flag(values, f"found_pass_{name}"), "found_fail": flag(values, f"found_fail_{name}"),
            "hi": values[f"hi_{name}"], "lo": values[f"lo_{name}"]}
    if deck != {"found_pass": True, "found_fail": True, "hi": least, "lo": failed}:
        raise FlopCompareError(f"{name}: the deck reports the bracket {deck}, its trials give {failed:g} .. "
                               f"{least:g} ns")
    return {"ns": least, "failing_ns": failed, "relaxed_clk_to_q_ns": relaxed * 1e9,
            "trials": [dataclasses.astuple(t) for t in trials]}


def energy_fj(values: dict[str, float], window: str, tag: str, vdd: float) -> float:
    """From the copy's supply over WINDOW, less leakage over the window, in fJ."""
    start, end = WINDOWS_NS[window]
    charge = values[f"charge_{window}_{tag}"] - values[f"current_leak_{tag}"] * (end - start) * 1e-9
    return -vdd * charge * 1e15


def flop_figures(values: dict[str, float], tag: str, vdd: float, bracket: Bracket = BRACKET) -> dict:
    found = {"clk_to_q_rise_ns": values[f"delay_rise_{tag}"] * 1e9,
             "clk_to_q_fall_ns": values[f"delay_fall_{tag}"] * 1e9,
             "q_rise_slew_ns": values[f"slew_rise_{tag}"] * 1e9, "q_fall_slew_ns": values[f"slew_fall_{tag}"] * 1e9}
    searches = {test: search(values, test, tag, vdd, bracket) for test in TESTS}
    found.update({f"{test}_ns": searches[test]["ns"] for test in TESTS})
    energy = {window: energy_fj(values, window, tag, vdd) for window in WINDOWS_NS}
    found.update({"clock_energy_q_low_fj": energy["clock_low"], "clock_energy_q_high_fj": energy["clock_high"],
                  "data_energy_fj": energy["data"] / 2, "q_toggle_energy_fj": (energy["q_rise"] + energy["q_fall"]) / 2,
                  "leak_current_na": -values[f"current_leak_{tag}"] * 1e9, "searches": searches})
    for key, value in found.items():
        if key != "searches" and not math.isfinite(value):
            raise FlopCompareError(f"{FLOPS[tag][0]}: {key} = {value!r}")
    return found


def figures(values: dict[str, float], vdd: float, bracket: Bracket = BRACKET) -> dict:
    """Every flop's figures from the deck's printed values, each search re-checked; FlopCompareError otherwise."""
    if values[END] != 1:
        raise FlopCompareError(f"{END} = {values[END]:g}")
    return {FLOPS[tag][0]: flop_figures(values, tag, vdd, bracket) for tag in FLOPS}


def read_figures(path: Path, vdd: float, bracket: Bracket, where: str) -> dict:
    """The deck's figures file, parsed as ngspice output and re-checked."""
    try:
        text = path.read_text(errors="replace")
    except OSError as error:
        raise FlopCompareError(f"{where}: {path}: {error.strerror or error}") from None
    values = spice.parse(text, 0, measure_names(bracket), f"{where}, {path.name}")
    try:
        return figures(values, vdd, bracket)
    except FlopCompareError as error:
        raise FlopCompareError(f"{where}: {error}") from None


def netlist_of(extracted: Path, cell: str, ports: list[str]) -> str:
    path = extracted / f"{cell}.spice"
    try:
        text = path.read_text()
    except OSError as error:
        raise FlopCompareError(f"{path}: {error.strerror or error} (make it with: signoff extract "
                               f"signoff/ulvane.toml {cell})") from None
    swing.check_ports(text, str(path), cell, ports)
    return text


def compare(corner: session.Corner, folder: Path, extracted: Path, pdk_root: Path, command: str,
            ngspice: str | None = None, bracket: Bracket = BRACKET) -> dict:
    """One ngspice run in FOLDER (made afresh) for CORNER; the figures and where they came from."""
    if not (pdk_root / MODELS).is_file():
        raise FlopCompareError(f"{pdk_root / MODELS}: no such file")
    try:
        template = BENCH.read_text()
    except OSError as error:
        raise FlopCompareError(f"{BENCH}: {error.strerror or error}") from None
    check_bench(template)
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    models = session.models(corner, pdk_root, folder).name
    names, sources = {}, {}
    for tag, (cell, ports) in FLOPS.items():
        text = netlist_of(extracted, cell, ports)
        (folder / f"{cell}.spice").write_text(text)
        names[tag] = f"{cell}.spice"
        sources[cell] = {"netlist": str(extracted / f"{cell}.spice"),
                         "sha256": hashlib.sha256(text.encode()).hexdigest()[:12]}
    deck = spice.Deck(spice.fill(template, fields(corner, models, names, bracket), BENCH.name), (END,),
                      BENCH.name)
    where = f"flop comparison at {corner.name}"
    result = spice.run(folder, deck, SESSION_LIMIT_S, ngspice=ngspice, where=where)
    flops = read_figures(folder / FIGURES, corner.vdd, bracket, where)
    return {"corner": dataclasses.asdict(corner), "command": command, "commit": swing.commit(),
            "bench": str(BENCH.relative_to(ROOT)), "seconds": round(result.seconds, 1), "slew_ns": SLEW_NS,
            "load_pf": LOAD_PF, "thresholds": THRESHOLDS, "margin": MARGIN, "bracket": dataclasses.asdict(bracket),
            "netlists": sources, "flops": flops}


def main(argv: list[str] | None = None) -> int:
    argv = sys.argv[1:] if argv is None else argv
    parser = argparse.ArgumentParser(prog="python -m ulvane.flopcompare", description=DESCRIPTION)
    parser.add_argument("--corner", required=True)
    parser.add_argument("--out", type=Path, default=Path("build/compare"))
    parser.add_argument("--extracted", type=Path, default=Path("build/extracted"))
    args = parser.parse_args(argv)
    command = shlex.join(["python", "-m", "ulvane.flopcompare", *argv])
    pdk_root = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
    target = args.out / args.corner / "flops.json"
    try:
        if target.exists():
            target.unlink()
        corner = session.corner_named(args.corner)
        found = compare(corner, args.out / args.corner / "run", args.extracted, pdk_root, command)
        part = target.with_name(target.name + ".part")
        part.write_text(json.dumps(found, indent=1) + "\n")
        part.replace(target)
    except (spice.SpiceError, OSError) as error:
        print(f"flopcompare: error: {error}", file=sys.stderr)
        print("flopcompare: no figures stated", file=sys.stderr)
        return 1
    print(f"{args.corner}: {target} in {found['seconds']} s")
    return 0


if __name__ == "__main__":
    sys.exit(main())
