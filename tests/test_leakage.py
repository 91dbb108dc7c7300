from __future__ import annotations

import math
import os
import re
import subprocess
import sys
from pathlib import Path

import pytest

from ulvane import leakage, spice

# made_up.out: whole pA per state, ul_dfrsbq_1 worst 10 (q1, clk0 d0) against dfbbp_1 worst 16 (q0, clk0 d1);
# real_tt_025C.out: ngspice 45 on benches/leak.sp, labelled in its first line
CASES = Path(__file__).parent / "cases" / "leakage"
MADE_UP = (CASES / "made_up.out").read_text()
REAL = (CASES / "real_tt_025C.out").read_text()
ROOT = leakage.ROOT
VDD = 1.8
SCHEMATIC = ROOT / "cells" / "ul_dfrsbq_1" / "ul_dfrsbq_1.cdl"
KIT = ("sky130_fd_sc_hd__dfbbp_1", "sky130_fd_sc_hd__dfrtp_1", "sky130_fd_sc_hd__dfstp_1")


def replace_value(text: str, name: str, value: str) -> str:
    new, count = re.subn(rf"^{name} = .*$", f"{name} = {value}", text, flags=re.M)
    assert count == 1, name
    return new


def without(text: str, name: str) -> str:
    new = "\n".join(line for line in text.splitlines() if not line.startswith(name + " "))
    assert new != text.rstrip("\n")
    return new


def figures(text: str, vdd: float = VDD) -> dict[str, float]:
    return leakage.worst(leakage.parse(text), vdd)


def post(tmp_path: Path, monkeypatch, capsys, text: str, vdd: str | None = "1.8") -> tuple[int, str, str]:
    """leakage.main() as signoff runs it after the deck: run.log in SIGNOFF_DIR, VDD in SIGNOFF_VDD."""
    (tmp_path / "run.log").write_text(text)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    if vdd is None:
        monkeypatch.delenv("SIGNOFF_VDD", raising=False)
    else:
        monkeypatch.setenv("SIGNOFF_VDD", vdd)
    code = leakage.main()
    out, err = capsys.readouterr()
    return code, out, err


def assert_refused(code: int, out: str, err: str, reason: str) -> None:
    assert code != 0
    assert out == "", "a refused output prints no figure"
    assert len(err.strip().splitlines()) == 1 and err.startswith("leakage: error: ")
    assert re.search(reason, err), err


def test_made_up_output_gives_each_worst():
    result = figures(MADE_UP)
    assert result["ul_dfrsbq_1_q0_worst_pa"] == 7 and result["ul_dfrsbq_1_q1_worst_pa"] == 10
    assert result["ul_dfrsbq_1_worst_pa"] == 10 and result["dfbbp_1_worst_pa"] == 16
    assert result["dfrtp_1_worst_pa"] == 13 and result["dfstp_1_worst_pa"] == 15
    assert result["ul_dfrsbq_1_over_dfbbp_1"] == pytest.approx(10 / 16)


def test_real_output_gives_the_figures():
    assert REAL.startswith("real output: ngspice 45")
    values = leakage.parse(REAL)
    assert len(values) == 64
    result = leakage.worst(values, VDD)
    assert result["ul_dfrsbq_1_worst_pa"] == pytest.approx(10.42418, rel=1e-5)
    assert result["dfbbp_1_worst_pa"] == pytest.approx(16.68207, rel=1e-5)
    assert result["ul_dfrsbq_1_over_dfbbp_1"] == pytest.approx(10.42418 / 16.68207, rel=1e-5)


@pytest.mark.parametrize("state, expected_q0, expected_q1", [
    ("ul_dfrsbq_1_q0_clk1_d1_pa", 12, 10),   # the stored 0 is the worse
    ("ul_dfrsbq_1_q1_clk1_d1_pa", 7, 12),    # the stored 1 is the worse
])
def test_worse_stored_bit_in_either_order(state, expected_q0, expected_q1):
    result = figures(replace_value(MADE_UP, state, "12"))
    assert (result["ul_dfrsbq_1_q0_worst_pa"], result["ul_dfrsbq_1_q1_worst_pa"]) == (expected_q0, expected_q1)
    assert result["ul_dfrsbq_1_worst_pa"] == 12
    assert result["ul_dfrsbq_1_over_dfbbp_1"] == pytest.approx(12 / 16)


@pytest.mark.parametrize("state", ["dfbbp_1_q0_clk0_d1_pa", "dfbbp_1_q1_clk1_d0_pa"])
def test_reference_worse_bit_in_either_order(state):
    # dfbbp_1 at 20 pA in its stored 0 or its stored 1: the ratio takes 20 either way
    assert figures(replace_value(MADE_UP, state, "20"))["ul_dfrsbq_1_over_dfbbp_1"] == pytest.approx(10 / 20)


