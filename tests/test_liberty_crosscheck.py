from __future__ import annotations

import dataclasses
import itertools
import math
import re
import shutil
import subprocess
from pathlib import Path

import pytest
from liberty.parser import parse_liberty

from ulvane import liberty, spice
from ulvane.liberty import text_of

ROOT = Path(__file__).resolve().parents[1]
DECK = ROOT / "benches" / "crosscheck.sp"
LIB = ROOT / "lib"
CASES = Path(__file__).parent / "cases" / "crosscheck"
CORNER = "tt_025C_1v80"
VDD = 1.8
# the table point compared: slew index 3, load index 3
ROW = COLUMN = 3
LIMIT = 0.05
# an energy under 1 fJ is judged by an absolute margin of 0.5 fJ instead
SMALL_PJ, SMALL_MARGIN_PJ = 0.001, 0.0005
# window edges of benches/crosscheck.sp: the input rises at TA, falls at TB, and the window ends at TS
TA_S, TB_S, TS_S = 0.1e-9, 25.1e-9, 50.1e-9
# side states whose delays lie this close are a tie the bench can't break: ul_axs3_1's two states of Y to BOUT lie
# less than 2 ps apart, and the table takes whichever ngspice found the slower
TIE = 0.02


class CrossCheckError(Exception):
    """The Liberty and the bench disagree, or either lacks a figure; the message says which, on one line."""


def parse(text: str, where: str):
    """The library group; CrossCheckError when liberty-parser cannot read the text."""
    try:
        return parse_liberty(text)
    except Exception as error:
        raise CrossCheckError(f"{where}: not Liberty: {str(error).splitlines()[0]}") from None


def child(group, kind: str, where: str, name: str | None = None, **wanted: str):
    """The one group of KIND (named NAME) whose attributes hold WANTED."""
    found = [g for g in group.get_groups(kind)
             if (name is None or (g.args and text_of(g.args[0]) == name))
             and all(text_of(g[key]) == value for key, value in wanted.items())]
    label = f"{kind} ({name or ''})" + "".join(f" {k} {v}" for k, v in wanted.items())
    if len(found) != 1:
        raise CrossCheckError(f"{where}: {len(found)} groups {label}, one expected")
    return found[0]


def numbers(values, where: str) -> list[float]:
    texts = values if isinstance(values, list) else [values]
    text = ",".join(text_of(v) for v in texts)
    try:
        found = [float(v) for v in text.split(",")]
    except ValueError:
        raise CrossCheckError(f"{where}: {text!r} is not a list of numbers") from None
    if not all(math.isfinite(v) for v in found):
        raise CrossCheckError(f"{where}: {text!r} holds a value that is not a number")
    return found


def table_point(table, where: str) -> tuple[float, float, float]:
    """(slew in ns, load in pF, value) of a 7 x 7 table at ROW, COLUMN."""
    slews = numbers(table["index_1"] or [], f"{where} index_1")
    loads = numbers(table["index_2"] or [], f"{where} index_2")
    rows = table["values"]
    if len(slews) != 7 or len(loads) != 7 or not isinstance(rows, list) or len(rows) != 7:
        raise CrossCheckError(f"{where}: a 7 x 7 table expected")
    row = numbers(rows[ROW], f"{where} values")
    if len(row) != 7:
        raise CrossCheckError(f"{where}: row {ROW} has {len(row)} values")
    return slews[ROW], loads[COLUMN], row[COLUMN]


@dataclasses.dataclass(frozen=True)
class State:
    name: str                                   # measure prefix in benches/crosscheck.sp
    outputs: int                                # outputs that follow the input in this state
    supplied: tuple[tuple[str, str], ...] = ()  # (before, after) levels of each output the supply charges


@dataclasses.dataclass(frozen=True)
class Check:
    cell: str
    library: str
    field: str                                  # field prefix in benches/crosscheck.sp
    pin: str
    output: str
    sense: str                                  # the arc whose cell_rise is compared
    arcs: dict[str, tuple[State, ...]]          # timing_sense to the side states it allows


