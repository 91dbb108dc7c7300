from __future__ import annotations

import re
import stat
from pathlib import Path

import pytest

from ulvane import binpoint, cells, spice, swing

# good_CORNER.out: ngspice 45 on benches/bin_switch.sp with ul_fs_1_hand.spice at each corner, ngbehavior hsa;
# xy_swapped_tt.out: the same at tt with X and Y exchanged on the .subckt line. The others are copies of good_tt_025C_1v80.out
# with one change each: missing_measure_tt.out lacks bout_c11_crosslast_v, garbled_tt.out has an O in d_c01_cross1_v,
# second_crossing_tt.out has d_c10_crosslast_v at 1.205 V, stuck_d_tt.out has D low at X=1 Y=1 BIN=VDD and
# duplicated_tt.out prints d_c00_cross1_v twice.
ROOT = Path(__file__).resolve().parents[1]
DATA = Path(__file__).parent / "cases" / "binpoint"
HAND = (DATA / "ul_fs_1_hand.spice").read_text()
GOOD = {corner: (DATA / f"good_{corner}.out").read_text() for corner in binpoint.CORNERS}
TT = GOOD["tt_025C_1v80"]
FUNCTION = cells.load()["ul_fs_1"]["function"]
MISS_LINE = re.compile(r"^- `(library:receiver:ul_fs_1_bin:[A-Za-z0-9_]+)` (\S.*)$", re.M)
ROW = re.compile(r"^\| (\w+) \| (\d+\.\d{3}) \.\. (\d+\.\d{3}) \| (\d+\.\d{3}) \(([^)]*)\) "
                 r"\| (\d+\.\d{3}) \(([^)]*)\) \| (-?\d+\.\d{3}) \| (-?\d+\.\d{3}) "
                 r"\| (inside|miss below|miss above|miss below and above) \|$", re.M)


def parse(text: str, corner: str = "tt_025C_1v80") -> list[tuple[float, str]]:
    values = spice.parse(text, 0, binpoint.expected_names(), "test")
    return binpoint.points(values, FUNCTION, binpoint.CORNERS[corner][1], "test")


def replace_value(text: str, name: str, value: str) -> str:
    new, count = re.subn(rf"^{name}\s*=\s*\S+\s*$", f"{name} = {value}", text, flags=re.M)
    assert count == 1
    return new


def case(name: str) -> str:
    return (DATA / name).read_text()


# reading one run

def test_good_output_parses_to_six_switching_points():
    assert parse(TT) == [
        (pytest.approx(0.8095), "X=0 Y=0, D"),
        (pytest.approx(0.8104958), "X=0 Y=1, D"),
        (pytest.approx(0.8104854), "X=1 Y=0, D"),
        (pytest.approx(0.8095), "X=1 Y=1, D"),
        (pytest.approx(0.8100224), "X=0 Y=0, BOUT"),
        (pytest.approx(0.8100224), "X=1 Y=1, BOUT"),
    ]


@pytest.mark.parametrize("corner", list(binpoint.CORNERS))
def test_every_corner_parses(corner):
    found = parse(GOOD[corner], corner)
    assert len(found) == 6
    assert max(v for v, _ in found) - min(v for v, _ in found) < 0.002  # one inverter sets them all


def test_bench_prints_exactly_the_expected_measures():
    names = binpoint.expected_names()
    assert len(names) == 31 and len(set(names)) == 31
    assert sorted(re.findall(r"^([a-z_][a-z0-9_]*)\s*=", TT, re.M)) == sorted(names)
    bench = binpoint.BENCH.read_text()
    for name in names[:-1]:
        assert len(re.findall(rf"^(meas dc|let) {name} ", bench, re.M)) == 1, name


def test_missing_measure_fails():
    with pytest.raises(spice.SpiceError, match="measure bout_c11_crosslast_v is missing"):
        parse(case("missing_measure_tt.out"))


