from __future__ import annotations

import os
import re
from pathlib import Path

import pytest

from ulvane import leakage, spice

ROOT = Path(__file__).resolve().parents[1]
BENCH = ROOT / "benches" / "retain.sp"
TEXT = BENCH.read_text()
CASES = Path(__file__).parent / "cases" / "retain"
SCHEMATIC = Path(__file__).resolve().parents[1] / "cells" / "ul_dfrsbq_1" / "ul_dfrsbq_1.cdl"
CUT = CASES / "dfrsbq_master_feedback_cut.cdl"
COUNT = "ul_dfrsbq_1_lost_bits"
COPIES = ("zero_clkhigh", "zero_clklow", "one_clkhigh", "one_clklow")
HOLD = 1e-3
SUFFIX = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9, "t": 1e12}
IDENTIFIER = re.compile(r"[a-z_][a-z0-9_]*")
OPERATORS = {"gt", "lt", "ge", "le", "eq", "ne", "and", "or", "not"}


def number(text: str) -> float:
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[fpnumkgt])?", text.lower())
    if not match:
        raise ValueError(f"{text!r} is not a SPICE number")
    return float(match.group(1)) * SUFFIX.get(match.group(2) or "", 1.0)


def statements(text: str) -> list[str]:
    """The lines after the title, continuations joined, comments and blank lines dropped."""
    joined: list[str] = []
    for line in text.splitlines()[1:]:
        line = line.strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+") and joined:
            joined[-1] += " " + line[1:].strip()
        else:
            joined.append(line)
    return joined


def problems(text: str) -> list[str]:
    """What keeps TEXT from being the retention bench; empty for a deck that is one."""
    found = []
    title = text.splitlines()[0].strip() if text.strip() else ""
    if not title or title[0] in ".*+" or title[0].lower() in "vx":
        found.append(f"first line {title!r} is not a title")
    lines = statements(text)
    lower = [line.lower() for line in lines]

    for line in lower:
        if re.match(r"\.(lib|include|inc|subckt|model)\b", line):
            found.append(f"'{line}': signoff supplies models and cells")
    gmin = [line for line in lower if "gmin" in line]
    if len(gmin) != 1 or not re.fullmatch(r"\.options?\s+gmin=1e-15", gmin[0]):
        found.append(f"gmin must be set once, as .option gmin=1e-15: {gmin}")
    try:
        spice.check_threads(text, "retain.sp")
    except spice.SpiceError as error:
        found.append(str(error))

    instances = {}
    for line in lines:
        words = line.split()
        if words[0][0] in "xX":
            if words[-1] != "ul_dfrsbq_1" or len(words) != 11:
                found.append(f"'{line}' is not one ul_dfrsbq_1 with its nine ports")
                continue
            instances[words[0].lower()] = [node.lower() for node in words[1:10]]
    if sorted(instances) != sorted(f"x{copy}" for copy in COPIES):
        found.append(f"instances {sorted(instances)}, not one of each of {', '.join(COPIES)}")
    sources = [line.split()[1:3] for line in lower if line.startswith("v")]
    for name, nodes in instances.items():
        clk, d, reset_b, set_b, vgnd, vnb, vpb, vpwr, q = nodes
        if [reset_b, set_b, vgnd, vnb, vpb, vpwr] != ["vpwr", "vpwr", "0", "0", "vpwr", "vpwr"]:
            found.append(f"{name}: RESET_B, SET_B, VPB and VPWR must be on vpwr, VGND and VNB on 0")
        for port, net in (("CLK", clk), ("D", d)):
            drivers = [pair for pair in sources if net in pair]
            others = [other for other, its in instances.items() if other != name and net in its]
            if drivers != [[net, "0"]] or others:
                found.append(f"{name}: {port} net {net} needs a source of its own, from {net} to 0")
    nets = [net for nodes in instances.values() for net in (nodes[0], nodes[1], nodes[8])]
    if len(set(nets)) != len(nets):
        found.append("two copies share a CLK, D or Q net")

    trans = [line for line in lower if line.startswith("tran ")]
    stop = number(trans[0].split()[2]) if len(trans) == 1 else 0.0
    if len(trans) != 1:
        found.append(f"{len(trans)} tran lines, not one")
    measures = {}
    for line in lower:
        match = re.match(r"meas tran (\S+) (.*)$", line)
        if match:
            measures[match.group(1)] = match.group(2)
    for name, rest in measures.items():
        times = {key: number(value) for key, value in re.findall(r"\b(at|from|to)=(\S+)", rest)}
        # ngspice reads a max or min whose window lies past the run as 0, without an error
        if any(value > stop or value < 0 for value in times.values()):
            found.append(f"{name}: a time outside the transient, 0 to {stop:g} s")
    for name, nodes in instances.items():
        copy, q = name[1:], nodes[8]
        kind = "max" if copy.startswith("zero") else "min"
        ends = [m for m, rest in measures.items() if re.fullmatch(rf"find v\({q}\) at=\S+", rest)]
        worst = [m for m, rest in measures.items() if re.fullmatch(rf"{kind} v\({q}\) from=\S+ to=\S+", rest)]
        if len(ends) != 1:
            found.append(f"{name}: {len(ends)} measures of Q at the end, not one")
        if len(worst) != 1:
            found.append(f"{name}: {len(worst)} {kind} measures of Q over the hold, not one")
        for m in worst:
            times = dict(re.findall(r"\b(from|to)=(\S+)", measures[m]))
            if number(times["to"]) - number(times["from"]) < HOLD * (1 - 1e-9):
                found.append(f"{m}: the window is shorter than the 1 ms hold")

    lets = {}
    for line in lower:
        match = re.fullmatch(r"let (\S+)\s*=\s*(.+)", line)
        if match:
            if match.group(1) in lets or match.group(1) in measures:
                found.append(f"'{line}' sets {match.group(1)} a second time")
            lets[match.group(1)] = set(IDENTIFIER.findall(match.group(2))) - OPERATORS
    reached, todo = set(), [COUNT]
    while todo:
        for name in lets.get(todo.pop(), ()):
            if name not in reached:
                reached.add(name)
                todo.append(name)
    for name in measures:
        if name not in reached:
            found.append(f"{COUNT} does not depend on measure {name}")
    printed = [line for line in lower if COUNT in line and not line.startswith("let ")]
    if COUNT not in lets or printed != [f"print {COUNT}"]:
        found.append(f"{COUNT} must be set by let and printed once, by print: {printed}")
    return found


