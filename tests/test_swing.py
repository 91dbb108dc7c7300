from __future__ import annotations

import os
import re
import stat
import tomllib
from pathlib import Path

import pytest

from ulvane import cells, spice, swing

# ngspice 45 on benches/swing.sp with HAND at tt_025C_1v80, MP3 as pfet_01v8; meas_failed_tt.out reads d_c111b
# at 13 ns, past the 12 ns transient; no_model_tt.out has MP3 at W 0.10 um, which the kit does not model
DATA = Path(__file__).parent / "cases" / "swing"
GOOD = (DATA / "good_tt.out").read_text()
FUNCTION = cells.load()["ul_axs3_1"]["function"]

# the six devices of cells.toml, wired as a GDI cell (library reference, GDI cells), no parasitics
HAND = """* ul_axs3_1, hand netlist of the six devices in cells/cells.toml
.subckt ul_axs3_1 X Y BIN VGND VNB VPB VPWR BOUT D
XMP1 n1 X VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XMN1 n1 X BIN VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMP2 D Y VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XMN2 D Y n1 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMP3 BOUT Y BIN VPB sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
XMN3 VPWR Y BOUT VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
.ends ul_axs3_1
"""


def good_levels(text: str = GOOD) -> dict:
    return swing.levels(spice.parse(text, 0, swing.expected_names(), "test"), FUNCTION, 1.8, "test")


def replace_value(text: str, name: str, value: str) -> str:
    new, count = re.subn(rf"^{name}\s*=\s*\S+\s*$", f"{name} = {value}", text, flags=re.M)
    assert count == 1
    return new


def test_good_output_parses_to_the_levels():
    levels = good_levels()
    assert levels["d_hi0"] == (pytest.approx(1.646655e-08), "X rise, Y=1 BIN=0")
    assert levels["d_lo1"] == (pytest.approx(1.011509), "BIN rise, X=1 Y=1")
    assert levels["bout_hi0"] == (pytest.approx(6.940351e-01), "BIN fall, X=0 Y=0")
    assert levels["bout_lo1"] == (pytest.approx(1.070238), "Y rise, X=0 BIN=0")
    assert levels["settled_hi0"] == (pytest.approx(6.264308e-02), "BOUT, X=0 Y=0 BIN=0")
    assert levels["settled_lo1"] == (pytest.approx(1.515665), "D, X=1 Y=1 BIN=1")
    assert levels["settled_d_hi0"][0] == pytest.approx(1.559173e-08)
    assert levels["settled_bout_lo1"][0] == pytest.approx(1.517572)
    assert levels["inv_vm"] == pytest.approx(7.972149e-01)


def test_every_transition_once():
    tags = [t.tag for t in swing.TRANSITIONS]
    assert len(tags) == 24 and len(set(tags)) == 24
    assert all(sum(a != b for a, b in zip(t.start, t.final)) == 1 for t in swing.TRANSITIONS)
    bench = swing.BENCH.read_text()
    for name in swing.expected_names()[:-2]:
        assert re.search(rf"^(meas tran|let) {name} ", bench, re.M), name


@pytest.mark.parametrize("first, second", [(0.70, 0.71), (0.71, 0.70)])
def test_highest_zero_picks_the_greater_in_either_order(first, second):
    # c000x (X rise, Y=0 BIN=0) and c001b (BIN fall, X=0 Y=0) both end with BOUT = 0.
    text = replace_value(replace_value(GOOD, "bout_c000x", f"{first:e}"), "bout_c001b", f"{second:e}")
    value, label = good_levels(text)["bout_hi0"]
    assert value == pytest.approx(0.71)
    assert label == ("BIN fall, X=0 Y=0" if second > first else "X rise, Y=0 BIN=0")


@pytest.mark.parametrize("first, second", [(1.01, 1.02), (1.02, 1.01)])
def test_lowest_one_picks_the_lesser_in_either_order(first, second):
    # c110x (X fall, Y=1 BIN=0) and c110b (BIN rise, X=1 Y=1) both end with D = 1.
    text = replace_value(replace_value(GOOD, "d_c110x", f"{first:e}"), "d_c110b", f"{second:e}")
    value, label = good_levels(text)["d_lo1"]
    assert value == pytest.approx(1.01)
    assert label == ("X fall, Y=1 BIN=0" if first < second else "BIN rise, X=1 Y=1")


@pytest.mark.parametrize("values", [[(0.3, "a"), (0.4, "b")], [(0.4, "b"), (0.3, "a")]])
def test_highest_and_lowest_in_either_order(values):
    assert swing.highest(values) == (0.4, "b")
    assert swing.lowest(values) == (0.3, "a")


