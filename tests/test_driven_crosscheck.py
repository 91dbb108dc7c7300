from __future__ import annotations

import dataclasses
import math
import shutil
import subprocess
from pathlib import Path

import pytest
from liberty.parser import parse_liberty

from ulvane import liberty, session, spice
from ulvane.liberty import text_of

ROOT = Path(__file__).resolve().parents[1]
DECK = ROOT / "benches" / "driven_check.sp"
LIB = ROOT / "lib"
CASES = Path(__file__).parent / "cases" / "driven"
CELL = "ul_tgmux2_1"
# table points re-simulated: the centre and two opposite corners (slew index, load index)
POINTS = ((3, 3), (0, 6), (6, 0))
LIMIT, LIMIT_NS = 0.05, 0.002
# after each input edge the window runs this long, past the ramp
SETTLE_NS = 10.0
STEP = "5p"
RUN_LIMIT_S = 600


class DrivenError(Exception):
    """The Liberty and the bench disagree, or either lacks a figure; the message says which."""


@dataclasses.dataclass(frozen=True)
class Arc:
    pin: str
    sense: str
    side: tuple[tuple[str, int], ...]    # the other inputs' levels in each side state run


# each arc of the cell and the side states whose slowest the table holds
ARCS = (
    Arc("A0", "positive_unate", (("S", 0), ("A1", 0))), Arc("A0", "positive_unate", (("S", 0), ("A1", 1))),
    Arc("A1", "positive_unate", (("S", 1), ("A0", 0))), Arc("A1", "positive_unate", (("S", 1), ("A0", 1))),
    Arc("S", "positive_unate", (("A0", 0), ("A1", 1))), Arc("S", "negative_unate", (("A0", 1), ("A1", 0))),
)


@dataclasses.dataclass
class View:
    ohms: dict[str, float]
    capacitance: dict[str, dict[str, float]]
    tables: dict[tuple[str, str], dict[str, tuple[list[float], list[float], list[list[float]]]]]
    lower_pct: float
    upper_pct: float


def numbers(text, where: str) -> list[float]:
    texts = text if isinstance(text, list) else [text]
    try:
        found = [float(v) for v in ",".join(text_of(t) for t in texts).split(",")]
    except (ValueError, TypeError):
        raise DrivenError(f"{where}: not a list of numbers") from None
    if not found or not all(math.isfinite(v) for v in found):
        raise DrivenError(f"{where}: not a list of numbers")
    return found


def read_view(path: Path) -> View:
    """The cell's stated driver, pin capacitances, thresholds and delay and slew tables from one Liberty file."""
    if not path.is_file():
        raise DrivenError(f"{path} is missing")
    text = path.read_text()
    try:
        driver = liberty.driven(text, CELL)
        library = parse_liberty(text)
    except Exception as error:
        raise DrivenError(f"{path.name}: {str(error).splitlines()[0]}") from None
    if driver is None or sorted(driver["pins"]) != ["A0", "A1"]:
        raise DrivenError(f"{path.name}: {CELL} states no driver of A0 and A1")
    cell = [g for g in library.get_groups("cell") if text_of(g.args[0]) == CELL]
    if len(cell) != 1:
        raise DrivenError(f"{path.name}: {len(cell)} cells {CELL}")
    pins = {text_of(g.args[0]): g for g in cell[0].get_groups("pin")}
    capacitance, tables = {}, {}
    for name in ("A0", "A1", "S"):
        if name not in pins:
            raise DrivenError(f"{path.name}: no pin {name}")
        capacitance[name] = {edge: numbers(pins[name][f"{edge}_capacitance"], f"{path.name} {name}")[0]
                             for edge in ("rise", "fall")}
    if "X" not in pins:
        raise DrivenError(f"{path.name}: no pin X")
    for timing in pins["X"].get_groups("timing"):
        key = (text_of(timing["related_pin"]), text_of(timing["timing_sense"]))
        found = {}
        for kind in ("cell_rise", "cell_fall", "rise_transition", "fall_transition"):
            group = [g for g in timing.get_groups(kind)]
            if len(group) != 1:
                raise DrivenError(f"{path.name}: {key} has {len(group)} {kind} tables")
            where = f"{path.name} {key} {kind}"
            values = group[0]["values"]
            found[kind] = (numbers(group[0]["index_1"], where), numbers(group[0]["index_2"], where),
                           [numbers(row, where) for row in (values if isinstance(values, list) else [values])])
        tables[key] = found
    thresholds = [numbers(library[f"slew_{name}_threshold_pct_rise"], path.name)[0] for name in ("lower", "upper")]
    return View(driver["ohms"], capacitance, tables, *thresholds)


