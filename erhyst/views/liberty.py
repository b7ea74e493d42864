# Liberty views from the characterisation results

import argparse
import dataclasses
import itertools
import json
import pathlib
import re
import sys

from erhyst import catalog
from erhyst.catalog import OUTPUT_PIN, RESET_PIN
from erhyst.characterise.run import corners, drawn_cells, slowest_states
from erhyst.characterise import pulse
from erhyst.characterise.arcs import CharacteriseError, forced_value, timing_sense
from erhyst.model import set_value

GENERATOR = "python3 -m erhyst.views.liberty"
STATE = "IQ"
TABLES = (("cell_rise", "rise", "delay_ns"), ("rise_transition", "rise", "transition_ns"),
          ("cell_fall", "fall", "delay_ns"), ("fall_transition", "fall", "transition_ns"))
PULSE_TABLES = (("rise_constraint", "high"), ("fall_constraint", "low"))


class LibertyError(Exception):
    pass


# read a Liberty file

@dataclasses.dataclass
class Group:
    kind: str
    args: list
    attributes: dict = dataclasses.field(default_factory=dict)
    groups: list = dataclasses.field(default_factory=list)

    def find(self, kind, name=None):
        return [group for group in self.groups if group.kind == kind and (name is None or group.args[:1] == [name])]


TOKEN = re.compile(r'\s+|/\*.*?\*/|//[^\n]*|\\\n|"(?:[^"\\]|\\.)*"|[(){};:,]|[^\s(){};:,"]+', re.DOTALL)


def _tokens(text, path):
    position = 0
    for match in TOKEN.finditer(text):
        if match.start() != position:
            break
        position = match.end()
        token = match.group(0)
        if token.isspace() or token.startswith(("/*", "//", "\\")):
            continue
        yield token, text.count("\n", 0, match.start()) + 1
    if position != len(text):
        raise LibertyError(f"{path}:{text.count(chr(10), 0, position) + 1}: cannot read the Liberty here")


def parse(text, path="liberty"):
    tokens = list(_tokens(text, path))
    index = 0

    def take(expected=None):
        nonlocal index
        if index >= len(tokens):
            raise LibertyError(f"{path}: the file ends inside a group")
        token, line = tokens[index]
        if expected is not None and token != expected:
            raise LibertyError(f"{path}:{line}: expected {expected!r}, found {token!r}")
        index += 1
        return token

    def peek():
        if index >= len(tokens):
            raise LibertyError(f"{path}: the file ends inside a group")
        return tokens[index][0]

    def value(token):
        return token[1:-1] if token.startswith('"') else token

    def arguments():
        args = []
        while peek() != ")":
            token = take()
            if token != ",":
                args.append(value(token))
        take(")")
        return args

    def body(group):
        while True:
            name = take()
            if name == "}":
                return group
            following = take()
            if following == ":":
                words = []
                while peek() != ";":
                    words.append(value(take()))
                take(";")
                group.attributes[name] = " ".join(words)
                continue
            if following != "(":
                raise LibertyError(f"{path}:{tokens[index - 1][1]}: unexpected {following!r} after {name}")
            args = arguments()
            if peek() == "{":
                take("{")
                group.groups.append(body(Group(name, args)))
            else:
                take(";")
                group.attributes[name] = args

    kind = take()
    take("(")
    args = arguments()
    take("{")
    library = body(Group(kind, args))
    if index != len(tokens):
        raise LibertyError(f"{path}:{tokens[index][1]}: text after the library group")
    return library


def read(path):
    path = pathlib.Path(path)
    if not path.is_file():
        raise LibertyError(f"{path}: Liberty file not found")
    return parse(path.read_text(), path)


