from __future__ import annotations

import dataclasses
import math
from pathlib import Path

from ulvane import session
from ulvane import logic, spice

PINS = ("CLK", "D", "RESET_B", "SET_B")
# slew rows of the 7-point index that the constraint tables and the relaxed references use, and the load column
CONSTRAINT_ROWS = (0, 3, 6)
CONSTRAINT_COLUMN = 3
# an async pin active at the operating point sets the stored bit, and is released at once
INIT_NS, INIT_RAMP_NS = 0.05, 0.02
FIRST_EVENT_NS = 1.0
# the D edge of the clock-to-Q window comes this long after the capturing edge, well past any hold time
D_AFTER_NS = 0.5
LEAST_PHASE_NS = 0.8
FIRST_SETTLE_NS = 12.0
# pin energies: every node has settled this long after an edge that moves no output
QUIET_NS = 3.0
# the criterion: Q right, and clock-to-Q at most 10 % over its value with a relaxed input
DELAY_MARGIN = 1.1
END_MARGIN_NS = 0.5
# constraint search: a first step that doubles while no bracket is found, then halvings down to the resolution
SEARCH_STEP_NS = 0.025
EXPANSIONS = 7
HALVINGS = 10
RESOLUTION_NS = 0.002
# a trial's offset is printed with six digits, so a bracket may read a little wider than the resolution
PRINTED_SHARE = 1e-5
FLOOR_MARGIN_NS = 0.001
STATUS = {1: "found", 2: "found at the waveform's floor", -1: "no passing offset within the bracket's reach",
          -2: "no failing offset within the bracket's reach", -3: "the halvings ran out before the resolution"}
# the clock-to-Q table, and the async table with CLK held low and held high
SIDES = (("clk", 0), ("async", 0), ("async", 1))
GUESS_NS = {"setup": 0.2, "hold": 0.0, "recovery": 0.2, "removal": 0.1, "nonseq": 0.1, "pulse": 0.3}


class SearchError(spice.SpiceError):
    """A constraint search gave no constraint; the message names the search and why."""


@dataclasses.dataclass(frozen=True)
class Edge:
    start: str          # control-language expression, seconds
    level: int
    ramp: str


@dataclasses.dataclass(frozen=True)
class SearchKind:
    name: str           # short, used in SPICE names
    family: str         # setup hold recovery removal nonseq pulse
    related: str
    constrained: str
    before: bool        # the constrained edge comes before the related one
    init: str           # reset | set | reset_held | set_held | both
    d_level: int
    expect: str         # rise | fall | stay_high | stay_low
    reference: str      # clk_rise clk_fall preset0 preset1 clear0 clear1 release (the digit is CLK's level)
    entries: tuple[tuple[str, str, str, str, bool], ...]   # (pin, related, timing type, table key, transposed)
    clock: int = 0      # CLK's level, or where CLK pulses, the level it leaves and returns to
    like: str = ""      # an earlier search whose table has the same shape, for the starting guesses


PULSE_HIGH = (("CLK", "CLK", "min_pulse_width", "rise_constraint", False),)
PULSE_LOW = (("CLK", "CLK", "min_pulse_width", "fall_constraint", False),)
PULSE_SET = (("SET_B", "SET_B", "min_pulse_width", "fall_constraint", False),)
PULSE_RESET = (("RESET_B", "RESET_B", "min_pulse_width", "fall_constraint", False),)

KINDS = (
    SearchKind("sur", "setup", "CLK", "D", True, "reset", 0, "rise", "clk_rise",
               (("D", "CLK", "setup_rising", "rise_constraint", False),)),
    SearchKind("suf", "setup", "CLK", "D", True, "set", 1, "fall", "clk_fall",
               (("D", "CLK", "setup_rising", "fall_constraint", False),), like="sur"),
    SearchKind("hor", "hold", "CLK", "D", False, "set", 0, "fall", "clk_fall",
               (("D", "CLK", "hold_rising", "rise_constraint", False),)),
    SearchKind("hof", "hold", "CLK", "D", False, "reset", 1, "rise", "clk_rise",
               (("D", "CLK", "hold_rising", "fall_constraint", False),), like="hor"),
    SearchKind("rcr", "recovery", "CLK", "RESET_B", True, "reset_held", 1, "rise", "clk_rise",
               (("RESET_B", "CLK", "recovery_rising", "rise_constraint", False),)),
    SearchKind("rmr", "removal", "CLK", "RESET_B", False, "reset_held", 1, "stay_low", "clk_rise",
               (("RESET_B", "CLK", "removal_rising", "rise_constraint", False),)),
    SearchKind("rcs", "recovery", "CLK", "SET_B", True, "set_held", 0, "fall", "clk_fall",
               (("SET_B", "CLK", "recovery_rising", "rise_constraint", False),), like="rcr"),
    SearchKind("rms", "removal", "CLK", "SET_B", False, "set_held", 0, "stay_high", "clk_fall",
               (("SET_B", "CLK", "removal_rising", "rise_constraint", False),), like="rmr"),
    # both released: the later release decides Q
    SearchKind("nsc", "nonseq", "SET_B", "RESET_B", False, "both", 0, "fall", "release",
               (("RESET_B", "SET_B", "non_seq_hold_rising", "rise_constraint", False),
                ("SET_B", "RESET_B", "non_seq_setup_rising", "rise_constraint", True))),
    SearchKind("nsp", "nonseq", "RESET_B", "SET_B", False, "both", 0, "stay_high", "release",
               (("SET_B", "RESET_B", "non_seq_hold_rising", "rise_constraint", False),
                ("RESET_B", "SET_B", "non_seq_setup_rising", "rise_constraint", True)), like="nsc"),
    # a pulse width is the widest over the ways Q can be moved by it: either stored bit for the clock, and the
    # clock at either level for the async pins (D reaches neither latch's loop then)
    SearchKind("pch", "pulse", "CLK", "CLK", False, "reset", 1, "rise", "clk_rise", PULSE_HIGH),
    SearchKind("pchf", "pulse", "CLK", "CLK", False, "set", 0, "fall", "clk_fall", PULSE_HIGH,
               like="pch"),
    SearchKind("pcl", "pulse", "CLK", "CLK", False, "reset", 1, "rise", "clk_rise", PULSE_LOW, clock=1),
    SearchKind("pclf", "pulse", "CLK", "CLK", False, "set", 0, "fall", "clk_fall", PULSE_LOW, clock=1,
               like="pcl"),
    SearchKind("psb", "pulse", "SET_B", "SET_B", False, "reset", 0, "rise", "preset0", PULSE_SET),
    SearchKind("psbc", "pulse", "SET_B", "SET_B", False, "reset", 0, "rise", "preset1", PULSE_SET, clock=1,
               like="psb"),
    SearchKind("prb", "pulse", "RESET_B", "RESET_B", False, "set", 0, "fall", "clear0", PULSE_RESET),
    SearchKind("prbc", "pulse", "RESET_B", "RESET_B", False, "set", 0, "fall", "clear1", PULSE_RESET, clock=1,
               like="prb"),
)
KIND = {kind.name: kind for kind in KINDS}