def runs(view: View, vdd: float) -> tuple[list[str], list[tuple[Arc, tuple[int, int], int]]]:
    """The control lines of every arc, side state and point, and what each run's measures belong to."""
    lines, order = [".control", "set num_threads=1"], []
    for number, (arc, point) in enumerate((arc, point) for arc in ARCS for point in POINTS):
        table = view.tables[(arc.pin, arc.sense)]["cell_rise"]
        slew, load = table[0][point[0]], table[1][point[1]]
        ramp = slew * 100 / (view.upper_pct - view.lower_pct)
        levels = {pin: (vdd * level, vdd * level) for pin, level in arc.side}
        levels[arc.pin] = (0.0, vdd)
        reference = levels[arc.pin] if arc.pin != "S" else (0.0, 0.0)
        tb = 0.1 + ramp + SETTLE_NS
        settings = {"ramp": f"{ramp:.6g}n", "load": f"{load:.6g}p", "tb": f"{tb:.6g}n",
                    "ts": f"{tb + ramp + SETTLE_NS:.6g}n", "ref_0": f"{reference[0]:g}", "ref_1": f"{reference[1]:g}"}
        for pin, (first, second) in levels.items():
            settings[f"{pin.lower()}_0"], settings[f"{pin.lower()}_1"] = f"{first:g}", f"{second:g}"
        if arc.pin != "S":
            settings["cref_rise"] = f"{view.capacitance[arc.pin]['rise']:.6g}p"
            settings["cref_fall"] = f"{view.capacitance[arc.pin]['fall']:.6g}p"
        lines += [f"alterparam {key}={value}" for key, value in settings.items()]
        lines += ["reset", f"tran 1p {settings['ts']} 0 {STEP}"]
        half, low, high = vdd / 2, vdd * view.lower_pct / 100, vdd * view.upper_pct / 100
        output_rises = arc.sense == "positive_unate"
        for edge, start in ((1, "0"), (2, settings["tb"])):
            source = "s" if arc.pin == "S" else ("refr" if edge == 1 else "reff")
            way_in = "rise" if edge == 1 else "fall"
            way = "rise" if output_rises == (edge == 1) else "fall"
            first, second = (low, high) if way == "rise" else (high, low)
            lines += [f"meas tran r{number}_d{edge} trig v({source}) val={half:g} {way_in}=1 td={start} "
                      f"targ v(x) val={half:g} {way}=1 td={start}",
                      f"meas tran r{number}_t{edge} trig v(x) val={first:g} {way}=1 td={start} "
                      f"targ v(x) val={second:g} {way}=1 td={start}"]
        order.append((arc, point, number))
        lines.append("destroy all")
    return lines + [".endc", ".end", ""], order


def deck(view: View, corner: session.Corner, models: Path, netlist: Path) -> tuple[spice.Deck, list]:
    fields = {"CORNER": corner.name, "MODELS": str(models), "NETLIST": str(netlist), "TEMP": f"{corner.temp:g}",
              "VDD": f"{corner.vdd:g}", "RISE_OHM": f"{view.ohms['rise']:g}", "FALL_OHM": f"{view.ohms['fall']:g}"}
    control, order = runs(view, corner.vdd)
    text = spice.fill(DECK.read_text(), fields, DECK.name) + "\n".join(control)
    names = [f"r{number}_{kind}{edge}" for _, _, number in order for kind in "dt" for edge in (1, 2)]
    return spice.Deck(text, names, DECK.name), order


