# Side-state check of a cell's Liberty tables, on and between grid points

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
REPORTS = {False: "side_states.txt", True: "between_points.txt"}
DEFAULT_LIBERTY = "views/lib/erhyst_{corner}.lib"
DIRECTIONS = {"rise": "side", "fall": "fall_side"}
# Points off the middles, for X1; loads scale with the drive. Where a table bends, STA's reading is
# furthest off between its points, but not always at their middle.
OFF_MIDDLE_SLEWS_NS = (0.2, 0.75, 1.9)
OFF_MIDDLE_LOADS_PF = (0.010,)


@dataclasses.dataclass(frozen=True)
class Entry:
    """One table entry, or STA's reading between entries, against the slowest allowed side state; times in ns."""

    pin: str
    table: str
    slew: float
    load: float
    value: float
    simulated: float
    state: str
    when: str = ""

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
        arc = f"{self.pin}@{self.when}" if self.when else self.pin
        share = f"{100 * self.error / abs(self.simulated):+.1f} %" if self.simulated else "no share of 0 ps"
        return (f"{mark:3} {arc:12} {self.table:15} slew {self.slew:g} ns load {self.load:g} pF: "
                f"table {self.value * 1000:.1f} ps, ngspice {self.simulated * 1000:.1f} ps ({self.state}), {share}")


@dataclasses.dataclass
class Timing:
    """One combinational arc of the Liberty: its pin, its when ("" for none) and its tables by kind."""

    pin: str
    when: str
    tables: dict

    @property
    def name(self):
        return f"arc {self.pin}" + (f" when {self.when}" if self.when else "")


def middles(values):
    """The middle of each interval between neighbouring values."""
    return [round((low + high) / 2, 6) for low, high in zip(values, values[1:])]


def between_points(cell):
    """Slews and loads that the between bench simulates: the middle of each interval of the grid and the
    points off the middles. Their cross product lies between grid points in slew, in load or in both."""
    grid = cell.grid
    off_loads = [round(load * cell.drive, 6) for load in OFF_MIDDLE_LOADS_PF]
    for name, values, axis in (("slew", OFF_MIDDLE_SLEWS_NS, grid.slews_ns), ("load", off_loads, grid.loads_pf)):
        on = [value for value in values if value in axis or not axis[0] < value < axis[-1]]
        if on:
            raise BenchError(f"{cell.name}: off-middle {name} {on} is not between grid points {list(axis)}")
    slews = sorted(set(middles(grid.slews_ns)) | set(OFF_MIDDLE_SLEWS_NS))
    loads = sorted(set(middles(grid.loads_pf)) | set(off_loads))
    return slews, loads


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


def condition(when, gate, pin, where):
    """The values that a when of an arc from pin sets, as {input: 0 or 1}; only a product of inputs is read."""
    if not when:
        return {}
    values = {}
    for term in when.split("&"):
        term = term.strip()
        name = term[1:].strip() if term.startswith("!") else term
        if name not in gate.pins or name == pin or name in values:
            raise BenchError(f"{where}: cannot read when {when!r} of an arc from {pin} (term {term!r})")
        values[name] = 0 if term.startswith("!") else 1
    return values


def state_values(gate, pin, state, direction, where):
    """Every other input's value in a side state at the Z direction; a data arc has RST low."""
    side = state.get(DIRECTIONS[direction])
    if not isinstance(side, dict):
        raise BenchError(f"{where}: side state {state.get('label')} of {pin} has no {DIRECTIONS[direction]}")
    values = dict(side)
    if gate.reset and pin != catalog.RESET_PIN:
        values[catalog.RESET_PIN] = 0
    missing = [name for name in gate.pins if name != pin and name not in values]
    if missing:
        raise BenchError(f"{where}: side state {state.get('label')} of {pin} gives no value of {' '.join(missing)}")
    return values


def allows(wanted, values):
    return all(values[name] == value for name, value in wanted.items())