@pytest.mark.parametrize("clk, d", [(0, 0), (0, 1), (1, 0), (1, 1)])
@pytest.mark.parametrize("q", [0, 1])
def test_worst_clk_and_d_in_any_position(q, clk, d):
    result = figures(replace_value(MADE_UP, f"ul_dfrsbq_1_q{q}_clk{clk}_d{d}_pa", "30"))
    assert result[f"ul_dfrsbq_1_q{q}_worst_pa"] == 30
    assert result["ul_dfrsbq_1_worst_pa"] == 30


@pytest.mark.parametrize("text, reason", [
    (without(MADE_UP, "ul_dfrsbq_1_q1_clk0_d1_pa"), "ul_dfrsbq_1_q1_clk0_d1_pa is missing"),
    (without(MADE_UP, "dfbbp_1_q0_clk1_d0_q_v"), "dfbbp_1_q0_clk1_d0_q_v is missing"),
    (MADE_UP + "dfstp_1_q1_clk0_d0_pa = 8.000000e+00\n", "dfstp_1_q1_clk0_d0_pa is printed twice"),
    ("", "ngspice printed nothing"),
    ("\n  \n", "ngspice printed nothing"),
    (replace_value(MADE_UP, "dfrtp_1_q0_clk1_d1_pa", "8.0x"), "is not a number"),
    (replace_value(MADE_UP, "dfrtp_1_q0_clk1_d1_pa", "nan"), "is not a number"),
    (replace_value(MADE_UP, "ul_dfrsbq_1_q1_clk1_d1_q_v", "1.799 junk"), "not understood"),
    (MADE_UP.replace("No. of Data Rows", "Error: no such vector as v(qu_q0_clk0_d0)\nNo. of Data Rows"),
     "no such vector"),
])
def test_bad_output_is_refused(tmp_path, monkeypatch, capsys, text, reason):
    with pytest.raises(leakage.LeakageError, match=reason):
        figures(text)
    assert_refused(*post(tmp_path, monkeypatch, capsys, text), reason)


@pytest.mark.parametrize("name, level, good", [
    ("ul_dfrsbq_1_q0_clk1_d0_q_v", 0.17, True),    # under 10 % of 1.8 V
    ("ul_dfrsbq_1_q0_clk1_d0_q_v", 0.19, False),
    ("dfrtp_1_q1_clk0_d1_q_v", 1.63, True),        # over 90 % of 1.8 V
    ("dfrtp_1_q1_clk0_d1_q_v", 1.61, False),
    ("dfstp_1_q0_clk0_d0_q_v", 1.799, False),      # the other bit altogether
])
def test_q_must_hold_the_stored_bit(tmp_path, monkeypatch, capsys, name, level, good):
    text = replace_value(MADE_UP, name, f"{level:e}")
    code, out, err = post(tmp_path, monkeypatch, capsys, text)
    if good:
        assert code == 0 and "ul_dfrsbq_1_over_dfbbp_1 = " in out
    else:
        assert_refused(code, out, err, "the stored bit is lost")


@pytest.mark.parametrize("value", ["0.000000e+00", "-1.200000e+00"])
def test_current_must_be_positive(tmp_path, monkeypatch, capsys, value):
    text = replace_value(MADE_UP, "dfbbp_1_q1_clk0_d0_pa", value)
    assert_refused(*post(tmp_path, monkeypatch, capsys, text), "not a positive number")


@pytest.mark.parametrize("value", [math.nan, math.inf])
def test_current_must_be_finite(value):
    values = leakage.parse(MADE_UP)
    values["dfrtp_1_q1_clk1_d1_pa"] = value
    with pytest.raises(leakage.LeakageError, match="not a positive number"):
        leakage.worst(values, VDD)


@pytest.mark.parametrize("vdd, reason", [(None, "SIGNOFF_VDD is not set"), ("", "SIGNOFF_VDD is not set"),
                                         ("1.8V", "is not a number"), ("-1.8", "is not a positive number")])
def test_vdd_must_be_given(tmp_path, monkeypatch, capsys, vdd, reason):
    assert_refused(*post(tmp_path, monkeypatch, capsys, MADE_UP, vdd), reason)


def test_run_log_must_be_there(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path / "absent"))
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    assert leakage.main() != 0
    out, err = capsys.readouterr()
    assert out == "" and "run.log" in err


@pytest.mark.parametrize("reference, printed, meets", [
    (9.999, "1.001", False),    # 10 / 9.999 = 1.0001 pA/pA, just above the max of 1
    (10.002, "0.9999", True),   # 10 / 10.002 = 0.9998, just below
])
def test_ratio_either_side_of_one(tmp_path, monkeypatch, capsys, reference, printed, meets):
    text = MADE_UP
    for q in (0, 1):
        for clk in (0, 1):
            for d in (0, 1):
                text = replace_value(text, f"dfbbp_1_q{q}_clk{clk}_d{d}_pa", f"{reference - 1:.6e}")
    text = replace_value(text, "dfbbp_1_q1_clk0_d1_pa", f"{reference:.6e}")
    code, out, _ = post(tmp_path, monkeypatch, capsys, text)
    assert code == 0
    line = re.search(r"^ul_dfrsbq_1_over_dfbbp_1 = (\S+)$", out, re.M)
    assert line and line.group(1) == printed
    assert (float(line.group(1)) <= 1.0) == meets