@dataclasses.dataclass
class FlopPlan:
    tag: str
    cell: str
    ports: list[str]
    function: dict[str, str]
    slews_ns: list[float]
    loads_pf: list[float]
    thresholds: session.Thresholds
    netlist: str
    nodes: dict[str, str]       # internal net: m, !m, q or !q (master value, stored bit)
    library: str = "ulvane"
    stage: str = "restoring"


def plan(name: str, entry: dict, extracted: Path) -> FlopPlan:
    ports = entry["ports"]
    if ports[:4] != list(PINS) or ports[8:] != ["Q"]:
        raise session.CharacteriseError(f"{name}: a flop's ports are CLK D RESET_B SET_B, the supplies, then Q")
    nodes = entry.get("state_nodes")
    if not isinstance(nodes, dict) or sorted(set(nodes.values())) != ["!m", "!q", "m", "q"]:
        raise session.CharacteriseError(f"cells.toml: [{name}] needs state_nodes naming nets for m, !m, q and !q")
    top = float(entry.get("max_load_pf", session.LOAD_TOP_PF))
    return FlopPlan("f", name, ports, dict(entry["function"]),
                    session.geometric(session.SLEW_LOW_NS, session.SLEW_TOP_NS),
                    session.geometric(session.LOAD_LOW_PF, top), session.Thresholds(50.0, 20.0, 80.0),
                    str(extracted / f"{name}.spice"), dict(nodes))


def node_level(kind: str, master: int, stored: int) -> int:
    value = master if kind.endswith("m") else stored
    return 1 - value if kind.startswith("!") else value


def circuit(title: str, corner: session.Corner, flop: FlopPlan, models_file: Path) -> str:
    n = session.number
    lines = session.header(title, corner, models_file, [flop.netlist], session.FLOP_TRTOL)
    lines += [".param " + " ".join(f"fn_{net}={n(corner.vdd * node_level(kind, 0, 0))}"
                                  for net, kind in flop.nodes.items()),
              "vfvp fvp 0 {vdd}"]
    # placeholders: every run alters each source's whole waveform
    for pin in PINS:
        lines.append(f"vf{pin.lower()} f{pin.lower()} 0 pwl(0 0 1 0)")
    wires = {pin: f"f{pin.lower()}" for pin in PINS}
    wires.update({"VGND": "0", "VNB": "0", "VPB": "fvp", "VPWR": "fvp", "Q": "fq"})
    lines.append("xf " + " ".join(wires[p] for p in flop.ports) + f" {flop.cell}")
    lines.append(f"cfq fq 0 {n(flop.loads_pf[CONSTRAINT_COLUMN])}p")
    lines.append(".nodeset " + " ".join(f"v(xf.{net})={{fn_{net}}}" for net in flop.nodes))
    lines.append("")
    return "\n".join(lines)


def waveform(pin: str, start: int, edges: list[Edge], vdd: float) -> list[str]:
    """Control lines that set PIN's source to START and then each edge in turn."""
    lines, points = [], [f"0 {session.number(vdd * start)}"]
    level = start
    for number_, edge in enumerate(edges):
        lines += [f"let w{number_}a = {edge.start}", f"let w{number_}b = w{number_}a + {edge.ramp}"]
        points += [f"$&w{number_}a {session.number(vdd * level)}", f"$&w{number_}b {session.number(vdd * edge.level)}"]
        level = edge.level
    lines += [f'set wave = "{" ".join(points)}"', f"alter @vf{pin.lower()}[pwl] = [ $wave ]"]
    return lines


def init_edges(init: str) -> dict[str, tuple[int, list[Edge]]]:
    """Each async pin's level at the operating point and its release."""
    release = [Edge(f"{INIT_NS}e-9", 1, f"{INIT_RAMP_NS}e-9")]
    held = {"reset": {"RESET_B": (0, release), "SET_B": (1, [])},
            "set": {"RESET_B": (1, []), "SET_B": (0, release)},
            "reset_held": {"RESET_B": (0, []), "SET_B": (1, [])},
            "set_held": {"RESET_B": (1, []), "SET_B": (0, [])},
            "both": {"RESET_B": (0, []), "SET_B": (0, [])}}
    return dict(held[init])


