from __future__ import annotations

import dataclasses
import math
import os
import re
from pathlib import Path

import pytest

from ulvane import spice
from ulvane.liberty import text_of

# pytest puts tests/ on sys.path (no __init__.py there), so the Liberty cross-check's reader is shared, not copied
from test_liberty_crosscheck import COLUMN, LIMIT, ROW, CrossCheckError, child, numbers, parse, table_point

ROOT = Path(__file__).resolve().parents[1]
DECK = ROOT / "benches" / "gdi_rail_check.sp"
LIB = ROOT / "lib" / "ulvane_gdi__tt_025C_1v80.lib"
CASES = Path(__file__).parent / "cases" / "gdi_rail"
CELL, OUTPUT, RELATED, SENSE = "ul_axs3_1", "D", "BIN", "positive_unate"
VDD = 1.8
START_MARGIN_V = 0.001
MEASURES = ("d_start", "d_fall", "d_fall_slew", "d_end")


@dataclasses.dataclass(frozen=True)
class Point:
    slew_ns: float
    load_pf: float
    lower_pct: float
    upper_pct: float
    delay_ns: float
    transition_ns: float

    @property
    def ramp_ns(self) -> float:
        """The full swing of an input edge that takes the table's slew between the slew thresholds."""
        return self.slew_ns * 100 / (self.upper_pct - self.lower_pct)


def attribute(library, name: str, where: str) -> float:
    value = library[name]
    if value is None:
        raise CrossCheckError(f"{where}: no {name}")
    found = numbers(value, f"{where} {name}")
    if len(found) != 1:
        raise CrossCheckError(f"{where}: {name} holds {len(found)} values, one expected")
    return found[0]


def whole_table(table, where: str) -> tuple[float, float, float]:
    """(slew in ns, load in pF, value) at ROW, COLUMN of a 7 x 7 table whose every row is 7 numbers."""
    point = table_point(table, where)
    for index, row in enumerate(table["values"]):
        found = numbers(row, f"{where} values row {index}")
        if len(found) != 7:
            raise CrossCheckError(f"{where}: values row {index} has {len(found)} values")
    return point


def stated(path: Path = LIB) -> Point:
    """D's fall from BIN at ROW, COLUMN, and the fall thresholds, as the Liberty at PATH states them."""
    if not path.is_file():
        raise CrossCheckError(f"{path} is missing")
    library = parse(path.read_text(), path.name)
    # Liberty has one pair of slew thresholds an edge for inputs and outputs alike; BIN and D both fall
    lower, upper, delay_pct, output_pct = (attribute(library, name, path.name) for name in (
        "slew_lower_threshold_pct_fall", "slew_upper_threshold_pct_fall",
        "input_threshold_pct_fall", "output_threshold_pct_fall"))
    # the deck times the delay at 0.9 V, half of VDD
    if not (delay_pct == output_pct == 50 and 0 <= lower < 50 < upper <= 100):
        raise CrossCheckError(f"{path.name}: thresholds {delay_pct} % and {output_pct} %, slew {lower} to {upper} %")
    where = f"{path.name} {CELL}"
    pin = child(child(library, "cell", where, CELL), "pin", where, OUTPUT)
    timing = child(pin, "timing", where, related_pin=RELATED, timing_sense=SENSE)
    where = f"{where} {RELATED} to {OUTPUT}"
    slew, load, delay = whole_table(child(timing, "cell_fall", where), f"{where} cell_fall")
    at = whole_table(child(timing, "fall_transition", where), f"{where} fall_transition")
    if at[:2] != (slew, load):
        raise CrossCheckError(f"{where}: fall_transition's point {at[:2]} is not cell_fall's {(slew, load)}")
    return Point(slew, load, lower, upper, delay, at[2])