CHECKS = (
    Check("ul_fs_1", "ulvane", "FS", "BIN", "BOUT", "positive_unate", {"positive_unate": (
        State("fs0", 2, (("fs0_bout_v0", "fs0_bout_v1"), ("fs0_d_v0", "fs0_d_v1"))),
        State("fs1", 2, (("fs1_bout_v0", "fs1_bout_v1"), ("fs1_d_v0", "fs1_d_v1"))))}),
    # X charges from A0 or A1 through a transmission gate, so its load is not subtracted
    Check("ul_tgmux2_1", "ulvane", "TGMUX", "S", "X", "positive_unate", {
        "positive_unate": (State("tgmux0", 1),), "negative_unate": (State("tgmux1", 1),)}),
    Check("ul_axs3_1", "ulvane_gdi", "AXS", "Y", "BOUT", "positive_unate", {"positive_unate": (
        State("axs0", 1, (("axs0_bout_v0", "axs0_bout_v1"),)),
        State("axs1", 2, (("axs1_bout_v0", "axs1_bout_v1"), ("axs1_d_v1", "axs1_d_v2"))))}),
)


def measures(check: Check) -> list[str]:
    found = []
    for states in check.arcs.values():
        for state in states:
            found += [f"{state.name}_{check.output.lower()}_{edge}" for edge in ("rise", "fall")]
            found += [f"{state.name}_q", f"{state.name}_leak0", f"{state.name}_leak1"]
            found += [name for pair in state.supplied for name in pair if name not in found]
    return found


@dataclasses.dataclass
class Stated:
    slew_ns: float
    load_pf: float
    ramp_ns: float
    delay_ns: float
    energy_pj: float
    ohms: dict[str, float] | None = None     # the stated driver of the data pins, where the cell has one


def threshold(library, name: str, where: str) -> float:
    """A threshold in %, the same for rise and fall."""
    values = {text_of(library[f"{name}_{edge}"]) for edge in ("rise", "fall")}
    if len(values) != 1:
        raise CrossCheckError(f"{where}: {name}_rise and _fall differ: {sorted(values)}")
    return numbers(values.pop(), f"{where} {name}")[0]


def stated(check: Check, folder: Path = LIB) -> Stated:
    """The Liberty's figures at the point: the arc's cell_rise and its internal_power's rise plus fall power."""
    path = folder / f"{check.library}__{CORNER}.lib"
    if not path.is_file():
        raise CrossCheckError(f"{path} is missing")
    where = f"{path.name} {check.cell}"
    library = parse(path.read_text(), path.name)
    lower, upper, delay_pct, output_pct = (threshold(library, name, path.name) for name in (
        "slew_lower_threshold_pct", "slew_upper_threshold_pct", "input_threshold_pct", "output_threshold_pct"))
    # the bench measures delays at 0.9 V, half of VDD
    if not (delay_pct == output_pct == 50 and 0 <= lower < 50 < upper <= 100):
        raise CrossCheckError(f"{path.name}: thresholds {delay_pct} % and {output_pct} %, slew {lower} to {upper} %")
    pin = child(child(library, "cell", where, check.cell), "pin", where, check.output)
    try:
        driver = liberty.driven(path.read_text(), check.cell)
    except liberty.LibertyError as error:
        raise CrossCheckError(f"{path.name}: {error}") from None
    timing = child(pin, "timing", where, related_pin=check.pin, timing_sense=check.sense)
    slew, load, delay = table_point(child(timing, "cell_rise", where), f"{where} cell_rise")
    power = child(pin, "internal_power", where, related_pin=check.pin)
    energy = 0.0
    for edge in ("rise", "fall"):
        at = table_point(child(power, f"{edge}_power", where), f"{where} {edge}_power")
        if at[:2] != (slew, load):
            raise CrossCheckError(f"{where}: {edge}_power's point {at[:2]} is not cell_rise's {(slew, load)}")
        energy += at[2]
    senses = sorted(text_of(t["timing_sense"]) for t in pin.get_groups("timing")
                    if text_of(t["related_pin"]) == check.pin)
    if senses != sorted(check.arcs):
        raise CrossCheckError(f"{where}: arcs {senses} from {check.pin}, the bench runs {sorted(check.arcs)}")
    return Stated(slew, load, slew * 100 / (upper - lower), delay, energy, driver and driver["ohms"])