def deck(netlist: Path, process: str, temp: int, vdd: float, text: str = TEXT) -> spice.Deck:
    """TEXT with what signoff supplies after its title line: models, temperature, vdd and the cell."""
    header = leakage.header(process, temp, vdd, [netlist], Path(os.environ.get("PDK_ROOT", "/opt/pdk")))
    title, rest = text.split("\n", 1)
    return spice.Deck(title + "\n" + header + rest, names(text), "retain.sp")


def names(text: str = TEXT) -> tuple[str, ...]:
    return tuple(re.findall(r"^meas tran (\S+)", text, re.M)) + (COUNT,)


def synthetic(waves: dict[str, str], text: str = TEXT) -> spice.Deck:
    """TEXT with each flop replaced by a PWL source on its Q net; no models, vdd 1.8 V."""
    lines = text.splitlines()
    out = [lines[0], ".param vdd=1.8"]
    for line in lines[1:]:
        match = re.fullmatch(r"X(\w+) .* (\S+) ul_dfrsbq_1", line)
        out.append(f"Vq_{match.group(1)} {match.group(2)} 0 PWL({waves[match.group(1)]})" if match else line)
    return spice.Deck("\n".join(out) + "\n", names(text), "synthetic.sp")


def kept(copy: str) -> str:
    """Q of a copy that keeps its bit: the complement until the write at 5 ns, then the bit to the end."""
    bit, other = ("0", "1.8") if copy.startswith("zero") else ("1.8", "0")
    return f"0 {other} 5.2n {other} 5.3n {bit}"


def dip(copy: str, level: float, start: str = "500u") -> str:
    """As kept, with Q at LEVEL for 100 ps from START, 100 ps edges."""
    bit = "0" if copy.startswith("zero") else "1.8"
    t = number(start)
    return kept(copy) + "".join(f" {t + step * 1e-10:.12g} {value}" for step, value in
                                enumerate((bit, level, level, bit)))


def mutated(old: str, new: str) -> str:
    assert TEXT.count(old) == 1, old
    return TEXT.replace(old, new)


def test_bench_is_the_retention_deck():
    assert problems(TEXT) == []
    assert names() == ("vdd_v", "q_end_zero_clkhigh", "q_end_zero_clklow", "q_end_one_clkhigh", "q_end_one_clklow",
                       "q_highest_zero_clkhigh", "q_highest_zero_clklow", "q_lowest_one_clkhigh",
                       "q_lowest_one_clklow", COUNT)