def search_label(kind: SearchKind, row: int, column: int | None) -> str:
    return f"f{kind.name}{row}" + ("" if column is None else f"{column}")


def trial_lines(kind: SearchKind, label: str, row: int, related_ramp: float, constrained_ramp: float,
                vdd: float) -> list[str]:
    """One trial at offset x (a const vector): waveforms, the run, its levels, the verdict and the record. ROW is
    the related pin's slew among the constraint rows, which picks the relaxed reference."""
    reference = f"$ref_{kind.reference}_{row}"
    rr, rc = f"{session.number(related_ramp)}e-9", f"{session.number(constrained_ramp)}e-9"
    t0 = f"{FIRST_EVENT_NS}e-9"
    lines = []
    sources: dict[str, tuple[int, list[Edge]]] = {"CLK": (kind.clock, []), "D": (kind.d_level, [])}
    sources.update(init_edges(kind.init))
    if kind.family == "pulse":
        # x is the width between the two edges' 50 % points, both at the pin's own slew
        pin = kind.related
        start, _ = sources[pin]
        lines += [f"let tre = {t0} + {rr}/2", f"let tsec = {t0} + x + {rr}/2",
                  f"let tref = {'tsec' if pin == 'CLK' and kind.clock else 'tre'}",
                  f"let tend = tsec + {rr}/2 + 2*{reference} + {END_MARGIN_NS}e-9"]
        sources[pin] = (start, [Edge(t0, 1 - start, rr), Edge(f"{t0} + x", start, rr)])
    else:
        sign = "-" if kind.before else "+"
        lines += [f"let tre = {t0} + {rr}/2 + {rc} + abs(x)", f"let tcon = tre {sign} x", "let tref = tre",
                  f"let tend = max(tre, tcon) + {rr} + {rc} + 2*{reference} + {END_MARGIN_NS}e-9"]
        for pin, at, ramp in ((kind.related, "tre", rr), (kind.constrained, "tcon", rc)):
            start, edges = sources[pin]
            level = edges[-1].level if edges else start
            sources[pin] = (start, edges + [Edge(f"{at} - {ramp}/2", 1 - level, ramp)])
    lines += [f"let tlim = tref + {DELAY_MARGIN}*{reference}", "let tmx = tend / 20",
              "let tfin = tend * 0.9999"]
    for pin in PINS:
        start, edges = sources[pin]
        lines += waveform(pin, start, edges, vdd)
    lines += ['set tlims = "$&tlim"', 'set tends = "$&tend"', 'set tfins = "$&tfin"', 'set tmxs = "$&tmx"',
              'set xs = "$&x"', "tran 1p $tends 0 $tmxs",
              f"meas tran tl find v(fq) at=$tlims", f"meas tran tf find v(fq) at=$tfins",
              f"meas tran tn min v(fq) from={t0} to=$tfins", f"meas tran tx max v(fq) from={t0} to=$tfins"]
    mid = session.number(vdd / 2)
    verdict = {"rise": f"(tl gt {mid}) and (tf gt {mid})", "fall": f"(tl lt {mid}) and (tf lt {mid})",
               "stay_high": f"(tn gt {mid}) and (tf gt {mid})", "stay_low": f"(tx lt {mid}) and (tf lt {mid})"}
    lines += [f"let okv = {verdict[kind.expect]}", 'set oks = "$&okv"',
              f"echo {label}x$n = $xs", f"echo {label}l$n = $&tl", f"echo {label}f$n = $&tf",
              f"echo {label}n$n = $&tn", f"echo {label}m$n = $&tx", f"echo {label}k$n = $oks",
              "destroy all", "let ok = $oks", "let nv = $n + 1", 'set n = "$&nv"',
              "if ok gt 0", "let hasp = 1", "let hi = x", "else", "let hasf = 1", "let lo = x", "end"]
    return lines


def search_lines(kind: SearchKind, row: int, column: int | None, guess: str, related_ramp: float,
                 constrained_ramp: float, vdd: float) -> list[str]:
    """A bracket from the guess, then halvings; the result and its status are printed with fixed names."""
    label = search_label(kind, row, column)
    trial = trial_lines(kind, label, row, related_ramp, constrained_ramp, vdd)
    floor = session.number(related_ramp + FLOOR_MARGIN_NS) + "e-9" if kind.family == "pulse" else "-1"
    lines = [f"* {kind.name}: {kind.constrained} against {kind.related}, rows {row} {column}",
             "let hasp = 0", "let hasf = 0", "let lo = 0", "let hi = 0", 'set n = "0"',
             f"let floor = {floor}", f"let x = {guess}", f"let step = {SEARCH_STEP_NS}e-9", "let k = 0",
             "let atfloor = 0"]
    if kind.family == "pulse":
        lines += ["if x lt floor", "let x = floor", "end"]
    lines += trial
    lines += [f"while ((hasp eq 0) or (hasf eq 0)) and (k lt {EXPANSIONS}) and (atfloor eq 0)",
              "if hasp gt 0", "let x = hi - step"]
    if kind.family == "pulse":
        lines += ["if hi le floor", "let atfloor = 1", "end", "if x lt floor", "let x = floor", "end"]
    lines += ["else", "let x = lo + step", "end", "if atfloor eq 0"] + trial + ["end",
              "let step = 2*step", "let k = k + 1", "end", "let j = 0",
              f"while (hasp gt 0) and (hasf gt 0) and (hi - lo gt {RESOLUTION_NS}e-9) and (j lt {HALVINGS})",
              "let x = (lo + hi)/2"] + trial + ["let j = j + 1", "end",
              "let status = 1",
              "if (hasp gt 0) and (hasf eq 0) and (atfloor gt 0)", "let status = 2", "end",
              "if (hasp gt 0) and (hasf eq 0) and (atfloor eq 0)", "let status = -2", "end",
              "if hasp eq 0", "let status = -1", "end",
              f"if (hasp gt 0) and (hasf gt 0) and (hi - lo gt {RESOLUTION_NS}e-9)", "let status = -3", "end",
              f"echo {label}_n = $n", f"echo {label}_s = $&status", f"echo {label}_c = $&hi",
              f"echo {label}_e = $&k", f"echo {label}_h = $&j",
              f'set res_{label} = "$&hi"']
    return lines


