from __future__ import annotations

import math
from pathlib import Path

import pytest

from ulvane import cells, pins

ROOT = Path(__file__).resolve().parents[1]
CASE = (ROOT / "tests" / "cases" / "pins" / "case.lef").read_text()
A_PIN = "        RECT 0.145 1.105 0.315 1.275 ;\n"
OBS_MET1 = "        RECT 0.600 2.300 1.000 2.440 ;\n"


def listing(text: str) -> dict[str, list[pins.Site]]:
    return pins.table(pins.read(text, "case.lef"))["ul_case_1"]


def places(text: str, pin: str) -> list[tuple[float, float, bool]]:
    return [(site.x / 1000, site.y / 1000, site.clear) for site in listing(text)[pin]]


# the committed cells

def committed_lefs() -> list[Path]:
    built = cells.built(cells.load())
    assert built, "cells.toml lists no built cell"
    return [ROOT / "cells" / name / f"{name}.lef" for name in built]


@pytest.mark.parametrize("lef", committed_lefs(), ids=lambda path: path.stem)
def test_every_signal_pin_holds_a_clear_on_track_contact(lef):
    found = pins.table(pins.read(lef.read_text(), str(lef)))
    assert list(found) == [lef.stem]
    assert found[lef.stem], f"{lef.stem} has no signal pin"
    assert pins.problems(found) == []


def test_committed_lefs_list_each_port_of_the_cell_table():
    table = cells.load()
    for lef in committed_lefs():
        macro = pins.read(lef.read_text(), str(lef))[lef.stem]
        assert sorted(macro.pins) == sorted(table[lef.stem]["ports"])


# the check itself: contacts in li1

def test_case_as_written():
    assert places(CASE, "A") == [(0.23, 1.19, True)]
    assert places(CASE, "CLK") == [(0.69, 1.19, True)]
    assert [y for _, y, _ in places(CASE, "Y")] == [0.51, 0.85, 1.19, 1.53, 1.87, 2.21]
    assert pins.problems({"ul_case_1": listing(CASE)}) == []


@pytest.mark.parametrize("rect", [
    "0.150 1.105 0.315 1.275",   # left edge 5 nm short
    "0.145 1.105 0.310 1.275",   # right edge 5 nm short
    "0.145 1.110 0.315 1.275",   # bottom edge 5 nm short
    "0.145 1.105 0.315 1.270",   # top edge 5 nm short
    "0.175 0.280 0.345 2.440",   # a strip centred off the x track
    "0.145 0.085 0.315 0.255",   # row y 0.17 is not counted
])
def test_a_pin_short_of_its_contact_fails(rect):
    text = CASE.replace(A_PIN, f"        RECT {rect} ;\n")
    assert places(text, "A") == []
    assert pins.problems({"ul_case_1": listing(text)}) == ["ul_case_1 A: no on-track contact site"]


def test_contact_covered_by_two_rects_counts_and_a_gap_between_them_does_not():
    assert places(CASE, "CLK") == [(0.69, 1.19, True)]
    gapped = CASE.replace("0.605 1.190 0.775 1.275", "0.605 1.195 0.775 1.275")
    assert places(gapped, "CLK") == []


# the check itself: the met1 pad

def with_obstruction(rect: str) -> str:
    return CASE.replace(OBS_MET1, f"        RECT {rect} ;\n")


@pytest.mark.parametrize("rect, clear", [
    ("0.515 1.000 0.600 1.400", True),    # right of A: 0.14 from the unturned pad (0.29 um across)
    ("0.510 1.000 0.600 1.400", True),    # 0.135 from it, but 0.165 from the turned pad
    ("0.485 1.000 0.600 1.400", True),    # 0.14 from the turned pad
    ("0.480 1.000 0.600 1.400", False),   # 0.135 from the turned pad
    ("0.000 1.475 0.400 1.500", True),    # above A: 0.14 from the turned pad (0.29 um tall)
    ("0.000 1.470 0.400 1.500", True),    # 0.135 from it, but 0.165 from the unturned pad
    ("0.000 1.445 0.400 1.500", True),    # 0.14 from the unturned pad
    ("0.000 1.440 0.400 1.500", False),   # 0.135 from the unturned pad
])
def test_pad_spacing_in_either_orientation(rect, clear):
    assert places(with_obstruction(rect), "A") == [(0.23, 1.19, clear)]


def test_blocked_pin_fails_and_names_what_blocks_it():
    text = with_obstruction("0.000 1.440 0.400 1.500")
    assert listing(text)["A"][0].blocked_by == ("OBS",)
    assert pins.problems({"ul_case_1": listing(text)}) == [
        "ul_case_1 A: every on-track contact site has its met1 pad blocked"]


