from __future__ import annotations

import math
import re
import subprocess
import sys
import time
from collections.abc import Mapping, Sequence
from pathlib import Path

import pytest

from ulvane import leakage, spice

ROOT = leakage.ROOT
QUIET = ROOT / "benches" / "leak_quiet.sp"
# the two cells of the judged ratio, with their instance tags in benches/leak_quiet.sp
QUIET_CELLS = {leakage.DESIGN: "u", leakage.REFERENCE: "bb"}
QUIET_UNITS = ("pa", "q_v", "q_min_v", "q_max_v", "q_before_v")
GMIN_LIMIT = 0.02
QUIET_LIMIT = 0.05
# Q within 1 % of VDD of its rail, as the slow test of benches/leak.sp asks
Q_MARGIN = 0.01
# the state each check compares: the one that sets ul_dfrsbq_1's figure at the check's corner and temperature in
# reports/leakage.md (commit 477e8a4)
GMIN_STATE = (1, 1, 0)
QUIET_STATE = (1, 0, 0)
# a copy's or a state's name in either deck: a prefix (Vu, xu, qnbb, ul_dfrsbq_1, Vclk ...) and the state
NAMED = re.compile(r"\b(\w*?)_?(q[01]_clk[01]_d[01])")
OWN = {"Vu", "vu", "Xu", "xu", "qu", leakage.DESIGN, "Vclk", "clk", "Vd", "d"}


class CrossCheckError(Exception):
    """Two ways to a figure disagree, or a figure is missing or garbled; the message says which, on one line."""


def compare(stated: Mapping[str, float], second: Mapping[str, float], names: Sequence[str], limit: float,
            where: str) -> tuple[str, float]:
    """The name whose second figure lies furthest from its stated one, and that deviation, (second - stated) / stated.
    CrossCheckError on no names, a name missing from either side, a figure that is not a positive finite number, or
    any deviation past LIMIT either way."""
    if not names:
        raise CrossCheckError(f"{where}: no figures to compare")
    deviations = {}
    for name in names:
        for side, values in (("stated", stated), ("second", second)):
            if name not in values:
                raise CrossCheckError(f"{where}: no {side} value for {name}")
            value = values[name]
            if not (isinstance(value, (int, float)) and math.isfinite(value) and value > 0):
                raise CrossCheckError(f"{where}: {side} {name} = {value!r} is not a positive number")
        deviations[name] = (second[name] - stated[name]) / stated[name]
    past = [f"{name} {deviations[name]:+.2%}" for name in names if abs(deviations[name]) > limit]
    if past:
        raise CrossCheckError(f"{where}: past {limit:.0%}: " + ", ".join(past))
    worst = max(names, key=lambda name: abs(deviations[name]))
    return worst, deviations[worst]


def currents(cells: Sequence[str], states: Sequence[tuple[int, int, int]]) -> list[str]:
    return [f"{leakage.state_name(cell, *state)}_pa" for cell in cells for state in states]


def quiet_names() -> list[str]:
    return [f"{leakage.state_name(cell, *state)}_{unit}" for cell in QUIET_CELLS for state in leakage.STATES
            for unit in QUIET_UNITS]


def one_copy(text: str, state: tuple[int, int, int]) -> str:
    """TEXT, benches/leak.sp or benches/leak_quiet.sp, with only the lines of ul_dfrsbq_1's copy in STATE, of its
    CLK and D where the deck has them, and of no copy."""
    kept = "q{}_clk{}_d{}".format(*state)
    lines = [line for line in text.splitlines() if not re.fullmatch(r"\* sky130_fd_sc_hd__\w+", line)
             and all(prefix in OWN and suffix == kept for prefix, suffix in NAMED.findall(line))]
    return re.sub(r"\n{3,}", "\n\n", "\n".join(lines) + "\n")


def quiet_deck(head: str, template: str | None = None, state: tuple[int, int, int] | None = None) -> spice.Deck:
    """benches/leak_quiet.sp with HEAD after its title line, as leakage.deck() fills benches/leak.sp; with STATE, only
    ul_dfrsbq_1's copy in that state."""
    text = QUIET.read_text() if template is None else template
    names = quiet_names()
    if state is not None:
        text = one_copy(text, state)
        names = [f"{leakage.state_name(leakage.DESIGN, *state)}_{unit}" for unit in QUIET_UNITS]
    title, _, body = text.partition("\n")
    return spice.Deck(f"{title}\n{head}{body}", names, QUIET.name)


