# Bench netlists, deck templates and runs

import argparse
import dataclasses
import os
import pathlib
import sys

from erhyst import catalog, phases
from erhyst.characterise import ngspice
from erhyst.characterise.arcs import CharacteriseError
from erhyst.characterise.run import corners

TYPICAL = {"name": "typ_1p20V_25C", "process": "tt", "vdd": 1.2, "temp": 25}


class BenchError(Exception):
    pass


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


def gate_cell(netlist, gate, ports_needed=None):
    """The cell of gate that a flat netlist defines, and its ports in the netlist's order.

    ports_needed, where given, must be the netlist's ports in any order.
    """
    path = pathlib.Path(netlist)
    if not path.is_file():
        raise BenchError(f"{path}: netlist not found (run signoff extract)")
    found = subcircuits(path.read_text())
    if len(found) != 1:
        raise BenchError(f"{path}: a flat netlist with one subcircuit is expected, found {len(found)}")
    name, ports = found[0]
    cell = catalog.CELLS.get(name.lower())
    if cell is None or cell.gate.name != gate:
        raise BenchError(f"{path}: subcircuit {name} is not a {gate} cell of the catalog")
    if ports_needed and sorted(port.upper() for port in ports) != sorted(ports_needed):
        raise BenchError(f"{path}: {name} has ports {' '.join(ports)}, the bench needs {' '.join(ports_needed)}")
    return cell.name, ports


def bench_cell(cell_name, netlist, phase_folder):
    """The catalog cell, its phase sequence, and its ports in the order of the netlist that must define it."""
    cell = catalog.cell(cell_name)
    sequence = phases.read(pathlib.Path(phase_folder) / f"{cell.gate.key}.txt")
    name, ports = gate_cell(netlist, cell.gate.name, [*cell.gate.pins, catalog.OUTPUT_PIN, "VDD", "VSS"])
    if name != cell.name:
        raise BenchError(f"{netlist}: holds {name}, not {cell.name}")
    return cell, sequence, ports


def wrdata_columns(path, names, what, scale=None):
    """Scale column and named columns of an ngspice wrdata file written with one scale column.

    names are the vectors after the scale, whose name must be scale where given; returns the scale's
    values and {vector: values}.
    """
    path = pathlib.Path(path)
    if not path.is_file():
        raise BenchError(f"{path}: {what} file not found")
    rows = path.read_text().splitlines()
    if not rows:
        raise BenchError(f"{path}: empty {what} file")
    header = rows[0].split()
    if header[1:] != list(names) or (scale and header[0] != scale):
        raise BenchError(f"{path}:1: columns {' '.join(header)}, expected {scale or 'a scale and'} {' '.join(names)}")
    positions, columns = [], {name: [] for name in names}
    for number, row in enumerate(rows[1:], start=2):
        fields = row.split()
        if len(fields) != len(header):
            raise BenchError(f"{path}:{number}: {len(fields)} values, expected {len(header)}")
        try:
            values = [float(field) for field in fields]
        except ValueError:
            raise BenchError(f"{path}:{number}: cannot read {row.strip()!r}") from None
        positions.append(values[0])
        for name, value in zip(names, values[1:]):
            columns[name].append(value)
    return positions, columns


def fill(template, values):
    """The deck of template with each @field@ replaced by its value."""
    template = pathlib.Path(template)
    if not template.is_file():
        raise BenchError(f"{template}: deck not found")
    text = template.read_text()
    for name, value in values.items():
        token = f"@{name}@"
        if token not in text:
            raise BenchError(f"{template}: the deck has no {token}")
        text = text.replace(token, value)
    return text


def execute(folder, text, cell, timeout):
    """Run a deck for cell in folder, with the folder as HOME; returns ngspice's output and log."""
    try:
        return ngspice.execute(folder, text, cell, timeout=timeout, home=True)
    except CharacteriseError as error:
        message = str(error)
        raise BenchError(message if message.startswith(f"{cell}:") else f"{cell}: {message}") from None


def measures(text, cell, log, names):
    """Values of the named measurements in ngspice's output; each must be printed and parse."""
    values = {}
    for name, value in ngspice.MEASURE.findall(text):
        if name not in names:
            continue
        if not ngspice.NUMBER.fullmatch(value):
            raise BenchError(f"{cell}: measurement {name} cannot be parsed ({value!r}, log {log})")
        values[name] = float(value)
    if "run_complete = 1" not in text:
        raise BenchError(f"{cell}: ngspice stopped before the end of the run (log {log})")
    for name in names:
        if name not in values:
            raise BenchError(f"{cell}: ngspice printed no measurement {name} (log {log})")
    return values


@dataclasses.dataclass(frozen=True)
class Context:
    """Where a bench of one cell runs: corner name, model lines, VDD, netlist and run folder."""

    corner: str
    header: list
    vdd: float
    netlist: str
    out: str


def bench_parser(prog, description):
    """Command line of a bench of one cell, with the arguments of a run outside signoff."""
    parser = argparse.ArgumentParser(prog=prog, description=description + " Under signoff the corner, header, "
                                     "netlist and folder come from its SIGNOFF_ variables.")
    parser.add_argument("cell", metavar="CELL")
    parser.add_argument("--netlist", help="default: $SIGNOFF_NETLIST")
    parser.add_argument("--corner", help="corner of the limits file, for a run outside signoff")
    parser.add_argument("--limits", default="signoff/erhyst.limits.toml")
    parser.add_argument("--out", help="run folder; default: $SIGNOFF_DIR")
    return parser


def bench_context(arguments):
    """The run of a bench: under signoff from its SIGNOFF_ variables, else at a corner of the limits file."""
    if arguments.corner:
        corner = corners(arguments.limits, [arguments.corner])[0]
        if not arguments.netlist or not arguments.out:
            raise BenchError("--corner needs --netlist and --out")
        return Context(corner["name"], ngspice.corner_lines(corner), corner["vdd"], arguments.netlist, arguments.out)
    missing = [name for name in ("SIGNOFF_HEADER", "SIGNOFF_VDD") if not os.environ.get(name)]
    if missing:
        raise BenchError(f"{' and '.join(missing)} not set: run under signoff or give --corner")
    netlist = arguments.netlist or os.environ.get("SIGNOFF_NETLIST")
    out = arguments.out or os.environ.get("SIGNOFF_DIR")
    if not netlist or not out:
        raise BenchError("SIGNOFF_NETLIST and SIGNOFF_DIR are needed without --netlist and --out")
    return Context(os.environ.get("SIGNOFF_CORNER", ""), [f".include {os.environ['SIGNOFF_HEADER']}"],
                   float(os.environ["SIGNOFF_VDD"]), netlist, out)


def cell_command(prog, description, what, bench, lines, argv=None):
    """Command line of a bench of one cell: under signoff, or at a corner of the limits file outside it.

    bench(cell, netlist, folder, header_lines, vdd, phase_folder) returns the figures, lines(figures) their text.
    """
    parser = bench_parser(prog, description)
    parser.add_argument("--phases", default=str(phases.DEFAULT_FOLDER), help="folder of the phase files")
    arguments = parser.parse_args(argv)

    try:
        run = bench_context(arguments)
        found = bench(arguments.cell, run.netlist, run.out, run.header, run.vdd, arguments.phases)
    except (BenchError, phases.PhaseError, catalog.CatalogError) as error:
        print(f"{what}: error: {error}", file=sys.stderr, flush=True)
        return 2
    print("\n".join(lines(found)), flush=True)
    return 0
