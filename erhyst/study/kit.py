# Kit compositions as SPICE top levels of extracted kit cells

import dataclasses
import itertools
import os
import pathlib
import re
import statistics
import sys

from erhyst import catalog
from erhyst.bench.deck import subcircuits
from erhyst.catalog import OUTPUT_PIN

ROOT = pathlib.Path(__file__).resolve().parents[2]
COMPOSITIONS = ROOT / "doc" / "kit" / "compositions.v"
EXTRACTED = ROOT / "build" / "extracted"
STDCELL = pathlib.Path("ihp-sg13g2", "libs.ref", "sg13g2_stdcell", "lef")
CELL_LEF = "sg13g2_stdcell.lef"
TECH_LEF = "sg13g2_tech.lef"
RAILS = ("VDD", "VSS")
NEXT_STATE = "N"

# Runs along the row are priced at the kit's horizontal routing layer and the stubs to the pins
# at its vertical one, each at its minimum width.
HORIZONTAL = "Metal1"
VERTICAL = "Metal2"


class KitError(Exception):
    pass


@dataclasses.dataclass
class Instance:
    cell: str
    name: str
    pins: dict


@dataclasses.dataclass
class Composition:
    gate: catalog.Gate
    module: str
    ports: tuple
    instances: list

    def nets(self):
        """Every net and the (instance, pin) pairs on it; the next state N is the gate's Z."""
        found = {}
        for instance in self.instances:
            for pin, net in instance.pins.items():
                found.setdefault(OUTPUT_PIN if net == NEXT_STATE else net, []).append((instance.name, pin))
        return found


@dataclasses.dataclass
class Macro:
    name: str
    width_um: float
    height_um: float
    pins: dict


@dataclasses.dataclass
class Wire:
    net: str
    horizontal_um: float
    vertical_um: float
    capacitance_ff: float


@dataclasses.dataclass
class Placement:
    order: tuple
    wires: list

    @property
    def capacitance_ff(self):
        return sum(wire.capacitance_ff for wire in self.wires)


# composition Verilog

STATEMENT = re.compile(r"[^;]*;|\s*endmodule", re.S)
HEADER = re.compile(r"\s*module\s+(\w+)\s*\((.*)\)\s*;\s*", re.S)
INSTANCE = re.compile(r"\s*(\w+)\s+(\w+)\s*\((.*)\)\s*;\s*", re.S)
CONNECTION = re.compile(r"\s*\.(\w+)\s*\(\s*(\w+)\s*\)\s*")


def _strip_comments(text):
    return re.sub(r"//[^\n]*", "", text)


def read_composition(gate_name, path=COMPOSITIONS):
    """The module GATE_kit of path: its ports and its kit cell instances."""
    gate = catalog.gate(gate_name)
    path = pathlib.Path(path)
    if not path.is_file():
        raise KitError(f"{path}: compositions file not found")
    module = f"{gate.key}_kit"
    text = _strip_comments(path.read_text())
    match = re.search(rf"\bmodule\s+{module}\b(.*?)\bendmodule\b", text, re.S)
    if match is None:
        raise KitError(f"{path}: no module {module}")
    body = f"module {module}{match.group(1)}"

    # header
    statements = [statement for statement in re.split(r"(?<=;)", body) if statement.strip()]
    header = HEADER.fullmatch(statements[0])
    if header is None:
        raise KitError(f"{path}: cannot read the header of {module}")
    ports = []
    for declaration in header.group(2).split(","):
        words = declaration.split()
        if words and words[0] in ("input", "output"):
            words = words[1:]
        if len(words) != 1 or not re.fullmatch(r"\w+", words[0]):
            raise KitError(f"{path}: {module} has a port list that cannot be read ({declaration.strip()!r})")
        ports.append(words[0])
    expected = [*gate.pins, OUTPUT_PIN, NEXT_STATE]
    if sorted(ports) != sorted(expected):
        raise KitError(f"{path}: {module} has ports {' '.join(ports)}, expected {' '.join(expected)}")

    # wires and instances
    instances = []
    for statement in statements[1:]:
        if re.fullmatch(r"\s*wire\s+[\w\s,]+;\s*", statement):
            continue
        match = INSTANCE.fullmatch(statement)
        if match is None or not match.group(1).startswith("sg13g2_"):
            raise KitError(f"{path}: {module}: cannot read {statement.strip()!r}")
        pins = {}
        for connection in match.group(3).split(","):
            pin = CONNECTION.fullmatch(connection)
            if pin is None:
                raise KitError(f"{path}: {module}: cannot read the connection {connection.strip()!r} "
                               f"of {match.group(2)}")
            pins[pin.group(1)] = pin.group(2)
        instances.append(Instance(match.group(1), match.group(2), pins))
    if not instances:
        raise KitError(f"{path}: {module} has no kit cell")
    return Composition(gate, module, tuple(ports), instances)


