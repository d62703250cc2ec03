import argparse
import re
import sys
from dataclasses import dataclass, field
from pathlib import Path
from typing import NamedTuple

import klayout.db as db

from brenka import spec_limits, tech


class AccessError(RuntimeError):
    pass


# RULES IN NM
PITCH_X = tech.nm(tech.TRACK_PITCH_X)
PITCH_Y = tech.nm(tech.TRACK_PITCH_Y)
VIA1 = tech.nm(tech.VIA1_SIZE)
VIA1_SIDE, VIA1_END = (tech.nm(value) for value in tech.VIA1_ENCLOSURE)
METAL2_WIDTH = tech.nm(tech.rule("Mn_a"))
METAL2_SPACE = tech.nm(tech.rule("Mn_b"))
METAL2_END = tech.nm(tech.rule("Mn_c1"))
METAL2_AREA = int(round(tech.rule("Mn_d") / tech.DBU ** 2))
GRID = tech.nm(tech.GRID)

# Via1 with its Metal1 enclosure, half sizes in x and y, both orientations
ENCLOSURES = ((VIA1 // 2 + VIA1_SIDE, VIA1 // 2 + VIA1_END), (VIA1 // 2 + VIA1_END, VIA1 // 2 + VIA1_SIDE))


def _landing_length():
    """Via1 with its Metal2 end enclosure, stretched along the track to the Metal2 minimum area."""
    length = max(VIA1 + 2 * METAL2_END, -(-METAL2_AREA // METAL2_WIDTH))
    return -(-length // (2 * GRID)) * 2 * GRID


LANDING_WIDTH = METAL2_WIDTH
LANDING_LENGTH = _landing_length()

SUPPLY_NAMES = {"VDD", "VSS", "VPWR", "VGND", "VPB", "VNB"}
LIBRARY_SITE = "brenka_site.lef"


# LEF MODEL
@dataclass
class Pin:
    name: str
    line: int
    direction: str = None
    use: str = None
    shapes: dict = field(default_factory=dict)

    @property
    def is_signal(self):
        return self.use == "SIGNAL" or (self.use is None and self.name not in SUPPLY_NAMES)


@dataclass
class Macro:
    name: str
    source: str
    line: int
    size: tuple = None
    pins: dict = field(default_factory=dict)
    obstructions: dict = field(default_factory=dict)


class Access(NamedTuple):
    points: frozenset
    tracks: frozenset


# LEF READER
TOKEN = re.compile(r'"[^"]*"|#.*|;|[^\s;"#]+|"')
NUMBER = re.compile(r"[+-]?(\d+\.?\d*|\.\d+)([eE][+-]?\d+)?")
BLOCK_WORDS = {"MACRO", "PIN", "PORT", "OBS", "END"}
TOP_STATEMENTS = {"VERSION", "BUSBITCHARS", "DIVIDERCHAR", "NAMESCASESENSITIVE"}
MACRO_STATEMENTS = {"CLASS", "FOREIGN", "SYMMETRY", "SITE", "PROPERTY"}
PIN_STATEMENTS = {"SHAPE", "NETEXPR", "PROPERTY"}
USES = {"SIGNAL", "POWER", "GROUND", "CLOCK", "ANALOG", "TIEOFF", "SCAN"}


class _Reader:
    def __init__(self, text, source):
        self.source = source
        self.tokens = []
        for number, line in enumerate(text.splitlines(), 1):
            for match in TOKEN.finditer(line):
                word = match.group()
                if word.startswith("#"):
                    break
                if word == '"':
                    raise self.error(number, "unclosed quote")
                self.tokens.append((word, number))
        self.position = 0

    def error(self, line, message):
        shown = "".join(c if c.isprintable() else f"\\x{ord(c):02x}" for c in message)
        return AccessError(f"{self.source}:{line}: {shown}")

    def word(self, waiting_for):
        if self.position == len(self.tokens):
            last = self.tokens[-1][1] if self.tokens else 0
            raise self.error(last, f"the file ends before {waiting_for}")
        token = self.tokens[self.position]
        self.position += 1
        return token

    def rest(self, keyword, line):
        """The words of a statement up to its ';'."""
        words = []
        while True:
            word, at = self.word(f"the ';' of {keyword} on line {line}")
            if word == ";":
                return words
            if word in BLOCK_WORDS:
                raise self.error(at, f"{word} inside the {keyword} statement of line {line}; a ';' is missing")
            words.append(word)

    def close(self, kind, name, line):
        closing, at = self.word(f"END {name}")
        if closing != name:
            raise self.error(at, f"END {closing} closes {kind} {name} of line {line}")

    def pass_over(self, kind, name, line):
        """A block that holds no geometry, read to its END."""
        while True:
            word, at = self.word(f"END {name} of {kind} on line {line}")
            if word == "END":
                self.close(kind, name, line)
                return
            self.rest(word, at)

    def at_end(self):
        if self.position < len(self.tokens):
            word, at = self.tokens[self.position]
            raise self.error(at, f"{word} after END LIBRARY")


def _number(reader, word, line):
    if not NUMBER.fullmatch(word):
        raise reader.error(line, f"{word} is not a number")
    value = float(word) / tech.DBU
    if abs(value - round(value)) > 1e-6:
        raise reader.error(line, f"{word} is off the 1 nm grid")
    return int(round(value))


def _shapes(reader, kind, line, shapes):
    layer = None
    while True:
        word, at = reader.word(f"the END of {kind} on line {line}")
        if word == "END":
            return
        values = reader.rest(word, at)
        if word == "LAYER":
            if len(values) != 1:
                raise reader.error(at, f"LAYER takes a name only, found {' '.join(values)}")
            layer = values[0]
            shapes.setdefault(layer, [])
        elif word == "RECT":
            if layer is None:
                raise reader.error(at, "RECT before any LAYER")
            if len(values) != 4:
                raise reader.error(at, f"RECT takes four numbers, found {len(values)}")
            left, bottom, right, top = (_number(reader, value, at) for value in values)
            shapes[layer].append((min(left, right), min(bottom, top), max(left, right), max(bottom, top)))
        elif word == "CLASS" and kind == "PORT":
            pass
        else:
            raise reader.error(at, f"{word} in {kind} is not read; only LAYER and RECT are")


def _pin(reader, name, line):
    pin = Pin(name, line)
    while True:
        word, at = reader.word(f"END {name}")
        if word == "END":
            reader.close("PIN", name, line)
            break
        if word == "PORT":
            _shapes(reader, "PORT", at, pin.shapes)
            continue
        if word in ("PIN", "MACRO", "OBS"):
            raise reader.error(at, f"{word} inside PIN {name} of line {line}, which has no END")
        values = reader.rest(word, at)
        if word == "DIRECTION":
            if len(values) not in (1, 2):
                raise reader.error(at, f"DIRECTION {' '.join(values)} is not read")
            pin.direction = " ".join(values)
        elif word == "USE":
            if len(values) != 1 or values[0] not in USES:
                raise reader.error(at, f"USE {' '.join(values)} is not read")
            pin.use = values[0]
        elif word not in PIN_STATEMENTS and not word.startswith("ANTENNA"):
            raise reader.error(at, f"{word} in PIN {name} is not read")
    if not pin.shapes.get("Metal1"):
        raise reader.error(line, f"PIN {name} has no Metal1")
    return pin


def _macro(reader, name, line):
    macro = Macro(name, reader.source, line)
    while True:
        word, at = reader.word(f"END {name} of the MACRO on line {line}")
        if word == "END":
            reader.close("MACRO", name, line)
            break
        if word == "PIN":
            pin_name, _ = reader.word(f"the name of the PIN on line {at}")
            if pin_name in macro.pins:
                raise reader.error(at, f"second PIN {pin_name} in {name}")
            macro.pins[pin_name] = _pin(reader, pin_name, at)
            continue
        if word == "OBS":
            _shapes(reader, "OBS", at, macro.obstructions)
            continue
        if word == "MACRO":
            raise reader.error(at, f"MACRO inside MACRO {name} of line {line}, which has no END")
        values = reader.rest(word, at)
        if word == "SIZE":
            if len(values) != 3 or values[1] != "BY":
                raise reader.error(at, f"SIZE {' '.join(values)} is not read")
            macro.size = (_number(reader, values[0], at), _number(reader, values[2], at))
        elif word == "ORIGIN":
            # Shapes are taken in cell coordinates, so an origin elsewhere would move every point.
            if len(values) != 2 or any(_number(reader, value, at) for value in values):
                raise reader.error(at, f"ORIGIN {' '.join(values)} is not read; only ORIGIN 0 0 is")
        elif word not in MACRO_STATEMENTS:
            raise reader.error(at, f"{word} in MACRO {name} is not read")
    if macro.size is None:
        raise reader.error(line, f"MACRO {name} has no SIZE")
    return macro


def parse(text, source="<text>"):
    """Macros by name. END LIBRARY, optional in LEF 5.6, is required so that a file cut between macros is refused."""
    reader = _Reader(text, source)
    macros = {}
    while True:
        word, at = reader.word("END LIBRARY")
        if word == "MACRO":
            name, _ = reader.word(f"the name of the MACRO on line {at}")
            if name in macros:
                raise reader.error(at, f"second MACRO {name}")
            macros[name] = _macro(reader, name, at)
        elif word == "END":
            reader.close("LIBRARY", "LIBRARY", at)
            reader.at_end()
            return macros
        elif word in ("PROPERTYDEFINITIONS", "UNITS"):
            reader.pass_over(word, word, at)
        elif word == "SITE":
            name, _ = reader.word(f"the name of the SITE on line {at}")
            reader.pass_over("SITE", name, at)
        elif word in TOP_STATEMENTS:
            reader.rest(word, at)
        else:
            raise reader.error(at, f"{word} is not read in a cell LEF")


def read(path):
    path = Path(path)
    try:
        text = path.read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise AccessError(f"{path}: cannot read: {error}") from None
    return parse(text, str(path))


# ACCESS POINTS
def _gap_squared(a, b):
    dx = max(0, b[0] - a[2], a[0] - b[2])
    dy = max(0, b[1] - a[3], a[1] - b[3])
    return dx * dx + dy * dy


def _fits(metal, x, y):
    for half_x, half_y in ENCLOSURES:
        if (db.Region(db.Box(x - half_x, y - half_y, x + half_x, y + half_y)) - metal).is_empty():
            return True
    return False


def _clear(obstructions, x, y):
    landing = (x - LANDING_WIDTH // 2, y - LANDING_LENGTH // 2, x + LANDING_WIDTH // 2, y + LANDING_LENGTH // 2)
    return all(_gap_squared(landing, other) >= METAL2_SPACE ** 2 for other in obstructions)


def pin_access(metal1, obstructions):
    metal = db.Region()
    for rect in metal1:
        metal.insert(db.Box(*rect))
    metal.merge()
    box = metal.bbox()
    points = set()
    for i in range(-(-box.left // PITCH_X), box.right // PITCH_X + 1):
        for j in range(-(-box.bottom // PITCH_Y), box.top // PITCH_Y + 1):
            x, y = i * PITCH_X, j * PITCH_Y
            if _fits(metal, x, y) and _clear(obstructions, x, y):
                points.add((x, y))
    return Access(frozenset(points), frozenset(x for x, _ in points))


def count(macro):
    """Access of every signal pin, by pin name; Metal2 of the OBS and of the other pins obstructs."""
    found = {}
    for name, pin in macro.pins.items():
        if not pin.is_signal:
            continue
        obstructions = list(macro.obstructions.get("Metal2", []))
        for other in macro.pins.values():
            if other is not pin:
                obstructions += other.shapes.get("Metal2", [])
        found[name] = pin_access(pin.shapes["Metal1"], obstructions)
    return found


def least(accesses):
    accesses = list(accesses)
    if not accesses:
        raise AccessError("no signal pin to count")
    return min(len(access.points) for access in accesses), min(len(access.tracks) for access in accesses)


# REPORT
def _um(value):
    return f"{value * tech.DBU:g}"


def report(macros, kit=False):
    counts = {name: count(macro) for name, macro in sorted(macros.items())}
    without_signal = [name for name, pins in counts.items() if not pins]
    rows = [(cell, pin, access) for cell, pins in counts.items() for pin, access in pins.items()]
    points, tracks = least(access for _, _, access in rows)
    below = [f"{cell}/{pin} ({len(access.points)})" for cell, pin, access in rows if len(access.points) < 2]
    lines = [f"least_access_points = {points}", f"least_access_tracks = {tracks}",
             f"below_two: {', '.join(below) if below else 'none'}",
             f"no signal pin: {', '.join(without_signal) if without_signal else 'none'}"]

    if kit:
        sizes = [min(len(access.points), 3) for _, _, access in rows]
        lines.append(f"kit signal pins by points: 0: {sizes.count(0)}, 1: {sizes.count(1)}, "
                     f"2: {sizes.count(2)}, 3+: {sizes.count(3)}")

    width = max(len(cell) for cell, _, _ in rows)
    lines.append("")
    lines.append(f"{'cell':<{width}}  {'pin':<8} points  tracks  at (x, y) in um")
    for cell, pin, access in rows:
        spots = ", ".join(f"({_um(x)}, {_um(y)})" for x, y in sorted(access.points))
        lines.append(f"{cell:<{width}}  {pin:<8} {len(access.points):>6}  {len(access.tracks):>6}  {spots}".rstrip())
    return lines


def library_lefs(folder):
    folder = Path(folder)
    if not folder.is_dir():
        raise AccessError(f"{folder}: no such folder")
    paths = sorted(path for path in folder.glob("brenka_*.lef") if path.name != LIBRARY_SITE)
    if not paths:
        raise AccessError(f"{folder}: no brenka_*.lef")
    return paths


def main(argv=None):
    parser = argparse.ArgumentParser(description="Metal2 access points of every signal pin")
    source = parser.add_mutually_exclusive_group()
    source.add_argument("--lef-dir", default="build/lef", help="folder of brenka_*.lef")
    source.add_argument("--kit", action="store_true", help="the kit's sg13g2_stdcell LEF instead")
    parser.add_argument("--limits", help="limits file whose row pin_access the least count must meet")
    args = parser.parse_args(argv)
    try:
        if args.kit:
            macros = read(tech.kit_file(tech.KIT_LEF))
        else:
            macros = {}
            for path in library_lefs(args.lef_dir):
                for name, macro in read(path).items():
                    if name in macros:
                        raise AccessError(f"{path}:{macro.line}: MACRO {name} is also in {macros[name].source}")
                    macros[name] = macro
        lines = report(macros, kit=args.kit)
        bounds = spec_limits.bound(args.limits, "pin_access") if args.limits else None
    except (AccessError, tech.TechError, spec_limits.LimitError) as error:
        print(f"access: {error}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    if bounds:
        least = int(next(line for line in lines if line.startswith("least_access_points")).split("=")[1])
        text, ok = spec_limits.verdict(least, *bounds)
        print(f"pin_access: {least} points {text}")
        return 0 if ok else 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
