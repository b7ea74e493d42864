# TH22n supply current with RST high

import argparse
import dataclasses
import pathlib
import sys

from erhyst.bench.deck import TYPICAL, BenchError, execute, fill, gate_cell, measures
from erhyst.characterise import ngspice

ROOT = pathlib.Path(__file__).resolve().parents[2]
DECK = ROOT / "benches" / "th22n_reset_current.spice"
GATE = "TH22n"
PORTS = ("A", "B", "RST", "Z", "VDD", "VSS")
INPUTS = ("A", "B")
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
    return gate_cell(netlist, GATE, PORTS)


def deck_text(netlist, cell, ports, template=DECK):
    return fill(template, {
        "corner": "\n".join(ngspice.corner_lines(TYPICAL)),
        "options": "\n".join(ngspice.OPTIONS),
        "netlist": str(pathlib.Path(netlist).resolve()),
        "instance": f"xdut {' '.join(port.lower() for port in ports)} {cell}",
        "sources": "\n".join(source_lines(waves())),
        "measures": "\n".join(measure_lines()),
        "stop": f"{len(BLOCKS) * BLOCK_NS}n",
    })


def run(netlist, parent):
    """Run the deck on one cell in its own folder under parent and return its figures."""
    cell, ports = th22n_cell(netlist)
    text, log = execute(pathlib.Path(parent) / f"{cell}_reset_current", deck_text(netlist, cell, ports), cell,
                        TIMEOUT_S)
    return parse(text, cell, log)


# measurements

def measured_names():
    names = list(UNITS)
    for block in BLOCKS:
        names += [f"i{block.index}", f"z{block.index}"] + ([f"set{block.index}"] if block.z_before else [])
    return names


def parse(text, cell, log):
    values = measures(text, cell, log, measured_names())

    vdd = TYPICAL["vdd"]
    currents = {}
    for block in BLOCKS:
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
            figures = run(netlist, arguments.out)
        except BenchError as error:
            print(f"bench: error: {error}", file=sys.stderr, flush=True)
            errors += 1
            continue
        print("\n".join(figures.lines()), flush=True)
    return 2 if errors else 0


if __name__ == "__main__":
    sys.exit(main())
