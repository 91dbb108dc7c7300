import math
import stat
from pathlib import Path

import pytest

from ulvane import session, spice

TT = session.Corner("tt_025C_1v80", "tt", 1.8, 25.0)


class OneMeasure:
    """A group of one part that prints one measure, for the session's own plumbing."""

    def __init__(self, label: str):
        self.label = label

    def labels(self):
        return [self.label]

    def circuit(self, title, corner, models_file):
        return f"{title}\nr1 a 0 1k\nv1 a 0 1\n"

    def control(self, corner):
        return [[f"print {self.label}_x"]], [f"{self.label}_x"]

    def later(self, values, where):
        return []

    def results(self, corner, values):
        return {self.label: {"x": values[f"{self.label}_x"]}}, {}, 1


def fake_ngspice(tmp_path: Path, marks: list[str]) -> str:
    path = tmp_path / "bin" / "ngspice"
    path.parent.mkdir(exist_ok=True)
    lines = ["#!/bin/sh"] + [f'echo "{session.MARK} {mark}"' for mark in marks]
    lines += ['echo "one_x = 1.0e-3"', 'echo "two_x = 2.0e-3"']
    path.write_text("\n".join(lines) + "\n")
    path.chmod(path.stat().st_mode | stat.S_IXUSR)
    return str(path)


def test_the_deck_marks_each_load_and_part_and_its_end():
    deck, files, labels = session.deck(TT, [OneMeasure("one"), OneMeasure("two")], Path("models.spice"))
    assert labels == ["load0", "one", "load1", "two"]
    assert [name for name, _ in files] == ["group1.cir"]
    body = deck.text.split(".control\n")[1]
    assert body.splitlines()[:3] == ["set num_threads=1", f"echo {session.MARK} one", "print one_x"]
    assert f"echo {session.MARK} load1\nremcirc\nsource group1.cir\necho {session.MARK} two" in body
    assert body.rstrip().endswith(f"echo {session.MARK} end\n.endc\n.end")


def test_a_session_gives_each_parts_seconds(tmp_path):
    groups = [OneMeasure("one"), OneMeasure("two")]
    found = session.run(TT, groups, tmp_path / "run", Path("/opt/pdk"),
                        fake_ngspice(tmp_path, ["one", "load1", "two", "end"]))
    assert found["cells"] == {"one": {"x": 1e-3}, "two": {"x": 2e-3}}
    assert [part["part"] for part in found["parts"]] == ["load0", "one", "load1", "two"]
    assert all(part["cpu_s"] >= 0 and part["wall_s"] >= 0 for part in found["parts"])
    assert found["copy_transients"] == 2


@pytest.mark.parametrize("marks", [["one", "load1", "end"], ["one", "two", "load1", "end"],
                                   ["one", "load1", "two"], []])
def test_a_session_whose_timing_line_is_missing_or_out_of_order_fails(tmp_path, marks):
    groups = [OneMeasure("one"), OneMeasure("two")]
    with pytest.raises(session.CharacteriseError, match="timing marks"):
        session.run(TT, groups, tmp_path / "run", Path("/opt/pdk"), fake_ngspice(tmp_path, marks))


def test_seconds_between_marks_in_order():
    marks = (spice.Mark("one", 10.0, 9.0), spice.Mark("end", 25.0, 21.5))
    assert session.seconds(marks, ["load0", "one"], "case") == [
        {"part": "load0", "cpu_s": 9.0, "wall_s": 10.0}, {"part": "one", "cpu_s": 12.5, "wall_s": 15.0}]


def test_seconds_without_processor_time_fail():
    marks = (spice.Mark("one", 10.0, math.nan), spice.Mark("end", 25.0, 21.5))
    with pytest.raises(session.CharacteriseError, match="processor time"):
        session.seconds(marks, ["load0", "one"], "case")


def test_a_group_whose_parts_and_labels_differ_is_refused():
    class Short(OneMeasure):
        def labels(self):
            return ["a", "b"]
    with pytest.raises(session.CharacteriseError, match="labels"):
        session.deck(TT, [Short("one")], Path("models.spice"))


VDD = 1.8


@pytest.mark.parametrize("rises", [True, False])
def test_an_edge_that_ends_just_inside_its_window_passes_and_just_past_fails(rises):
    margin = session.DONE_SHARE * VDD
    start, end = (0.0, VDD) if rises else (VDD, 0.0)
    towards = -1 if rises else 1
    session.edge_ended(start, end + towards * (margin - 0.001), rises, VDD, None, "case")
    with pytest.raises(session.CharacteriseError, match="too short"):
        session.edge_ended(start, end + towards * (margin + 0.001), rises, VDD, None, "case")


@pytest.mark.parametrize("rises", [True, False])
def test_an_edge_that_starts_off_its_rail_fails(rises):
    margin = session.DONE_SHARE * VDD
    start, end = (0.0, VDD) if rises else (VDD, 0.0)
    away = 1 if rises else -1
    session.edge_ended(start + away * (margin - 0.001), end, rises, VDD, None, "case")
    with pytest.raises(session.CharacteriseError, match="not at the"):
        session.edge_ended(start + away * (margin + 0.001), end, rises, VDD, None, "case")