def test_settled_worst_over_both_outputs():
    text = replace_value(GOOD, "dc_d_s110", "7.0e-02")  # D's 0 now above BOUT's 0.063 V
    assert good_levels(text)["settled_hi0"] == (pytest.approx(0.07), "D, X=1 Y=1 BIN=0")


def test_missing_measure_fails():
    text = "\n".join(line for line in GOOD.splitlines() if not line.startswith("bout_c101y "))
    with pytest.raises(spice.SpiceError, match="measure bout_c101y is missing"):
        spice.parse(text, 0, swing.expected_names(), "test")


def test_missing_settled_level_and_end_mark_fail():
    for name in ("dc_bout_s000", "swing_end", "inv_vm_v"):
        text = "\n".join(line for line in GOOD.splitlines() if not line.startswith(name + " "))
        with pytest.raises(spice.SpiceError, match=f"measure {name} is missing"):
            spice.parse(text, 0, swing.expected_names(), "test")


def test_bench_prints_exactly_the_expected_measures():
    names = swing.expected_names()
    assert len(names) == 66 and len(set(names)) == 66
    printed = re.findall(r"^([a-z_][a-z0-9_]*)\s*=", GOOD, re.M)
    assert sorted(printed) == sorted(names)


def test_failed_measure_fails():
    with pytest.raises(spice.SpiceError, match="out of interval.*; measure d_c111b is missing$"):
        spice.parse((DATA / "meas_failed_tt.out").read_text(), 0, swing.expected_names(), "test")


def test_no_model_output_fails():
    with pytest.raises(spice.SpiceError, match="exited with 1"):
        spice.parse((DATA / "no_model_tt.out").read_text(), 1, swing.expected_names(), "test")
    with pytest.raises(spice.SpiceError, match="could not find a valid modelname"):
        spice.parse((DATA / "no_model_tt.out").read_text(), 0, swing.expected_names(), "test")


def test_wrong_function_fails():
    # D settled at 1.8 V where D = !X | !Y | BIN is 0 (X=1 Y=1 BIN=0): not this cell.
    with pytest.raises(swing.SwingError, match="the netlist is not ul_axs3_1"):
        good_levels(replace_value(GOOD, "dc_d_s110", "1.8"))


def test_hvt_variant_renames_the_one_pass_pfet():
    text = swing.variant(HAND, swing.RECORD, "hand")
    assert text.count("sky130_fd_pr__pfet_01v8_hvt") == 3
    assert "XMP3 BOUT Y BIN VPB sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15" in text
    assert swing.variant(HAND, swing.DESIGN, "hand") == HAND


def test_hvt_variant_on_a_continuation_line():
    text = HAND.replace("XMP3 BOUT Y BIN VPB sky130_fd_pr__pfet_01v8 w=0.84 l=0.15",
                        "XMP3 BOUT Y BIN VPB\n+ SKY130_FD_PR__PFET_01V8\n+ w=0.84 l=0.15 $ sky130_fd_pr__pfet_01v8")
    text = "* sky130_fd_pr__pfet_01v8 in a comment\n" + text
    new = swing.variant(text, swing.RECORD, "hand")
    assert "+ SKY130_FD_PR__PFET_01V8_hvt\n" in new
    assert new.count("_hvt") == 3


@pytest.mark.parametrize("model", [swing.DESIGN, swing.RECORD])
def test_no_pass_pfet_fails(model):
    text = HAND.replace("sky130_fd_pr__pfet_01v8 w=0.84", "sky130_fd_pr__pfet_01v8_hvt w=0.84")
    with pytest.raises(swing.SwingError, match="0 sky130_fd_pr__pfet_01v8 devices"):
        swing.variant(text, model, "hand")


@pytest.mark.parametrize("model", [swing.DESIGN, swing.RECORD])
def test_two_pass_pfets_fail(model):
    # MP3 drawn as two fingers of 0.42 um
    text = HAND.replace("XMP3 BOUT Y BIN VPB sky130_fd_pr__pfet_01v8 w=0.84 l=0.15",
                        "XMP3a BOUT Y BIN VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15\n"
                        "XMP3b BOUT Y BIN VPB\n+ sky130_fd_pr__pfet_01v8 w=0.42 l=0.15")
    with pytest.raises(swing.SwingError, match="2 sky130_fd_pr__pfet_01v8 devices"):
        swing.variant(text, model, "hand")


def test_subckt_ports_are_checked():
    swing.check_ports(HAND, "hand")
    swing.check_ports(HAND.replace("VPWR BOUT D\n", "VPWR\n+ BOUT D\n"), "hand")
    with pytest.raises(swing.SwingError, match="has ports"):
        swing.check_ports(HAND.replace("VPWR BOUT D\n", "VPWR D BOUT\n"), "hand")
    with pytest.raises(swing.SwingError, match="0 '.subckt ul_axs3_1' lines"):
        swing.check_ports(HAND.replace("ul_axs3_1", "ul_axs2_1"), "hand")