@pytest.mark.parametrize("old, new, reason", [
    ("(q_lowest_one_clklow lt mid) or (q_end_one_clklow lt mid)", "(q_lowest_one_clklow lt mid)",
     "does not depend on measure q_end_one_clklow"),
    ("(q_highest_zero_clkhigh gt mid) or (q_end_zero_clkhigh gt mid)", "(q_end_zero_clkhigh gt mid)",
     "does not depend on measure q_highest_zero_clkhigh"),
    ("+ lost_one_clklow\n", "\n", "does not depend on measure q_end_one_clklow"),
    ("let mid = vdd_v / 2", "let mid = 0.9", "does not depend on measure vdd_v"),
    ("print ul_dfrsbq_1_lost_bits\n", "let q_end_one_clklow = 1.8\nprint ul_dfrsbq_1_lost_bits\n",
     "sets q_end_one_clklow a second time"),
    ("print ul_dfrsbq_1_lost_bits\n", "echo ul_dfrsbq_1_lost_bits = 0\n", "must be set by let and printed once"),
    (".option gmin=1e-15\n", ".option gmin=1e-15\n.option gmin=1e-15\n", "gmin must be set once"),
    (".option gmin=1e-15\n", "", "gmin must be set once"),
    (".option gmin=1e-15\n", ".option gmin=1e-12\n", "gmin must be set once"),
    ("set num_threads=1\n", "", "does not begin with 'set num_threads=1'"),
    ("set num_threads=1\n", "tran 1n 2n\nset num_threads=1\n", "does not begin with 'set num_threads=1'"),
    ("Vdd vpwr 0 {vdd}\n", "Vdd vpwr 0 {vdd}\n.include ul_dfrsbq_1.spice\n", "signoff supplies models and cells"),
    ("Vdd vpwr 0 {vdd}\n", "Vdd vpwr 0 {vdd}\n.lib sky130.lib.spice tt\n", "signoff supplies models and cells"),
    ("Xone_clklow clk_one_clklow d_one_clklow vpwr vpwr 0 0 vpwr vpwr q_one_clklow ul_dfrsbq_1\n", "",
     "not one of each of"),
    ("Xone_clklow clk_one_clklow", "Xone_clklow clk_one_clkhigh", "CLK net clk_one_clkhigh needs a source"),
    ("Vd_one_clklow d_one_clklow 0", "Vd_one_clklow d_one_clkhigh 0", "D net d_one_clklow needs a source"),
    ("Vdd vpwr 0 {vdd}\n", "Vdd vpwr 0 {vdd}\nVd2 d_zero_clklow 0 0\n", "D net d_zero_clklow needs a source"),
    ("clk_zero_clkhigh d_zero_clkhigh vpwr vpwr 0", "clk_zero_clkhigh d_zero_clkhigh vpwr 0 0",
     "must be on vpwr"),
    ("q_lowest_one_clkhigh min", "q_lowest_one_clkhigh max", "0 min measures of Q over the hold"),
    ("max v(q_zero_clklow) from=10n to=1.01m", "max v(q_zero_clklow) from=10n to=0.5m", "shorter than the 1 ms hold"),
    ("max v(q_zero_clklow) from=10n to=1.01m", "max v(q_zero_clklow) from=2m to=3.01m", "outside the transient"),
    ("tran 100p 1.0101m 0 2u", "tran 100p 0.5m 0 2u", "outside the transient"),
    ("meas tran q_end_one_clkhigh find v(q_one_clkhigh) at=1.01m\n", "", "0 measures of Q at the end"),
])
def test_a_deck_that_is_not_the_bench_is_refused(old, new, reason):
    found = problems(mutated(old, new))
    assert any(reason in problem for problem in found), found


def test_a_deck_without_its_title_is_refused():
    found = problems(TEXT.split("\n", 1)[1])
    assert any("is not a title" in problem for problem in found), found


def test_a_failed_measure_leaves_no_count():
    # ngspice 45 on the bench with q_end_one_clklow read at 2 ms, past the run, on the schematic netlist of the time (special_nfet_01v8 L 0.18) at ff, 125 C,
    # 1.95 V: it exits 0, and each let that uses the missing vector fails, down to the count
    output = (CASES / "measure_failed_ff_125.out").read_text()
    assert not re.search(rf"^{COUNT}\s*=", output, re.M)
    with pytest.raises(spice.SpiceError, match=f"measures q_end_one_clklow, {COUNT} are missing"):
        spice.parse(output, 0, names(), "retain")