def filled(netlists: dict[str, Path], models: Path, points: dict[str, Stated]) -> spice.Deck:
    fields = {"MODELS": str(models)}
    for check in CHECKS:
        fields[f"NETLIST_{check.field}"] = str(netlists[check.cell])
        fields[f"{check.field}_RAMP_NS"] = f"{points[check.cell].ramp_ns:.6g}"
        fields[f"{check.field}_LOAD_PF"] = f"{points[check.cell].load_pf:.6g}"
        if f"@{check.field}_RISE_OHM@" in DECK.read_text():
            ohms = points[check.cell].ohms
            if not ohms:
                raise CrossCheckError(f"{check.cell}: the bench drives its data pins, the Liberty states no driver")
            fields.update({f"{check.field}_{edge.upper()}_OHM": f"{ohms[edge]:g}" for edge in ("rise", "fall")})
    names = [name for check in CHECKS for name in measures(check)]
    return spice.Deck(spice.fill(DECK.read_text(), fields, DECK.name), names, "crosscheck.sp")


def slowest(delays: dict[str, float], where: str) -> set[str]:
    """The states whose delay lies within TIE of the slowest."""
    if not delays:
        raise CrossCheckError(f"{where}: no side state")
    for name, value in delays.items():
        if not (math.isfinite(value) and value > 0):
            raise CrossCheckError(f"{where}: {name}'s delay is {value!r}")
    top = max(delays.values())
    return {name for name, value in delays.items() if value >= top * (1 - TIE)}


def edge_energy_pj(values: dict[str, float], state: State, load_pf: float) -> float:
    """Half the energy of one input cycle, shared among the outputs that follow the input."""
    held = values[f"{state.name}_leak1"] * (TB_S - TA_S) + values[f"{state.name}_leak0"] * (TS_S - TB_S)
    energy = -VDD * values[f"{state.name}_q"] - held
    for before, after in state.supplied:
        swing = values[after] - values[before]
        if not swing > 0:
            raise CrossCheckError(f"{state.name}: the load charged from the supply swings {swing!r} V")
        energy -= VDD * load_pf * 1e-12 * swing
    return energy * 1e12 / 2 / state.outputs


def bench(check: Check, values: dict[str, float], load_pf: float) -> tuple[float, list[float]]:
    """The bench's delay of the compared arc, in ns, and its energies, in pJ: one for each way of breaking a tie."""
    output = check.output.lower()
    delays = {s.name: values[f"{s.name}_{output}_rise"] for s in check.arcs[check.sense]}
    slowest(delays, f"{check.cell} {check.pin} to {check.output}")
    per_edge = []
    for edge in ("rise", "fall"):
        arcs = []
        for sense, states in check.arcs.items():
            chosen = slowest({s.name: values[f"{s.name}_{output}_{edge}"] for s in states},
                             f"{check.cell} {check.pin} to {check.output} {sense} {edge}")
            arcs.append([edge_energy_pj(values, s, load_pf) for s in states if s.name in chosen])
        # the Liberty's group takes the larger of its arcs at each point
        per_edge.append({max(choice) for choice in itertools.product(*arcs)})
    return max(delays.values()) * 1e9, sorted({rise + fall for rise in per_edge[0] for fall in per_edge[1]})


def deviation(liberty: float, second: float, what: str, energy: bool = False) -> float:
    """(second - liberty) / liberty; CrossCheckError past LIMIT either way, or, for an energy under SMALL_PJ, a
    difference past SMALL_MARGIN_PJ."""
    for side, value in (("Liberty", liberty), ("bench", second)):
        if not (isinstance(value, (int, float)) and math.isfinite(value)):
            raise CrossCheckError(f"{what}: the {side} value {value!r} is not a number")
    if energy and abs(liberty) < SMALL_PJ:
        if abs(second - liberty) > SMALL_MARGIN_PJ:
            raise CrossCheckError(f"{what}: bench {second * 1000:.3f} fJ, Liberty {liberty * 1000:.3f} fJ, "
                                  f"past {SMALL_MARGIN_PJ * 1000:g} fJ")
        return (second - liberty) / liberty if liberty else math.inf
    if not liberty > 0:
        raise CrossCheckError(f"{what}: the Liberty value {liberty!r} is not positive")
    found = (second - liberty) / liberty
    if abs(found) > LIMIT:
        raise CrossCheckError(f"{what}: bench {second:.6g}, Liberty {liberty:.6g}, {found:+.2%} past {LIMIT:.0%}")
    return found


