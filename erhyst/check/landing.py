# Via1 landing check

import argparse
import dataclasses
import decimal
import pathlib
import re
import sys

TRACK_PITCH = 480
METAL1 = "Metal1"
RAIL_USES = ("POWER", "GROUND")

# Metal1 around one Via1: V1.a cut, V1.c side enclosure, V1.c1 endcap
VIA_SIDE = 190
SIDE_ENCLOSURE = 10
ENDCAP = 50
NARROW = VIA_SIDE + 2 * SIDE_ENCLOSURE
LONG = VIA_SIDE + 2 * ENDCAP

# Orientation to (width, height), tried in this order
ORIENTATIONS = {"tall": (NARROW, LONG), "wide": (LONG, NARROW)}

USES = ("SIGNAL", "ANALOG", "POWER", "GROUND", "CLOCK")
DIRECTIONS = ("INPUT", "OUTPUT", "INOUT", "FEEDTHRU")
SHAPES = ("ABUTMENT", "RING", "FEEDTHRU")
NUMBER = re.compile(r"[-+]?(\d+(\.\d*)?|\.\d+)([eE][-+]?\d+)?")


class LandingError(Exception):
    pass


@dataclasses.dataclass
class Pin:
    name: str
    line: int
    use: str = ""
    rectangles: dict = dataclasses.field(default_factory=dict)

    @property
    def signal(self):
        return self.use not in RAIL_USES


@dataclasses.dataclass
class Macro:
    name: str
    line: int
    size: tuple = None
    pins: dict = dataclasses.field(default_factory=dict)
    obstructions: dict = dataclasses.field(default_factory=dict)


@dataclasses.dataclass(frozen=True)
class Landing:
    x: int
    y: int
    orientation: str

    def text(self):
        width, height = ORIENTATIONS[self.orientation]
        return (
            f"x {microns(self.x)} y {microns(self.y)} {self.orientation} "
            f"({microns(width)} x {microns(height)})"
        )


def microns(value):
    sign = "-" if value < 0 else ""
    whole, fraction = divmod(abs(value), 1000)
    if not fraction:
        return f"{sign}{whole}"
    return f"{sign}{whole}.{fraction:03d}".rstrip("0")


# read the LEF subset that erhyst/views/lef.py writes

def _nanometres(where, text):
    if not NUMBER.fullmatch(text):
        raise LandingError(f"{where}: {text!r} is not a number")
    value = decimal.Decimal(text) * 1000
    return int(value.quantize(decimal.Decimal(1), rounding=decimal.ROUND_HALF_UP))


def _arguments(where, words, least, most=None):
    most = least if most is None else most
    if words[-1] != ";":
        raise LandingError(f"{where}: {words[0]} statement does not end with ' ;'")
    arguments = words[1:-1]
    if not least <= len(arguments) <= most:
        expected = str(least) if least == most else f"{least} to {most}"
        raise LandingError(f"{where}: {words[0]} takes {expected} values, found {len(arguments)}")
    return arguments


def _block(where, words, keyword):
    if len(words) != 2:
        raise LandingError(f"{where}: {keyword} takes one name, found {len(words) - 1} words")
    return words[1]


