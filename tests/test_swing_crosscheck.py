from __future__ import annotations

import re
from pathlib import Path

import pytest

from ulvane import cells, spice

ROOT = Path(__file__).resolve().parents[1]
DECK = ROOT / "benches" / "swing_check.sp"
MEASURES = ("check_bout_at_11ns", "check_bin_at_11ns")


def filled(netlist: Path, models: Path) -> spice.Deck:
    fields = {"MODELS": str(models), "NETLIST": str(netlist)}
    return spice.Deck(spice.fill(DECK.read_text(), fields, DECK.name), MEASURES, "check.sp")


@pytest.mark.slow
def test_bout_highest_zero_at_tt_agrees_with_a_second_simulation(tmp_path, extracted, models):
    values = spice.run(tmp_path / "check", filled(extracted("ul_axs3_1") / "ul_axs3_1.spice", models("tt_025C_1v80")), 600).values
    assert values["check_bin_at_11ns"] < 0.01  # the edge was applied
    second = values["check_bout_at_11ns"]
    stated = cells.load()["ul_axs3_1"]["swing"]["tt_025C_1v80"]["bout_hi0_v"]
    # 10 % catches a factor of 2 or a level read from the wrong edge
    assert abs(second - stated) <= 0.10 * stated, f"second simulation {second:.3f} V, stated {stated:.3f} V"


def test_second_deck_is_one_copy_that_prints_its_measures():
    deck = filled(Path("ul_axs3_1.spice"), Path("models_tt.spice"))
    spice.check_threads(deck.text, DECK.name)
    assert len(re.findall(r"^X\S* .* ul_axs3_1$", deck.text, re.M)) == 1
    for name in MEASURES:
        assert len(re.findall(rf"^meas tran {name} ", deck.text, re.M)) == 1, name
    assert "@" not in deck.text
