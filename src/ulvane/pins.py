from __future__ import annotations

import math
import sys
from dataclasses import dataclass, field
from pathlib import Path

# library reference, Rails and pins. Lengths in nm.
TRACK_X = (230, 460)
TRACK_Y = (170, 340)
ROWS = range(1, 7)
MCON_HALF = 85
PADS = ((145, 115), (115, 145))
MET1_SPACING = 140
SUPPLY_USES = {"POWER", "GROUND"}
SIGNAL_USES = {"SIGNAL", "CLOCK"}

USAGE = """usage: python -m ulvane.pins LEF ...
  prints each signal pin's on-track contact sites; exit 1 if a pin has no site with a clear met1 pad"""

# statements that Magic's `lef write` puts in a cell's LEF, by where they stand
HEADER = {"VERSION", "NOWIREEXTENSIONATPIN", "DIVIDERCHAR", "BUSBITCHARS"}
MACRO_KEYS = {"CLASS", "FOREIGN", "ORIGIN", "SIZE", "SYMMETRY", "SITE", "PROPERTY"}
PIN_KEYS = {"DIRECTION", "USE", "SHAPE", "ANTENNAGATEAREA", "ANTENNADIFFAREA", "ANTENNAPARTIALMETALAREA",
            "ANTENNAPARTIALMETALSIDEAREA", "ANTENNAMODEL"}


class LefError(ValueError):
    """A LEF that this reader cannot take whole; the message names the file and line."""


Rect = tuple[int, int, int, int]


@dataclass
class Pin:
    name: str
    use: str = ""
    shapes: dict[str, list[Rect]] = field(default_factory=dict)


@dataclass
class Macro:
    name: str
    size: tuple[int, int] | None = None
    pins: dict[str, Pin] = field(default_factory=dict)
    obstructions: dict[str, list[Rect]] = field(default_factory=dict)


@dataclass(frozen=True)
class Site:
    x: int
    y: int
    clear: bool
    blocked_by: tuple[str, ...]

    def text(self) -> str:
        where = f"({self.x / 1000:.2f}, {self.y / 1000:.2f})"
        return where if self.clear else f"{where} pad blocked by {', '.join(self.blocked_by)}"


def _nm(token: str, where: str) -> int:
    try:
        value = float(token)
    except ValueError:
        raise LefError(f"{where}: '{token}' is not a number") from None
    if not math.isfinite(value):
        raise LefError(f"{where}: '{token}' is not a number")
    return round(value * 1000)


def read(text: str, source: str = "LEF") -> dict[str, Macro]:
    """Every macro of a LEF that Magic's `lef write` made; any other statement fails."""
    macros: dict[str, Macro] = {}
    macro: Macro | None = None
    pin: Pin | None = None
    shapes: dict[str, list[Rect]] | None = None
    layer: str | None = None
    ended = False
    for number, raw in enumerate(text.splitlines(), start=1):
        where = f"{source}:{number}"
        line = raw.split("#", 1)[0].strip()
        if not line:
            continue
        if ended:
            raise LefError(f"{where}: text after END LIBRARY")
        words = line.rstrip(";").split()
        key = words[0]
        if macro is None:
            if key in HEADER:
                continue
            if key == "MACRO" and len(words) == 2:
                if words[1] in macros:
                    raise LefError(f"{where}: macro {words[1]} twice")
                macro = macros[words[1]] = Macro(words[1])
            elif words == ["END", "LIBRARY"]:
                ended = True
            else:
                raise LefError(f"{where}: unread statement '{line}'")
        elif shapes is not None:
            if key == "LAYER" and len(words) == 2:
                layer = words[1]
            elif key == "RECT" and len(words) == 5:
                if layer is None:
                    raise LefError(f"{where}: RECT before any LAYER")
                x1, y1, x2, y2 = (_nm(word, where) for word in words[1:])
                if x2 <= x1 or y2 <= y1:
                    raise LefError(f"{where}: empty or inverted RECT")
                shapes.setdefault(layer, []).append((x1, y1, x2, y2))
            elif words == ["END"]:
                shapes, layer = None, None
            else:
                raise LefError(f"{where}: unread statement '{line}'")
        elif pin is not None:
            if key in PIN_KEYS:
                if key == "USE":
                    pin.use = words[1] if len(words) == 2 else ""
            elif words == ["PORT"]:
                shapes = pin.shapes
            elif words == ["END", pin.name]:
                pin = None
            else:
                raise LefError(f"{where}: unread statement '{line}'")
        else:
            if key in MACRO_KEYS:
                if key == "SIZE":
                    if len(words) != 4 or words[2] != "BY":
                        raise LefError(f"{where}: SIZE is not 'W BY H'")
                    macro.size = (_nm(words[1], where), _nm(words[3], where))
            elif key == "PIN" and len(words) == 2:
                if words[1] in macro.pins:
                    raise LefError(f"{where}: pin {words[1]} twice")
                pin = macro.pins[words[1]] = Pin(words[1])
            elif words == ["OBS"]:
                shapes = macro.obstructions
            elif words == ["END", macro.name]:
                if macro.size is None:
                    raise LefError(f"{where}: macro {macro.name} has no SIZE")
                macro = None
            else:
                raise LefError(f"{where}: unread statement '{line}'")
    if macro is not None or pin is not None or shapes is not None:
        raise LefError(f"{source}: ends inside a MACRO, PIN, PORT or OBS")
    if not ended:
        raise LefError(f"{source}: no END LIBRARY")
    if not macros:
        raise LefError(f"{source}: no MACRO")
    return macros