def table_points(table, where):
    """Entries of a table indexed by input slew and load, as {(slew, load): value}."""
    attributes = table.attributes
    try:
        slews = [float(text) for text in attributes["index_1"][0].split(",")]
        loads = [float(text) for text in attributes["index_2"][0].split(",")]
        rows = [[float(text) for text in row.split(",")] for row in attributes["values"]]
    except (KeyError, ValueError, IndexError) as error:
        raise LibertyError(f"{where}: cannot read the table ({error})") from None
    if len(rows) != len(slews) or any(len(row) != len(loads) for row in rows):
        raise LibertyError(f"{where}: {len(rows)} rows for {len(slews)} slews, or a row without {len(loads)} loads")
    return {(slew, load): value for slew, row in zip(slews, rows) for load, value in zip(loads, row)}


def table_value(table, slew, load, where):
    """Entry of a delay table at an index point of input slew and load."""
    points = table_points(table, where)
    if (slew, load) not in points:
        raise LibertyError(f"{where}: no value at slew {slew} ns and load {load} pF")
    return points[(slew, load)]


def interpolate(points, slew, load, where):
    """STA's bilinear reading of a table, as {(slew, load): value}, at a point inside its index range."""
    slews = sorted({key[0] for key in points})
    loads = sorted({key[1] for key in points})
    if len(points) != len(slews) * len(loads) or len(slews) < 2 or len(loads) < 2:
        raise LibertyError(f"{where}: not a full table of two slews and two loads or more")

    def interval(values, value, name):
        if not values[0] <= value <= values[-1]:
            raise LibertyError(f"{where}: {name} {value} lies outside the index {values[0]} to {values[-1]}")
        low = max(index for index in range(len(values) - 1) if values[index] <= value)
        return values[low], values[low + 1], (value - values[low]) / (values[low + 1] - values[low])

    slew_low, slew_high, across = interval(slews, slew, "slew")
    load_low, load_high, up = interval(loads, load, "load")
    low = points[(slew_low, load_low)] * (1 - up) + points[(slew_low, load_high)] * up
    high = points[(slew_high, load_low)] * (1 - up) + points[(slew_high, load_high)] * up
    return low * (1 - across) + high * across


def output_pin(library, cell, path):
    """The group of pin Z of one cell in a parsed Liberty."""
    where = f"{path}: {cell.name}"
    found = library.find("cell", cell.name)
    if len(found) != 1:
        raise LibertyError(f"{where}: the Liberty has {len(found)} such cells")
    outputs = found[0].find("pin", OUTPUT_PIN)
    if len(outputs) != 1:
        raise LibertyError(f"{where}: no pin {OUTPUT_PIN}")
    return outputs[0]


def arc_tables(output, pin, kind, where):
    """Tables of one kind in every combinational arc from pin to the output, as (when, table group).

    when is None for an arc without a condition. An arc without timing_type is combinational, as in
    the kit's Liberty.
    """
    found = []
    for timing in output.find("timing"):
        if timing.attributes.get("related_pin") != pin:
            continue
        if timing.attributes.get("timing_type", "combinational") != "combinational":
            continue
        found += [(timing.attributes.get("when"), table) for table in timing.find(kind)]
    if not found:
        raise LibertyError(f"{where}: no {kind} table in the arcs from {pin}")
    return found


def worst_value(output, pin, kind, slew, load, where):
    """Largest entry of one table kind over the arcs from pin at a grid point, as STA takes of arcs that
    differ only in their when."""
    return max(table_value(table, slew, load, f"{where}: arc {pin} {kind}" + (f" when {when}" if when else ""))
               for when, table in arc_tables(output, pin, kind, where))


def nominal_delays(library, cell, path):
    """Rise and fall delay from each input at the grid's nominal point, the largest over its arcs, in ns."""
    where = f"{path}: {cell.name}"
    output = output_pin(library, cell, path)
    slew, load = cell.grid.nominal
    pins = sorted({timing.attributes.get("related_pin") for timing in output.find("timing")})
    if pins != sorted(cell.gate.pins):
        raise LibertyError(f"{where}: arcs from {pins}, pins are {list(cell.gate.pins)}")
    return {pin: tuple(worst_value(output, pin, kind, slew, load, where) for kind in ("cell_rise", "cell_fall"))
            for pin in cell.gate.pins}