class _Reader:
    def __init__(self, path):
        self.path = path
        self.macros = {}
        self.state = "library"
        self.macro = None
        self.pin = None
        self.layer = None
        self.ended = False

    def where(self, number):
        return f"{self.path}:{number}"

    def statement(self, number, words):
        where = self.where(number)
        if self.ended:
            raise LandingError(f"{where}: {words[0]} after END LIBRARY")
        getattr(self, "_" + self.state)(where, number, words)

    def _library(self, where, number, words):
        keyword = words[0]
        if keyword in ("VERSION", "BUSBITCHARS", "DIVIDERCHAR"):
            _arguments(where, words, 1)
        elif keyword == "MACRO":
            name = _block(where, words, keyword)
            if name in self.macros:
                raise LandingError(f"{where}: MACRO {name} repeated (first at line {self.macros[name].line})")
            self.macro = self.macros[name] = Macro(name, number)
            self.state = "macro"
        elif words == ["END", "LIBRARY"]:
            self.ended = True
        else:
            raise LandingError(f"{where}: unknown statement {keyword} outside a MACRO")

    def _macro(self, where, number, words):
        keyword = words[0]
        macro = self.macro
        if keyword in ("CLASS", "FOREIGN", "SYMMETRY"):
            _arguments(where, words, 1, 4)
        elif keyword == "SITE":
            _arguments(where, words, 1)
        elif keyword == "ORIGIN":
            origin = [_nanometres(where, value) for value in _arguments(where, words, 2)]
            if origin != [0, 0]:
                raise LandingError(f"{where}: ORIGIN {' '.join(words[1:3])}, expected ORIGIN 0 0")
        elif keyword == "SIZE":
            width, by, height = _arguments(where, words, 3)
            if by != "BY":
                raise LandingError(f"{where}: SIZE needs WIDTH BY HEIGHT")
            if macro.size is not None:
                raise LandingError(f"{where}: second SIZE in MACRO {macro.name}")
            macro.size = (_nanometres(where, width), _nanometres(where, height))
            if min(macro.size) <= 0:
                raise LandingError(f"{where}: SIZE {width} BY {height} is not positive")
        elif keyword == "PIN":
            name = _block(where, words, keyword)
            if name in macro.pins:
                raise LandingError(f"{where}: PIN {name} repeated in MACRO {macro.name}")
            self.pin = macro.pins[name] = Pin(name, number)
            self.state = "pin"
        elif words == ["OBS"]:
            self.layer = None
            self.state = "obstruction"
        elif keyword == "END":
            if _block(where, words, keyword) != macro.name:
                raise LandingError(f"{where}: {' '.join(words)} inside MACRO {macro.name}")
            if macro.size is None:
                raise LandingError(f"{self.where(macro.line)}: MACRO {macro.name} has no SIZE")
            self.state = "library"
        else:
            raise LandingError(f"{where}: unknown statement {keyword} in MACRO {macro.name}")

    def _pin(self, where, number, words):
        keyword = words[0]
        pin = self.pin
        if keyword == "DIRECTION":
            values = _arguments(where, words, 1, 2)
            if values[0] not in DIRECTIONS or values[1:] not in ([], ["TRISTATE"]):
                raise LandingError(f"{where}: unknown DIRECTION {' '.join(values)}")
        elif keyword == "USE":
            (use,) = _arguments(where, words, 1)
            if use not in USES:
                raise LandingError(f"{where}: unknown USE {use}")
            pin.use = use
        elif keyword == "SHAPE":
            (shape,) = _arguments(where, words, 1)
            if shape not in SHAPES:
                raise LandingError(f"{where}: unknown SHAPE {shape}")
        elif words == ["PORT"]:
            self.layer = None
            self.state = "port"
        elif keyword == "END":
            if _block(where, words, keyword) != pin.name:
                raise LandingError(f"{where}: {' '.join(words)} inside PIN {pin.name}")
            self.state = "macro"
        else:
            raise LandingError(f"{where}: unknown statement {keyword} in PIN {pin.name}")

    def _port(self, where, number, words):
        self._geometry(where, words, "PORT", self.pin.rectangles, "pin")

    def _obstruction(self, where, number, words):
        self._geometry(where, words, "OBS", self.macro.obstructions, "macro")

    def _geometry(self, where, words, block, target, parent):
        keyword = words[0]
        if keyword == "LAYER":
            (self.layer,) = _arguments(where, words, 1)
        elif keyword == "RECT":
            corners = [_nanometres(where, value) for value in _arguments(where, words, 4)]
            if self.layer is None:
                raise LandingError(f"{where}: RECT before any LAYER in {block}")
            left, right = sorted(corners[0::2])
            bottom, top = sorted(corners[1::2])
            if left == right or bottom == top:
                raise LandingError(f"{where}: RECT {' '.join(words[1:5])} has no area")
            target.setdefault(self.layer, []).append((left, bottom, right, top))
        elif words == ["END"]:
            self.state = parent
        else:
            raise LandingError(f"{where}: unknown statement {keyword} in {block}")

    def finish(self):
        if self.state in ("pin", "port"):
            raise LandingError(f"{self.where(self.pin.line)}: PIN {self.pin.name} has no END {self.pin.name}")
        if self.state != "library":
            raise LandingError(f"{self.where(self.macro.line)}: MACRO {self.macro.name} has no END {self.macro.name}")
        if not self.macros:
            raise LandingError(f"{self.path}: no MACRO")
        if not self.ended:
            raise LandingError(f"{self.path}: no END LIBRARY")
        return self.macros