def table_name(which: str, side: int, row: int, column: int) -> str:
    return f"fc{row}{column}" if which == "clk" else f"fa{side}{row}{column}"


def table_lines(flop: FlopPlan, corner: session.Corner, which: str, side: int, row: int, column: int, fixed: bool
                ) -> list[str]:
    """One point of a 7 x 7 table. clk: Q rises then falls on two CLK rises. async: SET_B then RESET_B pulses, with
    CLK held at SIDE."""
    vdd, n = corner.vdd, session.number
    ramp = flop.thresholds.ramp_ns(flop.slews_ns[row])
    r = f"{n(ramp)}e-9"
    name = table_name(which, side, row, column)
    settle = f"settle_{which}{side}{row}"
    lines = [f"* {which} table, CLK {side}, slew {flop.slews_ns[row]} ns, load {flop.loads_pf[column]} pF",
             f"alter cfq = {n(flop.loads_pf[column])}p"]
    if fixed:
        lines.append(f"let sett = {FIRST_SETTLE_NS}e-9")
    else:
        lines.append(f"let sett = max({session.SETTLE_FACTOR}*${settle} + {session.SETTLE_MARGIN_NS}e-9, "
                     f"{LEAST_PHASE_NS}e-9)")
    t1 = f"{FIRST_EVENT_NS}e-9"
    lines += [f"let ta = {t1}", f"let tb = ta + {r} + sett", f"let tc = tb + {r} + sett",
              f"let td = tc + {r} + sett", f"let te = td + {r} + sett"]
    release = Edge(f"{INIT_NS}e-9", 1, f"{INIT_RAMP_NS}e-9")
    if which == "clk":
        sources = {"CLK": (0, [Edge("ta", 1, r), Edge("tb", 0, r), Edge("tc", 1, r)]),
                   "D": (1, [Edge(f"ta + {r} + {D_AFTER_NS}e-9", 0, f"{INIT_RAMP_NS}e-9")]),
                   "RESET_B": (0, [release]), "SET_B": (1, [])}
        stop, edges = "te", ("rise", "fall")
        trig = {"rise": ("fclk", "rise=1"), "fall": ("fclk", "rise=2")}
        spans = {"rise": ("ta", "tb"), "fall": ("tc", "td")}
    else:
        sources = {"CLK": (side, []), "D": (0, []), "SET_B": (1, [Edge("ta", 0, r), Edge("tb", 1, r)]),
                   "RESET_B": (0, [release, Edge("tc", 0, r), Edge("td", 1, r)])}
        stop, edges = "te", ("rise", "fall")
        trig = {"rise": ("fset_b", "fall=1"), "fall": ("freset_b", "fall=1")}
        spans = {"rise": ("ta", "tb"), "fall": ("tc", "td")}
    lines += [f"let tstop = {stop}", "let tmx = tstop / 20", "let tfin = tstop * 0.9999"]
    for pin in PINS:
        start, pin_edges = sources[pin]
        lines += waveform(pin, start, pin_edges, vdd)
    for variable in ("ta", "tb", "tc", "td", "tstop", "tmx", "tfin"):
        lines.append(f'set {variable}s = "$&{variable}"')
    lines += ["tran 1p $tstops 0 $tmxs"]
    mid, low, high = n(vdd * 0.5), n(vdd * 0.2), n(vdd * 0.8)
    for edge in edges:
        node, which_edge = trig[edge]
        first, second = (low, high) if edge == "rise" else (high, low)
        begin, end = spans[edge]
        lines += [f"meas tran {name}{edge[0]}d trig v({node}) val={mid} {which_edge} "
                  f"targ v(fq) val={mid} {edge}=1 td=${begin}s",
                  f"meas tran {name}{edge[0]}t trig v(fq) val={first} {edge}=1 td=${begin}s "
                  f"targ v(fq) val={second} {edge}=1 td=${begin}s",
                  f"meas tran {name}{edge[0]}q integ i(vfvp) from=${begin}s to=${end}s",
                  f"meas tran {name}{edge[0]}v find v(fq) at=${end}s"]
    if fixed:
        lines += ["let st = 0"]
        for edge in edges:
            lines += [f"let x = {name}{edge[0]}d + {name}{edge[0]}t", "if x > st", "let st = x", "end"]
        lines.append(f'set {settle} = "$&st"')
    if column == CONSTRAINT_COLUMN and row in CONSTRAINT_ROWS:
        keep = {"clk": {"rise": "clk_rise", "fall": "clk_fall"},
                "async": {"rise": f"preset{side}", "fall": f"clear{side}"}}[which]
        for edge in edges:
            lines.append(f'set ref_{keep[edge]}_{CONSTRAINT_ROWS.index(row)} = "$&{name}{edge[0]}d"')
    lines += [f"echo {name}_ta = $tas", f"echo {name}_tb = $tbs", f"echo {name}_tc = $tcs", f"echo {name}_td = $tds",
              f"echo {name}_te = $tstops", "destroy all"]
    return lines