def bench_state(folder: Path, head: str, state: tuple[int, int, int], vdd: float, gmin: str = "1e-15"
                ) -> dict[str, float]:
    """ul_dfrsbq_1's copy in STATE alone from benches/leak.sp, run as leakage.run runs the bench: HEAD after the
    title, GMIN on its .option line, ngbehavior hsa. Its VPWR current (pA) and Q (V), Q held as leakage.worst asks."""
    name = leakage.state_name(leakage.DESIGN, *state)
    text = leakage.deck(head, gmin, template=one_copy(leakage.BENCH.read_text(), state)).text
    deck = spice.Deck(text, [f"{name}_pa", f"{name}_q_v"], leakage.BENCH.name)
    values = spice.run(folder, deck, 600, where=str(folder), behaviour=spice.BEHAVIOUR).values
    level, current = values[f"{name}_q_v"], values[f"{name}_pa"]
    assert (level < leakage.LOW * vdd if state[0] == 0 else level > leakage.HIGH * vdd), f"{name}: Q = {level:g} V"
    assert math.isfinite(current) and current > 0, f"{name}: VPWR current {current:g} pA"
    return values


def table(columns: Mapping[str, Mapping[str, float]], names: Sequence[str]) -> str:
    lines = [" ".join([f"{'state':28}"] + [f"{title:>16}" for title in columns])]
    for name in names:
        lines.append(" ".join([f"{name.removesuffix('_pa'):28}"] + [f"{values[name]:16.4f}" for values in
                                                                    columns.values()]))
    return "\n".join(lines)


# the comparison

STATED = {"a_pa": 100.0, "b_pa": 10.0}


@pytest.mark.parametrize("limit, value, passes", [
    (GMIN_LIMIT, 101.99, True), (GMIN_LIMIT, 102.01, False),
    (GMIN_LIMIT, 98.01, True), (GMIN_LIMIT, 97.99, False),
    (QUIET_LIMIT, 104.99, True), (QUIET_LIMIT, 105.01, False),
    (QUIET_LIMIT, 95.01, True), (QUIET_LIMIT, 94.99, False),
])
def test_comparison_either_side_of_its_limit(limit, value, passes):
    second = {"a_pa": value, "b_pa": 10.0}
    if passes:
        assert compare(STATED, second, ["a_pa", "b_pa"], limit, "case") == ("a_pa", pytest.approx(value / 100 - 1))
    else:
        with pytest.raises(CrossCheckError, match=r"case: past \d+%: a_pa [-+]\d"):
            compare(STATED, second, ["a_pa", "b_pa"], limit, "case")


@pytest.mark.parametrize("second, worst", [
    ({"a_pa": 101.0, "b_pa": 10.15}, "b_pa"),   # +1.5 % on the second name
    ({"a_pa": 98.5, "b_pa": 10.1}, "a_pa"),     # -1.5 % on the first
])
def test_comparison_names_the_largest_deviation_in_either_order(second, worst):
    assert compare(STATED, second, ["a_pa", "b_pa"], GMIN_LIMIT, "case")[0] == worst


@pytest.mark.parametrize("stated, second, reason", [
    ({"a_pa": 100.0}, {"a_pa": 100.0, "b_pa": 10.0}, "no stated value for b_pa"),
    (STATED, {"a_pa": 100.0}, "no second value for b_pa"),
    (STATED, {"a_pa": 100.0, "b_pa": math.nan}, "second b_pa = nan is not a positive number"),
    (STATED, {"a_pa": 100.0, "b_pa": -10.0}, "second b_pa = -10.0 is not a positive number"),
    ({"a_pa": 0.0, "b_pa": 10.0}, STATED, "stated a_pa = 0.0 is not a positive number"),
])
def test_comparison_refuses_a_missing_or_bad_figure(stated, second, reason):
    with pytest.raises(CrossCheckError, match=re.escape(reason)):
        compare(stated, second, ["a_pa", "b_pa"], GMIN_LIMIT, "case")


def test_comparison_of_nothing_fails():
    with pytest.raises(CrossCheckError, match="no figures"):
        compare(STATED, STATED, [], GMIN_LIMIT, "case")


# the quiet transient's deck

TEXT = QUIET.read_text()


def pwl(text: str, source: str) -> list[tuple[float, float]]:
    """Source SOURCE's PWL as (time in ns, level in units of VDD)."""
    lines = re.findall(rf"^{source} \S+ 0 PWL\(([^)]*)\)$", text, re.M)
    assert len(lines) == 1, source
    words = lines[0].split()
    level = {"0": 0.0, "{vdd}": 1.0}
    return [(float(words[i].removesuffix("n")), level[words[i + 1]]) for i in range(0, len(words), 2)]


def at(points: list[tuple[float, float]], time_ns: float) -> float:
    for (t0, v0), (t1, v1) in zip(points, points[1:]):
        if t0 <= time_ns <= t1:
            return v0 + (v1 - v0) * (time_ns - t0) / (t1 - t0)
    return points[-1][1]


