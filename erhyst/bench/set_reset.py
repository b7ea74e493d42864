# TH22 set and reset bench

import argparse
import dataclasses
import pathlib
import sys

from erhyst import catalog
from erhyst.characterise import ngspice
from erhyst.characterise.arcs import CharacteriseError

ROOT = pathlib.Path(__file__).resolve().parents[2]
DECK = ROOT / "benches" / "th22_set_reset.spice"
TYPICAL = {"name": "typ_1p20V_25C", "process": "tt", "vdd": 1.2, "temp": 25}
GATE = "TH22"
PORTS = ("A", "B", "Z", "VDD", "VSS")
FIELDS = ("corner", "options", "netlist", "cell")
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


class BenchError(Exception):
    pass


@dataclasses.dataclass
class Figures:
    cell: str
    set_ps: float
    reset_ps: float
    energy_fj: float

    def text(self):
        return f"{self.cell}: set {self.set_ps:.1f} ps, reset {self.reset_ps:.1f} ps, energy {self.energy_fj:.1f} fJ"


# netlist

def subcircuits(text):
    """Name and ports of every .subckt in a SPICE netlist."""
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    found = []
    for line in lines:
        words = line.split()
        if words and words[0].lower() == ".subckt" and len(words) > 1:
            found.append((words[1], [word for word in words[2:] if "=" not in word]))
    return found


def th22_cell(netlist):
    """The TH22 cell that netlist defines, checked against the catalog and the bench's port order."""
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
    if tuple(port.upper() for port in ports) != PORTS:
        raise BenchError(f"{path}: {name} has ports {' '.join(ports)}, the bench needs {' '.join(PORTS)}")
    return cell.name


# deck and run

def deck_text(netlist, cell, template=DECK):
    template = pathlib.Path(template)
    if not template.is_file():
        raise BenchError(f"{template}: deck not found")
    text = template.read_text()
    values = {
        "corner": "\n".join(ngspice.corner_lines(TYPICAL)),
        "options": "\n".join(ngspice.OPTIONS),
        "netlist": str(pathlib.Path(netlist).resolve()),
        "cell": cell,
    }
    for name in FIELDS:
        token = f"@{name}@"
        if token not in text:
            raise BenchError(f"{template}: the deck has no {token}")
        text = text.replace(token, values[name])
    return text


def run(netlist, cell, folder):
    """Run the deck on one cell in its own folder, with the folder as HOME, and return its figures."""
    try:
        text, log = ngspice.execute(folder, deck_text(netlist, cell), cell, timeout=TIMEOUT_S, home=True)
    except CharacteriseError as error:
        message = str(error)
        raise BenchError(message if message.startswith(f"{cell}:") else f"{cell}: {message}") from None
    return parse(text, cell, log)


# measurements

def parse(text, cell, log):
    values = {}
    for name, value in ngspice.MEASURE.findall(text):
        if name not in MEASURED:
            continue
        if not ngspice.NUMBER.fullmatch(value):
            raise BenchError(f"{cell}: measurement {name} cannot be parsed ({value!r}, log {log})")
        values[name] = float(value)
    if "run_complete = 1" not in text:
        raise BenchError(f"{cell}: ngspice stopped before the end of the run (log {log})")
    for name in MEASURED:
        if name not in values:
            raise BenchError(f"{cell}: ngspice printed no measurement {name} (log {log})")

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