def cell_group(text, name, path="liberty"):
    """The group of one cell, cut out of the Liberty text and parsed alone, because a kit's file is large."""
    match = re.search(rf'\bcell\s*\(\s*"?{re.escape(name)}"?\s*\)\s*\{{', text)
    if not match:
        raise LibertyError(f"{path}: no cell {name}")
    depth, index = 1, match.end()
    while depth:
        if index >= len(text):
            raise LibertyError(f"{path}: the group of cell {name} does not close")
        depth += {"{": 1, "}": -1}.get(text[index], 0)
        index += 1
    return parse(f"library (cut) {{\n{text[match.start():index]}\n}}\n", path).groups[0]


# write a Liberty file

def number(value):
    return f"{value:.6g}"


def lef_areas(path):
    path = pathlib.Path(path)
    if not path.is_file():
        raise LibertyError(f"{path}: LEF not found")
    areas, current = {}, None
    for line in path.read_text().splitlines():
        words = line.split()
        if words[:1] == ["MACRO"] and len(words) == 2:
            current = words[1]
        elif words[:1] == ["SIZE"] and current:
            match = re.fullmatch(r"SIZE ([0-9.]+) BY ([0-9.]+) ;", line.strip())
            if not match:
                raise LibertyError(f"{path}: cannot read the SIZE of {current}: {line.strip()}")
            areas[current] = round(float(match.group(1)) * float(match.group(2)), 6)
    return areas


def read_results(folder, corner_name, names):
    records = []
    for name in names:
        path = pathlib.Path(folder) / corner_name / f"{name}.json"
        if not path.is_file():
            raise LibertyError(f"{path}: no characterisation of {name} at {corner_name}")
        try:
            record = json.loads(path.read_text())
        except json.JSONDecodeError as error:
            raise LibertyError(f"{path}: cannot read ({error})") from None
        if record.get("cell") != name or record.get("corner", {}).get("name") != corner_name:
            raise LibertyError(f"{path}: holds {record.get('cell')} at {record.get('corner', {}).get('name')}")
        records.append(record)
    return records


def table(points, direction, key, grid, where):
    """Values of one table, rows by input slew and columns by load, from the grid points."""
    found = {(point["slew"], point["load"]): point[key] for point in points if point["direction"] == direction}
    rows = []
    for slew in grid.slews_ns:
        row = []
        for load in grid.loads_pf:
            if (slew, load) not in found:
                raise LibertyError(f"{where}: no {direction} {key} at slew {slew} ns and load {load} pF")
            row.append(number(found[(slew, load)]))
        rows.append(row)
    return rows


def table_lines(kind, template, grid, rows, indent):
    pad = " " * indent
    lines = [
        f"{pad}{kind} ({template}) {{",
        f'{pad}  index_1 ("{", ".join(number(value) for value in grid.slews_ns)}");',
        f'{pad}  index_2 ("{", ".join(number(value) for value in grid.loads_pf)}");',
        f"{pad}  values ( \\",
    ]
    for index, row in enumerate(rows):
        end = ", \\" if index < len(rows) - 1 else " \\"
        lines.append(f'{pad}    "{", ".join(row)}"{end}')
    lines += [f"{pad}  );", f"{pad}}}"]
    return lines


def pulse_lines(cell, records, pin, where):
    """min_pulse_width of one input: the shortest high and low pulse at the nominal slew, by output load."""
    senses = [sense for sense in pulse.SENSES if (pin, sense) in pulse.cases(cell.gate)]
    if not senses:
        return []
    slew = cell.grid.nominal[0]
    loads = pulse.loads(cell.grid)
    lines = ["      timing () {", f'        related_pin : "{pin}";', "        timing_type : min_pulse_width;"]
    for kind, sense in PULSE_TABLES:
        if sense not in senses:
            continue
        try:
            row = [number(pulse.widest(records, pin, sense, load)["width_ns"]) for load in loads]
        except CharacteriseError as error:
            raise LibertyError(f"{where}: {error}") from None
        lines += [f"        {kind} (erhyst_pulse_x{cell.drive}) {{", f'          index_1 ("{number(slew)}");',
                  f'          index_2 ("{", ".join(number(load) for load in loads)}");',
                  f'          values ("{", ".join(row)}");', "        }"]
    lines.append("      }")
    return lines