def read_lef(path):
    path = pathlib.Path(path)
    if not path.is_file():
        raise LandingError(f"{path}: LEF file not found")
    try:
        text = path.read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise LandingError(f"{path}: cannot read LEF ({error})") from error

    # Drop comments and blank lines
    statements = []
    for number, line in enumerate(text.splitlines(), 1):
        words = line.split("#", 1)[0].split()
        if words:
            statements.append((number, words))
    if not statements:
        raise LandingError(f"{path}: empty file, no LEF statements")

    reader = _Reader(path)
    for number, words in statements:
        reader.statement(number, words)
    return reader.finish()


# search the landings

def _covers(spans, left, right):
    reach = left
    for start, end in sorted(spans):
        if start > reach:
            return False
        reach = max(reach, end)
        if reach >= right:
            return True
    return False


def _covered_runs(rectangles, left, right):
    edges = sorted({y for rectangle in rectangles for y in (rectangle[1], rectangle[3])})
    runs = []

    # Join the horizontal slabs where the union spans left to right
    for bottom, top in zip(edges, edges[1:]):
        spans = [(x1, x2) for x1, y1, x2, y2 in rectangles if y1 <= bottom and y2 >= top]
        if not _covers(spans, left, right):
            continue
        if runs and runs[-1][1] == bottom:
            runs[-1][1] = top
        else:
            runs.append([bottom, top])
    return runs


# Take the lowest track, tall before wide, then the lowest y, so that the order of the RECTs does not matter
def find_landing(rectangles, size):
    width, height = size
    for x in range(0, width + 1, TRACK_PITCH):
        for orientation, (across, along) in ORIENTATIONS.items():
            left, right = x - across // 2, x + across // 2
            if left < 0 or right > width:
                continue
            for bottom, top in _covered_runs(rectangles, left, right):
                bottom, top = max(bottom, 0), min(top, height)
                if top - bottom >= along:
                    return Landing(x, bottom + along // 2, orientation)
    return None


def pin_landing(path, macro, pin):
    rectangles = pin.rectangles.get(METAL1)
    if not rectangles:
        raise LandingError(f"{path}:{pin.line}: signal pin {pin.name} of MACRO {macro.name} has no {METAL1} RECT")
    return find_landing(rectangles, macro.size)


def landings(path, macros):
    return {
        macro.name: {pin.name: pin_landing(path, macro, pin) for pin in macro.pins.values() if pin.signal}
        for macro in macros.values()
    }


# Map each macro to {signal pin: Landing or None}
def check_lef(path):
    return landings(path, read_lef(path))


# run from the command line

def _extent(rectangles):
    left = min(rectangle[0] for rectangle in rectangles)
    bottom = min(rectangle[1] for rectangle in rectangles)
    right = max(rectangle[2] for rectangle in rectangles)
    top = max(rectangle[3] for rectangle in rectangles)
    return f"x {microns(left)} to {microns(right)}, y {microns(bottom)} to {microns(top)}"


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="python3 -m erhyst.check.landing",
        description="Prove that every signal pin holds a Via1 landing on a Metal2 track.",
    )
    parser.add_argument("lef", metavar="LEF")
    arguments = parser.parse_args(argv)

    try:
        macros = read_lef(arguments.lef)
        found = landings(arguments.lef, macros)
    except LandingError as error:
        print(f"landing: error: {error}", file=sys.stderr, flush=True)
        return 2

    # Report every pin, rails included
    missing = []
    for macro in macros.values():
        for pin in macro.pins.values():
            label = f"landing: {macro.name} {pin.name} (line {pin.line}):"
            if not pin.signal:
                print(f"{label} skipped, USE {pin.use}")
                continue
            landing = found[macro.name][pin.name]
            if landing is None:
                missing.append(f"{macro.name} {pin.name}")
                print(f"{label} no landing, {METAL1} spans {_extent(pin.rectangles[METAL1])}")
            else:
                print(f"{label} {landing.text()}")

    # Summarise
    count = sum(len(pins) for pins in found.values())
    print(
        f"landing: {arguments.lef}: MACROs {len(macros)}, signal pins {count}, "
        f"with a landing {count - len(missing)}, without {len(missing)}"
    )
    if missing:
        print(f"landing: FAIL, no landing on {', '.join(missing)}")
        return 1
    print("landing: PASS")
    return 0


if __name__ == "__main__":
    sys.exit(main())