def tables_of(library, cell, path):
    """Every combinational arc of cell in a parsed Liberty, as Timing with its tables indexed by (slew, load)."""
    where = f"{path}: {cell.name}"
    try:
        output = liberty.output_pin(library, cell, path)
    except liberty.LibertyError as error:
        raise BenchError(str(error)) from None
    timings = []
    for timing in output.find("timing"):
        if timing.attributes.get("timing_type") != "combinational":
            continue
        found = Timing(timing.attributes.get("related_pin"), timing.attributes.get("when", ""), {})
        if any((other.pin, other.when) == (found.pin, found.when) for other in timings):
            raise BenchError(f"{where}: two combinational arcs from {found.pin}"
                             + (f" when {found.when}" if found.when else ""))
        for kind, _, _ in liberty.TABLES:
            groups = timing.find(kind)
            if len(groups) > 1:
                raise BenchError(f"{where}: {found.name} has {len(groups)} {kind} tables")
            if groups:
                try:
                    found.tables[kind] = liberty.table_points(groups[0], f"{where}: {found.name} {kind}")
                except liberty.LibertyError as error:
                    raise BenchError(str(error)) from None
        for delay, transition in (("cell_rise", "rise_transition"), ("cell_fall", "fall_transition")):
            if (delay in found.tables) != (transition in found.tables):
                raise BenchError(f"{where}: {found.name} has only one of {delay} and {transition}")
        if not found.tables:
            raise BenchError(f"{where}: {found.name} has no delay table")
        timings.append(found)
    pins = sorted({found.pin for found in timings})
    if pins != sorted(cell.gate.pins):
        raise BenchError(f"{where}: combinational arcs from {pins}, pins are {list(cell.gate.pins)}")
    for pin in pins:
        for kind, _, _ in liberty.TABLES:
            if not any(kind in found.tables for found in timings if found.pin == pin):
                raise BenchError(f"{where}: no {kind} table in the arcs from {pin}")
    return timings


def compare(cell, timings, measured_by_pin, between=False):
    """Every table against the slowest side state that its arc allows: at the grid points, or with between
    STA's bilinear reading at the between points (between_points).

    measured_by_pin maps each pin to its side states as the characteriser's measure_state gives them
    (label, side, fall_side and points).
    """
    grid = cell.grid
    on_grid = sorted((slew, load) for slew in grid.slews_ns for load in grid.loads_pf)
    if between:
        slews, loads = between_points(cell)
        wanted = [(slew, load) for slew in slews for load in loads]
    else:
        wanted = on_grid
    entries = []
    for pin in cell.gate.pins:
        if pin not in measured_by_pin:
            raise BenchError(f"{cell.name}: no side state of {pin} was simulated")
        states = measured_by_pin[pin]
        ours = [timing for timing in timings if timing.pin == pin]
        conditions = {timing.when: condition(timing.when, cell.gate, pin, cell.name) for timing in ours}
        values = {(index, direction): state_values(cell.gate, pin, state, direction, cell.name)
                  for index, state in enumerate(states) for direction in DIRECTIONS}
        for index, state in enumerate(states):
            for direction in DIRECTIONS:
                if not any(f"cell_{direction}" in timing.tables
                           and allows(conditions[timing.when], values[(index, direction)]) for timing in ours):
                    raise BenchError(f"{cell.name}: no arc from {pin} allows side state {state['label']} "
                                     f"at the Z {direction}")
        for timing in ours:
            for direction in DIRECTIONS:
                kinds = [(kind, key) for kind, table_direction, key in liberty.TABLES
                         if table_direction == direction and kind in timing.tables]
                if not kinds:
                    continue
                allowed = [(state["label"], state["points"]) for index, state in enumerate(states)
                           if allows(conditions[timing.when], values[(index, direction)])]
                if not allowed:
                    raise BenchError(f"{cell.name}: {timing.name} allows no simulated side state at the Z "
                                     f"{direction}")
                slowest = slowest_points(allowed)
                for kind, key in kinds:
                    table = timing.tables[kind]
                    if sorted(table) != on_grid:
                        raise BenchError(f"{cell.name}: {timing.name} {kind} is not indexed by the grid of "
                                         f"X{cell.drive}")
                    for slew, load in wanted:
                        if (direction, slew, load) not in slowest:
                            raise BenchError(f"{cell.name}: {timing.name}: no {direction} edge simulated at slew "
                                             f"{slew} ns and load {load} pF")
                        point, label = slowest[(direction, slew, load)]
                        if between:
                            try:
                                value = liberty.interpolate(table, slew, load, f"{cell.name}: {timing.name} {kind}")
                            except liberty.LibertyError as error:
                                raise BenchError(str(error)) from None
                        else:
                            value = table[(slew, load)]
                        entries.append(Entry(pin, kind, slew, load, value, point[key], label, timing.when))
    return entries


