import copy
import re
import shutil
import xml.etree.ElementTree as ElementTree
from pathlib import Path
from types import SimpleNamespace

import pytest

from ulvane import datasheet

ROOT = Path(__file__).resolve().parents[1]
CASES = Path("tests") / "cases" / "datasheet"
REPORT = CASES / "swing.md"
SVG = "{http://www.w3.org/2000/svg}"
CASE = {
    "ports": ["A", "B", "VGND", "VNB", "VPB", "VPWR", "BOUT", "D"],
    "function": {"BOUT": "A | B", "D": "!A"},
    "style": "a fictitious cell for the datasheet tests",
    "kit": ["sky130_fd_sc_hd__or2_1"],
    "drive": 1,
    "built": True,
    "library": "ulvane_gdi",
    "max_load_pf": 0.016,
    "swing": {
        "tt_025C_1v80": {"d_hi0_v": 0.0, "d_lo1_v": 1.1, "bout_hi0_v": 0.7, "bout_lo1_v": 1.2,
                         "settled_hi0_v": 0.05, "settled_lo1_v": 1.5},
        "ss_100C_1v60": {"d_hi0_v": 0.0, "d_lo1_v": 1.0, "bout_hi0_v": 0.6, "bout_lo1_v": 1.05,
                         "settled_hi0_v": 0.05, "settled_lo1_v": 1.3},
        "ff_n40C_1v95": {"d_hi0_v": 0.0, "d_lo1_v": 1.2, "bout_hi0_v": 0.75, "bout_lo1_v": 1.3,
                         "settled_hi0_v": 0.1, "settled_lo1_v": 1.6},
    },
}


@pytest.fixture(autouse=True)
def at_root(monkeypatch):
    # the page names its inputs by the paths given, so the case runs from the repository's root
    monkeypatch.chdir(ROOT)


def run(out: Path, lib: Path = CASES, entry: dict | None = None, report: Path = REPORT, name: str = "ul_case_1"):
    table = {name: CASE if entry is None else entry}
    return datasheet.write([name], lib, out, table=table, report=report)


def copied(tmp_path: Path) -> Path:
    lib = tmp_path / "lib"
    lib.mkdir()
    for path in CASES.glob("*.lib"):
        shutil.copy(path, lib)
    return lib


def edit(path: Path, old: str, new: str, count: int = 1) -> None:
    text = path.read_text()
    assert text.count(old) >= count, old
    path.write_text(text.replace(old, new, count))


def test_the_case_page_equals_the_expected_text(tmp_path):
    run(tmp_path)
    assert (tmp_path / "ul_case_1.datasheet.md").read_text() == (CASES / "ul_case_1.datasheet.md").read_text()


def test_the_plot_is_well_formed_svg_and_deterministic(tmp_path):
    run(tmp_path / "first")
    run(tmp_path / "second")
    first = (tmp_path / "first" / "ul_case_1.delay.svg").read_bytes()
    assert first == (tmp_path / "second" / "ul_case_1.delay.svg").read_bytes()
    assert (tmp_path / "first" / "ul_case_1.datasheet.md").read_bytes() == \
        (tmp_path / "second" / "ul_case_1.datasheet.md").read_bytes()
    root = ElementTree.fromstring(first)
    assert root.tag == f"{SVG}svg" and root.get("version") == "1.1"
    # three arcs at tt and ss, three loads each
    lines = root.findall(f"{SVG}polyline")
    assert len(lines) == 6
    assert all(len(line.get("points").split()) == 3 for line in lines)
    labels = [text.text for text in root.findall(f"{SVG}text")]
    assert "load (pF)" in labels and "delay (ns)" in labels
    assert "A to BOUT (positive_unate), rise, tt_025C_1v80" in labels
    assert "A to D (negative_unate), fall, ss_100C_1v60" in labels


def test_the_plot_follows_the_slower_edge_at_the_middle_slew(tmp_path):
    run(tmp_path)
    root = ElementTree.fromstring((tmp_path / "ul_case_1.delay.svg").read_bytes())
    # y of 0 and of the top tick, then the A to D fall at slew index 1: at tt 0.28, 0.33, 0.43 ns, at ss twice that
    ticks = {text.text: float(text.get("y")) - 4 for text in root.findall(f"{SVG}text")
             if text.get("text-anchor") == "end"}
    zero, top = ticks["0.0"], ticks[max(ticks, key=float)]
    scale = (zero - top) / float(max(ticks, key=float))
    lines = root.findall(f"{SVG}polyline")
    for line, expected in ((lines[4], [0.28, 0.33, 0.43]), (lines[5], [0.56, 0.66, 0.86])):
        delays = [(zero - float(point.split(",")[1])) / scale for point in line.get("points").split()]
        assert delays == pytest.approx(expected, abs=1e-3)