def test_garbled_value_fails():
    with pytest.raises(spice.SpiceError, match="d_c01_cross1_v = '8.1O4958e-01' is not a number"):
        parse(case("garbled_tt.out"))


def test_duplicated_value_fails():
    with pytest.raises(spice.SpiceError, match="d_c00_cross1_v is printed twice"):
        parse(case("duplicated_tt.out"))


def test_second_crossing_fails():
    with pytest.raises(binpoint.BinpointError, match="D at X=1 Y=0 crosses VDD/2 more than once"):
        parse(case("second_crossing_tt.out"))


def test_output_stuck_at_an_end_fails():
    with pytest.raises(binpoint.BinpointError, match="D = 0.000 V at X=1 Y=1 BIN=1, where D = X \\^ Y \\^ BIN is 1"):
        parse(case("stuck_d_tt.out"))


def test_x_and_y_exchanged_fails():
    with pytest.raises(binpoint.BinpointError, match="BOUT = 0.000 V at X=0 Y=1 BIN=0.*the netlist is not ul_fs_1"):
        parse(case("xy_swapped_tt.out"))


def test_sweep_that_stops_short_of_vdd_fails():
    with pytest.raises(binpoint.BinpointError, match="BIN swept from 0 V to 1.799 V, not 0 to 1.8 V"):
        parse(replace_value(TT, "bin_stop_v", "1.799e+00"))


def test_good_output_at_another_corners_vdd_fails():
    with pytest.raises(binpoint.BinpointError, match="not 0 to 1.6 V"):
        parse(TT, "ss_100C_1v60")


def test_function_the_bench_does_not_measure_fails():
    # BOUT = BIN would switch at X=0 Y=1 too, where the bench reads no crossing
    text = replace_value(replace_value(TT, "bout_c01_bin0_v", "0.0"), "bout_c10_binvdd_v", "1.8")
    values = spice.parse(text, 0, binpoint.expected_names(), "test")
    with pytest.raises(binpoint.BinpointError, match="switches with BIN at X=0 Y=1, and the bench disagrees"):
        binpoint.points(values, {**FUNCTION, "BOUT": "BIN"}, 1.8, "test")


# judging one corner

def test_window_missed_by_1_mv_below_is_a_miss_and_just_inside_is_inside():
    found = [(0.800, "a"), (0.900, "b")]
    miss = binpoint.judge("tt_025C_1v80", found, 0.801, 1.0)
    assert miss.text == "miss below" and miss.below == pytest.approx(-0.001)
    assert "library" not in miss.reason and "lowest 0.800 V (a) is not above ul_axs3_1's BOUT highest 0, 0.801 V" \
        in miss.reason
    inside = binpoint.judge("tt_025C_1v80", found, 0.799, 1.0)
    assert inside.text == "inside" and inside.below == pytest.approx(0.001) and inside.reason == ""


def test_window_missed_by_1_mv_above_is_a_miss_and_just_inside_is_inside():
    found = [(0.800, "a"), (0.900, "b")]
    miss = binpoint.judge("ss_100C_1v60", found, 0.7, 0.899)
    assert miss.text == "miss above" and miss.above == pytest.approx(-0.001)
    assert "highest 0.900 V (b) is not below ul_axs3_1's BOUT lowest 1, 0.899 V" in miss.reason
    inside = binpoint.judge("ss_100C_1v60", found, 0.7, 0.901)
    assert inside.text == "inside" and inside.above == pytest.approx(0.001)


def test_switching_point_on_the_window_edge_is_a_miss():
    assert binpoint.judge("tt_025C_1v80", [(0.8, "a")], 0.8, 0.8).text == "miss below and above"