def arc_when(gate, pin, side, where):
    """Condition of an arc from pin: every other input at its value in the side state, RST low under a data arc."""
    terms = []
    for name in gate.pins:
        if name == pin:
            continue
        if name == RESET_PIN:
            value = 0
        elif name in side:
            value = side[name]
        else:
            raise LibertyError(f"{where}: a side state of {pin} gives no value of {name}")
        if value not in (0, 1):
            raise LibertyError(f"{where}: a side state of {pin} gives {name} the value {value!r}")
        terms.append(name if value else f"!{name}")
    return "&".join(terms)


def timing_arcs(gate, arc, where):
    """Timing groups of the arcs from one pin, as (when, Z directions, points).

    Where each Z direction of the pin comes from one side state, one group without a when holds both.
    Otherwise each side state has a group of its own with the state as its when, holding the tables of
    each Z direction that the state moves, so that no table mixes side states. Runs of one state (the
    RST release, once before each hold state) give each point its longest delay.
    """
    pin = arc.get("pin")
    states = arc.get("states")
    if not states:
        raise LibertyError(f"{where}: the arc from {pin} has no side states")
    by_direction = {}
    for direction, key in (("rise", "side"), ("fall", "fall_side")):
        found = {}
        for state in states:
            if not isinstance(state.get(key), dict):
                raise LibertyError(f"{where}: a side state of {pin} has no {key}")
            found.setdefault(tuple(sorted(state[key].items())), []).append(state)
        by_direction[direction] = found
    if all(len(found) == 1 for found in by_direction.values()):
        return [(None, ("rise", "fall"), arc["points"])]
    groups = {}
    for direction, found in by_direction.items():
        for side, members in sorted(found.items()):
            try:
                merged = slowest_states([{**member, "pin": pin, "sense": arc.get("sense")} for member in members])
            except CharacteriseError as error:
                raise LibertyError(f"{where}: {error}") from None
            directions, points = groups.setdefault(arc_when(gate, pin, dict(side), where), ([], []))
            directions.append(direction)
            points += [point for point in merged["points"] if point["direction"] == direction]
    return [(when, tuple(directions), points) for when, (directions, points) in groups.items()]


def statetable_lines(gate):
    """Statetable over the data inputs, with RST low in each row and one row of RST high."""
    rows = []
    for bits in itertools.product((0, 1), repeat=len(gate.inputs)):
        values = dict(zip(gate.inputs, bits))
        next_state = "H" if set_value(gate, values) else ("N" if any(bits) else "L")
        levels = ["H" if bit else "L" for bit in bits] + (["L"] if gate.reset else [])
        rows.append(f"{' '.join(levels)} : - : {next_state}")
    if gate.reset:
        rows.append(f"{' '.join(['-'] * len(gate.inputs))} H : - : {'H' if forced_value(gate) else 'L'}")
    lines = [f'    statetable ("{" ".join(gate.pins)}", "{STATE}") {{']
    for index, row in enumerate(rows):
        head = '      table : "' if index == 0 else "               "
        tail = ' ,\\' if index < len(rows) - 1 else '";'
        lines.append(f"{head}{row}{tail}")
    lines.append("    }")
    return lines