def test_quiet_deck_is_what_its_generator_writes():
    generator = ROOT / "benches" / "leak_quiet_deck.py"
    written = subprocess.run([sys.executable, str(generator)], capture_output=True, text=True, timeout=60, check=True)
    assert written.stdout == QUIET.read_text(), "run: python3 benches/leak_quiet_deck.py > benches/leak_quiet.sp"


def test_quiet_deck_is_one_transient_with_one_gmin_and_a_thread():
    assert not TEXT.startswith(("*", ".")), "the first line is the title"
    spice.check_threads(TEXT, QUIET.name)
    assert len(re.findall(r"^\.option\s+gmin=", TEXT, re.M | re.I)) == 1
    assert len(re.findall(r"^\.option gmin=1e-15$", TEXT, re.M)) == 1
    assert re.findall(r"^(?:op|dc|tran)\b.*$", TEXT, re.M) == ["tran 100p 100u 0 100u"]
    assert not re.search(r"^\.(lib|include|temp|param|ic|nodeset)\b", TEXT, re.M | re.I)


def test_quiet_deck_has_one_vpwr_source_per_copy():
    copies = re.findall(r"^X(\S+) (.*) (\S+)$", TEXT, re.M)
    assert len(copies) == 16
    supplies = []
    for instance, pins, cell in copies:
        pins = pins.split()
        tag = instance.partition("_")[0]
        assert cell == {"u": "ul_dfrsbq_1", "bb": "sky130_fd_sc_hd__dfbbp_1"}[tag], instance
        assert len(pins) == (9 if tag == "u" else 10), instance
        assert pins[2:6] == ["hi", "hi", "0", "0"], instance   # RESET_B, SET_B, VGND, VNB
        assert pins[6] == pins[7] == f"v{instance}", instance   # VPB and VPWR
        supplies.append(pins[7])
        assert len(re.findall(rf"^V\S+ {pins[7]} 0 \{{vdd\}}$", TEXT, re.M)) == 1, instance
        assert len(re.findall(rf"\b{pins[7]}\b", TEXT)) == 3, f"{pins[7]} reaches only its source and its copy"
    assert len(set(supplies)) == 16


def test_quiet_deck_names_every_state_once():
    for cell, tag in QUIET_CELLS.items():
        for state in leakage.STATES:
            name = leakage.state_name(cell, *state)
            suffix = name.removeprefix(cell)
            assert len(re.findall(rf"^X{tag}{suffix} ", TEXT, re.M)) == 1, name
            assert len(re.findall(rf"^meas tran {name}_vpwr_a avg i\(V{tag}{suffix}\) from=50u to=100u$", TEXT,
                                  re.M)) == 1, name
            assert len(re.findall(rf"^print {name}_pa$", TEXT, re.M)) == 1, name
            for unit in QUIET_UNITS[1:]:
                assert len(re.findall(rf"^meas tran {name}_{unit} \S+ v\(q{tag}{suffix}\) ", TEXT, re.M)) == 1
    for name in quiet_names():
        assert len(re.findall(rf"\b{name}\b", TEXT)) == (2 if name.endswith("_pa") else 1), name


@pytest.mark.parametrize("q, clk, d", leakage.STATES)
def test_quiet_deck_writes_each_state_by_its_inputs(q, clk, d):
    state = f"q{q}_clk{clk}_d{d}"
    clock, data = pwl(TEXT, f"Vclk_{state}"), pwl(TEXT, f"Vd_{state}")
    rising = [t0 for (t0, v0), (t1, v1) in zip(clock, clock[1:]) if v1 > v0]
    assert len(rising) == 2, "an edge for the complement, then one for the bit"
    assert [at(data, time_ns) for time_ns in rising] == [1 - q, q]
    assert max(time_ns for time_ns, _ in clock + data) < 10, "quiet from 10 ns on"
    assert (clock[-1][1], data[-1][1]) == (clk, d)


def test_quiet_deck_takes_the_header_after_its_title():
    deck = quiet_deck(".temp 125\n.param vdd=1.95\n")
    lines = deck.text.splitlines()
    assert lines[0] == TEXT.splitlines()[0] and lines[1:3] == [".temp 125", ".param vdd=1.95"]
    assert deck.measures == tuple(quiet_names()) and len(deck.measures) == 2 * 8 * len(QUIET_UNITS)