def filled(netlist: Path, point: Point) -> spice.Deck:
    fields = {"PDK_ROOT": os.environ.get("PDK_ROOT", "/opt/pdk"), "NETLIST": str(netlist),
              "RAMP_NS": f"{point.ramp_ns:.6g}", "LOAD_PF": f"{point.load_pf:.6g}",
              "SLEW_LOWER_PCT": f"{point.lower_pct:g}", "SLEW_UPPER_PCT": f"{point.upper_pct:g}"}
    return spice.Deck(spice.fill(DECK.read_text(), fields, DECK.name), MEASURES, DECK.name)


def deviation(liberty: float, deck: float, what: str) -> float:
    """(Liberty - deck) / deck; CrossCheckError past LIMIT, or when either is no positive number."""
    for name, value in (("Liberty", liberty), ("deck", deck)):
        if not (math.isfinite(value) and value > 0):
            raise CrossCheckError(f"{what}: the {name} value {value!r} is not a positive number")
    found = (liberty - deck) / deck
    if abs(found) > LIMIT:
        raise CrossCheckError(f"{what}: Liberty {liberty:.6g}, deck {deck:.6g}, {found:+.2%} past {LIMIT:.0%}")
    return found


def judged(values: dict[str, float], point: Point) -> tuple[list[str], list[str]]:
    """The report's lines and the failures: D's start and end, then the delay and the slew against the Liberty."""
    lines, failures = [], []
    start, end = values["d_start"], values["d_end"]
    line = f"D at 0.1 ns {start:.6f} V, at the window's end {end:.6f} V"
    lines.append(line)
    if not abs(start - VDD) <= START_MARGIN_V:
        failures.append(f"{line}: D did not start within {START_MARGIN_V * 1000:g} mV of {VDD} V")
    if not end < VDD * point.lower_pct / 100:
        failures.append(f"{line}: D's fall did not pass {point.lower_pct:g} % in the window")
    where = f"{CELL} {RELATED} to {OUTPUT} at {point.slew_ns:g} ns, {point.load_pf:g} pF"
    for what, liberty, deck in (("cell_fall", point.delay_ns, values["d_fall"] * 1e9),
                                ("fall_transition", point.transition_ns, values["d_fall_slew"] * 1e9)):
        try:
            found = deviation(liberty, deck, f"{where} {what} (ns)")
            lines.append(f"{where} {what} (ns): Liberty {liberty:.6g}, deck {deck:.6g}, {found:+.2%}")
        except CrossCheckError as error:
            failures.append(str(error))
            lines.append(str(error))
    return lines, failures


@pytest.mark.slow
def test_slow_d_fall_from_the_rail_within_5_percent_of_the_liberty(tmp_path, extracted):
    """SLOW: signoff extract of ul_axs3_1, then benches/gdi_rail_check.sp (one transient, about 11 s)."""
    point = stated()
    result = spice.run(tmp_path / "run", filled(extracted(CELL) / f"{CELL}.spice", point), 300)
    lines, failures = judged(result.values, point)
    print(f"\ntt_025C_1v80, slew index {ROW}, load index {COLUMN}, deck {result.seconds:.1f} s\n" + "\n".join(lines))
    assert not failures, "\n".join(failures)


# the deck and the comparison, without ngspice

CASE = Point(0.08, 0.008, 40.0, 56.0, 1.33, 2.33)


def test_deck_is_one_copy_with_one_thread_the_stated_options_and_d_at_the_rail():
    deck = filled(Path(f"{CELL}.spice"), CASE)
    spice.check_threads(deck.text, DECK.name)
    assert not deck.text.startswith(("*", "."))
    assert len(re.findall(rf"^X\S+ .* {CELL}$", deck.text, re.M)) == 1
    options = "gmin=1e-15 klu method=gear reltol=1e-3 chgtol=1e-16 trtol=0.15 abstol=1.8e-09"
    assert re.findall(r"^\.options? .*$", deck.text, re.M) == [f".options {options}"]
    assert re.findall(r"^\.ic .*$", deck.text, re.M) == [".ic v(d)=1.8"]
    assert re.findall(r"^tran .*$", deck.text, re.M) == ["tran 1p 6n 0 5p"]
    assert re.findall(r"^\.param ramp=(\S+)n load=(\S+)p$", deck.text, re.M) == [("0.5", "0.008")]
    assert re.findall(r"^let d_(\w+) = 1\.8\*(\S+)/100$", deck.text, re.M) == [("upper", "56"), ("lower", "40")]
    assert sorted(re.findall(r"^meas tran (\S+) ", deck.text, re.M)) == sorted(MEASURES)