def closest(liberty: float, candidates: list[float], what: str) -> tuple[float, float]:
    """The candidate nearest the Liberty's energy and its deviation; CrossCheckError when none lies within the limit."""
    if not candidates:
        raise CrossCheckError(f"{what}: no bench energy")
    best = min(candidates, key=lambda value: abs(value - liberty))
    return best, deviation(liberty, best, what, energy=True)


def extract(folder: Path) -> dict[str, Path]:
    for tool in ("signoff", "ngspice"):
        assert shutil.which(tool), f"{tool} is not on PATH"
    names = [check.cell for check in CHECKS]
    done = subprocess.run(["signoff", "extract", "signoff/ulvane.toml", *names, "--to", str(folder / "x"),
                           "--out", str(folder / "log")], cwd=ROOT, capture_output=True, text=True, timeout=600)
    assert done.returncode == 0, done.stdout + done.stderr
    found = {name: folder / "x" / f"{name}.spice" for name in names}
    for path in found.values():
        assert path.is_file(), f"signoff extract wrote no {path}"
    return found


@pytest.mark.slow
def test_slow_one_delay_and_one_energy_per_cell_within_5_percent_of_the_liberty(tmp_path, models):
    """SLOW: signoff extract of three cells, then benches/crosscheck.sp (six transients)."""
    points = {check.cell: stated(check) for check in CHECKS}
    result = spice.run(tmp_path / "run", filled(extract(tmp_path), models("tt_025C_1v80"), points), 600)
    lines, failures = [f"{CORNER}, slew index {ROW}, load index {COLUMN}, bench {result.seconds:.1f} s"], []
    for check in CHECKS:
        point = points[check.cell]
        delay, energies = bench(check, result.values, point.load_pf)
        where = f"{check.cell} at {point.slew_ns:g} ns, {point.load_pf:g} pF"
        rows = [(f"{check.pin} to {check.output} cell_rise (ns)", point.delay_ns, delay, False),
                (f"{check.pin} to {check.output} rise_power + fall_power (pJ)", point.energy_pj, energies, True)]
        for what, liberty, second, energy in rows:
            try:
                if energy:
                    second, found = closest(liberty, second, f"{where} {what}")
                else:
                    found = deviation(liberty, second, f"{where} {what}")
                lines.append(f"{where} {what}: Liberty {liberty:.6g}, bench {second:.6g}, {found:+.2%}")
            except CrossCheckError as error:
                failures.append(str(error))
                lines.append(str(error))
        if len(energies) > 1:
            ties = ", ".join(f"{e:.6g}" for e in energies)
            lines.append(f"{where}: side states within {TIE:.0%} in delay leave energies {ties} pJ")
    print("\n" + "\n".join(lines))
    assert not failures, "\n".join(failures)


# the deck and the comparison, without ngspice

CASE = Check("ul_case_1", "ulvane_case", "CASE", "A", "Z", "positive_unate",
             {"positive_unate": (State("c0", 1),), "negative_unate": (State("c1", 1),)})