def test_a_held_output_ends_past_its_far_threshold():
    session.edge_ended(0.0, 1.01, True, VDD, 1.0, "case")
    with pytest.raises(session.CharacteriseError, match="too short"):
        session.edge_ended(0.0, 0.99, True, VDD, 1.0, "case")
    session.edge_ended(VDD, 0.71, False, VDD, 0.72, "case")
    with pytest.raises(session.CharacteriseError, match="too short"):
        session.edge_ended(VDD, 0.73, False, VDD, 0.72, "case")


@pytest.mark.parametrize("levels", [(math.nan, VDD), (0.0, math.inf)])
def test_an_edge_level_that_is_not_a_number_fails(levels):
    with pytest.raises(session.CharacteriseError, match="not a number"):
        session.edge_ended(*levels, True, VDD, None, "case")


CASES = Path(__file__).parent / "cases" / "session"


def test_a_section_of_the_model_library_with_its_includes_made_absolute():
    text = spice.model_section(CASES / "models.lib.spice", "tt")
    assert text.splitlines() == [".param corner_factor=1",
                                 f".include {(CASES / 'continuous' / 'parameters_fet_tt.spice').resolve()}",
                                 f".include {(CASES / 'corners' / 'tt.spice').resolve()}"]
    assert "parameters_fet_ss" in spice.model_section(CASES / "models.lib.spice", "ss")


@pytest.mark.parametrize("case, name, message", [
    ("models.lib.spice", "ff", "no section ff"), ("nested.lib.spice", "tt", r"\.lib in section tt"),
    ("open.lib.spice", "tt", "no .endl"), ("empty.lib.spice", "tt", "no model file"),
    ("missing.lib.spice", "tt", "No such file")])
def test_a_section_that_cannot_be_read_whole_fails(case, name, message):
    with pytest.raises(spice.SpiceError, match=message):
        spice.model_section(CASES / case, name)


def test_the_kits_sections_of_the_three_corners_read():
    library = Path("/opt/pdk") / session.MODELS
    for corner in session.corners():
        text = spice.model_section(library, corner.process)
        assert f"parameters_fet_{corner.process}.spice" in text
        for line in text.splitlines():
            if line.startswith(".include"):
                assert Path(line.split()[1]).is_file(), line


DECK = """models both ways
@MODELS@
.include @NETLIST@
.temp 25
.options gmin=1e-15 klu method=gear reltol=1e-3 chgtol=1e-16 trtol=1 abstol=1.8e-09
vp vp 0 1.8
vx x 0 pwl(0 0 0.1n 0 0.3n 1.8)
xf x 0 vp 0 0 vp vp bout d ul_fs_1
cb bout 0 5f
cd d 0 5f
.control
set num_threads=1
tran 1p 3n 0 0.1n
meas tran d_fall trig v(x) val=0.9 rise=1 targ v(d) val=0.9 fall=1
meas tran bout_fall trig v(x) val=0.9 rise=1 targ v(bout) val=0.9 fall=1
op
let supply = i(vp)
print supply
.endc
.end
"""


@pytest.mark.slow
def test_slow_the_section_file_gives_what_the_library_statement_gives(tmp_path, extracted):
    netlist = extracted("ul_fs_1") / "ul_fs_1.spice"
    corner = session.corner_named("tt_025C_1v80")
    pdk_root = Path("/opt/pdk")
    found = {}
    for way, line in (("lib", f".lib {pdk_root / session.MODELS} tt"),
                      ("section", f".include {session.models(corner, pdk_root, tmp_path)}")):
        deck = spice.Deck(spice.fill(DECK, {"MODELS": line, "NETLIST": str(netlist)}, way),
                          ("d_fall", "bout_fall", "supply"), "deck.sp")
        found[way] = spice.run(tmp_path / way, deck, 300).values
    assert found["lib"] == found["section"]
    assert found["lib"]["d_fall"] > 0 and found["lib"]["supply"] < 0


def test_the_section_file_is_named_by_absolute_path_from_a_relative_run_folder(tmp_path, monkeypatch):
    # ngspice runs in the run folder, so a relative name would be read from the wrong place
    monkeypatch.chdir(tmp_path)
    Path("run").mkdir()
    found = session.models(TT, Path("/opt/pdk"), Path("run"))
    assert found.is_absolute() and found == (tmp_path / "run" / "models_tt.spice")
    assert "parameters_fet_tt.spice" in found.read_text()


class Later(OneMeasure):
    def later(self, values, where):
        return [f"{self.label}_y"]


def test_measures_read_later_come_from_the_output_and_a_missing_one_fails(tmp_path):
    path = tmp_path / "bin" / "ngspice"
    path.parent.mkdir()
    path.write_text("#!/bin/sh\n" + "".join(f'echo "{session.MARK} {mark}"\n' for mark in ("one", "end"))
                    + 'echo "one_x = 1.0e-3"\necho "one_y = 4.0e-3"\n')
    path.chmod(path.stat().st_mode | stat.S_IXUSR)
    found = session.run(TT, [Later("one")], tmp_path / "run", Path("/opt/pdk"), str(path))
    assert found["cells"] == {"one": {"x": 1e-3}}
    path.write_text(path.read_text().replace('echo "one_y = 4.0e-3"\n', ""))
    with pytest.raises(spice.SpiceError, match="one_y is missing"):
        session.run(TT, [Later("one")], tmp_path / "again", Path("/opt/pdk"), str(path))
