from __future__ import annotations

import math
import os
import re
import sys
from collections.abc import Mapping, Sequence
from decimal import ROUND_CEILING, Decimal
from pathlib import Path

from ulvane import session, spice

ROOT = Path(__file__).resolve().parents[2]
BENCH = ROOT / "benches" / "leak.sp"
MODELS = session.MODELS
# printed prefix of each cell, in the deck's order; the first is the design, the second its reference
CELLS = ("ul_dfrsbq_1", "dfbbp_1", "dfrtp_1", "dfstp_1")
DESIGN, REFERENCE = CELLS[0], CELLS[1]
RATIO = f"{DESIGN}_over_{REFERENCE}"
STATES = tuple((q, clk, d) for q in (0, 1) for clk in (0, 1) for d in (0, 1))
LOW, HIGH = 0.1, 0.9
OUTPUT = "run.log"
GMIN = re.compile(r"^\.option\s+gmin=(\S+)\s*$", re.I | re.M)


class LeakageError(spice.SpiceError):
    """The leakage bench's output gave no figures; the message says why, on one line."""


def state_name(cell: str, q: int, clk: int, d: int) -> str:
    return f"{cell}_q{q}_clk{clk}_d{d}"


def names() -> list[str]:
    """Every value the deck prints: per cell and state, the VPWR current (pA) and Q (V)."""
    return [f"{state_name(cell, *state)}_{unit}" for cell in CELLS for state in STATES for unit in ("pa", "q_v")]


def parse(text: str, where: str = "leak") -> dict[str, float]:
    """Each of names() printed once as a number; LeakageError on an ngspice error line, a gap or a garbled value."""
    try:
        return spice.parse(text, 0, names(), where)
    except spice.SpiceError as error:
        raise LeakageError(" ".join(str(error).split())) from None


def worst(values: Mapping[str, float], vdd: float, where: str = "leak") -> dict[str, float]:
    """Per cell, the worst current over CLK and D for each stored bit and the worse of the two (pA), and the ratio
    of the design's to the reference's. LeakageError on a Q off its level or a current that is not positive."""
    if not (isinstance(vdd, (int, float)) and math.isfinite(vdd) and vdd > 0):
        raise LeakageError(f"{where}: VDD {vdd!r} V is not a positive number")
    figures: dict[str, float] = {}
    for cell in CELLS:
        for q in (0, 1):
            currents = []
            for _, clk, d in (state for state in STATES if state[0] == q):
                name = state_name(cell, q, clk, d)
                if f"{name}_pa" not in values or f"{name}_q_v" not in values:
                    raise LeakageError(f"{where}: no value for {name}")
                level, current = values[f"{name}_q_v"], values[f"{name}_pa"]
                if not (level < LOW * vdd if q == 0 else level > HIGH * vdd):
                    raise LeakageError(f"{where}: {name}: Q = {level:g} V with VDD {vdd:g} V; the stored bit is lost")
                if not (math.isfinite(current) and current > 0):
                    raise LeakageError(f"{where}: {name}: VPWR current {current:g} pA is not a positive number")
                currents.append(current)
            figures[f"{cell}_q{q}_worst_pa"] = max(currents)
        figures[f"{cell}_worst_pa"] = max(figures[f"{cell}_q0_worst_pa"], figures[f"{cell}_q1_worst_pa"])
    figures[RATIO] = figures[f"{DESIGN}_worst_pa"] / figures[f"{REFERENCE}_worst_pa"]
    return figures


def significant(value: float, digits: int = 4) -> str:
    """VALUE to DIGITS significant digits, rounded up, so that a figure over its max never prints under it."""
    exact = Decimal(repr(value))
    rounded = exact.quantize(Decimal(1).scaleb(exact.adjusted() - digits + 1), rounding=ROUND_CEILING)
    return f"{float(rounded):.{digits}g}"


def report(figures: Mapping[str, float]) -> str:
    keys = [RATIO] + [f"{cell}_worst_pa" for cell in CELLS]
    keys += [f"{cell}_q{q}_worst_pa" for cell in CELLS for q in (0, 1)]
    return "".join(f"{key} = {significant(figures[key])}\n" for key in keys)


def header(section: str, temp: float, vdd: float, netlists: Sequence[Path], pdk_root: Path | None = None) -> str:
    """Models, temperature, VDD and the cells' netlists, as signoff puts them in front of the deck."""
    if pdk_root is None:
        if not os.environ.get("PDK_ROOT"):
            raise LeakageError("PDK_ROOT is not set")
        pdk_root = Path(os.environ["PDK_ROOT"])
    for path in [pdk_root / MODELS, *netlists]:
        if not Path(path).is_file():
            raise LeakageError(f"{path}: no such file")
    lines = [spice.model_section(pdk_root / MODELS, section).rstrip("\n"), f".temp {temp:g}", f".param vdd={vdd:g}"]
    return "\n".join(lines + [f".include {Path(path).resolve()}" for path in netlists]) + "\n"


def deck(head: str, gmin: str = "1e-15", template: str | None = None) -> spice.Deck:
    """The bench with HEAD after its title line and GMIN on its one .option gmin line."""
    text = BENCH.read_text() if template is None else template
    if len(GMIN.findall(text)) != 1:
        raise LeakageError(f"{BENCH.name}: {len(GMIN.findall(text))} '.option gmin=' lines; one is needed")
    title, _, body = GMIN.sub(f".option gmin={gmin}", text).partition("\n")
    return spice.Deck(f"{title}\n{head}{body}", names(), BENCH.name)


def run(folder: Path, head: str, vdd: float, *, gmin: str = "1e-15", behaviour: str | None = spice.BEHAVIOUR,
        timeout: float = 900.0) -> dict[str, float]:
    """benches/leak.sp with HEAD through spice.run in FOLDER (a fresh one); the parsed values, checked by worst().
    BEHAVIOUR goes to ngspice's ngbehavior in FOLDER/.spiceinit, as signoff sets it; None leaves ngspice's own."""
    result = spice.run(folder, deck(head, gmin), timeout, where=str(folder), behaviour=behaviour)
    values = parse(result.output.read_text(errors="replace"), str(result.output))
    worst(values, vdd, str(result.output))
    return values


def main() -> int:
    """The post script of signoff's bench leak: reads $SIGNOFF_DIR/run.log, prints the figures."""
    try:
        if not os.environ.get("SIGNOFF_VDD"):
            raise LeakageError("SIGNOFF_VDD is not set")
        try:
            vdd = float(os.environ["SIGNOFF_VDD"])
        except ValueError:
            raise LeakageError(f"SIGNOFF_VDD = {os.environ['SIGNOFF_VDD']!r} is not a number") from None
        if not os.environ.get("SIGNOFF_DIR"):
            raise LeakageError("SIGNOFF_DIR is not set")
        path = Path(os.environ["SIGNOFF_DIR"]) / OUTPUT
        try:
            text = path.read_text(errors="replace")
        except OSError as error:
            raise LeakageError(f"{path}: {error.strerror or error}") from None
        figures = worst(parse(text, str(path)), vdd, str(path))
    except LeakageError as error:
        print(f"leakage: error: {error}", file=sys.stderr)
        return 1
    print(report(figures), end="")
    return 0


if __name__ == "__main__":
    sys.exit(main())