def test_a_missing_liberty_file_fails(tmp_path):
    empty = tmp_path / "lib"
    empty.mkdir()
    with pytest.raises(datasheet.DatasheetError, match="no Liberty file .*ulvane_gdi__tt_025C_1v80.lib"):
        run(tmp_path / "out", lib=empty)
    assert not (tmp_path / "out").exists()


def test_a_missing_corner_fails(tmp_path):
    lib = copied(tmp_path)
    (lib / "ulvane_gdi__ss_100C_1v60.lib").unlink()
    with pytest.raises(datasheet.DatasheetError, match="no Liberty file .* for corner ss_100C_1v60"):
        run(tmp_path / "out", lib=lib)


def test_a_file_of_another_corner_fails(tmp_path):
    lib = copied(tmp_path)
    shutil.copy(lib / "ulvane_gdi__tt_025C_1v80.lib", lib / "ulvane_gdi__ss_100C_1v60.lib")
    with pytest.raises(datasheet.DatasheetError, match="not corner ss_100C_1v60"):
        run(tmp_path / "out", lib=lib)


def test_a_cell_absent_from_the_liberty_fails(tmp_path):
    with pytest.raises(datasheet.DatasheetError, match="no cell ul_case_2"):
        run(tmp_path, name="ul_case_2")


def test_a_cell_without_a_library_fails(tmp_path):
    entry = copy.deepcopy(CASE)
    del entry["library"]
    with pytest.raises(datasheet.DatasheetError, match="has no library"):
        run(tmp_path, entry=entry)


@pytest.mark.parametrize("old, new, message", [
    ('"0.16, 0.26, 0.46"', '"0.16, 0.26"', "row 1 has 2 values, index_2 has 3"),
    ('"0.16, 0.26, 0.46"', '"0.16, x, 0.46"', "'x' is not a number"),
    ('"0.16, 0.26, 0.46", \\\n                  "0.3, 0.4, 0.6"', '"0.16, 0.26, 0.46"', "2 rows of values"),
    ('index_1 ("0.01, 0.1, 1");\n          index_2', 'index_1 ("0.01, 0.01, 1");\n          index_2',
     "index_1 does not increase"),
    ('"0.16, 0.26, 0.46"', '"0.16, nan, 0.46"', "nan"),
])
def test_a_garbled_table_fails(tmp_path, old, new, message):
    lib = copied(tmp_path)
    edit(lib / "ulvane_gdi__ss_100C_1v60.lib", old, new)
    with pytest.raises(datasheet.DatasheetError, match=message):
        run(tmp_path / "out", lib=lib)


def test_a_missing_table_fails(tmp_path):
    lib = copied(tmp_path)
    text = (lib / "ulvane_gdi__ff_n40C_1v95.lib").read_text()
    start = text.index("        rise_transition")
    end = text.index("        }\n", start) + len("        }\n")
    (lib / "ulvane_gdi__ff_n40C_1v95.lib").write_text(text[:start] + text[end:])
    with pytest.raises(datasheet.DatasheetError, match="A to BOUT .positive_unate. rise_transition: 0 tables"):
        run(tmp_path / "out", lib=lib)


def test_text_that_is_not_liberty_fails(tmp_path):
    lib = copied(tmp_path)
    edit(lib / "ulvane_gdi__tt_025C_1v80.lib", "  cell (ul_case_1) {", "  cell (ul_case_1) {{")
    with pytest.raises(datasheet.DatasheetError, match="not Liberty"):
        run(tmp_path / "out", lib=lib)


def test_another_unit_fails(tmp_path):
    lib = copied(tmp_path)
    edit(lib / "ulvane_gdi__tt_025C_1v80.lib", 'time_unit : "1ns"', 'time_unit : "1ps"')
    with pytest.raises(datasheet.DatasheetError, match="time_unit"):
        run(tmp_path / "out", lib=lib)


def test_a_function_unlike_cells_toml_fails(tmp_path):
    entry = copy.deepcopy(CASE)
    entry["function"]["BOUT"] = "A & B"
    with pytest.raises(datasheet.DatasheetError, match="cells.toml says 'A & B'"):
        run(tmp_path, entry=entry)


def test_a_cell_leakage_power_that_is_not_the_mean_fails(tmp_path):
    lib = copied(tmp_path)
    edit(lib / "ulvane_gdi__ff_n40C_1v95.lib", "cell_leakage_power : 0.003;", "cell_leakage_power : 0.0031;")
    with pytest.raises(datasheet.DatasheetError, match="is not the mean"):
        run(tmp_path / "out", lib=lib)


