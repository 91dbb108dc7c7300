from __future__ import annotations

import math
import shutil
import subprocess
from pathlib import Path

import pytest
from liberty.parser import parse_liberty

from ulvane import spice
from ulvane.liberty import text_of

ROOT = Path(__file__).resolve().parents[1]
DECK = ROOT / "benches" / "nonseq_check.sp"
LIB = ROOT / "lib" / "ulvane__tt_025C_1v80.lib"
CELL = "ul_dfrsbq_1"
VDD = 1.8
# the centre of the 3 x 3 tables, both pins at 0.1225 ns; the characteriser's constraint load, 0.01 pF
POINT = 1
LOAD_PF = 0.01
MEASURES = ("reference", "clear_at_limit", "clear_at_end", "clear_short_at_limit", "clear_short_at_end",
            "preset_lowest", "preset_at_end", "preset_short_lowest", "preset_short_at_end")


class CheckError(Exception):
    """The Liberty lacks the figure, or the bench disagrees with it; the message says which."""


def constraint(text: str, pin: str, related: str, kind: str) -> tuple[float, float]:
    """(slew in ns, value in ns) of PIN's KIND rise_constraint against RELATED at the table's centre."""
    try:
        library = parse_liberty(text)
    except Exception as error:
        raise CheckError(f"not Liberty: {str(error).splitlines()[0]}") from None
    cells = [c for c in library.get_groups("cell") if text_of(c.args[0]) == CELL]
    if len(cells) != 1:
        raise CheckError(f"{len(cells)} cells {CELL}")
    pins = [p for p in cells[0].get_groups("pin") if text_of(p.args[0]) == pin]
    if len(pins) != 1:
        raise CheckError(f"{CELL}: {len(pins)} pins {pin}")
    found = [t for t in pins[0].get_groups("timing")
             if text_of(t["related_pin"]) == related and text_of(t["timing_type"]) == kind]
    if len(found) != 1 or found[0].get_group("rise_constraint") is None:
        raise CheckError(f"{CELL}: {pin} has {len(found)} {kind} against {related} with a rise_constraint")
    table = found[0].get_group("rise_constraint")
    try:
        first = [float(v) for v in table.get_array("index_1").flatten()]
        second = [float(v) for v in table.get_array("index_2").flatten()]
        values = table.get_array("values")
    except (ValueError, TypeError) as error:
        raise CheckError(f"{CELL}: {pin} {kind}: not a 3 x 3 table on one index: {error}") from None
    if len(first) != 3 or len(second) != 3 or values.shape != (3, 3) or first[POINT] != second[POINT]:
        raise CheckError(f"{CELL}: {pin} {kind}: a 3 x 3 table on one index expected")
    value = float(values[POINT][POINT])
    if not math.isfinite(value):
        raise CheckError(f"{CELL}: {pin} {kind}: {value}")
    return first[POINT], value


def verdicts(values: dict[str, float]) -> list[str]:
    """What the bench shows against what the Liberty says: each release order works at its limit, and 5 ps
    sooner it does not."""
    mid = VDD / 2
    problems = []
    if not (values["clear_at_limit"] < mid and values["clear_at_end"] < mid):
        problems.append("RESET_B released at its non_seq_hold_rising after SET_B: Q is not 0 within 1.1 times the "
                        f"relaxed delay ({values['clear_at_limit']:.3f} V) or at the end ({values['clear_at_end']:.3f} V)")
    if values["clear_short_at_limit"] < mid and values["clear_short_at_end"] < mid:
        problems.append("RESET_B released 5 ps sooner than its non_seq_hold_rising still clears in time: the "
                        "figure is not the least")
    if not (values["preset_lowest"] > mid and values["preset_at_end"] > mid):
        problems.append("SET_B released at its non_seq_hold_rising after RESET_B: Q dips to "
                        f"{values['preset_lowest']:.3f} V")
    if values["preset_short_lowest"] > mid and values["preset_short_at_end"] > mid:
        problems.append("SET_B released 5 ps sooner than its non_seq_hold_rising still keeps Q at 1: the figure "
                        "is not the least")
    return problems


