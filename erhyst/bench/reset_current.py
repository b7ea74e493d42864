# TH22n supply current with RST high

import argparse
import dataclasses
import pathlib
import sys

from erhyst import catalog
from erhyst.bench.set_reset import TYPICAL, BenchError, subcircuits
from erhyst.characterise import ngspice
from erhyst.characterise.arcs import CharacteriseError

ROOT = pathlib.Path(__file__).resolve().parents[2]
DECK = ROOT / "benches" / "th22n_reset_current.spice"
GATE = "TH22n"
PORTS = ("A", "B", "RST", "Z", "VDD", "VSS")
INPUTS = ("A", "B")
FIELDS = ("corner", "options", "netlist", "instance", "sources", "measures", "stop")
TIMEOUT_S = 300

# block plan, in ns from the start of each block
VECTORS = ((0, 0), (0, 1), (1, 0), (1, 1))
BLOCK_NS = 12000
EDGE_NS = 0.05
AVERAGE_FROM_NS = 10000
AVERAGE_TO_NS = 11000
LOWER_NS = 11500
SETTLED = 0.02

# unit devices of the deck, 1 um wide
UNITS = {
    "unit_nmos_off": "NMOS off",
    "unit_pmos_off": "PMOS off",
    "unit_pmos_gate": "PMOS gate",
    "unit_nmos_gate": "NMOS gate",
}


@dataclasses.dataclass(frozen=True)
class Block:
    index: int
    vector: tuple
    z_before: int

    @property
    def start_ns(self):
        return self.index * BLOCK_NS

    @property
    def label(self):
        bits = " ".join(f"{pin}={value}" for pin, value in zip(INPUTS, self.vector))
        return f"{bits}, Z was {self.z_before}"


@dataclasses.dataclass
class Figures:
    cell: str
    currents: dict
    units: dict

    def largest(self):
        """The block with the largest current; the first such block where two are equal."""
        if not self.currents:
            raise BenchError(f"{self.cell}: no current was measured")
        return max(self.currents, key=lambda block: (self.currents[block], -block.index))

    def lines(self):
        lines = [f"{self.cell}: {block.label}: {self.currents[block] * 1e9:.3f} nA" for block in BLOCKS]
        worst = self.largest()
        lines.append(f"{self.cell}: largest {self.currents[worst] * 1e9:.3f} nA at {worst.label}")
        units = ", ".join(f"{label} {self.units[name] * 1e12:.2f} pA" for name, label in UNITS.items())
        lines.append(f"{self.cell}: per um of width at VDD: {units}")
        return lines


BLOCKS = tuple(Block(index, vector, 0) for index, vector in enumerate(VECTORS)) + tuple(
    Block(len(VECTORS) + index, vector, 1) for index, vector in enumerate(VECTORS))


# stimulus

def waves():
    """Input waveforms as (ns, level) corners: RST starts high, the data inputs low."""
    levels = {"A": [(0, 0)], "B": [(0, 0)], "RST": [(0, 1)]}

    def move(pin, value, time):
        if levels[pin][-1][1] == value:
            raise BenchError(f"the plan moves {pin} to {value} twice at {time} ns")
        levels[pin].append((time, 1 - value))
        levels[pin].append((round(time + EDGE_NS, 3), value))

    for block in BLOCKS:
        start = block.start_ns
        if block.z_before:
            # set Z through DATA, then assert RST
            move("RST", 0, start + 1)
            move("A", 1, start + 3)
            move("B", 1, start + 5)
            move("RST", 1, start + 8)
            for pin, value in zip(INPUTS, block.vector):
                if not value:
                    move(pin, 0, start + 10)
        else:
            for pin, value in zip(INPUTS, block.vector):
                if value:
                    move(pin, 1, start + 1)
        for pin, value in zip(INPUTS, block.vector):
            if value:
                move(pin, 0, start + LOWER_NS)
    return levels


def source_lines(levels):
    lines = []
    for pin in PORTS[:3]:
        points = " ".join(f"{time}n {'{vdd}' if value else 0}" for time, value in levels[pin])
        lines.append(f"v{pin.lower()} {pin.lower()} 0 PWL({points})")
    return lines


def measure_lines():
    lines = []
    for block in BLOCKS:
        start = block.start_ns
        lines.append(f".meas tran i{block.index} avg i(vvdd) from={start + AVERAGE_FROM_NS}n "
                     f"to={start + AVERAGE_TO_NS}n")
        lines.append(f".meas tran z{block.index} find v(z) at={start + AVERAGE_TO_NS}n")
        if block.z_before:
            lines.append(f".meas tran set{block.index} find v(z) at={start + 7}n")
    return lines


# netlist and deck