@pytest.mark.parametrize("states, worst", [
    ([("A&B", 0.004), ("!A&B", 0.012)], ("!A&B", 0.012)),
    ([("!A&B", 0.012), ("A&B", 0.004)], ("!A&B", 0.012)),
    ([("A&B", 0.012), ("!A&B", 0.012)], ("A&B", 0.012)),
])
def test_the_worst_leakage_is_the_greatest(states, worst):
    assert datasheet.worst_leakage(states) == worst


def test_the_worst_leakage_state_is_read_per_corner(tmp_path):
    run(tmp_path)
    text = (tmp_path / "ul_case_1.datasheet.md").read_text()
    assert "| tt_025C_1v80 | `!A&B` | 0.012 | 0.006 | 4 |" in text
    assert "| ss_100C_1v60 | `A&B` | 0.09 | 0.05 | 4 |" in text


@pytest.mark.parametrize("rise, fall, edge", [(0.2, 0.1, "rise"), (0.1, 0.2, "fall"), (0.1, 0.1, "rise")])
def test_the_slower_edge_is_the_longer_delay(rise, fall, edge):
    arc = {"cell_rise": datasheet.Table([0.1], [0.001], [[rise]]),
           "cell_fall": datasheet.Table([0.1], [0.001], [[fall]])}
    assert datasheet.slower_edge(arc, (0, 0)) == edge


def report_with(tmp_path: Path, old: str, new: str) -> Path:
    path = tmp_path / "swing.md"
    path.write_text(REPORT.read_text().replace(old, new, 1))
    return path


TT_DESIGN_ROW = ("| tt_025C_1v80 | pfet_01v8 | 0.000 (B rise, A=1) | {d_lo1_v} (A fall, B=0) | {bout_hi0_v} (B fall, "
                 "A=0) |")


@pytest.mark.parametrize("key, value, passes", [
    ("bout_hi0_v", "0.719", True), ("bout_hi0_v", "0.721", False),
    ("d_lo1_v", "1.009", True), ("d_lo1_v", "1.007", False),
])
def test_the_slew_thresholds_just_inside_and_just_outside_the_swing(tmp_path, key, value, passes):
    # tt_025C_1v80 thresholds: 40 % and 56 % of 1.8 V, 0.720 V and 1.008 V
    entry = copy.deepcopy(CASE)
    entry["swing"]["tt_025C_1v80"][key] = float(value)
    levels = {"d_lo1_v": "1.100", "bout_hi0_v": "0.700"}
    old = TT_DESIGN_ROW.format(**levels)
    report = report_with(tmp_path, old, TT_DESIGN_ROW.format(**(levels | {key: value})))
    assert old not in report.read_text()
    if passes:
        run(tmp_path / "out", entry=entry, report=report)
    else:
        with pytest.raises(datasheet.DatasheetError, match="do not lie inside the stated swing"):
            run(tmp_path / "out", entry=entry, report=report)


def test_a_stated_swing_unlike_the_report_fails(tmp_path):
    entry = copy.deepcopy(CASE)
    entry["swing"]["ss_100C_1v60"]["bout_lo1_v"] = 1.06
    with pytest.raises(datasheet.DatasheetError, match="bout_lo1_v = 1.06 V"):
        run(tmp_path, entry=entry)


@pytest.mark.parametrize("old, new, message", [
    ("| ff_n40C_1v95 | pfet_01v8_hvt | 0.010", "| ff_n40C_1v95 | pfet_01v8_lvt | 0.010", "pfet_01v8_lvt"),
    ("0.800 (B fall, A=0)", "n/a", "'n/a' is not a level"),
    ("Commit: 0123abc.", "", "no 'Command"),
    ("|---|---|---|---|---|---|---|", "", "no first table"),
    ("| corner | MP3 | D highest 0 | D lowest 1 | BOUT highest 0 |", "| corner | MP3 | D highest 0 | D lowest 1 | BOUT max 0 |",
     "lack some of"),
])
def test_a_garbled_swing_report_fails(tmp_path, old, new, message):
    with pytest.raises(datasheet.DatasheetError, match=message):
        run(tmp_path / "out", report=report_with(tmp_path, old, new))


def test_a_swing_report_without_an_hvt_row_fails(tmp_path):
    report = report_with(tmp_path, "| ss_100C_1v60 | pfet_01v8_hvt | 0.000 (B rise, A=1) | 1.000 (A fall, B=0) | "
                                   "0.700 (B fall, A=0) | 1.040 (B rise, A=0) | 0.733 |\n", "")
    with pytest.raises(datasheet.DatasheetError, match="no row with MP3 pfet_01v8_hvt for ss_100C_1v60"):
        run(tmp_path / "out", report=report)


def test_a_missing_swing_report_fails(tmp_path):
    with pytest.raises(datasheet.DatasheetError, match="no swing report"):
        run(tmp_path / "out", report=tmp_path / "none.md")