def table_names(which: str, side: int, row: int, column: int) -> list[str]:
    name = table_name(which, side, row, column)
    found = [f"{name}_{t}" for t in ("ta", "tb", "tc", "td", "te")]
    for edge in ("r", "f"):
        found += [f"{name}{edge}{kind}" for kind in ("d", "t", "q", "v")]
    return found


def pin_lines(flop: FlopPlan, corner: session.Corner, pin: str, row: int) -> list[str]:
    """PIN's own edges with Q still: the pin's energy and capacitance."""
    vdd, n = corner.vdd, session.number
    r = f"{n(flop.thresholds.ramp_ns(flop.slews_ns[row]))}e-9"
    name = f"fp{pin[0].lower()}{row}"
    release = Edge(f"{INIT_NS}e-9", 1, f"{INIT_RAMP_NS}e-9")
    lines = [f"* {pin} alone, slew {flop.slews_ns[row]} ns", f"alter cfq = {n(flop.loads_pf[CONSTRAINT_COLUMN])}p",
             f"let ta = {FIRST_EVENT_NS}e-9", f"let tb = ta + {r} + {QUIET_NS}e-9",
             f"let tc = tb + {r} + {QUIET_NS}e-9", "let tmx = tc / 20", "let tfin = tc * 0.9999"]
    pulse = [Edge("ta", 0, r), Edge("tb", 1, r)]
    sources = {"CLK": (0, []), "D": (0, []), "RESET_B": (0, [release]), "SET_B": (1, [])}
    if pin == "CLK":
        sources["CLK"] = (0, [Edge("ta", 1, r), Edge("tb", 0, r)])
    elif pin == "D":
        sources["D"] = (0, [Edge("ta", 1, r), Edge("tb", 0, r)])
    elif pin == "RESET_B":
        sources["RESET_B"] = (0, [release] + pulse)
    else:
        sources["RESET_B"] = (1, [])
        sources["SET_B"] = (0, [release] + pulse)
    for source in PINS:
        start, edges = sources[source]
        lines += waveform(source, start, edges, vdd)
    lines += ['set tas = "$&ta"', 'set tbs = "$&tb"', 'set tcs = "$&tc"', 'set tmxs = "$&tmx"',
              'set tfins = "$&tfin"', "tran 1p $tcs 0 $tmxs"]
    # the pin's first edge in the window: a rise for CLK and D, a fall for the async pins
    first, second = ("r", "f") if pin in ("CLK", "D") else ("f", "r")
    for edge, (begin, end) in ((first, ("$tas", "$tbs")), (second, ("$tbs", "$tfins"))):
        lines += [f"meas tran {name}{edge}q integ i(vfvp) from={begin} to={end}",
                  f"meas tran {name}{edge}i integ i(vf{pin.lower()}) from={begin} to={end}"]
    lines += [f"meas tran {name}n min v(fq) from=$tas to=$tfins", f"meas tran {name}m max v(fq) from=$tas to=$tfins",
              f"echo {name}_ta = $tas", f"echo {name}_tb = $tbs", f"echo {name}_tc = $tcs", "destroy all"]
    return lines


def pin_names(pin: str, row: int) -> list[str]:
    name = f"fp{pin[0].lower()}{row}"
    return [f"{name}{e}{k}" for e in ("r", "f") for k in ("q", "i")] + [f"{name}n", f"{name}m", f"{name}_ta",
                                                                      f"{name}_tb", f"{name}_tc"]


def release_lines(flop: FlopPlan, corner: session.Corner, index: int) -> list[str]:
    """SET_B released while RESET_B stays low: Q falls, the reference of the non-sequential search."""
    vdd, n = corner.vdd, session.number
    row = CONSTRAINT_ROWS[index]
    r = f"{n(flop.thresholds.ramp_ns(flop.slews_ns[row]))}e-9"
    name = f"fs{index}"
    lines = [f"* SET_B released under RESET_B, slew {flop.slews_ns[row]} ns",
             f"alter cfq = {n(flop.loads_pf[CONSTRAINT_COLUMN])}p", f"let ta = {FIRST_EVENT_NS}e-9",
             f"let tb = ta + {r} + 2*$settle_async0{row} + {END_MARGIN_NS}e-9", "let tmx = tb / 20"]
    sources = {"CLK": (0, []), "D": (0, []), "RESET_B": (0, []), "SET_B": (0, [Edge("ta", 1, r)])}
    for source in PINS:
        start, edges = sources[source]
        lines += waveform(source, start, edges, vdd)
    mid = n(vdd / 2)
    lines += ['set tbs = "$&tb"', 'set tmxs = "$&tmx"', "tran 1p $tbs 0 $tmxs",
              f"meas tran {name}d trig v(fset_b) val={mid} rise=1 targ v(fq) val={mid} fall=1",
              f'set ref_release_{index} = "$&{name}d"', "destroy all"]
    return lines


def leakage_states() -> list[dict[str, int]]:
    """The kit's twenty: released with either stored bit, RESET_B alone low, and SET_B low."""
    found = []
    for set_b, reset_b in ((1, 1), (1, 0), (0, 1), (0, 0)):
        for clk in (0, 1):
            for d in (0, 1):
                stored = (0, 1) if set_b and reset_b else ((1,) if not set_b else (0,))
                for q in stored:
                    found.append({"SET_B": set_b, "RESET_B": reset_b, "CLK": clk, "D": d, "Q": q})
    return found


