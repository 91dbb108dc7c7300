from __future__ import annotations

import re
from pathlib import Path

import pytest

from ulvane import binpoint, spice

ROOT = Path(__file__).resolve().parents[1]
DECK = ROOT / "benches" / "bin_switch_check.sp"
REPORT = ROOT / "reports" / "swing.md"
CORNER = "tt_025C_1v80"
OUTPUTS = ("d", "bout")
MEASURES = tuple(f"{out}_{name}" for out in OUTPUTS for name in ("up_v", "up_t", "down_v", "down_t", "last_t"))
# BIN rises from 1 us to 21 us and falls from 26 us to 46 us
UP_S, DOWN_S = (1e-6, 21e-6), (26e-6, 46e-6)
LIMIT_V = 0.005
# a corner's row of the section: corner, window, lowest switching point (copy, output), highest, margins, verdict
ROW = re.compile(r"^\| (\S+) \| [^|]* \| ([^|]*) \| [^|]* \| [^|]* \| [^|]* \| [^|]* \|$", re.M)
POINT = re.compile(r"(\d+\.\d{3}) \(X=(\d) Y=(\d), (D|BOUT)\)")


def filled(netlist: Path, models: Path) -> spice.Deck:
    fields = {"MODELS": str(models), "NETLIST": str(netlist)}
    return spice.Deck(spice.fill(DECK.read_text(), fields, DECK.name), MEASURES, "check.sp")


def stated(report: str) -> tuple[float, str]:
    """The lowest switching point at tt that the report's BIN switching-point section states, in V, and its output;
    it must be of the copy the ramps run, X = Y = 0. AssertionError when the section, the row or the figure is
    missing or garbled."""
    heads = list(re.finditer(rf"^{re.escape(binpoint.HEADING)}[ \t]*$", report, re.M))
    if len(heads) != 1:
        raise AssertionError(f"{REPORT.name}: {len(heads)} '{binpoint.HEADING}' sections, one expected")
    found = [match.group(2) for match in ROW.finditer(report[heads[0].end():]) if match.group(1) == CORNER]
    if len(found) != 1:
        raise AssertionError(f"{REPORT.name}: {len(found)} rows for {CORNER} in the switching-point table")
    point = POINT.fullmatch(found[0].strip())
    if not point:
        raise AssertionError(f"{REPORT.name}: {CORNER}'s lowest switching point {found[0]!r} not understood")
    if point.group(2, 3) != ("0", "0"):
        raise AssertionError(f"{REPORT.name}: {CORNER}'s lowest switching point is of X={point.group(2)} "
                             f"Y={point.group(3)}; the ramps run X = Y = 0 only")
    return float(point.group(1)), point.group(4).lower()


def differences(values: dict[str, float], dc: float, out: str) -> dict[str, float]:
    """Each ramp's crossing of OUT less the stated DC switching point of the same output, X = Y = 0, in V."""
    if not UP_S[0] < values[f"{out}_up_t"] < UP_S[1] or not DOWN_S[0] < values[f"{out}_down_t"] < DOWN_S[1]:
        raise AssertionError(f"{out}: crossings at {values[f'{out}_up_t']:g} s and {values[f'{out}_down_t']:g} s, "
                             "not one on each ramp")
    if values[f"{out}_last_t"] != values[f"{out}_down_t"]:
        raise AssertionError(f"{out}: a third crossing at {values[f'{out}_last_t']:g} s")
    return {f"{out}_{edge}": values[f"{out}_{edge}_v"] - dc for edge in ("up", "down")}


@pytest.mark.slow
def test_dc_switching_point_at_tt_agrees_with_slow_ramps(tmp_path, extracted, models):
    """SLOW: a fresh extraction of ul_fs_1, then one ngspice run at tt_025C_1v80."""
    dc, out = stated(REPORT.read_text())
    ramps = spice.run(tmp_path / "ramps", filled(extracted("ul_fs_1") / "ul_fs_1.spice", models("tt_025C_1v80")), 600).values
    found = differences(ramps, dc, out)
    print(f"stated {dc:.3f} V ({out.upper()}); " + " ".join(f"{name} {value * 1000:+.2f} mV"
                                                             for name, value in found.items()))
    assert all(abs(value) <= LIMIT_V for value in found.values()), found


