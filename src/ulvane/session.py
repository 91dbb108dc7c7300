from __future__ import annotations

import dataclasses
import math
import tomllib
from pathlib import Path
from typing import Protocol

from ulvane import cells, spice

ROOT = cells.ROOT
LIMITS = ROOT / "signoff" / "ulvane.limits.toml"
MODELS = "sky130A/libs.tech/combined/sky130.lib.spice"
KIT = "sky130_fd_sc_hd__"
SLEW_LOW_NS, SLEW_TOP_NS = 0.01, 1.5
LOAD_LOW_PF, LOAD_TOP_PF = 0.0005, 0.2
POINTS = 7
# the input edge of a run starts here
START_NS = 0.1
SETTLE_FACTOR, SETTLE_MARGIN_NS = 1.3, 0.3
# gear with a truncation limit of 1: on one copy of ul_fs_1 at tt_025C_1v80 its delays came within 0.1 % of trtol
# 0.5 in a quarter less time. The flop keeps 0.5: at 1 its pin energies, differences of two integrals, moved by up
# to 54 % and its constraints by up to 6 ps
TRANSIENT_ABSTOL = "1.8e-09"
TRTOL, FLOP_TRTOL = 1.0, 0.5
# a GDI output's weak edge can cross 50 % at a few mV a ns, where a small error in its level is a large one in time:
# at trtol 1 ul_axs3_1's tables lay up to 23 % off converged runs
GDI_TRTOL = 0.003
STEPS_PER_WINDOW = 20
# leakage is read at the operating point, where currents of a few pA must converge
LEAKAGE_ABSTOL = "1e-15"
SESSION_LIMIT_S = 4 * 3600
# levels at a window's end are read just inside it: ngspice refuses a find at its last time point
END_SHARE = 0.9999
# an edge has ended when its output lies this close to the rail it moves to, as a share of VDD
DONE_SHARE = 0.05
MARK = "ulvane_mark"


class CharacteriseError(spice.SpiceError):
    """The characterisation of a corner could not finish; the message says where and why."""


@dataclasses.dataclass(frozen=True)
class Corner:
    name: str
    process: str
    vdd: float
    temp: float


@dataclasses.dataclass(frozen=True)
class Thresholds:
    delay_pct: float
    lower_pct: float
    upper_pct: float

    def ramp_ns(self, slew_ns: float) -> float:
        """The full 0 to 100 % ramp whose time between the slew thresholds is SLEW_NS."""
        return slew_ns * 100.0 / (self.upper_pct - self.lower_pct)


@dataclasses.dataclass
class Point:
    delay_ns: float
    slew_ns: float
    energy_pj: float
    scenario: int


class Group(Protocol):
    """One circuit of a corner's session and the cells it holds."""

    def labels(self) -> list[str]:
        """A name for each part of the group's control lines, in order, as the session's timing marks it."""

    def circuit(self, title: str, corner: Corner, models_file: Path) -> str:
        """The group's netlist, without .end."""

    def control(self, corner: Corner) -> tuple[list[list[str]], list[str]]:
        """The control lines of each labelled part, and the measures that must be printed."""

    def later(self, values: dict[str, float], where: str) -> list[str]:
        """Measures to read once the printed ones are known (those of picked scenarios, a search's trials)."""

    def results(self, corner: Corner, values: dict[str, float]) -> tuple[dict, dict, int]:
        """The group's cells and kit references as results.json entries, and its count of copy-transients."""


def accuracy(trtol: float) -> str:
    return f"klu method=gear reltol=1e-3 chgtol=1e-16 trtol={trtol:g} abstol={TRANSIENT_ABSTOL}"


def number(value: float) -> str:
    return f"{value:.6g}"


def geometric(low: float, high: float, count: int = POINTS) -> list[float]:
    if not (0 < low < high) or count < 2:
        raise CharacteriseError(f"an index from {low} to {high} in {count} points is not increasing")
    return [float(f"{low * (high / low) ** (i / (count - 1)):.7g}") for i in range(count)]