def worst(entries):
    """The entry furthest from its simulated value, relative to what it may differ by."""
    if not entries:
        raise BenchError("no table entry was compared")
    return max(entries, key=lambda entry: (abs(entry.error) / entry.allowed, entry.pin, entry.table,
                                           entry.slew, entry.load))


def simulate(cell, corner, netlist, folder, header, between=False):
    """Every side state of every arc of cell, at every grid point or with between at the between points."""
    points = between_points(cell) if between else None
    measured = {}
    for pin, candidates in arcs_module.arcs(cell.gate).items():
        measured[pin] = [measure_state(cell, corner, arc, pathlib.Path(folder) / f"{pin}_{index}", netlist, header,
                                       points) for index, arc in enumerate(candidates)]
    return measured


def run(cell_name, liberty_path, context, between=False):
    """Compare the cell's Liberty with its side states at the corner; writes every entry to the report file."""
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
    timings = tables_of(library, cell, path)
    corner = {"name": context.corner, "vdd": context.vdd}
    netlist = pathlib.Path(context.netlist)
    if not netlist.is_file():
        raise BenchError(f"{netlist}: netlist not found")
    measured = simulate(cell, corner, netlist.resolve(), context.out, context.header, between)
    entries = compare(cell, timings, measured, between)
    report = pathlib.Path(context.out) / REPORTS[between]
    report.write_text("\n".join(entry.text() for entry in entries) + "\n")
    return entries


def figures(entries, between):
    """The bench's figures: entries off at the grid points, or delays and transitions off between them."""
    off = [entry for entry in entries if entry.off]
    if not between:
        return {"entries_off": len(off)}
    return {"delays_off": sum(entry.table.startswith("cell_") for entry in off),
            "transitions_off": sum(entry.table.endswith("_transition") for entry in off)}


def main(argv=None):
    parser = bench_parser("python3 -m erhyst.bench.side_states",
                          "Simulate every side state of every arc of one cell and judge each delay and transition "
                          "table of its Liberty against the slowest state that its arc allows "
                          f"(within {SHARE:.0%} or {FLOOR_NS * 1000:g} ps), at every grid point.")
    parser.add_argument("--liberty", default=DEFAULT_LIBERTY, help="Liberty file; {corner} is the corner's name")
    parser.add_argument("--between", action="store_true",
                        help="judge STA's bilinear reading between grid points instead: at the middle of every "
                             "slew and load interval and at fixed points off the middles")
    arguments = parser.parse_args(argv)
    try:
        entries = run(arguments.cell, arguments.liberty, bench_context(arguments), arguments.between)
        found = worst(entries)
    except (BenchError, CharacteriseError, catalog.CatalogError) as error:
        print(f"side states: error: {error}", file=sys.stderr, flush=True)
        return 2
    off = [entry for entry in entries if entry.off]
    where = "between grid points" if arguments.between else "at grid points"
    print(f"side states {where}: {len(entries)} entries, {len(off)} past {SHARE:.0%} or {FLOOR_NS * 1000:g} ps; "
          f"worst: {found.text()}", flush=True)
    for name, value in figures(entries, arguments.between).items():
        print(f"{name} = {value}", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