def covered(square: Rect, rects: list[Rect]) -> bool:
    """Whether the union of rects covers the square."""
    x1, y1, x2, y2 = square
    xs = sorted({x1, x2} | {edge for r in rects for edge in (r[0], r[2]) if x1 < edge < x2})
    ys = sorted({y1, y2} | {edge for r in rects for edge in (r[1], r[3]) if y1 < edge < y2})
    for left, right in zip(xs, xs[1:]):
        for bottom, top in zip(ys, ys[1:]):
            x, y = (left + right) / 2, (bottom + top) / 2
            if not any(r[0] <= x <= r[2] and r[1] <= y <= r[3] for r in rects):
                return False
    return True


def distance(a: Rect, b: Rect) -> float:
    """Euclidean distance between two rectangles, 0 where they touch or overlap."""
    dx = max(b[0] - a[2], a[0] - b[2], 0)
    dy = max(b[1] - a[3], a[1] - b[3], 0)
    return math.hypot(dx, dy)


def sites(macro: Macro, pin: Pin) -> list[Site]:
    """Each hd track crossing whose mcon fits inside the pin's li1, with whether a met1 pad of the kit's L1M1
    via, in either orientation, keeps the met1 spacing from every other net's met1 (rails and OBS included)."""
    width, height = macro.size
    li1 = pin.shapes.get("li1", [])
    others = [(name, rect) for name, other in macro.pins.items() if name != pin.name
              for rect in other.shapes.get("met1", [])]
    others += [("OBS", rect) for rect in macro.obstructions.get("met1", [])]
    found = []
    x = TRACK_X[0]
    while x + MCON_HALF <= width:
        for j in ROWS:
            y = TRACK_Y[0] + TRACK_Y[1] * j
            if y + MCON_HALF > height:
                continue
            if not covered((x - MCON_HALF, y - MCON_HALF, x + MCON_HALF, y + MCON_HALF), li1):
                continue
            blocked = []
            for half_x, half_y in PADS:
                pad = (x - half_x, y - half_y, x + half_x, y + half_y)
                blocked.append({name for name, rect in others if distance(pad, rect) < MET1_SPACING})
            clear = any(not names for names in blocked)
            found.append(Site(x, y, clear, () if clear else tuple(sorted(set.union(*blocked)))))
        x += TRACK_X[1]
    return found


def signal_pins(macro: Macro) -> list[Pin]:
    pins = [pin for pin in macro.pins.values() if pin.use not in SUPPLY_USES]
    for pin in pins:
        if pin.use not in SIGNAL_USES:
            raise LefError(f"{macro.name}: pin {pin.name} has USE '{pin.use}', not one of "
                           f"{' '.join(sorted(SIGNAL_USES | SUPPLY_USES))}")
    return pins


def table(macros: dict[str, Macro]) -> dict[str, dict[str, list[Site]]]:
    return {name: {pin.name: sites(macro, pin) for pin in signal_pins(macro)} for name, macro in macros.items()}


def problems(listing: dict[str, dict[str, list[Site]]]) -> list[str]:
    found = []
    for cell, pins in listing.items():
        for pin, places in pins.items():
            if not places:
                found.append(f"{cell} {pin}: no on-track contact site")
            elif not any(site.clear for site in places):
                found.append(f"{cell} {pin}: every on-track contact site has its met1 pad blocked")
    return found


def main(argv: list[str]) -> int:
    if not argv or any(arg.startswith("-") for arg in argv):
        print(USAGE, file=sys.stderr)
        return 2
    listing = {}
    try:
        for path in argv:
            listing.update(table(read(Path(path).read_text(), path)))
    except (OSError, LefError) as error:
        print(f"pins: {error}", file=sys.stderr)
        return 1
    for cell, pins in listing.items():
        for pin, places in pins.items():
            clear = sum(site.clear for site in places)
            print(f"{cell} {pin}: {len(places)} sites, {clear} clear: {' '.join(s.text() for s in places)}")
    found = problems(listing)
    for problem in found:
        print(f"pins: {problem}", file=sys.stderr)
    return 1 if found else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
