import re
import tomllib
from pathlib import Path

import pytest

from ulvane import cells

ROOT = Path(__file__).resolve().parents[1]
LIBRARY_CELLS = {"ul_dfrsbq_1", "ul_fs_1", "ul_axs3_1", "ul_tgmux2_1", "ul_dfrsbp_1", "ul_dfrsbq_2",
                      "ul_dfrq_1", "ul_axs1_1", "ul_axs2_1", "ul_fs_2"}

GOOD = '''
[ul_axs3_1]
ports = ["X", "Y", "BIN", "VGND", "VNB", "VPB", "VPWR", "BOUT", "D"]
function = { BOUT = "Y | BIN", D = "!X | !Y | BIN" }
style = "GDI"
kit = ["sky130_fd_sc_hd__fa_1"]
drive = 1
built = true
sites = 8
devices = [ { name = "MP1", model = "pfet_01v8_hvt", w = 0.42, l = 0.15 } ]
'''


def load_text(tmp_path, text):
    path = tmp_path / "cells.toml"
    path.write_text(text)
    return cells.load(path)


def test_committed_table_lists_every_cell_of_the_library():
    table = cells.load()
    assert set(table) == LIBRARY_CELLS
    assert sorted(n for n, e in table.items() if e["built"]) == ["ul_axs3_1", "ul_dfrsbq_1", "ul_fs_1", "ul_tgmux2_1"]


def test_a_good_entry_loads(tmp_path):
    assert load_text(tmp_path, GOOD)["ul_axs3_1"]["sites"] == 8


@pytest.mark.parametrize("change, message", [
    (('"VGND", "VNB"', '"VNB", "VGND"'), "supplies must be"),
    (('"X", "Y", "BIN"', '"X", "X", "BIN"'), "listed twice"),
    (('"BOUT", "D"]', '"BOUT"]'), "one expression for each output"),
    (('D = "!X | !Y | BIN"', 'D = "!X | !Q | BIN"'), "names no input"),
    (('D = "!X | !Y | BIN"', 'D = "!X + !Y"'), "only ! & |"),
    (("drive = 1", "drive = 2"), "suffix"),
    (("w = 0.42", "w = 0.422"), "5 nm grid"),
    (("l = 0.15", "l = -0.15"), "5 nm grid"),
    (('model = "pfet_01v8_hvt"', 'model = "pfet_nokit"'), "is not one of"),
    (("sites = 8", "sites = 0"), "at least 1"),
    (("sites = 8\n", ""), "needs 'sites'"),
    (('style = "GDI"\n', ""), "has no 'style'"),
    (("built = true", 'built = "yes"'), "must be a bool"),
])
def test_garbled_entry_fails_with_a_clear_error(tmp_path, change, message):
    old, new = change
    assert old in GOOD
    with pytest.raises(cells.CellTableError, match=re.escape(message)) as caught:
        load_text(tmp_path, GOOD.replace(old, new, 1))
    assert "ul_axs3_1" in str(caught.value)


PASS = GOOD.replace("[ul_axs3_1]", "[ul_tgmux2_1]").replace('drive = 1', 'drive = 1\noutput_stage = "pass"') + \
    'driver = "sky130_fd_sc_hd__inv_1"\ndriven = ["X", "Y"]\n'


@pytest.mark.parametrize("change, message", [
    (('driven = ["X", "Y"]\n', ""), "both driver and driven"),
    (('driver = "sky130_fd_sc_hd__inv_1"\n', ""), "both driver and driven"),
    (('"sky130_fd_sc_hd__inv_1"\n', '"sky130_fd_sc_hd__nokit_1"\n'), "driver is one of"),
    (('driven = ["X", "Y"]', 'driven = ["X", "Q"]'), "lists inputs"),
    (('driven = ["X", "Y"]', 'driven = ["X", "X"]'), "lists inputs"),
    (('driven = ["X", "Y"]', 'driven = []'), "lists inputs"),
    (('output_stage = "pass"', 'output_stage = "restoring"'), "only a pass cell"),
])
def test_a_stated_driver_is_checked(tmp_path, change, message):
    assert load_text(tmp_path, PASS)["ul_tgmux2_1"]["driven"] == ["X", "Y"]
    old, new = change
    assert old in PASS
    with pytest.raises(cells.CellTableError, match=re.escape(message)):
        load_text(tmp_path, PASS.replace(old, new, 1))


def test_unparsable_and_missing_tables_fail(tmp_path):
    with pytest.raises(cells.CellTableError, match="not TOML"):
        load_text(tmp_path, GOOD + "\n[ul_fs_1\n")
    with pytest.raises(cells.CellTableError, match="no such file"):
        cells.load(tmp_path / "none.toml")
    with pytest.raises(cells.CellTableError, match="no cells"):
        load_text(tmp_path, "")


def test_swing_statement_checked(tmp_path):
    swing = "".join(
        f"[ul_axs3_1.swing.{corner}]\nd_hi0_v = 0.0\nd_lo1_v = 1.0\nbout_hi0_v = 0.7\nbout_lo1_v = 1.07\n"
        f"settled_hi0_v = 0.05\nsettled_lo1_v = 1.5\n" for corner in cells.SWING_CORNERS)
    assert load_text(tmp_path, GOOD + swing)["ul_axs3_1"]["swing"]["tt_025C_1v80"]["bout_hi0_v"] == 0.7
    with pytest.raises(cells.CellTableError, match="not below"):
        load_text(tmp_path, GOOD + swing.replace("bout_hi0_v = 0.7", "bout_hi0_v = 1.01", 1))
    with pytest.raises(cells.CellTableError, match="exactly the corners"):
        load_text(tmp_path, GOOD + swing.replace("ff_n40C_1v95", "ff_100C_1v95"))
    with pytest.raises(cells.CellTableError, match="needs exactly"):
        load_text(tmp_path, GOOD + swing.replace("d_lo1_v = 1.0\n", "", 1))


def test_tcl_settings_follow_the_table():
    text = cells.tcl("ul_axs3_1", cells.load())
    assert "set cell_ports {X Y BIN VGND VNB VPB VPWR BOUT D}" in text
    assert "{MP3 pfet_01v8 0.65 0.15}" in text
    with pytest.raises(cells.CellTableError, match="not built"):
        cells.tcl("ul_fs_2", cells.load())


def test_command_line_fails_on_a_garbled_table(tmp_path, monkeypatch, capsys):
    path = tmp_path / "cells.toml"
    path.write_text(GOOD.replace("sites = 8", "sites = 0"))
    monkeypatch.setattr(cells, "TABLE", path)
    assert cells.main(["built"]) == 1
    captured = capsys.readouterr()
    assert captured.out == "" and "sites must be at least 1" in captured.err


def test_stated_swing_equals_the_report():
    """cells.toml's [ul_axs3_1.swing] is copied from reports/swing.md; the two must not drift apart."""
    report = (ROOT / "reports" / "swing.md").read_text()
    block = re.search(r"```toml\n(.*?)```", report, re.S)
    assert block, "reports/swing.md has no TOML block for cells.toml"
    stated = tomllib.loads(block.group(1))["ul_axs3_1"]["swing"]
    assert stated == cells.load()["ul_axs3_1"]["swing"]