def th22n_cell(netlist):
    """The TH22n cell that netlist defines and its ports, checked against the catalog."""
    path = pathlib.Path(netlist)
    if not path.is_file():
        raise BenchError(f"{path}: netlist not found (run signoff extract)")
    found = subcircuits(path.read_text())
    if len(found) != 1:
        raise BenchError(f"{path}: a flat netlist with one subcircuit is expected, found {len(found)}")
    name, ports = found[0]
    cell = catalog.CELLS.get(name.lower())
    if cell is None or cell.gate.name != GATE:
        raise BenchError(f"{path}: subcircuit {name} is not a {GATE} cell of the catalog")
    if sorted(port.upper() for port in ports) != sorted(PORTS):
        raise BenchError(f"{path}: {name} has ports {' '.join(ports)}, the bench needs {' '.join(PORTS)}")
    return cell.name, ports


def deck_text(netlist, cell, ports, template=DECK):
    template = pathlib.Path(template)
    if not template.is_file():
        raise BenchError(f"{template}: deck not found")
    text = template.read_text()
    values = {
        "corner": "\n".join(ngspice.corner_lines(TYPICAL)),
        "options": "\n".join(ngspice.OPTIONS),
        "netlist": str(pathlib.Path(netlist).resolve()),
        "instance": f"xdut {' '.join(port.lower() for port in ports)} {cell}",
        "sources": "\n".join(source_lines(waves())),
        "measures": "\n".join(measure_lines()),
        "stop": f"{len(BLOCKS) * BLOCK_NS}n",
    }
    for name in FIELDS:
        token = f"@{name}@"
        if token not in text:
            raise BenchError(f"{template}: the deck has no {token}")
        text = text.replace(token, values[name])
    return text


def run(netlist, folder):
    cell, ports = th22n_cell(netlist)
    try:
        text, log = ngspice.execute(folder, deck_text(netlist, cell, ports), cell, timeout=TIMEOUT_S, home=True)
    except CharacteriseError as error:
        message = str(error)
        raise BenchError(message if message.startswith(f"{cell}:") else f"{cell}: {message}") from None
    return parse(text, cell, log)


# measurements

def parse(text, cell, log):
    values = {}
    for name, value in ngspice.MEASURE.findall(text):
        if not ngspice.NUMBER.fullmatch(value):
            raise BenchError(f"{cell}: measurement {name} cannot be parsed ({value!r}, log {log})")
        values[name] = float(value)
    if "run_complete = 1" not in text:
        raise BenchError(f"{cell}: ngspice stopped before the end of the run (log {log})")

    vdd = TYPICAL["vdd"]
    currents = {}
    for block in BLOCKS:
        names = [f"i{block.index}", f"z{block.index}"] + ([f"set{block.index}"] if block.z_before else [])
        for name in names:
            if name not in values:
                raise BenchError(f"{cell}: ngspice printed no measurement {name} (log {log})")

        # check that Z was set before the reset and is reset now
        if block.z_before and values[f"set{block.index}"] < (1 - SETTLED) * vdd:
            raise BenchError(f"{cell}: Z is {values[f'set{block.index}']:.3f} V after DATA in block {block.index}, "
                             f"where it should be {vdd:.1f} V (log {log})")
        if values[f"z{block.index}"] > SETTLED * vdd:
            raise BenchError(f"{cell}: Z is {values[f'z{block.index}']:.3f} V with RST high at {block.label} "
                             f"(log {log})")

        # Negate the current: a source that delivers current reads a negative i(vvdd).
        current = -values[f"i{block.index}"]
        if current <= 0:
            raise BenchError(f"{cell}: VDD takes in {-current:.4g} A at {block.label} instead of delivering it "
                             f"(log {log})")
        currents[block] = current

    # check the unit devices
    units = {}
    for name in UNITS:
        if name not in values:
            raise BenchError(f"{cell}: ngspice printed no measurement {name} (log {log})")
        units[name] = -values[name]
        if units[name] <= 0:
            raise BenchError(f"{cell}: {name} takes in {values[name]:.4g} A instead of delivering it (log {log})")
    return Figures(cell, currents, units)


# command line

def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="python3 -m erhyst.bench.reset_current",
        description="Current from VDD of TH22n cells at tt, 1.2 V, 25 C with RST high, for every A and B "
                    "and both values of Z before the reset.",
    )
    parser.add_argument("netlists", nargs="+", metavar="NETLIST", help="flat netlist of one TH22n cell")
    parser.add_argument("--out", default="build/bench", help="parent of the run folders")
    arguments = parser.parse_args(argv)

    errors = 0
    for netlist in arguments.netlists:
        try:
            cell, _ = th22n_cell(netlist)
            figures = run(netlist, pathlib.Path(arguments.out) / f"{cell}_reset_current")
        except BenchError as error:
            print(f"bench: error: {error}", file=sys.stderr, flush=True)
            errors += 1
            continue
        print("\n".join(figures.lines()), flush=True)
    return 2 if errors else 0


if __name__ == "__main__":
    sys.exit(main())
