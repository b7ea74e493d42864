# TH22 set and reset bench

import argparse
import dataclasses
import pathlib
import sys

from erhyst.bench.deck import TYPICAL, BenchError, execute, fill, gate_cell, measures
from erhyst.characterise import ngspice

ROOT = pathlib.Path(__file__).resolve().parents[2]
DECK = ROOT / "benches" / "th22_set_reset.spice"
GATE = "TH22"
PORTS = ("A", "B", "Z", "VDD", "VSS")
TIMEOUT_S = 120

# Z level before each edge of the deck, as a fraction of VDD
LEVELS = {
    "z_null": ("NULL", 0),
    "z_a_high": ("A high, B low", 0),
    "z_data": ("DATA", 1),
    "z_b_high": ("A low, B high", 1),
    "z_end": ("NULL after the cycle", 0),
}
SETTLED = 0.02
DELAYS = ("set_delay", "reset_delay")
DELAY_LIMIT_S = 2e-9
MEASURED = (*DELAYS, "energy", *LEVELS)


@dataclasses.dataclass
class Figures:
    cell: str
    set_ps: float
    reset_ps: float
    energy_fj: float

    def text(self):
        return f"{self.cell}: set {self.set_ps:.1f} ps, reset {self.reset_ps:.1f} ps, energy {self.energy_fj:.1f} fJ"


# netlist and deck

def th22_cell(netlist):
    """The TH22 cell that netlist defines, checked against the catalog and the bench's port order."""
    name, ports = gate_cell(netlist, GATE)
    if tuple(port.upper() for port in ports) != PORTS:
        raise BenchError(f"{netlist}: {name} has ports {' '.join(ports)}, the bench needs {' '.join(PORTS)}")
    return name


def deck_text(netlist, cell, template=DECK):
    return fill(template, {
        "corner": "\n".join(ngspice.corner_lines(TYPICAL)),
        "options": "\n".join(ngspice.OPTIONS),
        "netlist": str(pathlib.Path(netlist).resolve()),
        "cell": cell,
    })


def run(netlist, cell, folder):
    """Run the deck on one cell in its own folder, with the folder as HOME, and return its figures."""
    text, log = execute(folder, deck_text(netlist, cell), cell, TIMEOUT_S)
    return parse(text, cell, log)


# measurements

def parse(text, cell, log):
    values = measures(text, cell, log, MEASURED)

    # check Z before each edge
    vdd = TYPICAL["vdd"]
    for name, (state, level) in LEVELS.items():
        if abs(values[name] - level * vdd) > SETTLED * vdd:
            raise BenchError(f"{cell}: Z is {values[name]:.3f} V at {state}, where it should be {level * vdd:.1f} V "
                             f"(log {log})")

    # check the delays and the energy
    for name in DELAYS:
        if not 0 < values[name] < DELAY_LIMIT_S:
            raise BenchError(f"{cell}: {name} is {values[name]:.4g} s, outside 0 to {DELAY_LIMIT_S:.0e} s "
                             f"(log {log})")
    if values["energy"] <= 0:
        raise BenchError(f"{cell}: the supply delivered {values['energy']:.4g} J over the cycle (log {log})")
    return Figures(cell, values["set_delay"] * 1e12, values["reset_delay"] * 1e12, values["energy"] * 1e15)


# command line

def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="python3 -m erhyst.bench.set_reset",
        description="Set and reset delay of B and NULL-DATA-NULL supply energy of TH22 cells at tt, 1.2 V, 25 C, "
                    "with 50 ps input edges and 10 fF on Z.",
    )
    parser.add_argument("netlists", nargs="+", metavar="NETLIST", help="flat netlist of one TH22 cell")
    parser.add_argument("--out", default="build/bench", help="parent of the run folders")
    arguments = parser.parse_args(argv)

    # check every netlist before the first run
    cells, errors = [], 0
    for netlist in arguments.netlists:
        try:
            cell = th22_cell(netlist)
            if cell in (name for name, _ in cells):
                raise BenchError(f"{netlist}: {cell} is given twice")
            cells.append((cell, netlist))
        except BenchError as error:
            print(f"bench: error: {error}", file=sys.stderr, flush=True)
            errors += 1
    if errors:
        return 2

    # run one cell at a time
    count = f"{len(cells)} cell" + ("s" if len(cells) > 1 else "")
    print(f"bench: {count} at {TYPICAL['name']}, run folders in {arguments.out}", flush=True)
    for cell, netlist in cells:
        try:
            figures = run(netlist, cell, pathlib.Path(arguments.out) / cell)
        except BenchError as error:
            print(f"bench: error: {error}", file=sys.stderr, flush=True)
            errors += 1
            continue
        print(figures.text(), flush=True)
    return 2 if errors else 0


if __name__ == "__main__":
    sys.exit(main())