@pytest.mark.parametrize("state", leakage.STATES)
@pytest.mark.parametrize("bench", [leakage.BENCH, QUIET])
def test_one_copy_is_the_decks_own_lines_for_that_state(bench, state):
    full = bench.read_text()
    text = one_copy(full, state)
    suffix = "q{}_clk{}_d{}".format(*state)
    lines = text.splitlines()
    kept = iter(full.splitlines())
    assert all(line in kept for line in lines), "the deck's lines in its order"
    assert lines[0] == full.splitlines()[0]
    spice.check_threads(text, bench.name)
    assert re.findall(r"^X\S+ ", text, re.M) == [f"Xu_{suffix} "]
    assert re.findall(r"^V(\S+) ", text, re.M) == (["hi"] if bench == QUIET else ["lo", "hi"]) + (
        [f"clk_{suffix}", f"d_{suffix}"] if bench == QUIET else []) + [f"u_{suffix}"]
    assert set(re.findall(r"q[01]_clk[01]_d[01]", text)) == {suffix}
    assert "sky130_fd_sc_hd__" not in text
    name = leakage.state_name(leakage.DESIGN, *state)
    printed = re.findall(r"^(?:meas tran|let) (\S+) ", text, re.M)
    units = QUIET_UNITS if bench == QUIET else ("pa", "q_v")
    assert {f"{name}_{unit}" for unit in units} <= set(printed)
    assert all(value.startswith(name) for value in printed)
    if bench == leakage.BENCH:
        assert len(re.findall(rf"^\.nodeset v\(xu_{suffix}\.m\)=", text, re.M)) == 1


def test_one_copy_deck_takes_the_header_and_reads_only_its_state():
    deck = quiet_deck(".temp 125\n", state=QUIET_STATE)
    assert deck.text.splitlines()[1] == ".temp 125"
    assert deck.measures == tuple(f"ul_dfrsbq_1_q1_clk0_d0_{unit}" for unit in QUIET_UNITS)


# the slow cross-checks

@pytest.mark.slow
def test_slow_one_state_at_gmin_1e_18_within_2_percent(tmp_path, extracted):
    """SLOW: signoff extract of ul_dfrsbq_1, then its copy in GMIN_STATE from benches/leak.sp twice."""
    # ss at 25 C and 1.6 V: the least current of the leakage corners, so there gmin's share is the largest
    section, temp, vdd = "ss", 25, 1.6
    head = leakage.header(section, temp, vdd, [extracted(leakage.DESIGN) / f"{leakage.DESIGN}.spice"])
    stated = bench_state(tmp_path / "gmin_1e-15", head, GMIN_STATE, vdd, gmin="1e-15")
    second = bench_state(tmp_path / "gmin_1e-18", head, GMIN_STATE, vdd, gmin="1e-18")
    for folder, gmin in (("gmin_1e-15", "1e-15"), ("gmin_1e-18", "1e-18")):
        assert leakage.GMIN.findall((tmp_path / folder / leakage.BENCH.name).read_text()) == [gmin]
        assert (tmp_path / folder / ".spiceinit").read_text() == "set ngbehavior=hsa\n"
    names = currents([leakage.DESIGN], [GMIN_STATE])
    assert stated[names[0]] != second[names[0]], "the figure did not move: the second gmin did not act"
    print(f"\n{section} {temp} C {vdd} V\n" + table({"gmin 1e-15 (pA)": stated, "gmin 1e-18 (pA)": second}, names))
    worst, deviation = compare(stated, second, names, GMIN_LIMIT, f"gmin 1e-18 at {section} {temp} C {vdd} V")
    print(f"deviation: {worst} {deviation:+.3%}")


@pytest.mark.slow
def test_slow_quiet_transient_mean_within_5_percent(tmp_path, extracted):
    """SLOW: signoff extract of ul_dfrsbq_1, then its copy in QUIET_STATE from benches/leak.sp and from
    benches/leak_quiet.sp."""
    # ff at 125 C and 1.95 V: the slowest node settles in 35 us there, against about 3 ms at tt 25 C
    section, temp, vdd = "ff", 125, 1.95
    head = leakage.header(section, temp, vdd, [extracted(leakage.DESIGN) / f"{leakage.DESIGN}.spice"])
    stated = bench_state(tmp_path / "op", head, QUIET_STATE, vdd)
    folder = tmp_path / "quiet"
    start = time.monotonic()
    result = spice.run(folder, quiet_deck(head, state=QUIET_STATE), 600)
    second = result.values
    q = QUIET_STATE[0]
    name = leakage.state_name(leakage.DESIGN, *QUIET_STATE)
    rail, other = q * vdd, (1 - q) * vdd
    assert second[f"{name}_q_before_v"] == pytest.approx(other, abs=Q_MARGIN * vdd), f"{name}: first write"
    for unit in ("q_v", "q_min_v", "q_max_v"):
        assert second[f"{name}_{unit}"] == pytest.approx(rail, abs=Q_MARGIN * vdd), f"{name}_{unit}"
    names = currents([leakage.DESIGN], [QUIET_STATE])
    print(f"\n{section} {temp} C {vdd} V, transient {result.seconds:.1f} s ({time.monotonic() - start:.1f} s)\n"
          + table({"op (pA)": stated, "transient (pA)": second}, names))
    worst, deviation = compare(stated, second, names, QUIET_LIMIT, f"quiet transient at {section} {temp} C {vdd} V")
    print(f"deviation: {worst} {deviation:+.3%}")