def test_deck_is_one_copy_of_each_cell_with_one_thread_and_the_stated_options():
    points = {check.cell: Stated(0.1, 0.005, 0.2, 0.0, 0.0, {"rise": 1e4, "fall": 6e3}) for check in CHECKS}
    deck = filled({check.cell: Path(f"{check.cell}.spice") for check in CHECKS}, Path("models_tt.spice"), points)
    spice.check_threads(deck.text, DECK.name)
    assert not deck.text.startswith(("*", "."))
    for check in CHECKS:
        assert len(re.findall(rf"^X\S+ .* {check.cell}$", deck.text, re.M)) == 1, check.cell
    options = "gmin=1e-15 klu method=gear reltol=1e-3 chgtol=1e-16 trtol=0.15 abstol=1.8e-09"
    assert re.findall(r"^\.options? .*$", deck.text, re.M) == [f".options {options}"]
    assert len(re.findall("gmin", deck.text)) == 1
    assert len(re.findall(r"^\.param vdd=1\.8 ta=0\.1n tb=25\.1n ts=50\.1n$", deck.text, re.M)) == 1
    assert (TA_S, TB_S, TS_S) == (0.1e-9, 25.1e-9, 50.1e-9)
    printed = re.findall(r"^meas tran (\S+) ", deck.text, re.M)
    printed += [name for line in re.findall(r"^print (.*)$", deck.text, re.M) for name in line.split()]
    # ul_axs3_1's cycle charge is the sum of its two runs' charges
    halves = {f"axs{state}_q{run}" for state in "01" for run in "ab"}
    assert halves <= set(printed)
    assert sorted(set(printed) - halves) == sorted(deck.measures)


def test_case_liberty_gives_its_point():
    found = stated(CASE, CASES)
    assert (found.slew_ns, found.load_pf, found.delay_ns) == (0.08, 0.008, 1.33)
    assert found.ramp_ns == pytest.approx(0.08 / 0.6)
    assert found.energy_pj == pytest.approx(0.04)


@pytest.mark.parametrize("library, message", [
    ("ulvane_truncated", "ulvane_truncated__tt_025C_1v80.lib: not Liberty"),
    ("ulvane_text", "is not a list of numbers"),
    ("ulvane_stray", "ulvane_stray__tt_025C_1v80.lib: not Liberty"),
    ("ulvane_thresholds", "slew_upper_threshold_pct_rise and _fall differ"),
    ("ulvane_absent", "ulvane_absent__tt_025C_1v80.lib is missing"),
])
def test_garbled_or_missing_liberty_fails(library, message):
    with pytest.raises(CrossCheckError, match=message):
        stated(dataclasses.replace(CASE, library=library), CASES)


@pytest.mark.parametrize("change, message", [
    ({"cell": "ul_case_2"}, r"0 groups cell \(ul_case_2\)"),
    ({"output": "Y"}, r"0 groups pin \(Y\)"),
    ({"arcs": {"positive_unate": (State("c0", 1),)}}, "arcs .* from A, the bench runs"),
])
def test_liberty_without_the_cell_pin_or_arc_fails(change, message):
    with pytest.raises(CrossCheckError, match=message):
        stated(dataclasses.replace(CASE, **change), CASES)


@pytest.mark.parametrize("share, ok", [(1.049, True), (1.051, False), (0.951, True), (0.949, False)])
def test_limit_is_5_percent_either_way(share, ok):
    for liberty, energy in ((0.4, False), (0.012, True)):
        if ok:
            assert deviation(liberty, liberty * share, "case", energy) == pytest.approx(share - 1)
        else:
            with pytest.raises(CrossCheckError, match="past 5%"):
                deviation(liberty, liberty * share, "case", energy)


@pytest.mark.parametrize("shift_fj, ok", [(0.49, True), (0.51, False), (-0.49, True), (-0.51, False)])
def test_energy_under_1_fj_is_judged_within_half_a_femtojoule(shift_fj, ok):
    for liberty in (0.0008, -0.0003):
        if ok:
            deviation(liberty, liberty + shift_fj * 1e-3, "case", energy=True)
        else:
            with pytest.raises(CrossCheckError, match="past 0.5 fJ"):
                deviation(liberty, liberty + shift_fj * 1e-3, "case", energy=True)


@pytest.mark.parametrize("liberty, second", [(0.4, math.nan), (math.inf, 0.4), (0.0, 0.4), (-0.4, -0.4)])
def test_a_delay_that_is_no_positive_number_fails(liberty, second):
    with pytest.raises(CrossCheckError):
        deviation(liberty, second, "case")