@pytest.mark.parametrize("first, second", [(0.805, 0.815), (0.815, 0.805)])
def test_lowest_and_highest_picked_in_either_order(first, second):
    text = replace_value(replace_value(TT, "d_c01_cross1_v", f"{first:e}"), "d_c01_crosslast_v", f"{first:e}")
    text = replace_value(replace_value(text, "bout_c11_cross1_v", f"{second:e}"), "bout_c11_crosslast_v",
                         f"{second:e}")
    verdict = binpoint.judge("tt_025C_1v80", parse(text), 0.704, 1.069)
    low, high = ("X=0 Y=1, D", "X=1 Y=1, BOUT") if first < second else ("X=1 Y=1, BOUT", "X=0 Y=1, D")
    assert verdict.lowest == (pytest.approx(0.805), low)
    assert verdict.highest == (pytest.approx(0.815), high)


def test_window_comes_from_cells_toml():
    stated = cells.load()["ul_axs3_1"]["swing"]
    for corner in binpoint.CORNERS:
        assert binpoint.window(corner) == (stated[corner]["bout_hi0_v"], stated[corner]["bout_lo1_v"])


def test_missing_window_in_cells_toml_fails(tmp_path, monkeypatch):
    text = (ROOT / "cells" / "cells.toml").read_text()
    text, count = re.subn(r"^\[ul_axs3_1\.swing\.[^]]+\]\n(?:[a-z0-9_]+ = [0-9.]+\n)+", "", text, flags=re.M)
    assert count == 3
    (tmp_path / "cells.toml").write_text(text)
    monkeypatch.setattr(cells, "TABLE", tmp_path / "cells.toml")
    with pytest.raises(binpoint.BinpointError, match=r"no window for tt_025C_1v80 in \[ul_axs3_1.swing\]"):
        binpoint.window("tt_025C_1v80")


def test_netlist_ports_are_checked():
    swing.check_ports(HAND, "hand", "ul_fs_1", binpoint.PORTS)
    with pytest.raises(swing.SwingError, match="has ports Y X BIN"):
        swing.check_ports(HAND.replace(" X Y BIN", " Y X BIN", 1), "hand", "ul_fs_1", binpoint.PORTS)
    with pytest.raises(swing.SwingError, match="2 '.subckt ul_fs_1' lines"):
        swing.check_ports(HAND + HAND, "hand", "ul_fs_1", binpoint.PORTS)


@pytest.mark.parametrize("corner", list(binpoint.CORNERS))
def test_bench_fields_are_all_filled(corner):
    deck = spice.fill(binpoint.BENCH.read_text(), binpoint.fields(corner, Path("/pdk")), binpoint.BENCH.name)
    spice.check_threads(deck, binpoint.BENCH.name)
    section, vdd, temp = binpoint.CORNERS[corner]
    assert f".lib /pdk/{swing.MODELS} {section}\n" in deck and f"dc Vbin 0 {vdd:g} 1m\n" in deck
    assert f".temp {temp:g}\n" in deck and ".include netlist.spice\n" in deck
    assert len(re.findall(r"^X\S+ .* ul_fs_1$", deck, re.M)) == 4
    assert len(re.findall(r"gmin", deck)) == 1


# the command

@pytest.fixture
def setup(tmp_path, monkeypatch):
    """A fake PDK_ROOT, the hand netlist, a swing report and a fake ngspice that prints the corner's good output."""
    for part in (swing.MODELS, swing.KIT_SPICE):
        (tmp_path / "pdk" / part).parent.mkdir(parents=True, exist_ok=True)
        (tmp_path / "pdk" / part).write_text("* empty\n")
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "pdk"))
    (tmp_path / "bin").mkdir()
    monkeypatch.setenv("PATH", f"{tmp_path / 'bin'}:/usr/bin:/bin")
    (tmp_path / "hand.spice").write_text(HAND)
    (tmp_path / "swing.md").write_text("# ul_axs3_1: output swing\n\nlevels\n")
    return tmp_path


def fake_ngspice(folder: Path, body: str | None = None) -> None:
    if body is None:
        body = 'case "$(sed -n "s/^\\.lib .* //p" bin_switch.sp)" in\n'
        body += "".join(f'  {binpoint.CORNERS[c][0]}) cat "{DATA / f"good_{c}.out"}" ;;\n' for c in binpoint.CORNERS)
        body += "esac\n"
    path = folder / "bin" / "ngspice"
    path.write_text("#!/bin/sh\n" + body)
    path.chmod(path.stat().st_mode | stat.S_IXUSR)