def within(table_ns: float, bench_ns: float, what: str) -> float:
    """BENCH_NS - TABLE_NS in ns; DrivenError past both 5 % of the table's size and 2 ps, either way. A delay may be
    negative where the output moves before a slow input crosses 50 %."""
    for side, value in (("table", table_ns), ("bench", bench_ns)):
        if not (isinstance(value, (int, float)) and math.isfinite(value)):
            raise DrivenError(f"{what}: the {side} value {value!r} is not a number")
    difference = bench_ns - table_ns
    if abs(difference) > LIMIT_NS and abs(difference) > LIMIT * abs(table_ns):
        raise DrivenError(f"{what}: table {table_ns * 1000:.2f} ps, bench {bench_ns * 1000:.2f} ps, "
                          f"{difference / table_ns:+.2%}")
    return difference


def slowest(found: dict[str, float], where: str) -> float:
    if not found:
        raise DrivenError(f"{where}: no side state")
    return max(found.values())


def compare(view: View, values: dict[str, float], order) -> tuple[list[str], list[str]]:
    """Each arc's table at each point against the slowest side state's run: delay and slew of both edges."""
    lines, failures = [], []
    keys = sorted({(arc.pin, arc.sense, point) for arc, point, _ in order})
    for pin, sense, point in keys:
        members = [(arc, number) for arc, at, number in order if (arc.pin, arc.sense, at) == (pin, sense, point)]
        for edge, way in ((1, "rise" if sense == "positive_unate" else "fall"),
                          (2, "fall" if sense == "positive_unate" else "rise")):
            delays = {str(arc.side): values[f"r{number}_d{edge}"] * 1e9 for arc, number in members}
            chosen = max(members, key=lambda member: values[f"r{member[1]}_d{edge}"])[1]
            for kind, bench in ((f"cell_{way}", slowest(delays, f"{pin} {sense}")),
                                (f"{way}_transition", abs(values[f"r{chosen}_t{edge}"]) * 1e9)):
                table = view.tables[(pin, sense)][kind][2][point[0]][point[1]]
                what = f"{pin} to X {sense} {kind} at {point}"
                try:
                    difference = within(table, bench, what)
                    lines.append(f"{what}: table {table * 1000:.2f} ps, bench {bench * 1000:.2f} ps, "
                                 f"{difference * 1000:+.2f} ps")
                except DrivenError as error:
                    failures.append(str(error))
                    lines.append(str(error))
    return lines, failures


def extract(folder: Path) -> Path:
    for tool in ("signoff", "ngspice"):
        assert shutil.which(tool), f"{tool} is not on PATH"
    done = subprocess.run(["signoff", "extract", "signoff/ulvane.toml", CELL, "--to", str(folder / "x"),
                           "--out", str(folder / "log")], cwd=ROOT, capture_output=True, text=True, timeout=600)
    assert done.returncode == 0, done.stdout + done.stderr
    path = folder / "x" / f"{CELL}.spice"
    assert path.is_file(), f"signoff extract wrote no {path}"
    return path


@pytest.fixture(scope="module")
def netlist(tmp_path_factory) -> Path:
    """One extraction of the mux for the three corners."""
    return extract(tmp_path_factory.mktemp("driven"))


@pytest.mark.slow
@pytest.mark.parametrize("corner_name", ["tt_025C_1v80", "ss_100C_1v60", "ff_n40C_1v95"])
def test_slow_the_driven_tables_re_simulate_within_5_percent_or_2_ps(tmp_path, corner_name, netlist, models):
    """SLOW: 36 transients with A0 and A1 driven through the stated resistance, on one extraction of the mux."""
    corner = session.corner_named(corner_name)
    view = read_view(LIB / f"ulvane__{corner_name}.lib")
    folder = tmp_path / "run"
    folder.mkdir()
    text, order = deck(view, corner, models(corner_name), netlist)
    result = spice.run(folder, text, RUN_LIMIT_S, where=f"driven cross-check at {corner_name}")
    lines, failures = compare(view, result.values, order)
    print(f"\n{corner_name}, bench {result.seconds:.1f} s\n" + "\n".join(lines))
    assert not failures, "\n".join(failures)