def test_closest_takes_the_nearest_tie_and_fails_when_none_is_near():
    assert closest(0.0100, [0.0080, 0.0102, 0.0130], "case")[0] == 0.0102
    with pytest.raises(CrossCheckError, match="past 5%"):
        closest(0.0100, [0.0080, 0.0130], "case")
    with pytest.raises(CrossCheckError, match="no bench energy"):
        closest(0.0100, [], "case")


@pytest.mark.parametrize("delays, expected", [
    ({"a": 1.0, "b": 2.0}, {"b"}),
    ({"a": 2.0, "b": 1.0}, {"a"}),
    ({"a": 1.0, "b": 0.981}, {"a", "b"}),
    ({"a": 0.979, "b": 1.0}, {"b"}),
])
def test_slowest_in_both_orders_and_ties_within_2_percent(delays, expected):
    assert slowest(delays, "case") == expected


@pytest.mark.parametrize("delays", [{}, {"a": 1.0, "b": math.nan}, {"a": 0.0}])
def test_slowest_of_nothing_or_of_no_number_fails(delays):
    with pytest.raises(CrossCheckError):
        slowest(delays, "case")


def case_values(rise: tuple[float, float], fall: tuple[float, float]) -> dict[str, float]:
    """Two states of one arc (c0 draws 10 fC a cycle, c1 20 fC), with the given delays in ns."""
    values = {}
    for index, name in enumerate(("c0", "c1")):
        values |= {f"{name}_z_rise": rise[index] * 1e-9, f"{name}_z_fall": fall[index] * 1e-9,
                   f"{name}_q": -10e-15 * (index + 1), f"{name}_leak0": 0.0, f"{name}_leak1": 0.0,
                   f"{name}_z_v0": 0.0, f"{name}_z_v1": 1.8}
    return values


ONE_ARC = dataclasses.replace(CASE, arcs={"positive_unate": (State("c0", 1),
                                                             State("c1", 1, (("c1_z_v0", "c1_z_v1"),)))})
# energy of a cycle in pJ: c0 1.8 V * 10 fC, c1 1.8 V * 20 fC less 1.8 V * 1 fF * 1.8 V for its load
CYCLE = {"c0": 0.018, "c1": 0.036 - 0.00324}


@pytest.mark.parametrize("rise, fall, energies", [
    ((1.0, 2.0), (1.0, 2.0), [CYCLE["c1"]]),
    ((2.0, 1.0), (2.0, 1.0), [CYCLE["c0"]]),
    ((2.0, 1.0), (1.0, 2.0), [CYCLE["c0"] / 2 + CYCLE["c1"] / 2]),
    ((1.0, 2.0), (2.0, 1.0), [CYCLE["c0"] / 2 + CYCLE["c1"] / 2]),
    ((1.0, 1.01), (2.0, 1.0), [CYCLE["c0"], CYCLE["c0"] / 2 + CYCLE["c1"] / 2]),
])
def test_bench_takes_the_energy_of_the_slowest_state_of_each_edge(rise, fall, energies):
    delay, found = bench(ONE_ARC, case_values(rise, fall), 0.001)
    assert delay == pytest.approx(max(rise))
    assert found == pytest.approx(energies)


@pytest.mark.parametrize("first, second", [(10e-15, 20e-15), (20e-15, 10e-15)])
def test_bench_takes_the_larger_arc_of_an_internal_power_group(first, second):
    values = case_values((1.0, 1.0), (1.0, 1.0)) | {"c0_q": -first, "c1_q": -second}
    assert bench(CASE, values, 0.001)[1] == pytest.approx([VDD * max(first, second) * 1e12])


def test_a_supplied_load_that_does_not_rise_fails():
    with pytest.raises(CrossCheckError, match="c1: the load charged from the supply swings"):
        bench(ONE_ARC, case_values((1.0, 2.0), (1.0, 2.0)) | {"c1_z_v1": 0.0}, 0.001)


def test_a_missing_measure_fails():
    values = case_values((1.0, 2.0), (1.0, 2.0))
    del values["c1_q"]
    with pytest.raises(KeyError, match="c1_q"):
        bench(ONE_ARC, values, 0.001)