def test_the_command_fails_with_a_message(tmp_path, capsys):
    assert datasheet.main(["--lib", str(tmp_path), "--out", str(tmp_path / "out"), "ul_axs3_1"]) == 1
    assert "no Liberty file" in capsys.readouterr().err


def mux_case(tmp_path: Path, ohms: dict[str, str] | None = None) -> tuple[Path, dict]:
    """The case library as ul_tgmux2_1 with A0 and A1, each corner's Liberty stating the driver of A0 and A1 with
    OHMS (corner to its comment's figures), none where OHMS is None."""
    lib = copied(tmp_path)
    for path in lib.glob("*.lib"):
        text = path.read_text().replace("cell (ul_case_1)", "cell (ul_tgmux2_1)")
        corner = path.stem.split("__")[1]
        if ohms is not None and corner in ohms:
            text = text.replace("  cell (ul_tgmux2_1) {\n", "  cell (ul_tgmux2_1) {\n    /* driven: A0 A1 by "
                                f"sky130_fd_sc_hd__inv_1, {ohms[corner]} */\n")
        path.write_text(re.sub(r"\bB\b", "A1", re.sub(r"\bA\b", "A0", text)))
    entry = {key: value for key, value in CASE.items() if key != "swing"}
    entry["ports"] = ["A0", "A1"] + CASE["ports"][2:]
    entry["function"] = {"BOUT": "A0 | A1", "D": "!A0"}
    return lib, entry


DRIVEN = {"tt_025C_1v80": "10756 ohm rising, 6286 ohm falling", "ss_100C_1v60": "14985 ohm rising, 7579 ohm falling",
          "ff_n40C_1v95": "9744 ohm rising, 5561 ohm falling"}


def test_the_mux_page_names_the_driver_of_its_data_pins_and_its_resistances(tmp_path):
    lib, entry = mux_case(tmp_path, DRIVEN)
    run(tmp_path / "out", lib=lib, entry=entry, name="ul_tgmux2_1")
    text = (tmp_path / "out" / "ul_tgmux2_1.datasheet.md").read_text()
    assert "A0 and A1 reach BOUT and D through a transmission gate" in text
    assert "each driven through the output resistance of sky130_fd_sc_hd__inv_1" in text
    assert "| tt_025C_1v80 | 10756 | 6286 |" in text and "| ff_n40C_1v95 | 9744 | 5561 |" in text
    assert "The A0 and A1 arcs are late for a stronger driver than the stated one and early for a weaker one" in text
    assert "holding A0 and A1" not in text
    assert "## Output swing" not in text
    assert (tmp_path / "out" / "ul_tgmux2_1.delay.svg").is_file()
    (tmp_path / "none").mkdir()
    run(tmp_path / "plain", lib=mux_case(tmp_path / "none", None)[0], entry=entry, name="ul_tgmux2_1")
    assert "## Data-pin delay" not in (tmp_path / "plain" / "ul_tgmux2_1.datasheet.md").read_text()


def test_the_select_arcs_are_late_with_cells_holding_the_driven_pins(tmp_path):
    lib, _ = mux_case(tmp_path, DRIVEN)
    views = {corner: SimpleNamespace(path=lib / f"ulvane_gdi__{corner}.lib") for corner in DRIVEN}
    text = " ".join(datasheet.driver_lines("ul_tgmux2_1", ["A0", "A1", "S"], ["X"], views))
    assert ("The S arcs are late with real cells holding A0 and A1, sky130_fd_sc_hd__inv_1 among them, because a "
            "held output conducts more than its switching resistance.") in text
    assert "The A0 and A1 arcs are late for a stronger driver" in text


@pytest.mark.parametrize("ohms, message", [
    ({**DRIVEN, "ss_100C_1v60": None}, "state different drivers"),
    ({**DRIVEN, "ff_n40C_1v95": "9744 ohm rising"}, "state different drivers"),
])
def test_a_driver_that_a_corner_leaves_out_fails(tmp_path, ohms, message):
    lib, entry = mux_case(tmp_path, {k: v for k, v in ohms.items() if v is not None})
    with pytest.raises(datasheet.DatasheetError, match=message):
        run(tmp_path / "out", lib=lib, entry=entry, name="ul_tgmux2_1")


def test_the_mux_page_whose_driven_pins_are_not_its_inputs_fails(tmp_path):
    lib = copied(tmp_path)
    for path in lib.glob("*.lib"):
        edit(path, "cell (ul_case_1) {\n", "cell (ul_tgmux2_1) {\n    /* driven: A0 A1 by sky130_fd_sc_hd__inv_1, "
             "1 ohm rising, 1 ohm falling */\n")
    entry = {key: value for key, value in CASE.items() if key != "swing"}
    with pytest.raises(datasheet.DatasheetError, match="not among its inputs"):
        run(tmp_path / "out", lib=lib, entry=entry, name="ul_tgmux2_1")
