# Side-state check: each delay and transition entry of a cell's Liberty against the slowest side state there
#
# A timing arc without a `when` condition holds for every side state that lets its pin move Z, so each
# entry must be that of the slowest such state at its own point of the grid. This bench simulates every
# side state of every data and RST arc at every grid point, with the characteriser's stimulus, on the
# extracted netlist, and judges each entry of cell_rise, cell_fall, rise_transition and fall_transition
# against the state with the longest delay at that point: its delay, and its output transition.

import dataclasses
import pathlib
import sys

from erhyst import catalog
from erhyst.bench.deck import BenchError, bench_context, bench_parser
from erhyst.characterise import arcs as arcs_module
from erhyst.characterise.arcs import CharacteriseError
from erhyst.characterise.run import measure_state
from erhyst.views import liberty

SHARE = 0.05
FLOOR_NS = 0.002
REPORT = "side_states.txt"
DEFAULT_LIBERTY = "views/lib/erhyst_{corner}.lib"


@dataclasses.dataclass(frozen=True)
class Entry:
    """One table entry against the slowest side state at its point; times in ns."""

    pin: str
    table: str
    slew: float
    load: float
    value: float
    simulated: float
    state: str

    @property
    def allowed(self):
        return max(SHARE * self.simulated, FLOOR_NS)

    @property
    def error(self):
        return self.value - self.simulated

    @property
    def off(self):
        return abs(self.error) > self.allowed

    def text(self):
        mark = "OFF" if self.off else "ok"
        share = f"{100 * self.error / abs(self.simulated):+.1f} %" if self.simulated else "no share of 0 ps"
        return (f"{mark:3} {self.pin:3} {self.table:15} slew {self.slew:g} ns load {self.load:g} pF: "
                f"table {self.value * 1000:.1f} ps, ngspice {self.simulated * 1000:.1f} ps ({self.state}), {share}")


def slowest_points(measured):
    """For each (direction, slew, load), the point and label of the side state with the longest delay.

    measured is a list of (label, points) for the side states of one arc.
    """
    found = {}
    for label, points in measured:
        for point in points:
            key = (point["direction"], point["slew"], point["load"])
            if key not in found or point["delay_ns"] > found[key][0]["delay_ns"]:
                found[key] = (point, label)
    return found


def tables_of(library, cell, path):
    """{(pin, table kind): {(slew, load): value}} of every combinational arc of cell in a parsed Liberty."""
    where = f"{path}: {cell.name}"
    try:
        output = liberty.output_pin(library, cell, path)
    except liberty.LibertyError as error:
        raise BenchError(str(error)) from None
    tables = {}
    for timing in output.find("timing"):
        if timing.attributes.get("timing_type") != "combinational":
            continue
        pin = timing.attributes.get("related_pin")
        if (pin, liberty.TABLES[0][0]) in tables:
            raise BenchError(f"{where}: two combinational arcs from {pin}")
        for kind, _, _ in liberty.TABLES:
            groups = timing.find(kind)
            if len(groups) != 1:
                raise BenchError(f"{where}: arc {pin} has {len(groups)} {kind} tables")
            try:
                tables[(pin, kind)] = liberty.table_points(groups[0], f"{where}: arc {pin} {kind}")
            except liberty.LibertyError as error:
                raise BenchError(str(error)) from None
    pins = sorted({pin for pin, _ in tables})
    if pins != sorted(cell.gate.pins):
        raise BenchError(f"{where}: combinational arcs from {pins}, pins are {list(cell.gate.pins)}")
    return tables


def compare(cell, tables, measured_by_pin):
    """Every entry of the tables against the slowest side state at its point.

    measured_by_pin maps each pin to the (label, points) of its side states.
    """
    grid = cell.grid
    entries = []
    for pin in cell.gate.pins:
        if pin not in measured_by_pin:
            raise BenchError(f"{cell.name}: no side state of {pin} was simulated")
        slowest = slowest_points(measured_by_pin[pin])
        for kind, direction, key in liberty.TABLES:
            table = tables[(pin, kind)]
            if sorted(table) != sorted((slew, load) for slew in grid.slews_ns for load in grid.loads_pf):
                raise BenchError(f"{cell.name}: arc {pin} {kind} is not indexed by the grid of X{cell.drive}")
            for (slew, load), value in sorted(table.items()):
                if (direction, slew, load) not in slowest:
                    raise BenchError(f"{cell.name}: arc {pin}: no {direction} edge simulated at slew {slew} ns "
                                     f"and load {load} pF")
                point, label = slowest[(direction, slew, load)]
                entries.append(Entry(pin, kind, slew, load, value, point[key], label))
    return entries


def worst(entries):
    """The entry furthest from its simulated value, relative to what it may differ by."""
    if not entries:
        raise BenchError("no table entry was compared")
    return max(entries, key=lambda entry: (abs(entry.error) / entry.allowed, entry.pin, entry.table,
                                           entry.slew, entry.load))


def simulate(cell, corner, netlist, folder, header):
    """(label, points) of every side state of every arc of cell, at every grid point."""
    measured = {}
    for pin, candidates in arcs_module.arcs(cell.gate).items():
        states = [measure_state(cell, corner, arc, pathlib.Path(folder) / f"{pin}_{index}", netlist, header)
                  for index, arc in enumerate(candidates)]
        measured[pin] = [(state["label"], state["points"]) for state in states]
    return measured


def run(cell_name, liberty_path, context):
    """Compare every entry of the cell's Liberty at the corner; writes every entry to the report file."""
    cell = catalog.cell(cell_name)
    if not context.corner:
        raise BenchError("no corner: SIGNOFF_CORNER is not set and no --corner was given")
    try:
        path = pathlib.Path(liberty_path.format(corner=context.corner))
    except (KeyError, AttributeError, IndexError, ValueError) as error:
        raise BenchError(f"Liberty path {liberty_path!r}: only {{corner}} may be filled in ({error!r})") from None
    try:
        library = liberty.read(path)
    except liberty.LibertyError as error:
        raise BenchError(str(error)) from None
    tables = tables_of(library, cell, path)
    corner = {"name": context.corner, "vdd": context.vdd}
    netlist = pathlib.Path(context.netlist)
    if not netlist.is_file():
        raise BenchError(f"{netlist}: netlist not found")
    measured = simulate(cell, corner, netlist.resolve(), context.out, context.header)
    entries = compare(cell, tables, measured)
    report = pathlib.Path(context.out) / REPORT
    report.write_text("\n".join(entry.text() for entry in entries) + "\n")
    return entries


def main(argv=None):
    parser = bench_parser("python3 -m erhyst.bench.side_states",
                          "Simulate every side state of every arc of one cell at every grid point and judge each "
                          "delay and transition entry of its Liberty against the slowest state there "
                          f"(within {SHARE:.0%} or {FLOOR_NS * 1000:g} ps).")
    parser.add_argument("--liberty", default=DEFAULT_LIBERTY, help="Liberty file; {corner} is the corner's name")
    arguments = parser.parse_args(argv)
    try:
        entries = run(arguments.cell, arguments.liberty, bench_context(arguments))
    except (BenchError, CharacteriseError, catalog.CatalogError) as error:
        print(f"side states: error: {error}", file=sys.stderr, flush=True)
        return 2
    off = [entry for entry in entries if entry.off]
    print(f"side states: {len(entries)} entries, {len(off)} past {SHARE:.0%} or {FLOOR_NS * 1000:g} ps; "
          f"worst: {worst(entries).text()}", flush=True)
    print(f"entries_off = {len(off)}", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