# the deck and the comparison, without ngspice

def test_case_liberty_gives_the_driver_capacitances_and_tables():
    view = read_view(CASES / "ulvane__tt_025C_1v80.lib")
    assert view.ohms == {"rise": 10000.0, "fall": 6000.0}
    assert view.capacitance["A0"] == {"rise": 0.003, "fall": 0.0031}
    assert (view.lower_pct, view.upper_pct) == (20.0, 80.0)
    assert sorted(view.tables) == [("A0", "positive_unate"), ("A1", "positive_unate"), ("S", "negative_unate"),
                                   ("S", "positive_unate")]
    assert view.tables[("A0", "positive_unate")]["cell_rise"][2][3][3] == 0.073


def test_deck_has_one_thread_names_each_measure_once_and_times_data_pins_from_their_reference(tmp_path):
    view = read_view(CASES / "ulvane__tt_025C_1v80.lib")
    text, order = deck(view, session.corner_named("tt_025C_1v80"), tmp_path / "m.spice", tmp_path / "n.spice")
    spice.check_threads(text.text, "case")
    assert len(order) == len(ARCS) * len(POINTS) and len(text.measures) == 4 * len(order)
    assert "{rrise}" in text.text and ".param rrise=10000 rfall=6000" in text.text
    first = text.text.split("destroy all")[0]
    assert "alterparam a0_0=0" in first and "alterparam a0_1=1.8" in first and "alterparam cref_rise=0.003p" in first
    assert "trig v(refr) val=0.9 rise=1 td=0 targ v(x) val=0.9 rise=1" in first
    assert "trig v(reff) val=0.9 fall=1" in first
    negative = text.text.split("destroy all")[-2]
    assert "trig v(s) val=0.9 rise=1 td=0 targ v(x) val=0.9 fall=1" in negative


@pytest.mark.parametrize("table, bench, passes", [
    (0.100, 0.1049, True), (0.100, 0.1051, False), (0.100, 0.0951, True), (0.100, 0.0949, False),
    # under 40 ps the 2 ps margin is the wider
    (0.020, 0.0219, True), (0.020, 0.0221, False), (0.020, 0.0181, True), (0.020, 0.0179, False),
])
def test_a_point_is_held_to_5_percent_or_2_ps_either_way(table, bench, passes):
    if passes:
        within(table, bench, "case")
    else:
        with pytest.raises(DrivenError):
            within(table, bench, "case")


@pytest.mark.parametrize("bench", [math.nan, math.inf, -math.inf, None, "0.1"])
def test_a_missing_or_broken_figure_fails(bench):
    with pytest.raises(DrivenError):
        within(0.1, bench, "case")


def test_the_slowest_side_state_is_taken_in_either_order():
    view = read_view(CASES / "ulvane__tt_025C_1v80.lib")
    _, order = deck(view, session.corner_named("tt_025C_1v80"), Path("m"), Path("n"))
    base = {f"r{number}_{kind}{edge}": 1.0 for _, _, number in order for kind in "dt" for edge in (1, 2)}
    pair = [number for arc, point, number in order if arc.pin == "A0" and point == (3, 3)]
    for slow, fast in (pair, pair[::-1]):
        values = dict(base, **{f"r{slow}_d1": 0.074e-9, f"r{fast}_d1": 0.050e-9})
        lines, failures = compare(view, values, order)
        assert any(line.startswith("A0 to X positive_unate cell_rise at (3, 3): table 73.00 ps, bench 74.00 ps")
                   for line in lines), lines


@pytest.mark.parametrize("name, message", [
    ("absent", "is missing"), ("undriven", "states no driver"), ("garbled", "not a list of numbers"),
    ("twice", "stated drivers"),
])
def test_a_liberty_without_its_driver_or_with_a_garbled_table_fails(name, message):
    with pytest.raises(DrivenError, match=message):
        read_view(CASES / f"{name}.lib")
