from __future__ import annotations

import os
import re
from pathlib import Path

import pytest

from ulvane import binpoint, cells, spice

ROOT = Path(__file__).resolve().parents[1]
DECK = ROOT / "benches" / "bin_switch_check.sp"
CORNER = "tt_025C_1v80"
OUTPUTS = ("d", "bout")
MEASURES = tuple(f"{out}_{name}" for out in OUTPUTS for name in ("up_v", "up_t", "down_v", "down_t", "last_t"))
# BIN rises from 1 us to 21 us and falls from 26 us to 46 us
UP_S, DOWN_S = (1e-6, 21e-6), (26e-6, 46e-6)
LIMIT_V = 0.005


def filled(netlist: Path) -> spice.Deck:
    fields = {"PDK_ROOT": os.environ.get("PDK_ROOT", "/opt/pdk"), "NETLIST": str(netlist)}
    return spice.Deck(spice.fill(DECK.read_text(), fields, DECK.name), MEASURES, "check.sp")


def differences(values: dict[str, float], dc: dict[str, float]) -> dict[str, float]:
    """Each ramp's crossing less the DC switching point of the same output, X = Y = 0, in V."""
    found = {}
    for out in OUTPUTS:
        if not UP_S[0] < values[f"{out}_up_t"] < UP_S[1] or not DOWN_S[0] < values[f"{out}_down_t"] < DOWN_S[1]:
            raise AssertionError(f"{out}: crossings at {values[f'{out}_up_t']:g} s and {values[f'{out}_down_t']:g} s, "
                                 "not one on each ramp")
        if values[f"{out}_last_t"] != values[f"{out}_down_t"]:
            raise AssertionError(f"{out}: a third crossing at {values[f'{out}_last_t']:g} s")
        for edge in ("up", "down"):
            found[f"{out}_{edge}"] = values[f"{out}_{edge}_v"] - dc[f"X=0 Y=0, {out.upper()}"]
    return found


@pytest.mark.slow
def test_dc_switching_point_at_tt_agrees_with_slow_ramps(tmp_path, extracted):
    """SLOW: a fresh extraction of ul_fs_1, then two ngspice runs at tt_025C_1v80, about 60 s and 12 s."""
    netlist = extracted("ul_fs_1") / "ul_fs_1.spice"
    pdk_root = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
    dc = binpoint.prepare(tmp_path / "dc", CORNER, netlist.read_text(), pdk_root)
    binpoint.simulate(dc, spice.find_ngspice(), cells.load()["ul_fs_1"]["function"], 600)
    ramps = spice.run(tmp_path / "ramps", filled(netlist), 600).values
    found = differences(ramps, {label: value for value, label in dc.points})
    print(" ".join(f"{name} {value * 1000:+.2f} mV" for name, value in found.items()))
    assert all(abs(value) <= LIMIT_V for value in found.values()), found


def test_second_deck_is_one_copy_that_prints_its_measures():
    deck = filled(Path("ul_fs_1.spice"))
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


DC = {"X=0 Y=0, D": 0.8095, "X=0 Y=0, BOUT": 0.8100}


@pytest.mark.parametrize("shift, ok", [(0.0049, True), (0.0051, False), (-0.0049, True), (-0.0051, False)])
def test_limit_is_5_mv_either_way(shift, ok):
    values = good() | {"bout_down_v": 0.8100 + shift}
    assert (max(abs(v) for v in differences(values, DC).values()) <= LIMIT_V) == ok


def test_third_crossing_and_a_crossing_off_its_ramp_fail():
    with pytest.raises(AssertionError, match="d: a third crossing"):
        differences(good() | {"d_last_t": 46e-6}, DC)
    with pytest.raises(AssertionError, match="bout: crossings at .* not one on each ramp"):
        differences(good() | {"bout_down_t": 22e-6}, DC)