def test_another_pins_met1_blocks_and_the_pins_own_does_not():
    own = CASE.replace(A_PIN, A_PIN + "      LAYER met1 ;\n        RECT 0.000 1.440 0.400 1.500 ;\n")
    assert places(own, "A") == [(0.23, 1.19, True)]
    other = CASE.replace("        RECT 1.065 0.255 1.235 2.465 ;\n",
                         "        RECT 1.065 0.255 1.235 2.465 ;\n      LAYER met1 ;\n"
                         "        RECT 0.000 1.440 0.400 1.500 ;\n")
    assert listing(other)["A"][0].blocked_by == ("Y",)


def test_rails_block_the_turned_pad_on_the_lowest_row():
    # y 0.51: the unturned pad ends 0.155 above VGND's met1, the turned one 0.125
    assert places(CASE, "Y")[0] == (1.15, 0.51, True)
    text = CASE.replace("RECT 0.000 -0.240 1.380 0.240", "RECT 0.000 -0.240 1.380 0.260")
    assert places(text, "Y")[0] == (1.15, 0.51, False)


@pytest.mark.parametrize("a, b, expected", [
    ((0, 0, 10, 10), (20, 0, 30, 10), 10.0),
    ((20, 0, 30, 10), (0, 0, 10, 10), 10.0),
    ((0, 0, 10, 10), (13, 14, 20, 20), 5.0),
    ((13, 14, 20, 20), (0, 0, 10, 10), 5.0),
    ((0, 0, 10, 10), (5, 5, 20, 20), 0.0),
])
def test_distance_is_euclidean_at_corners_in_both_orders(a, b, expected):
    assert math.isclose(pins.distance(a, b), expected)


# the check itself: inputs it cannot read

@pytest.mark.parametrize("old, new, words", [
    ("        RECT 0.145 1.105 0.315 1.275 ;\n", "        POLYGON 0.145 1.105 0.315 1.105 0.315 1.275 ;\n",
     "unread statement"),
    ("        RECT 0.145 1.105 0.315 1.275 ;\n", "        RECT 0.145 1.105 0.315 ;\n", "unread statement"),
    ("        RECT 0.145 1.105 0.315 1.275 ;\n", "        RECT 0.145 1.105 0.315 abc ;\n", "is not a number"),
    ("        RECT 0.145 1.105 0.315 1.275 ;\n", "        RECT 0.315 1.105 0.145 1.275 ;\n", "inverted"),
    ("        RECT 0.145 1.105 0.315 1.275 ;\n", "        RECT 0.145 1.105 0.315 nan ;\n", "is not a number"),
    ("END LIBRARY\n", "", "no END LIBRARY"),
    ("END ul_case_1\nEND LIBRARY\n", "", "ends inside"),
    ("  SIZE 1.380 BY 2.720 ;\n", "", "has no SIZE"),
    ("  SIZE 1.380 BY 2.720 ;\n", "  SIZE 1.380 2.720 ;\n", "SIZE is not"),
    ("    DIRECTION INPUT ;\n    USE SIGNAL ;\n", "    DIRECTION INPUT ;\n    USE ANALOG ;\n", "USE 'ANALOG'"),
    ("    DIRECTION INPUT ;\n    USE SIGNAL ;\n", "    DIRECTION INPUT ;\n", "USE ''"),
    ("  PIN CLK\n", "  PIN A\n", "pin A twice"),
    ("END LIBRARY\n", "END LIBRARY\nMACRO ul_case_2\n", "after END LIBRARY"),
])
def test_garbled_lef_fails(old, new, words):
    assert old in CASE
    with pytest.raises(pins.LefError, match=words):
        pins.table(pins.read(CASE.replace(old, new, 1), "case.lef"))


def test_empty_lef_fails():
    with pytest.raises(pins.LefError, match="no END LIBRARY"):
        pins.read("", "empty.lef")
    with pytest.raises(pins.LefError, match="no MACRO"):
        pins.read("VERSION 5.7 ;\nEND LIBRARY\n", "bare.lef")


def test_command_fails_on_a_missing_file(tmp_path, capsys):
    assert pins.main([str(tmp_path / "none.lef")]) == 1
    assert "pins:" in capsys.readouterr().err


def test_command_fails_on_a_pin_with_no_contact(tmp_path, capsys):
    lef = tmp_path / "short.lef"
    lef.write_text(CASE.replace(A_PIN, "        RECT 0.150 1.105 0.315 1.275 ;\n"))
    assert pins.main([str(lef)]) == 1
    assert "ul_case_1 A: no on-track contact site" in capsys.readouterr().err


def test_command_lists_the_sites_of_a_good_lef(tmp_path, capsys):
    lef = tmp_path / "case.lef"
    lef.write_text(CASE)
    assert pins.main([str(lef)]) == 0
    out = capsys.readouterr().out
    assert "ul_case_1 A: 1 sites, 1 clear: (0.23, 1.19)\n" in out
    assert "(1.15, 2.21) pad blocked by OBS, VPWR" in out


def test_command_without_arguments_fails():
    assert pins.main([]) == 2