def filled(netlist: Path, models: Path, slew_ns: float, clear_ns: float, preset_ns: float) -> spice.Deck:
    text = spice.fill(DECK.read_text(), {
        "MODELS": str(models), "NETLIST": str(netlist),
        "RAMP_NS": f"{slew_ns / 0.6:.6g}", "CLEAR_WINS_NS": f"{clear_ns:.6g}", "PRESET_WINS_NS": f"{preset_ns:.6g}",
        "LOAD_PF": f"{LOAD_PF:g}"}, DECK.name)
    return spice.Deck(text, MEASURES, DECK.name)


@pytest.mark.slow
def test_slow_release_order_at_the_liberty_limits(tmp_path, models):
    """SLOW: signoff extract of the flop, then benches/nonseq_check.sp (one transient, five copies)."""
    for tool in ("signoff", "ngspice"):
        assert shutil.which(tool), f"{tool} is not on PATH"
    text = LIB.read_text()
    slew, clear = constraint(text, "RESET_B", "SET_B", "non_seq_hold_rising")
    _, preset = constraint(text, "SET_B", "RESET_B", "non_seq_hold_rising")
    done = subprocess.run(["signoff", "extract", "signoff/ulvane.toml", CELL, "--to", str(tmp_path / "x"),
                           "--out", str(tmp_path / "log")], cwd=ROOT, capture_output=True, text=True, timeout=600)
    assert done.returncode == 0, done.stdout + done.stderr
    result = spice.run(tmp_path / "run", filled(tmp_path / "x" / f"{CELL}.spice", models("tt_025C_1v80"), slew, clear, preset),
                       600)
    print(f"\nslew {slew} ns, clear wins at {clear} ns, preset wins at {preset} ns: " +
          ", ".join(f"{k} {v:.4g}" for k, v in result.values.items()))
    assert not verdicts(result.values), "\n".join(verdicts(result.values))


# the reading and the verdicts, without ngspice

TABLE = """library (case) {
  cell (ul_dfrsbq_1) {
    pin (RESET_B) {
      direction : input;
      timing () {
        related_pin : SET_B;
        timing_type : non_seq_hold_rising;
        rise_constraint (c3) {
          index_1 ("0.01, 0.1225, 1.5");
          index_2 ("0.01, 0.1225, 1.5");
          values ("1, 2, 3", "4, -0.0156, 6", "7, 8, 9");
        }
      }
    }
  }
}
"""


def test_centre_of_the_table_is_read():
    assert constraint(TABLE, "RESET_B", "SET_B", "non_seq_hold_rising") == (0.1225, -0.0156)


@pytest.mark.parametrize("text, message", [
    ("library (case) {", "not Liberty"),
    (TABLE.replace("non_seq_hold_rising", "non_seq_setup_rising"), "0 non_seq_hold_rising"),
    (TABLE.replace('"0.01, 0.1225, 1.5");\n          values', '"0.01, 0.2, 1.5");\n          values'),
     "one index"),
    (TABLE.replace('"7, 8, 9"', '"7, 8"'), "one index"),
    (TABLE.replace("ul_dfrsbq_1", "ul_other_1"), "0 cells"),
])
def test_missing_or_garbled_liberty_fails(text, message):
    with pytest.raises(CheckError, match=message):
        constraint(text, "RESET_B", "SET_B", "non_seq_hold_rising")


GOOD = {"reference": 5e-10, "clear_at_limit": 0.2, "clear_at_end": 0.0, "clear_short_at_limit": 1.2,
        "clear_short_at_end": 1.8, "preset_lowest": 1.1, "preset_at_end": 1.8, "preset_short_lowest": 0.3,
        "preset_short_at_end": 0.0}


def test_bench_that_agrees_passes():
    assert verdicts(GOOD) == []


@pytest.mark.parametrize("change, found", [
    ({"clear_at_limit": 0.91}, "not 0 within"),
    ({"clear_at_end": 0.91}, "not 0 within"),
    ({"clear_short_at_limit": 0.89, "clear_short_at_end": 0.0}, "not the least"),
    ({"preset_lowest": 0.89}, "dips"),
    ({"preset_short_lowest": 0.91, "preset_short_at_end": 1.8}, "not the least"),
])
def test_bench_just_past_each_side_fails(change, found):
    problems = verdicts({**GOOD, **change})
    assert len(problems) == 1 and found in problems[0]