def cell_lines(record, area):
    cell = catalog.cell(record["cell"])
    gate, grid = cell.gate, cell.grid
    where = f"{cell.name} at {record['corner']['name']}"
    arcs = {arc["pin"]: arc for arc in record["arcs"]}
    if sorted(arcs) != sorted(gate.pins):
        raise LibertyError(f"{where}: arcs of {sorted(arcs)}, pins are {list(gate.pins)}")
    leakage = record["leakage"]
    if len(leakage) < 3:
        raise LibertyError(f"{where}: leakage in {len(leakage)} states, at least 3 are needed")

    # A resizer may swap cells of one footprint: change the drive, never the style.
    lines = [f"  cell ({cell.name}) {{", f"    area : {number(area)};",
             f'    cell_footprint : "{gate.key}_{cell.style}";',
             f"    cell_leakage_power : {number(sum(s['power_pw'] for s in leakage) / len(leakage))};"]
    for state in leakage:
        lines += ["    leakage_power () {", f"      value : {number(state['power_pw'])};",
                  f'      when : "{state["when"]}";', "    }"]
    lines += statetable_lines(gate)
    lines += [f"    pin ({STATE}) {{", '      direction : "internal";', f'      internal_node : "{STATE}";', "    }"]

    # output pin with its arcs and internal energy
    lines += [f"    pin ({OUTPUT_PIN}) {{", '      direction : "output";', f'      state_function : "{STATE}";',
              f"      min_capacitance : {number(grid.loads_pf[0])};",
              f"      max_capacitance : {number(grid.loads_pf[-1])};"]
    template = f"erhyst_delay_x{cell.drive}"
    for pin in gate.pins:
        for when, directions, points in timing_arcs(gate, arcs[pin], where):
            lines += ["      timing () {", f'        related_pin : "{pin}";']
            if when:
                lines.append(f'        when : "{when}";')
            lines += [f"        timing_sense : {timing_sense(gate, pin)};", "        timing_type : combinational;"]
            for kind, direction, key in TABLES:
                if direction in directions:
                    lines += table_lines(kind, template, grid, table(points, direction, key, grid, where), 8)
            lines.append("      }")
    for pin in gate.pins:
        points = arcs[pin]["points"]
        lines += ["      internal_power () {", f'        related_pin : "{pin}";']
        for kind, direction in (("rise_power", "rise"), ("fall_power", "fall")):
            rows = table(points, direction, "energy_pj", grid, where)
            lines += table_lines(kind, f"erhyst_energy_x{cell.drive}", grid, rows, 8)
        lines.append("      }")
    lines.append("    }")

    # input pins: capacitance at the nominal point
    slew, load = grid.nominal
    for pin in gate.pins:
        # Read a negative-unate pin's rise at the Z fall, since points are keyed by the Z direction.
        flip = {"rise": "fall", "fall": "rise"} if timing_sense(gate, pin) == "negative_unate" else {}
        at = {flip.get(point["direction"], point["direction"]): point["capacitance_pf"]
              for point in arcs[pin]["points"] if point["slew"] == slew and point["load"] == load}
        if set(at) != {"rise", "fall"}:
            raise LibertyError(f"{where}: no input charge of {pin} at the nominal point")
        lines += [f"    pin ({pin}) {{", '      direction : "input";',
                  f"      capacitance : {number((at['rise'] + at['fall']) / 2)};",
                  f"      rise_capacitance : {number(at['rise'])};", f"      fall_capacitance : {number(at['fall'])};",
                  f"      max_transition : {number(grid.slews_ns[-1])};"]
        lines += pulse_lines(cell, record.get("pulses", []), pin, where)
        lines.append("    }")
    lines.append("  }")
    return lines