def run(tmp: Path, *extra: str) -> int:
    return binpoint.main(["--netlist", str(tmp / "hand.spice"), "--run-dir", str(tmp / "runs"),
                          "--report", str(tmp / "swing.md"), "-j", "2", *extra])


def assert_failed(code, capsys, tmp, message):
    out, err = capsys.readouterr()
    assert code == 1 and out == ""
    assert message in err and "no switching point stated" in err
    assert (tmp / "swing.md").read_text() == "# ul_axs3_1: output swing\n\nlevels\n"


def rows(text: str) -> dict[str, tuple]:
    return {match.group(1): match.groups()[1:] for match in ROW.finditer(text)}


def test_good_runs_append_the_section(setup, capsys):
    fake_ngspice(setup)
    assert run(setup) == 0
    out, _ = capsys.readouterr()
    report = (setup / "swing.md").read_text()
    assert report == "# ul_axs3_1: output swing\n\nlevels\n\n" + out
    assert out.startswith(binpoint.HEADING + "\n\nCommand: `python -m ulvane.binpoint --netlist ")
    assert "Commit: " in out and "(sha256 5864c7e13434)" in out and "Bench: benches/bin_switch.sp" in out
    assert "these figures are not ul_fs_1's statement" in out
    assert rows(out) == {
        "tt_025C_1v80": ("0.704", "1.069", "0.809", "X=0 Y=0, D", "0.810", "X=0 Y=1, D", "0.106", "0.259", "inside"),
        "ss_100C_1v60": ("0.627", "0.864", "0.761", "X=0 Y=0, BOUT", "0.762", "X=0 Y=1, D", "0.134", "0.102",
                         "inside"),
        "ff_n40C_1v95": ("0.747", "1.225", "0.847", "X=0 Y=0, D", "0.847", "X=0 Y=0, BOUT", "0.100", "0.378",
                         "inside"),
    }
    assert "No miss." in out and not MISS_LINE.search(out)
    for corner in binpoint.CORNERS:
        assert (setup / "runs" / corner / "ngspice.out").read_text() == GOOD[corner]
        assert "set num_threads=1\n" in (setup / "runs" / corner / "bin_switch.sp").read_text()


def test_window_in_the_section_equals_cells_toml(setup, capsys):
    fake_ngspice(setup)
    assert run(setup) == 0
    stated = cells.load()["ul_axs3_1"]["swing"]
    found = rows((setup / "swing.md").read_text())
    assert list(found) == list(binpoint.CORNERS)
    for corner, row in found.items():
        assert (float(row[0]), float(row[1])) == (stated[corner]["bout_hi0_v"], stated[corner]["bout_lo1_v"])


def test_second_run_replaces_the_section(setup, capsys):
    fake_ngspice(setup)
    (setup / "swing.md").write_text("# ul_axs3_1: output swing\n\nlevels\n\n" + binpoint.HEADING + "\n\nold\n")
    assert run(setup) == 0
    out, _ = capsys.readouterr()
    assert (setup / "swing.md").read_text() == "# ul_axs3_1: output swing\n\nlevels\n\n" + out


def test_report_with_two_sections_fails(setup, capsys):
    fake_ngspice(setup)
    text = "# ul_axs3_1: output swing\n\n" + (binpoint.HEADING + "\n\nold\n") * 2
    (setup / "swing.md").write_text(text)
    assert run(setup) == 1
    assert "2 '## ul_fs_1: BIN switching point' headings" in capsys.readouterr().err
    assert (setup / "swing.md").read_text() == text