# kit LEF

def kit_folder():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise KitError("PDK_ROOT is not set")
    folder = pathlib.Path(root) / STDCELL
    if not folder.is_dir():
        raise KitError(f"{folder}: kit LEF folder not found")
    return folder


def _lef_statements(path):
    path = pathlib.Path(path)
    if not path.is_file():
        raise KitError(f"{path}: LEF file not found")
    for number, line in enumerate(path.read_text().splitlines(), 1):
        words = line.split("#", 1)[0].split()
        if words:
            yield number, words


def _number(text, where):
    try:
        return float(text)
    except ValueError:
        raise KitError(f"{where}: {text!r} is not a number") from None


def read_macros(path, names):
    """SIZE and the Metal1 rectangles of each signal pin of the named macros."""
    wanted, macros = set(names), {}
    macro = pin = layer = None
    for number, words in _lef_statements(path):
        where = f"{path}:{number}"
        if words[0] == "MACRO" and len(words) == 2:
            macro = Macro(words[1], 0.0, 0.0, {}) if words[1] in wanted else None
            pin = None
        elif macro is None:
            continue
        elif words[0] == "SIZE":
            if len(words) != 5 or words[2] != "BY":
                raise KitError(f"{where}: cannot read {' '.join(words)}")
            macro.width_um, macro.height_um = _number(words[1], where), _number(words[3], where)
        elif words[0] == "PIN" and len(words) == 2:
            pin = None if words[1] in RAILS else macro.pins.setdefault(words[1], [])
            layer = None
        elif words[0] == "LAYER":
            layer = words[1]
        elif words[0] == "RECT" and pin is not None and layer == HORIZONTAL:
            if len(words) != 6:
                raise KitError(f"{where}: cannot read {' '.join(words)}")
            pin.append(tuple(_number(word, where) for word in words[1:5]))
        elif words == ["END", macro.name]:
            macros[macro.name] = macro
            macro = None
    for name in sorted(wanted - set(macros)):
        raise KitError(f"{path}: no MACRO {name}")
    for found in macros.values():
        if found.width_um <= 0 or found.height_um <= 0:
            raise KitError(f"{path}: MACRO {found.name} has no SIZE")
        for name, rectangles in found.pins.items():
            if not rectangles:
                raise KitError(f"{path}: pin {name} of {found.name} has no {HORIZONTAL} shape")
    return macros


def layer_capacitance(path, layer):
    """Capacitance to substrate of a minimum-width wire of layer, in fF per um: area and both edges."""
    inside, values = False, {}
    for number, words in _lef_statements(path):
        where = f"{path}:{number}"
        if words[:2] == ["LAYER", layer]:
            inside = True
        elif inside and words[:2] == ["END", layer]:
            break
        elif inside and words[0] == "WIDTH" and len(words) == 3 and "width" not in values:
            values["width"] = _number(words[1], where)
        elif inside and words[:2] == ["CAPACITANCE", "CPERSQDIST"]:
            values["area"] = _number(words[2], where)
        elif inside and words[0] == "EDGECAPACITANCE":
            values["edge"] = _number(words[1], where)
    missing = [name for name in ("width", "area", "edge") if name not in values]
    if missing:
        raise KitError(f"{path}: layer {layer} has no {', '.join(missing)}")
    # LEF gives pF per square um and pF per um of edge
    return (values["area"] * values["width"] + 2 * values["edge"]) * 1000


# placement and wiring

def pin_point(rectangles):
    """Centre of a pin's largest rectangle, where a router would land on it."""
    left, bottom, right, top = max(rectangles, key=lambda box: (box[2] - box[0]) * (box[3] - box[1]))
    return (left + right) / 2, (bottom + top) / 2