def corners(path: Path = LIMITS) -> list[Corner]:
    table = tomllib.loads(path.read_text())
    found = [Corner(c["name"], c["process"], float(c["vdd"]), float(c["temp"])) for c in table.get("corner", [])]
    if not found:
        raise CharacteriseError(f"{path}: no [[corner]]")
    return found


def corner_named(name: str) -> Corner:
    for corner in corners():
        if corner.name == name:
            return corner
    raise CharacteriseError(f"no corner {name} in {LIMITS.name}")


def models(corner: Corner, pdk_root: Path, folder: Path) -> Path:
    """The corner's section of the kit's model library as a file in the run folder."""
    path = (folder / f"models_{corner.process}.spice").resolve()
    path.write_text(f"* section {corner.process} of {pdk_root / MODELS}, written by ulvane.session\n"
                    + spice.model_section(pdk_root / MODELS, corner.process))
    return path


def header(title: str, corner: Corner, models_file: Path, includes: list[str], trtol: float = TRTOL) -> list[str]:
    """A circuit's first lines: models, netlists, temperature, options and vdd."""
    lines = [title, f".include {models_file}"]
    lines += [f".include {path}" for path in includes]
    lines += [f".temp {number(corner.temp)}", f".options gmin=1e-15 {accuracy(trtol)}",
              f".param vdd={number(corner.vdd)}"]
    return lines


def edge_ended(start_v: float, end_v: float, rises: bool, vdd: float, far_v: float | None, where: str) -> None:
    """An edge starts within DONE_SHARE of the rail it leaves, and its window lets it end: within DONE_SHARE of the
    rail it moves to, or, for an output held short of the rails (FAR_V given), past its far slew threshold. A window
    too short fails the corner rather than give a delay cut off by the next edge."""
    margin = DONE_SHARE * vdd
    leaves, reaches = (0.0, vdd) if rises else (vdd, 0.0)
    if not all(math.isfinite(v) for v in (start_v, end_v)):
        raise CharacteriseError(f"{where}: a level is not a number")
    if abs(start_v - leaves) > margin:
        raise CharacteriseError(f"{where}: the edge starts at {start_v:.4g} V, not at the {leaves:.4g} V rail")
    if far_v is None:
        ended = abs(end_v - reaches) <= margin
    else:
        ended = end_v > far_v if rises else end_v < far_v
    if not ended:
        raise CharacteriseError(f"{where}: the window is too short, the output is at {end_v:.4g} V at its end")


def slowest_tables(rows, columns, point) -> tuple[list, list, list, list]:
    """Delay, slew, energy and the chosen case as tables, from POINT(row, column), which gives the slowest Point."""
    found = ([], [], [], [])
    for row in rows:
        line = ([], [], [], [])
        for column in columns:
            best = point(row, column)
            for target, value in zip(line, (best.delay_ns, best.slew_ns, best.energy_pj, best.scenario)):
                target.append(value)
        for table, values in zip(found, line):
            table.append(values)
    return found


def max_capacitance(loads_pf: list[float], slews_ns: list[list[float]], top_ns: float, where: str) -> float:
    """The least load at which any of the top-row slews reaches TOP_NS, between loads by straight line; the last
    load where none does."""
    found = loads_pf[-1]
    for row in slews_ns:
        if len(row) != len(loads_pf):
            raise CharacteriseError(f"{where}: {len(row)} slews for {len(loads_pf)} loads")
        if any(not math.isfinite(s) for s in row):
            raise CharacteriseError(f"{where}: a slew is not a number")
        if row[0] >= top_ns:
            raise CharacteriseError(f"{where}: slew {row[0]:.3f} ns at the least load is past {top_ns} ns already")
        for i in range(1, len(row)):
            if row[i] >= top_ns:
                share = (top_ns - row[i - 1]) / (row[i] - row[i - 1])
                found = min(found, loads_pf[i - 1] + share * (loads_pf[i] - loads_pf[i - 1]))
                break
    # six digits, rounded down so that the limit's own slew stays inside
    digits = 10 ** (5 - math.floor(math.log10(found)))
    return math.floor(found * digits) / digits