def library_text(corner, records, areas):
    name = f"erhyst_{corner['name']}"
    lines = [
        f"/* Erhyst cells at {corner['name']} ({corner['process']}, {corner['vdd']} V, {corner['temp']} C).",
        f"   Generated by {GENERATOR} from the results of python3 -m erhyst.characterise; do not edit. */",
        f"library ({name}) {{",
        "  delay_model : table_lookup;",
        "  capacitive_load_unit (1,pf);",
        '  current_unit : "1uA";',
        '  leakage_power_unit : "1pW";',
        '  pulling_resistance_unit : "1kohm";',
        '  time_unit : "1ns";',
        '  voltage_unit : "1V";',
        "  default_cell_leakage_power : 0;",
        "  default_fanout_load : 1;",
        "  default_output_pin_cap : 0;",
        "  input_threshold_pct_fall : 50;",
        "  input_threshold_pct_rise : 50;",
        "  output_threshold_pct_fall : 50;",
        "  output_threshold_pct_rise : 50;",
        "  slew_derate_from_library : 1;",
        "  slew_lower_threshold_pct_fall : 20;",
        "  slew_lower_threshold_pct_rise : 20;",
        "  slew_upper_threshold_pct_fall : 80;",
        "  slew_upper_threshold_pct_rise : 80;",
        "  nom_process : 1;",
        f"  nom_temperature : {number(corner['temp'])};",
        f"  nom_voltage : {number(corner['vdd'])};",
        f"  operating_conditions ({name}) {{",
        "    process : 1;",
        f"    temperature : {number(corner['temp'])};",
        f"    voltage : {number(corner['vdd'])};",
        "  }",
        f"  default_operating_conditions : {name};",
    ]
    for drive in sorted({catalog.cell(record["cell"]).drive for record in records}):
        grid = catalog.GRIDS[drive]
        indices = [f'    index_1 ("{", ".join(number(value) for value in grid.slews_ns)}");',
                   f'    index_2 ("{", ".join(number(value) for value in grid.loads_pf)}");']
        lines += [f"  lu_table_template (erhyst_delay_x{drive}) {{", "    variable_1 : input_net_transition;",
                  "    variable_2 : total_output_net_capacitance;", *indices, "  }",
                  f"  power_lut_template (erhyst_energy_x{drive}) {{", "    variable_1 : input_transition_time;",
                  "    variable_2 : total_output_net_capacitance;", *indices, "  }",
                  f"  lu_table_template (erhyst_pulse_x{drive}) {{", "    variable_1 : constrained_pin_transition;",
                  "    variable_2 : related_out_total_output_net_capacitance;",
                  f'    index_1 ("{number(grid.nominal[0])}");',
                  f'    index_2 ("{", ".join(number(load) for load in pulse.loads(grid))}");', "  }"]
    for record in records:
        if record["cell"] not in areas:
            raise LibertyError(f"{record['cell']}: no MACRO in the LEF, so its area is unknown")
        lines += cell_lines(record, areas[record["cell"]])
    lines.append("}")
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(prog=GENERATOR, description="Write the Liberty view of each corner.")
    parser.add_argument("cells", nargs="*", metavar="CELL", help="default: every drawn cell")
    parser.add_argument("--corners", nargs="+", metavar="CORNER", help="default: every corner of the limits file")
    parser.add_argument("--limits", default="signoff/erhyst.limits.toml")
    parser.add_argument("--results", default="build/characterise")
    parser.add_argument("--lef", default="views/lef/erhyst.lef")
    parser.add_argument("--out", default="build/lib")
    arguments = parser.parse_args(argv)

    names = arguments.cells or drawn_cells()
    try:
        corner_names = [corner["name"] for corner in corners(arguments.limits, arguments.corners)]
        areas = lef_areas(arguments.lef)
        out = pathlib.Path(arguments.out)
        out.mkdir(parents=True, exist_ok=True)
        for corner_name in corner_names:
            records = read_results(arguments.results, corner_name, names)
            path = out / f"erhyst_{corner_name}.lib"
            path.write_text(library_text(records[0]["corner"], records, areas))
            print(f"liberty: wrote {path} ({len(records)} cells)", flush=True)
    except (LibertyError, CharacteriseError, catalog.CatalogError, KeyError) as error:
        print(f"liberty: error: {error}", file=sys.stderr, flush=True)
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main())