@pytest.mark.parametrize("corner", list(swing.CORNERS))
def test_bench_fields_are_all_filled(corner):
    fields = swing.fields(corner, Path("/pdk"), 0.0157)
    deck = spice.fill(swing.BENCH.read_text(), fields, "swing.sp")
    spice.check_threads(deck, "swing.sp")
    assert f".lib /pdk/{swing.MODELS} {swing.CORNERS[corner][0]}\n" in deck
    del fields["VDD"]
    with pytest.raises(spice.SpiceError, match="fields left unfilled: @VDD@$"):
        spice.fill(swing.BENCH.read_text(), fields, "swing.sp")


def test_prepare_gives_the_deck_its_measures(tmp_path):
    (tmp_path / "runs" / "tt_025C_1v80" / swing.RECORD).mkdir(parents=True)
    (tmp_path / "runs" / "tt_025C_1v80" / swing.RECORD / "ngspice.out").write_text("a former run's\n")
    run = swing.prepare(tmp_path / "runs", "tt_025C_1v80", swing.RECORD, HAND, "hand", 0.0157, Path("/pdk"))
    assert sorted(p.name for p in run.folder.iterdir()) == ["netlist.spice"]
    assert run.deck.name == "swing.sp" and run.deck.measures == tuple(swing.expected_names())
    assert ".param vdd=1.8\n" in run.deck.text and ".include netlist.spice\n" in run.deck.text


@pytest.fixture
def setup(tmp_path, monkeypatch):
    """A fake PDK_ROOT, the hand netlist and a bin folder on PATH for a fake ngspice."""
    for part in (swing.MODELS, swing.KIT_SPICE):
        (tmp_path / "pdk" / part).parent.mkdir(parents=True, exist_ok=True)
        (tmp_path / "pdk" / part).write_text("* empty\n")
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "pdk"))
    (tmp_path / "bin").mkdir()
    monkeypatch.setenv("PATH", f"{tmp_path / 'bin'}:/usr/bin:/bin")
    (tmp_path / "hand.spice").write_text(HAND)
    return tmp_path


def fake_ngspice(folder: Path, body: str) -> None:
    path = folder / "bin" / "ngspice"
    path.write_text("#!/bin/sh\n" + body)
    path.chmod(path.stat().st_mode | stat.S_IXUSR)


def run(tmp: Path, *extra: str) -> int:
    return swing.main(["--netlist", str(tmp / "hand.spice"), "--run-dir", str(tmp / "runs"),
                       "--report", str(tmp / "swing.md"), *extra])


def assert_failed(code, capsys, tmp, message):
    out, err = capsys.readouterr()
    assert code == 1
    assert out == ""  # no level, no partial table
    assert message in err and "no levels stated" in err
    assert not (tmp / "swing.md").exists()
    assert not (tmp / "runs" / "swing.toml").exists()


def test_good_runs_state_the_swing(setup, capsys):
    fake_ngspice(setup, f'cat "{DATA / "good_tt.out"}"\n')
    assert run(setup) == 0
    out, _ = capsys.readouterr()
    assert "| tt_025C_1v80 | pfet_01v8 | 0.000 (X rise, Y=1 BIN=0) | 1.012 (BIN rise, X=1 Y=1) |" in out
    for corner in swing.CORNERS:
        for model in swing.VARIANTS:
            assert (setup / "runs" / corner / model / "ngspice.out").read_text() == GOOD
            deck = (setup / "runs" / corner / model / "swing.sp").read_text()
            assert f".lib {setup / 'pdk' / swing.MODELS} {swing.CORNERS[corner][0]}\n" in deck
            assert ".param load=0.0157p\n" in deck and "set num_threads=1\n" in deck
    hvt = (setup / "runs" / "ss_100C_1v60" / swing.RECORD / "netlist.spice").read_text()
    assert "XMP3 BOUT Y BIN VPB sky130_fd_pr__pfet_01v8_hvt w=0.84" in hvt
    fragment = tomllib.loads((setup / "runs" / "swing.toml").read_text())
    assert list(fragment["ul_axs3_1"]["swing"]) == list(swing.CORNERS)
    assert fragment["ul_axs3_1"]["swing"]["ss_100C_1v60"] == {
        "d_hi0_v": 0.0, "d_lo1_v": 1.012, "bout_hi0_v": 0.694, "bout_lo1_v": 1.07,
        "settled_hi0_v": 0.063, "settled_lo1_v": 1.516}
    report = (setup / "swing.md").read_text()
    assert "Command: `python -m ulvane.swing --netlist" in report and "Commit: " in report
    assert "these levels are not ul_axs3_1's statement" in report
    assert (setup / "runs" / "swing.toml").read_text() in report