def deck(corner: Corner, groups: list[Group], models_file: Path) -> tuple[spice.Deck, list[tuple[str, str]], list[str]]:
    """The corner's one deck: the first group's circuit, then each other group sourced in turn. Returns the deck,
    the files it sources (name, text) and the labels of its timing marks in order."""
    body = ["set num_threads=1"]
    files, labels, measures = [], [], []
    first = ""
    for number_, group in enumerate(groups):
        text = group.circuit(f"ulvane characterisation {corner.name} group {number_}", corner, models_file)
        loading = f"load{number_}"
        labels.append(loading)
        if number_ == 0:
            first = text
        else:
            name = f"group{number_}.cir"
            files.append((name, text + ".end\n"))
            body += [f"echo {MARK} {loading}", "remcirc", f"source {name}"]
        parts, names = group.control(corner)
        if len(parts) != len(group.labels()):
            raise CharacteriseError(f"group {number_}: {len(parts)} parts of control lines for "
                                    f"{len(group.labels())} labels")
        for label, lines in zip(group.labels(), parts):
            labels.append(label)
            body += [f"echo {MARK} {label}"] + lines
        measures += names
    body.append(f"echo {MARK} end")
    text = first + ".control\n" + "\n".join(body) + "\n.endc\n.end\n"
    return spice.Deck(text, tuple(measures), "characterise.sp"), files, labels


def seconds(marks: tuple[spice.Mark, ...], labels: list[str], where: str) -> list[dict]:
    """Processor and wall seconds of each labelled part, from the marks at its start and at the next one's. The
    first circuit loads before any mark, from the session's start."""
    expected = labels[1:] + ["end"]
    found = [mark.name for mark in marks]
    if found != expected:
        missing = [name for name in expected if name not in found]
        raise CharacteriseError(f"{where}: timing marks {' '.join(found[:3])}{' ...' if len(found) > 3 else ''} "
                                f"where {len(expected)} were expected" + (f", {missing[0]} missing" if missing else ""))
    if any(not math.isfinite(mark.cpu_s) for mark in marks):
        raise CharacteriseError(f"{where}: ngspice's processor time could not be read")
    parts, cpu, wall = [], 0.0, 0.0
    for label, mark in zip(labels, marks):
        parts.append({"part": label, "cpu_s": round(mark.cpu_s - cpu, 1), "wall_s": round(mark.wall_s - wall, 1)})
        cpu, wall = mark.cpu_s, mark.wall_s
    return parts


def run(corner: Corner, groups: list[Group], folder: Path, pdk_root: Path, ngspice: str | None = None) -> dict:
    """One ngspice session for the corner: every group's results, the count of copy-transients and the seconds of
    each part."""
    if not groups:
        raise CharacteriseError(f"{corner.name}: nothing to characterise")
    folder.mkdir(parents=True, exist_ok=True)
    text, files, labels = deck(corner, groups, models(corner, pdk_root, folder))
    for name, body in files:
        (folder / name).write_text(body)
    where = f"characterisation at {corner.name}"
    result = spice.run(folder, text, SESSION_LIMIT_S, ngspice=ngspice, where=where)
    output = result.output.read_text(errors="replace")
    values = dict(result.values)
    # one reading of the output for every group: a session prints megabytes
    later = [name for group in groups for name in group.later(values, where)]
    if later:
        values.update(spice.parse(output, 0, later, where))
    found = {"corner": dataclasses.asdict(corner), "cells": {}, "kit": {}, "copy_transients": 0}
    for group in groups:
        own, kit, count = group.results(corner, values)
        found["cells"].update(own)
        found["kit"].update(kit)
        found["copy_transients"] += count
    found["seconds"] = round(result.seconds, 1)
    found["parts"] = seconds(result.marks, labels, where)
    return found