def leakage_lines(flop: FlopPlan, corner: session.Corner) -> tuple[list[str], list[str]]:
    vdd, n = corner.vdd, session.number
    lines, names = [f"option abstol={session.LEAKAGE_ABSTOL}"], []
    for number_, state in enumerate(leakage_states()):
        master = state["Q"] if state["CLK"] else state["D"]
        for net, kind in flop.nodes.items():
            lines.append(f"alterparam fn_{net}={n(vdd * node_level(kind, master, state['Q']))}")
        lines.append("reset")
        for pin in PINS:
            level = n(vdd * state[pin])
            lines.append(f"alter @vf{pin.lower()}[pwl] = [ 0 {level} 1 {level} ]")
        drawn = [f"{n(vdd)}*i(vfvp)"] + [f"{n(vdd)}*i(vf{pin.lower()})" for pin in PINS if state[pin]]
        name = f"flk{number_}"
        lines += ["op", f"let {name} = -({' + '.join(drawn)})", f"let {name}q = v(fq)", f"print {name}",
                  f"print {name}q", "destroy all"]
        names += [name, f"{name}q"]
    lines.append(f"option abstol={session.TRANSIENT_ABSTOL}")
    return lines, names


def guess(kind: SearchKind, row: int, column: int | None) -> str:
    """Where a search starts: the table's own points so far, shaped where it can be by the table of an earlier
    search like it; else the kind's usual value."""
    def result(name: str, i: int, j: int | None) -> str:
        return f"($res_{search_label(KIND[name], i, j)})"

    own, like = kind.name, kind.like
    if column is None:
        if like:
            return result(like, row, None)
        return result(own, row - 1, None) if row else f"{GUESS_NS['pulse']}e-9"
    if row and column:
        return (f"{result(own, row, column - 1)} + {result(own, row - 1, column)} - "
                f"{result(own, row - 1, column - 1)}")
    if not row and not column:
        return result(like, 0, 0) if like else f"{GUESS_NS[kind.family]}e-9"
    before = (row, column - 1) if column else (row - 1, column)
    if like:
        return f"{result(own, *before)} + {result(like, row, column)} - {result(like, *before)}"
    return result(own, *before)


def points(kind: SearchKind) -> list[tuple[int, int | None]]:
    if kind.family == "pulse":
        return [(i, None) for i in range(len(CONSTRAINT_ROWS))]
    return [(i, j) for i in range(len(CONSTRAINT_ROWS)) for j in range(len(CONSTRAINT_ROWS))]


def control(flop: FlopPlan, corner: session.Corner) -> tuple[list[str], list[str]]:
    """The flop's control lines, and the measures that must be printed (trial records are read afterwards)."""
    lines, names = [], []
    for pin in PINS:
        for row in range(len(flop.slews_ns)):
            lines += pin_lines(flop, corner, pin, row)
            names += pin_names(pin, row)
    last = len(flop.loads_pf) - 1
    for which, side in SIDES:
        for row in range(len(flop.slews_ns)):
            for column in [last] + list(range(last)):
                lines += table_lines(flop, corner, which, side, row, column, column == last)
                names += table_names(which, side, row, column)
    for index in range(len(CONSTRAINT_ROWS)):
        lines += release_lines(flop, corner, index)
        names.append(f"fs{index}d")
    for kind in KINDS:
        for i, j in points(kind):
            related = flop.thresholds.ramp_ns(flop.slews_ns[CONSTRAINT_ROWS[i]])
            constrained = related if j is None else flop.thresholds.ramp_ns(flop.slews_ns[CONSTRAINT_ROWS[j]])
            lines += search_lines(kind, i, j, guess(kind, i, j), related, constrained, corner.vdd)
            label = search_label(kind, i, j)
            names += [f"{label}_{field}" for field in "nsceh"]
    leak, leak_names = leakage_lines(flop, corner)
    return lines + leak, names + leak_names


def trial_names(values: dict[str, float]) -> list[str]:
    """The trial records that the printed counts promise."""
    found = []
    for kind in KINDS:
        for i, j in points(kind):
            label = search_label(kind, i, j)
            count = values[f"{label}_n"]
            if count != int(count) or not 0 < count <= 1 + EXPANSIONS + HALVINGS:
                raise SearchError(f"{label}: {count} trials printed")
            found += [f"{label}{field}{t}" for t in range(int(count)) for field in "xlfnmk"]
    return found


@dataclasses.dataclass(frozen=True)
class Trial:
    offset_ns: float
    at_limit_v: float
    at_end_v: float
    lowest_v: float
    highest_v: float
    passed: bool


def criterion(expect: str, vdd: float, trial: Trial) -> bool:
    """Q right at the limit (the relaxed clock-to-Q plus 10 %) and at the end; a held Q right throughout."""
    mid = vdd / 2
    if expect == "rise":
        return trial.at_limit_v > mid and trial.at_end_v > mid
    if expect == "fall":
        return trial.at_limit_v < mid and trial.at_end_v < mid
    if expect == "stay_high":
        return trial.lowest_v > mid and trial.at_end_v > mid
    if expect == "stay_low":
        return trial.highest_v < mid and trial.at_end_v < mid
    raise SearchError(f"no criterion for {expect!r}")