def test_post_prints_every_figure(tmp_path, monkeypatch, capsys):
    code, out, err = post(tmp_path, monkeypatch, capsys, MADE_UP)
    assert code == 0 and err == ""
    printed = dict(line.split(" = ") for line in out.splitlines())
    assert printed["ul_dfrsbq_1_over_dfbbp_1"] == "0.625"
    assert printed["ul_dfrsbq_1_worst_pa"] == "10" and printed["dfbbp_1_worst_pa"] == "16"
    assert printed["dfstp_1_q1_worst_pa"] == "11"
    assert len(printed) == 1 + 4 + 8


def test_module_runs_as_signoff_calls_it(tmp_path):
    (tmp_path / "run.log").write_text(MADE_UP)
    env = {**os.environ, "PYTHONPATH": str(ROOT / "src"), "SIGNOFF_DIR": str(tmp_path), "SIGNOFF_VDD": "1.8"}
    done = subprocess.run([sys.executable, "-m", "ulvane.leakage"], cwd=ROOT, env=env, capture_output=True,
                          text=True, timeout=60)
    assert done.returncode == 0 and done.stdout.startswith("ul_dfrsbq_1_over_dfbbp_1 = 0.625\n")
    env.pop("SIGNOFF_VDD")
    done = subprocess.run([sys.executable, "-m", "ulvane.leakage"], cwd=ROOT, env=env, capture_output=True,
                          text=True, timeout=60)
    assert done.returncode != 0 and done.stdout == "" and "SIGNOFF_VDD" in done.stderr


@pytest.mark.parametrize("value, text", [(1.00001, "1.001"), (0.99994, "1"), (0.1, "0.1"), (10.42, "10.42"),
                                         (16.68207, "16.69"), (5476.3, "5477")])
def test_figures_round_up_to_four_digits(value, text):
    assert leakage.significant(value) == text


def test_bench_prints_each_value_once_from_one_operating_point():
    bench = leakage.BENCH.read_text()
    assert not bench.startswith(("*", ".")), "the first line is the title"
    spice.check_threads(bench, leakage.BENCH.name)
    for name in leakage.names():
        assert len(re.findall(rf"^print {name}$", bench, re.M)) == 1, name
    assert len(re.findall(r"^\.option gmin=1e-15$", bench, re.M)) == 1
    assert re.findall(r"^(op|dc|tran)\b", bench, re.M) == ["op"]
    assert not re.search(r"^\.(lib|include|temp|param)\b", bench, re.M | re.I), "signoff supplies these"


def test_bench_is_what_its_generator_writes():
    generator = leakage.ROOT / "benches" / "leak_deck.py"
    written = subprocess.run([sys.executable, str(generator)], capture_output=True, text=True, timeout=60, check=True)
    assert written.stdout == leakage.BENCH.read_text(), "run: python3 benches/leak_deck.py > benches/leak.sp"


def test_deck_takes_the_header_after_the_title_and_the_gmin():
    deck = leakage.deck(".temp 125\n.param vdd=1.95\n", gmin="1e-18")
    lines = deck.text.splitlines()
    assert lines[0] == leakage.BENCH.read_text().splitlines()[0]
    assert lines[1:3] == [".temp 125", ".param vdd=1.95"]
    assert ".option gmin=1e-18" in lines and ".option gmin=1e-15" not in lines
    assert deck.measures == tuple(leakage.names())
    with pytest.raises(leakage.LeakageError, match="2 '.option gmin=' lines"):
        leakage.deck("", template="title\n.option gmin=1e-15\n.option gmin=1e-15\n")


@pytest.mark.slow
def test_slow_real_deck_at_tt_holds_every_state(tmp_path):
    """SLOW: signoff extract of the three kit flops, then ngspice at tt_025C_1v80 and 25 C."""
    assert SCHEMATIC.is_file(), f"{SCHEMATIC} is missing"
    extract = subprocess.run(["signoff", "extract", "signoff/ulvane.toml", *KIT, "--to", str(tmp_path / "x"),
                              "--out", str(tmp_path / "log")], cwd=ROOT, capture_output=True, text=True, timeout=600)
    assert extract.returncode == 0, extract.stdout + extract.stderr
    netlists = [SCHEMATIC] + [tmp_path / "x" / f"{cell}.spice" for cell in KIT]
    head = leakage.header("tt", 25, VDD, netlists)
    values = leakage.run(tmp_path / "run", head, VDD, timeout=600)
    assert sorted(values) == sorted(leakage.names())
    for cell in leakage.CELLS:
        for q, clk, d in leakage.STATES:
            level = values[f"{leakage.state_name(cell, q, clk, d)}_q_v"]
            assert level == pytest.approx(q * VDD, abs=0.01 * VDD), (cell, q, clk, d)
    result = leakage.worst(values, VDD)
    assert result["ul_dfrsbq_1_over_dfbbp_1"] == pytest.approx(figures(REAL)["ul_dfrsbq_1_over_dfbbp_1"], rel=1e-3)