def test_case_liberty_gives_its_point_with_the_fall_thresholds():
    found = stated(CASES / "ulvane_gdi_case__tt_025C_1v80.lib")
    assert found == CASE
    assert found.ramp_ns == pytest.approx(0.5)


def test_committed_liberty_gives_a_point():
    found = stated()
    assert found.ramp_ns == pytest.approx(found.slew_ns * 100 / (found.upper_pct - found.lower_pct))
    assert found.delay_ns > 0 and found.transition_ns > 0


@pytest.mark.parametrize("library, message", [
    ("ulvane_gdi_notiming", r"0 groups timing \(\) related_pin BIN timing_sense positive_unate, one expected"),
    ("ulvane_gdi_garbled", r"BIN to D fall_transition values row 5: .* is not a list of numbers"),
    ("ulvane_gdi_nothreshold", "ulvane_gdi_nothreshold__tt_025C_1v80.lib: no slew_upper_threshold_pct_fall"),
    ("ulvane_gdi_absent", "ulvane_gdi_absent__tt_025C_1v80.lib is missing"),
])
def test_liberty_without_the_timing_with_a_garbled_row_or_without_a_threshold_fails(library, message):
    with pytest.raises(CrossCheckError, match=message):
        stated(CASES / f"{library}__tt_025C_1v80.lib")


@pytest.mark.parametrize("share, ok", [(1.049, True), (1.051, False), (0.951, True), (0.949, False)])
def test_limit_is_5_percent_of_the_deck_with_the_table_above_or_below(share, ok):
    for deck in (0.25, 0.06):
        if ok:
            assert deviation(deck * share, deck, "case") == pytest.approx(share - 1)
        else:
            with pytest.raises(CrossCheckError, match="past 5%"):
                deviation(deck * share, deck, "case")


@pytest.mark.parametrize("liberty, deck", [(0.25, math.nan), (math.inf, 0.25), (0.0, 0.25), (0.25, -0.25)])
def test_a_figure_that_is_no_positive_number_fails(liberty, deck):
    with pytest.raises(CrossCheckError, match="not a positive number"):
        deviation(liberty, deck, "case")


def bench_values(start: float = 1.8, end: float = 0.0, delay_ns: float = 1.33, slew_ns: float = 2.33):
    return {"d_start": start, "d_end": end, "d_fall": delay_ns * 1e-9, "d_fall_slew": slew_ns * 1e-9}


def test_a_deck_that_agrees_passes():
    lines, failures = judged(bench_values(start=1.7991, delay_ns=1.33 * 1.04, slew_ns=2.33 * 0.96), CASE)
    assert not failures
    assert len(lines) == 3


@pytest.mark.parametrize("values, message", [
    (bench_values(start=1.7989), "did not start within 1 mV of 1.8 V"),
    (bench_values(start=1.8011), "did not start within 1 mV of 1.8 V"),
    (bench_values(end=0.72), "did not pass 40 % in the window"),
    (bench_values(delay_ns=1.33 / 1.06), "cell_fall .*past 5%"),
    (bench_values(slew_ns=2.33 / 0.94), "fall_transition .*past 5%"),
])
def test_a_deck_off_the_rail_short_of_its_fall_or_off_the_table_fails(values, message):
    failures = judged(values, CASE)[1]
    assert len(failures) == 1 and re.search(message, failures[0]), failures


def test_a_missing_measure_fails():
    values = bench_values()
    del values["d_fall_slew"]
    with pytest.raises(KeyError, match="d_fall_slew"):
        judged(values, CASE)