def wires(composition, macros, order, per_um):
    """Wire of every net that joins pins of two or more kit cells, with the cells abutted in order.

    A net runs along the row at the median height of its pins and drops a stub to each pin.
    """
    cells = {instance.name: instance for instance in composition.instances}
    origin, x = {}, 0.0
    for name in order:
        origin[name] = x
        x += macros[cells[name].cell].width_um
    found = []
    for net, pins in sorted(composition.nets().items()):
        if len({name for name, _ in pins}) < 2:
            continue
        points = []
        for name, pin in pins:
            macro = macros[cells[name].cell]
            if pin not in macro.pins:
                raise KitError(f"{composition.module}: {cells[name].cell} has no pin {pin} in the kit LEF")
            px, py = pin_point(macro.pins[pin])
            points.append((origin[name] + px, py))
        xs, ys = [point[0] for point in points], [point[1] for point in points]
        track = statistics.median_low(ys)
        horizontal = max(xs) - min(xs)
        vertical = sum(abs(y - track) for y in ys)
        capacitance = horizontal * per_um[HORIZONTAL] + vertical * per_um[VERTICAL]
        found.append(Wire(net, horizontal, vertical, capacitance))
    return found


def place(composition, macros, per_um):
    """The order of the cells in one row with the least wiring capacitance; the first such order wins."""
    best = None
    for order in itertools.permutations(instance.name for instance in composition.instances):
        placement = Placement(order, wires(composition, macros, order, per_um))
        if best is None or placement.capacitance_ff < best.capacitance_ff - 1e-9:
            best = placement
    return best


def kit_layout(compositions, folder=None):
    """Macros of every kit cell used and the wire capacitance per um of both routing layers."""
    folder = pathlib.Path(folder) if folder else kit_folder()
    names = sorted({instance.cell for composition in compositions for instance in composition.instances})
    macros = read_macros(folder / CELL_LEF, names)
    per_um = {layer: layer_capacitance(folder / TECH_LEF, layer) for layer in (HORIZONTAL, VERTICAL)}
    return macros, per_um


# SPICE top level

def kit_ports(cell, extracted=EXTRACTED):
    """Ports of an extracted kit cell, in its netlist's order."""
    path = pathlib.Path(extracted) / f"{cell}.spice"
    if not path.is_file():
        raise KitError(f"{path}: netlist not found (run signoff extract on {cell})")
    found = subcircuits(path.read_text())
    if len(found) != 1 or found[0][0] != cell:
        names = " ".join(name for name, _ in found) or "none"
        raise KitError(f"{path}: one subcircuit {cell} expected, found {names}")
    return path, found[0][1]


def subcircuit_text(composition, wiring, name, extracted=EXTRACTED):
    """Top level of the composition with the bench's ports (pins, Z, VDD, VSS) and a grounded
    capacitor for each wire."""
    lines = [f"* {composition.module} of {COMPOSITIONS.name}, kit cells as extracted by signoff"]
    included = set()
    for instance in composition.instances:
        path, ports = kit_ports(instance.cell, extracted)
        if path not in included:
            lines.append(f".include {path.resolve()}")
            included.add(path)
    ports = [*composition.gate.pins, OUTPUT_PIN, *RAILS]
    lines.append(f".subckt {name} {' '.join(ports)}")
    for instance in composition.instances:
        _, cell_ports = kit_ports(instance.cell, extracted)
        nets = []
        for port in cell_ports:
            if port in RAILS:
                nets.append(port)
            elif port in instance.pins:
                net = instance.pins[port]
                nets.append(OUTPUT_PIN if net == NEXT_STATE else net)
            else:
                raise KitError(f"{composition.module}: pin {port} of {instance.name} ({instance.cell}) is not connected")
        unknown = set(instance.pins) - set(cell_ports)
        if unknown:
            raise KitError(f"{composition.module}: {instance.cell} has no pin {' '.join(sorted(unknown))}")
        lines.append(f"x{instance.name} {' '.join(nets)} {instance.cell}")
    for wire in wiring:
        lines.append(f"cwire_{wire.net} {wire.net} VSS {wire.capacitance_ff:.4f}f")
    lines.append(f".ends {name}")
    return "\n".join(lines) + "\n"


def area_um2(composition, macros):
    return sum(macros[instance.cell].width_um * macros[instance.cell].height_um for instance in composition.instances)


def used_cells(gates, path=COMPOSITIONS):
    return sorted({instance.cell for gate in gates for instance in read_composition(gate, path).instances})


# command line

def main(argv=None):
    gates = sys.argv[1:] if argv is None else argv
    if not gates:
        print("usage: python3 -m erhyst.study.kit GATE ... (prints the kit cells of their compositions)",
              file=sys.stderr)
        return 2
    try:
        print(" ".join(used_cells(gates)))
    except (KitError, catalog.CatalogError) as error:
        print(f"kit: error: {error}", file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main())