def constraint(label: str, status: float, trials: list[Trial], floor_ns: float | None) -> float:
    """The least passing offset above every failing one, in ns; SearchError where the trials do not bracket it."""
    if status not in STATUS:
        raise SearchError(f"{label}: status {status} is not one the search prints")
    if status < 0:
        raise SearchError(f"{label}: {STATUS[int(status)]} after {len(trials)} trials")
    passed = [t.offset_ns for t in trials if t.passed]
    failed = [t.offset_ns for t in trials if not t.passed]
    if not passed:
        raise SearchError(f"{label}: no trial passed, so there is no constraint, only a last bound")
    if not failed:
        if floor_ns is None or status != 2 or min(passed) > floor_ns * (1 + PRINTED_SHARE) + 1e-9:
            raise SearchError(f"{label}: no trial failed and the search did not stop at the waveform's floor")
        return min(passed)
    above = [x for x in passed if x > max(failed)]
    if not above:
        raise SearchError(f"{label}: the highest trial, at {max(failed):.6g} ns, failed")
    found = min(above)
    width = found - max(failed)
    if width > RESOLUTION_NS * (1 + PRINTED_SHARE) + abs(found) * PRINTED_SHARE + 1e-9:
        raise SearchError(f"{label}: bracket {max(failed):.6g} .. {found:.6g} ns wider than {RESOLUTION_NS} ns")
    return found


def read_search(kind: SearchKind, label: str, values: dict[str, float], vdd: float, floor_ns: float | None
                ) -> tuple[float, int]:
    trials = []
    for t in range(int(values[f"{label}_n"])):
        trial = Trial(values[f"{label}x{t}"] * 1e9, values[f"{label}l{t}"], values[f"{label}f{t}"],
                      values[f"{label}n{t}"], values[f"{label}m{t}"], values[f"{label}k{t}"] == 1.0)
        if values[f"{label}k{t}"] not in (0.0, 1.0):
            raise SearchError(f"{label}: trial {t} verdict {values[f'{label}k{t}']} is neither 0 nor 1")
        if criterion(kind.expect, vdd, trial) != trial.passed:
            raise SearchError(f"{label}: trial {t} at {trial.offset_ns:.6g} ns: ngspice's verdict differs from the "
                              f"criterion's")
        trials.append(trial)
    found = constraint(label, values[f"{label}_s"], trials, floor_ns)
    return found, len(trials)


def energy_j(values: dict[str, float], name: str, vdd: float, leak_w: float, span_s: float) -> float:
    return -values[name] * vdd - leak_w * span_s


def leak_of(leakage: dict[tuple, float], **state: int) -> float:
    return leakage[tuple(state[k] for k in ("SET_B", "RESET_B", "CLK", "D", "Q"))]


def table_point(flop: FlopPlan, values: dict[str, float], leakage: dict, pin_energy: dict, which: str, side: int,
                row: int, column: int, way: str, vdd: float) -> tuple[float, float, float]:
    """Delay and slew in ns and the output's own energy in pJ at one point of one table."""
    name = table_name(which, side, row, column)
    pin = "CLK" if which == "clk" else ("SET_B" if way == "rise" else "RESET_B")
    d, t = values[f"{name}{way[0]}d"], values[f"{name}{way[0]}t"]
    for what, value in (("delay", d), ("slew", t)):
        if not math.isfinite(value) or value <= 0:
            raise session.CharacteriseError(f"{flop.cell}: {pin} to Q {way} {what} {value} at row {row}, column "
                                         f"{column}, CLK {side}")
    begin, end = ("ta", "tb") if way == "rise" else ("tc", "td")
    span = values[f"{name}_{end}"] - values[f"{name}_{begin}"]
    held = leak_of(leakage, SET_B=1, RESET_B=1, CLK=1 if which == "clk" else side,
                   D=1 if (which == "clk" and way == "rise") else 0, Q=1 if way == "rise" else 0)
    total = energy_j(values, f"{name}{way[0]}q", vdd, held, span)
    if way == "rise":
        total -= flop.loads_pf[column] * 1e-12 * vdd * vdd
    # the pin's own edge with Q still, measured with CLK low: the part of the edge that the output adds
    own = {"CLK": pin_energy["CLK"]["rise_pj"][row], "SET_B": pin_energy["SET_B"]["fall_pj"][row],
           "RESET_B": pin_energy["RESET_B"]["fall_pj"][row]}[pin]
    return d * 1e9, t * 1e9, total * 1e12 - own