def test_missing_measure_prints_no_level(setup, capsys):
    fake_ngspice(setup, f'grep -v "^bout_c101y " "{DATA / "good_tt.out"}"\n')
    (setup / "runs").mkdir()
    (setup / "runs" / "swing.toml").write_text("# a former run's\n")
    assert_failed(run(setup), capsys, setup, "measure bout_c101y is missing")


def test_error_line_prints_no_level(setup, capsys):
    fake_ngspice(setup, f'cat "{DATA / "meas_failed_tt.out"}"\n')
    assert_failed(run(setup), capsys, setup, "out of interval")


def test_nonzero_exit_prints_no_level(setup, capsys):
    fake_ngspice(setup, f'cat "{DATA / "good_tt.out"}"\nexit 1\n')
    assert_failed(run(setup), capsys, setup, "ngspice exited with 1")


def test_garbled_number_prints_no_level(setup, capsys):
    fake_ngspice(setup, f'sed "s/^d_c010x .*/d_c010x = 1.6e-0x8/" "{DATA / "good_tt.out"}"\n')
    assert_failed(run(setup), capsys, setup, "is not a number")


def test_one_corner_without_output_prints_no_level(setup, capsys):
    # ss prints nothing and exits 0: the other five runs are good.
    fake_ngspice(setup, f'grep -q "^\\.lib .* ss$" swing.sp && exit 0\ncat "{DATA / "good_tt.out"}"\n')
    assert_failed(run(setup), capsys, setup, "ss_100C_1v60 pfet_01v8")


def test_a_missing_run_fails():
    runs = [swing.Run(c, m, Path("x"), 1.0, {"d_hi0": (0.0, "")}) for c in swing.CORNERS for m in swing.VARIANTS]
    swing.complete(runs)
    with pytest.raises(swing.SwingError, match="no run for ff_n40C_1v95 with MP3 as pfet_01v8_hvt"):
        swing.complete(runs[:-1])


def test_ngspice_not_on_path_fails(setup, capsys):
    assert_failed(run(setup), capsys, setup, "ngspice is not on PATH")


def test_run_over_the_time_limit_fails(setup, capsys):
    fake_ngspice(setup, f'sleep 3\ncat "{DATA / "good_tt.out"}"\n')
    assert_failed(run(setup, "--timeout", "1"), capsys, setup, "ngspice ran over 1 s")


def test_netlist_with_two_pass_pfets_fails(setup, capsys):
    fake_ngspice(setup, f'cat "{DATA / "good_tt.out"}"\n')
    (setup / "hand.spice").write_text(HAND.replace("XMN3", "XMP4 BOUT Y BIN VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15\nXMN3"))
    assert_failed(run(setup), capsys, setup, "2 sky130_fd_pr__pfet_01v8 devices")


def test_missing_netlist_fails(setup, capsys):
    fake_ngspice(setup, f'cat "{DATA / "good_tt.out"}"\n')
    (setup / "hand.spice").unlink()
    assert_failed(run(setup), capsys, setup, "hand.spice")


def test_missing_models_fail(setup, capsys):
    fake_ngspice(setup, f'cat "{DATA / "good_tt.out"}"\n')
    (setup / "pdk" / swing.MODELS).unlink()
    assert_failed(run(setup), capsys, setup, "sky130.lib.spice: no such file")


@pytest.mark.slow
def test_slow_ngspice_at_tt_on_the_hand_netlist(tmp_path):
    """SLOW: runs ngspice at tt_025C_1v80 on the hand netlist, MP3 as pfet_01v8; matches good_tt.out."""
    pdk_root = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
    ngspice = swing.shutil.which("ngspice")
    assert ngspice, "ngspice is not on PATH"
    load = cells.load()["ul_axs3_1"]["max_load_pf"]
    design = swing.prepare(tmp_path, "tt_025C_1v80", swing.DESIGN, HAND, "hand", load, pdk_root)
    swing.simulate(design, ngspice, FUNCTION, 120)
    stored = good_levels()
    for key in ("d_lo1", "bout_hi0", "bout_lo1", "settled_hi0", "settled_lo1"):
        assert design.levels[key][1] == stored[key][1]
        assert design.levels[key][0] == pytest.approx(stored[key][0], abs=1e-3), key
    assert design.levels["inv_vm"] == pytest.approx(stored["inv_vm"], abs=1e-3)