def test_second_deck_is_one_copy_that_prints_its_measures():
    deck = filled(Path("ul_fs_1.spice"), Path("models_tt.spice"))
    spice.check_threads(deck.text, DECK.name)
    assert len(re.findall(r"^X\S* x y bin 0 0 vpwr vpwr bout d ul_fs_1$", deck.text, re.M)) == 1
    for name in MEASURES:
        assert len(re.findall(rf"^meas tran {name} ", deck.text, re.M)) == 1, name
    assert "@" not in deck.text and len(re.findall("gmin", deck.text)) == 1


def good() -> dict[str, float]:
    values = {}
    for out in OUTPUTS:
        values |= {f"{out}_up_v": 0.810, f"{out}_up_t": 10e-6, f"{out}_down_v": 0.810, f"{out}_down_t": 37e-6,
                   f"{out}_last_t": 37e-6}
    return values


@pytest.mark.parametrize("out", OUTPUTS)
@pytest.mark.parametrize("shift, ok", [(0.0049, True), (0.0051, False), (-0.0049, True), (-0.0051, False)])
def test_limit_is_5_mv_either_way(out, shift, ok):
    values = good() | {f"{out}_down_v": 0.8100 + shift}
    assert (max(abs(v) for v in differences(values, 0.8100, out).values()) <= LIMIT_V) == ok


def test_third_crossing_and_a_crossing_off_its_ramp_fail():
    with pytest.raises(AssertionError, match="d: a third crossing"):
        differences(good() | {"d_last_t": 46e-6}, 0.8095, "d")
    with pytest.raises(AssertionError, match="bout: crossings at .* not one on each ramp"):
        differences(good() | {"bout_down_t": 22e-6}, 0.8100, "bout")


# the section as binpoint.section writes it, less its text and its first table's head
SECTION = f"""# ul_axs3_1: output swing

levels

{binpoint.HEADING}

| tt_025C_1v80 | 0.704 .. 1.069 | 0.809 (X=0 Y=0, D) | 0.810 (X=0 Y=1, D) | 0.106 | 0.259 | inside |
| ss_100C_1v60 | 0.627 .. 0.864 | 0.761 (X=0 Y=0, BOUT) | 0.762 (X=0 Y=1, D) | 0.134 | 0.102 | inside |

| corner | run folder | ngspice time (s) |
|---|---|---|
| tt_025C_1v80 | build/binpoint/tt_025C_1v80 | 51.8 |
"""


def test_report_states_the_lowest_point_at_tt():
    assert stated(SECTION) == (0.809, "d")
    assert stated(SECTION.replace("0.809 (X=0 Y=0, D)", "0.808 (X=0 Y=0, BOUT)")) == (0.808, "bout")


def test_committed_report_states_a_point_the_ramps_run():
    dc, out = stated(REPORT.read_text())
    assert 0 < dc < 1.8 and out in OUTPUTS


@pytest.mark.parametrize("old, new, message", [
    (binpoint.HEADING, "## ul_fs_1: switching", "0 '## ul_fs_1: BIN switching point' sections"),
    ("levels\n", f"levels\n\n{binpoint.HEADING}\n", "2 '## ul_fs_1: BIN switching point' sections"),
    ("| tt_025C_1v80 | 0.704", "| ff_n40C_1v95 | 0.704", "0 rows for tt_025C_1v80"),
    ("| ss_100C_1v60 |", "| tt_025C_1v80 |", "2 rows for tt_025C_1v80"),
    ("0.809 (X=0 Y=0, D)", "0.8O9 (X=0 Y=0, D)", "lowest switching point '0.8O9 (X=0 Y=0, D)' not understood"),
    ("0.809 (X=0 Y=0, D)", "0.809", "lowest switching point '0.809' not understood"),
    ("0.809 (X=0 Y=0, D)", "0.809 (X=0 Y=1, D)", "is of X=0 Y=1; the ramps run X = Y = 0 only"),
])
def test_missing_or_garbled_report_fails(old, new, message):
    assert SECTION.count(old) == 1, old
    with pytest.raises(AssertionError, match=re.escape(message)):
        stated(SECTION.replace(old, new))