def results(flop: FlopPlan, corner: session.Corner, values: dict[str, float]) -> tuple[dict, int]:
    """The flop's results.json entry and its count of runs."""
    vdd = corner.vdd
    states = leakage_states()
    leakage = {}
    for number_, state in enumerate(states):
        q = values[f"flk{number_}q"]
        if (q > 0.9 * vdd) != bool(state["Q"]) or 0.1 * vdd < q < 0.9 * vdd:
            raise session.CharacteriseError(f"{flop.cell}: leakage state {logic.when(state)} settled with Q at "
                                         f"{q:.3f} V")
        leakage[tuple(state[k] for k in ("SET_B", "RESET_B", "CLK", "D", "Q"))] = values[f"flk{number_}"]
    rows, columns = range(len(flop.slews_ns)), range(len(flop.loads_pf))
    runs = 0

    # pins alone
    pin_energy, capacitance = {}, {}
    for pin in PINS:
        rise, fall = [], []
        for row in rows:
            name = f"fp{pin[0].lower()}{row}"
            runs += 1
            low, high = values[f"{name}n"], values[f"{name}m"]
            stored = 1 if pin == "SET_B" else 0
            if (stored and low < 0.9 * vdd) or (not stored and high > 0.1 * vdd):
                raise session.CharacteriseError(f"{flop.cell}: Q moved while {pin} alone switched ({low:.3f} to "
                                             f"{high:.3f} V)")
            first_span = values[f"{name}_tb"] - values[f"{name}_ta"]
            second_span = values[f"{name}_tc"] * 0.9999 - values[f"{name}_tb"]
            quiet = leak_of(leakage, SET_B=1, RESET_B=1, CLK=0, D=0, Q=stored)
            rise.append(energy_j(values, f"{name}rq", vdd, quiet, first_span if pin in ("CLK", "D") else
                                 second_span) * 1e12)
            fall.append(energy_j(values, f"{name}fq", vdd, quiet, second_span if pin in ("CLK", "D") else
                                 first_span) * 1e12)
            if row == 0:
                capacitance[pin] = {"rise_pf": -values[f"{name}ri"] / vdd * 1e12,
                                    "fall_pf": values[f"{name}fi"] / vdd * 1e12}
        pin_energy[pin] = {"slews_ns": list(flop.slews_ns), "rise_pj": rise, "fall_pj": fall}

    # clock-to-Q and the async arcs, each async point the slower of CLK low and CLK high
    arcs = []
    for which, pin, edges, timing_type, sense in (("clk", "CLK", ("rise", "fall"), "rising_edge", "non_unate"),
                                                  ("async", "SET_B", ("rise",), "preset", "negative_unate"),
                                                  ("async", "RESET_B", ("fall",), "clear", "positive_unate")):
        arc = {"pin": pin, "output": "Q", "type": timing_type, "sense": sense}
        sides = [side for kind, side in SIDES if kind == which]
        for way in edges:

            def point(row: int, column: int) -> session.Point:
                best = None
                for side in sides:
                    found = table_point(flop, values, leakage, pin_energy, which, side, row, column, way, vdd)
                    if best is None or found[0] > best.delay_ns:
                        best = session.Point(*found, side)
                return best

            delay, slew, energy, chosen = session.slowest_tables(rows, columns, point)
            arc[f"cell_{way}"] = delay
            arc[f"{way}_transition"] = slew
            arc[f"{way}_energy"] = energy
            if which == "async":
                arc[f"{way}_clock"] = chosen
        arcs.append(arc)
    runs += len(SIDES) * len(rows) * len(columns) + len(CONSTRAINT_ROWS)

    # constraints
    slews = [flop.slews_ns[r] for r in CONSTRAINT_ROWS]
    tables: dict[tuple[str, str, str], dict] = {}
    trials = 0
    for kind in KINDS:
        found = {}
        for i, j in points(kind):
            label = search_label(kind, i, j)
            floor = flop.thresholds.ramp_ns(slews[i]) + FLOOR_MARGIN_NS if kind.family == "pulse" else None
            found[i, j], count = read_search(kind, label, values, vdd, floor)
            trials += count
        for pin, related, timing_type, key, transposed in kind.entries:
            entry = tables.setdefault((pin, related, timing_type),
                                      {"pin": pin, "related": related, "type": timing_type,
                                       "related_slews_ns": slews})
            if kind.family == "pulse":
                table = [found[i, None] for i in range(len(slews))]
                entry[key] = [max(a, b) for a, b in zip(entry[key], table)] if key in entry else table
                continue
            entry["constrained_slews_ns"] = slews
            entry[key] = [[found[(j, i) if transposed else (i, j)] for j in range(len(slews))]
                          for i in range(len(slews))]
    runs += trials
    runs += len(states)

    # every row, not only the greatest input slew: an async point's slew comes from the slower CLK level, so a
    # row below the last may reach further
    transitions = [row for arc in arcs for way in ("rise", "fall") if f"{way}_transition" in arc
                   for row in arc[f"{way}_transition"]]
    limit = session.max_capacitance(list(flop.loads_pf), transitions, flop.slews_ns[-1],
                                 f"{flop.cell} Q at {corner.name}")
    entry = {"kind": "flop", "inputs": list(PINS), "outputs": ["Q"], "function": flop.function,
             "ff": {"state": ["IQ", "IQN"], "clocked_on": "CLK", "next_state": "D", "clear": "!RESET_B",
                    "preset": "!SET_B", "clear_preset_var1": "H", "clear_preset_var2": "L"},
             "slews_ns": list(flop.slews_ns), "loads_pf": list(flop.loads_pf),
             "thresholds": dataclasses.asdict(flop.thresholds), "stage": flop.stage, "library": flop.library,
             "arcs": arcs, "constraints": list(tables.values()), "pin_energy": pin_energy,
             "capacitance": capacitance,
             "leakage": [{"when": logic.when(state), "nw": leakage[
                 tuple(state[k] for k in ("SET_B", "RESET_B", "CLK", "D", "Q"))] * 1e9} for state in states],
             "max_capacitance_pf": {"Q": limit}, "max_transition_ns": session.SLEW_TOP_NS,
             "constraint_load_pf": flop.loads_pf[CONSTRAINT_COLUMN], "trials": trials}
    return entry, runs


class FlopGroup:
    """One flop in a circuit of its own: its constraint trials run one copy at a time, and a cell held still in the
    same circuit would cost as much as it."""

    def __init__(self, flop: FlopPlan):
        self.flop = flop

    def labels(self) -> list[str]:
        return [self.flop.cell]

    def circuit(self, title: str, corner: session.Corner, models_file: Path) -> str:
        return circuit(title, corner, self.flop, models_file)

    def control(self, corner: session.Corner) -> tuple[list[list[str]], list[str]]:
        lines, names = control(self.flop, corner)
        return [lines], names

    def later(self, values: dict[str, float], where: str) -> list[str]:
        return trial_names(values)

    def results(self, corner: session.Corner, values: dict[str, float]) -> tuple[dict, dict, int]:
        entry, runs = results(self.flop, corner, values)
        return {self.flop.cell: entry}, {}, runs