def test_missed_window_is_stated_with_its_pending_row(setup, capsys, monkeypatch):
    # ss's window moved so that its lowest point, 0.761 V (BOUT at X=0 Y=0), lies 1 mV below the highest 0
    text = (ROOT / "cells" / "cells.toml").read_text()
    text, count = re.subn(r"(\[ul_axs3_1\.swing\.ss_100C_1v60\]\n(?:.*\n)*?bout_hi0_v = )0\.627", r"\g<1>0.762", text)
    assert count == 1
    (setup / "cells.toml").write_text(text)
    monkeypatch.setattr(cells, "TABLE", setup / "cells.toml")
    fake_ngspice(setup)
    assert run(setup) == 0
    out, _ = capsys.readouterr()
    assert rows(out)["ss_100C_1v60"][6:] == ("-0.001", "0.102", "miss below")
    assert rows(out)["tt_025C_1v80"][-1] == "inside"
    misses = MISS_LINE.findall(out)
    assert [key for key, _ in misses] == ["library:receiver:ul_fs_1_bin:ss_100C_1v60"]
    assert misses[0][1] == ("ul_fs_1's BIN switching point at ss_100C_1v60: lowest 0.761 V (X=0 Y=0, BOUT) is not "
                            "above ul_axs3_1's BOUT highest 0, 0.762 V, so a weak 0 on BIN may read as 1 "
                            "(reports/swing.md)")


def test_missing_netlist_fails_with_a_clear_message(setup, capsys):
    fake_ngspice(setup)
    (setup / "hand.spice").unlink()
    assert_failed(run(setup), capsys, setup, f"{setup / 'hand.spice'}: No such file or directory")


def test_missing_default_netlist_says_how_to_make_it(setup, capsys, monkeypatch):
    fake_ngspice(setup)
    monkeypatch.chdir(setup)
    code = binpoint.main(["--run-dir", str(setup / "runs"), "--report", str(setup / "swing.md")])
    assert_failed(code, capsys, setup, "build/extracted/ul_fs_1.spice: No such file or directory (make it with: "
                                       "signoff extract signoff/ulvane.toml ul_fs_1")


def test_missing_window_fails_before_any_run(setup, capsys, monkeypatch):
    text = (ROOT / "cells" / "cells.toml").read_text()
    (setup / "cells.toml").write_text(re.sub(r"^\[ul_axs3_1\.swing\.[^]]+\]\n(?:[a-z0-9_]+ = [0-9.]+\n)+",
                                             "", text, flags=re.M))
    monkeypatch.setattr(cells, "TABLE", setup / "cells.toml")
    fake_ngspice(setup)
    assert_failed(run(setup), capsys, setup, "no window for tt_025C_1v80 in [ul_axs3_1.swing]")
    assert not (setup / "runs").exists()


def test_missing_report_fails(setup, capsys):
    fake_ngspice(setup)
    (setup / "swing.md").unlink()
    assert run(setup) == 1
    assert "swing.md: No such file or directory (make swing writes it)" in capsys.readouterr().err
    assert not (setup / "swing.md").exists()


def test_one_corner_with_a_missing_measure_fails(setup, capsys):
    # ss prints its good output less one line; tt and ff are good
    body = ('grep -q "^\\.lib .* ss$" bin_switch.sp && exec grep -v "^bout_c11_crosslast_v" '
            f'"{DATA / "good_ss_100C_1v60.out"}"\n')
    fake_ngspice(setup, body + 'case "$(sed -n "s/^\\.lib .* //p" bin_switch.sp)" in\n'
                 + "".join(f'  {binpoint.CORNERS[c][0]}) cat "{DATA / f"good_{c}.out"}" ;;\n' for c in binpoint.CORNERS)
                 + "esac\n")
    assert_failed(run(setup), capsys, setup, "1 of 3 runs failed:\n  ss_100C_1v60 ")


def test_ngspice_not_on_path_fails(setup, capsys):
    assert_failed(run(setup), capsys, setup, "ngspice is not on PATH")


def test_run_over_the_time_limit_fails(setup, capsys):
    fake_ngspice(setup, f'sleep 3\ncat "{DATA / "good_tt_025C_1v80.out"}"\n')
    assert_failed(run(setup, "--timeout", "1"), capsys, setup, "ngspice ran over 1 s")


