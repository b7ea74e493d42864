# Bench netlists, deck templates and runs

import pathlib

from erhyst import catalog
from erhyst.characterise import ngspice
from erhyst.characterise.arcs import CharacteriseError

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