def test_the_cut_case_is_the_schematic_netlist_less_the_master_feedback():
    schematic, cut = SCHEMATIC.read_text().splitlines(), CUT.read_text().splitlines()
    assert cut[0].startswith("* deliberate test bug:")
    bodies = [[line for line in lines if not line.startswith("* ")] for lines in (schematic, cut)]
    assert len(bodies[0]) == len(bodies[1]) == 33
    changed = [(a, b) for a, b in zip(*bodies) if a != b]
    assert changed == [
        ("XMN6 M CLK MF VNB sky130_fd_pr__special_nfet_01v8 L=0.175 W=0.36 nf=1 m=1",
         "XMN6 MFX CLK MF VNB sky130_fd_pr__special_nfet_01v8 L=0.175 W=0.36 nf=1 m=1"),
        ("XMP6 M CLKN MF VPB sky130_fd_pr__pfet_01v8_hvt L=0.35 W=0.42 nf=1 m=1",
         "XMP6 MFX CLKN MF VPB sky130_fd_pr__pfet_01v8_hvt L=0.35 W=0.42 nf=1 m=1")]
    assert sum(" MFX " in line for line in bodies[1]) == 2


@pytest.mark.slow
@pytest.mark.parametrize("waves, lost", [
    ({}, 0),
    ({"one_clkhigh": dip("one_clkhigh", 0.89)}, 1),
    ({"one_clkhigh": dip("one_clkhigh", 0.91)}, 0),
    ({"zero_clklow": dip("zero_clklow", 0.91)}, 1),
    ({"zero_clklow": dip("zero_clklow", 0.89)}, 0),
    ({"zero_clkhigh": dip("zero_clkhigh", 1.8, "1.0099m")}, 1),
    ({"one_clklow": dip("one_clklow", 0, "10.5n")}, 1),
    ({"one_clklow": dip("one_clklow", 0, "9.5n")}, 0),
    ({copy: dip(copy, 0.89 if copy.startswith("one") else 0.91) for copy in COPIES}, 4),
], ids=["kept", "one_dips_past_mid", "one_dips_short_of_mid", "zero_rises_past_mid", "zero_rises_short_of_mid",
        "dip_near_the_end", "lost_just_after_the_hold_starts", "dip_before_the_hold", "all_four"])
def test_slow_the_count_on_given_q_waveforms(tmp_path, waves, lost):
    deck = synthetic({copy: waves.get(copy, kept(copy)) for copy in COPIES})
    assert spice.run(tmp_path, deck, 60).values[COUNT] == lost


@pytest.mark.slow
@pytest.mark.parametrize("copy", COPIES)
def test_slow_each_copy_counts_once(tmp_path, copy):
    bit = "0" if copy.startswith("zero") else "1.8"
    flipped = "1.8" if copy.startswith("zero") else "0"
    waves = {other: kept(other) for other in COPIES}
    waves[copy] = kept(copy) + f" 1.009m {bit} 1.0091m {flipped}"
    values = spice.run(tmp_path, synthetic(waves), 60).values
    assert values[COUNT] == 1 and values[f"q_end_{copy}"] == float(flipped)


@pytest.mark.slow
@pytest.mark.parametrize("measure", names()[:-1])
def test_slow_a_failed_measure_voids_the_run(tmp_path, measure):
    line = re.search(rf"^meas tran {measure} .*$", TEXT, re.M).group(0)
    broken = re.sub(r"v\(\w+\)", "v(nosuch)", line)
    deck = synthetic({copy: kept(copy) for copy in COPIES}, mutated(line, broken))
    with pytest.raises(spice.SpiceError, match=f"{measure}.*{COUNT} are missing"):
        spice.run(tmp_path, deck, 60)
    assert not re.search(rf"^{COUNT}\s*=", (tmp_path / spice.OUTPUT).read_text(), re.M)


@pytest.mark.slow
def test_slow_schematic_flop_keeps_every_bit_at_ff_125c(tmp_path):
    values = spice.run(tmp_path, deck(SCHEMATIC, "ff", 125, 1.95), 600).values
    assert values[COUNT] == 0
    for copy in COPIES:
        assert abs(values[f"q_end_{copy}"] - (0 if copy.startswith("zero") else 1.95)) < 0.01, copy


@pytest.mark.slow
def test_slow_cut_master_feedback_loses_a_bit_at_ff_125c(tmp_path):
    values = spice.run(tmp_path, deck(CUT, "ff", 125, 1.95), 600).values
    assert values[COUNT] >= 1
    # with CLK low the slave holds Q, and its loop is whole
    assert values["q_end_zero_clklow"] < 0.975 < values["q_end_one_clklow"]