# swing.py keeps the section when it rewrites the report

def test_swing_keeps_the_binpoint_section(setup, capsys):
    section = binpoint.HEADING + "\n\nfigures\n"
    (setup / "swing.md").write_text("# ul_axs3_1: output swing\n\nold levels\n\n" + section)
    fake_ngspice(setup, f'cat "{ROOT / "tests" / "cases" / "swing" / "good_tt.out"}"\n')
    (setup / "axs3.spice").write_text(AXS3)
    assert swing.main(["--netlist", str(setup / "axs3.spice"), "--run-dir", str(setup / "runs"),
                       "--report", str(setup / "swing.md")]) == 0
    report = (setup / "swing.md").read_text()
    assert "old levels" not in report and report.endswith("```\n\n" + section)
    assert report.count(binpoint.HEADING) == 1


def test_swing_without_a_binpoint_section_writes_none(setup, capsys):
    fake_ngspice(setup, f'cat "{ROOT / "tests" / "cases" / "swing" / "good_tt.out"}"\n')
    (setup / "axs3.spice").write_text(AXS3)
    assert swing.main(["--netlist", str(setup / "axs3.spice"), "--run-dir", str(setup / "runs"),
                       "--report", str(setup / "swing.md")]) == 0
    report = (setup / "swing.md").read_text()
    assert report.endswith("```\n") and binpoint.HEADING not in report


AXS3 = """* ul_axs3_1, hand netlist
.subckt ul_axs3_1 X Y BIN VGND VNB VPB VPWR BOUT D
XMP1 n1 X VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XMN1 n1 X BIN VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMP2 D Y VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XMN2 D Y n1 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMP3 BOUT Y BIN VPB sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
XMN3 VPWR Y BOUT VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
.ends ul_axs3_1
"""


# the committed report

def pending_keys() -> set[str]:
    lines = (ROOT / "signoff" / "pending").read_text().splitlines()
    return {line.split()[0] for line in lines if line.strip()}


def test_committed_section_names_a_pending_row_for_each_miss():
    report = (ROOT / "reports" / "swing.md").read_text()
    heads = [m.start() for m in re.finditer(rf"^{re.escape(binpoint.HEADING)}$", report, re.M)]
    assert len(heads) == 1, f"reports/swing.md has {len(heads)} '{binpoint.HEADING}' sections"
    text = report[heads[0]:]
    found = rows(text)
    assert list(found) == list(binpoint.CORNERS), "a row for each corner"
    stated = cells.load()["ul_axs3_1"]["swing"]
    for corner, row in found.items():
        assert (float(row[0]), float(row[1])) == (stated[corner]["bout_hi0_v"], stated[corner]["bout_lo1_v"]), corner
    listed = {key for key, _ in MISS_LINE.findall(text)}
    missed = {binpoint.PENDING.format(corner=corner) for corner, row in found.items() if row[-1] != "inside"}
    assert listed == missed
    keys = pending_keys()
    assert sorted(listed - keys) == [], "misses without a row in signoff/pending"
    stale = {binpoint.PENDING.format(corner=corner) for corner, row in found.items() if row[-1] == "inside"} & keys
    assert sorted(stale) == [], "signoff/pending rows for corners the report has inside"
    assert sorted(k for k in keys if k.startswith("library:receiver:ul_fs_1_bin:")) == sorted(listed)


def test_swing_fails_on_a_report_it_cannot_read(tmp_path):
    (tmp_path / "swing.md").mkdir()
    with pytest.raises(swing.SwingError, match="swing.md"):
        swing.kept_section(tmp_path / "swing.md")
    assert swing.kept_section(tmp_path / "absent.md") == ""
    (tmp_path / "quoted.md").write_text("text naming " + binpoint.HEADING + " inside a line\n")
    assert swing.kept_section(tmp_path / "quoted.md") == ""
