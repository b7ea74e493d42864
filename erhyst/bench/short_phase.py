# Phase sequence at short phases against the shortest phase found by bisection

import argparse
import dataclasses
import pathlib
import sys
import tomllib

from erhyst import catalog
from erhyst.bench.deck import BenchError, gate_cell
from erhyst.characterise import ngspice, pulse
from erhyst.characterise.arcs import SLEW_HIGH, SLEW_LOW, CharacteriseError
from erhyst.characterise.run import corners
from erhyst.model import next_z

KEYS = {"cell": str, "corner": str, "load_pf": float, "edge_ps": int, "phases": list, "short_ps": int,
        "margin": float, "lost": str}
LEAD_PS = 3000
TAIL_PS = 3000
MAX_STEP_PS = 20
TIMEOUT_S = 300


@dataclasses.dataclass(frozen=True)
class ShortPhaseCase:
    path: pathlib.Path
    cell: str
    corner: str
    load_pf: float
    edge_ps: int
    phases: tuple
    short_ps: int
    margin: float
    lost: str

    @property
    def gate(self):
        return catalog.cell(self.cell).gate

    def values(self, index):
        high = self.phases[index]
        return {pin: int(pin in high) for pin in self.gate.pins}


def read_case(path):
    """A case file: the cell, corner, load, input edge, phases (inputs high in each) and what must be lost."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise BenchError(f"{path}: case not found")
    try:
        data = tomllib.loads(path.read_text())
    except tomllib.TOMLDecodeError as error:
        raise BenchError(f"{path}: cannot read ({error})") from None
    unknown = sorted(set(data) - set(KEYS))
    missing = sorted(set(KEYS) - set(data))
    if unknown or missing:
        raise BenchError(f"{path}: unknown keys {unknown}, missing keys {missing}")
    for key, kind in KEYS.items():
        value = data[key]
        if kind is float and isinstance(value, int) and not isinstance(value, bool):
            value = data[key] = float(value)
        if not isinstance(value, kind) or isinstance(value, bool):
            raise BenchError(f"{path}: {key} must be a {kind.__name__}, not {value!r}")
    try:
        gate = catalog.cell(data["cell"]).gate
    except catalog.CatalogError as error:
        raise BenchError(f"{path}: {error}") from None
    if gate.reset:
        raise BenchError(f"{path}: {data['cell']} has {catalog.RESET_PIN}; this bench drives data inputs only")
    phases = tuple(data["phases"])
    if len(phases) < 3 or phases[0] != "":
        raise BenchError(f"{path}: phases must start at NULL (\"\") and hold at least two more")
    for index, phase in enumerate(phases):
        if not isinstance(phase, str) or any(pin not in gate.inputs for pin in phase) or len(set(phase)) != len(phase):
            raise BenchError(f"{path}: phase {index} is {phase!r}, not a set of the inputs {''.join(gate.inputs)}")
        if index and len(set(phase) ^ set(phases[index - 1])) != 1:
            raise BenchError(f"{path}: phase {index} ({phase!r}) is not one input away from the one before")
    if data["lost"] not in ("null", "data"):
        raise BenchError(f"{path}: lost must be null or data, not {data['lost']!r}")
    if data["load_pf"] <= 0 or data["edge_ps"] <= 0 or data["short_ps"] <= 0 or data["margin"] <= 0:
        raise BenchError(f"{path}: load_pf, edge_ps, short_ps and margin must be positive")
    return ShortPhaseCase(path, data["cell"], data["corner"], data["load_pf"], data["edge_ps"], phases,
                          data["short_ps"], data["margin"], data["lost"])


def expected_z(case):
    z, found = 0, []
    for index in range(len(case.phases)):
        z = next_z(case.gate, case.values(index), z)
        found.append(z)
    return found


def pulse_cases(case):
    """The pulse of each step that moves Z, from the phase before it, holding where the step back keeps Z."""
    gate = case.gate
    found = []
    levels = expected_z(case)
    for index in range(1, len(case.phases)):
        before, after = case.values(index - 1), case.values(index)
        if levels[index] == levels[index - 1]:
            continue
        pin = next(name for name in gate.pins if before[name] != after[name])
        side = tuple((name, before[name]) for name in gate.pins if name != pin)
        end = levels[index]
        entry = pulse.Case(pin, "high" if after[pin] else "low", side, levels[index - 1],
                           next_z(gate, before, end) == end)
        if entry not in found:
            found.append(entry)
    if not found:
        raise BenchError(f"{case.path}: no step of the phases moves Z")
    return found


def sequence_deck(case, corner, netlist, phase_ps):
    """One transient of the phases, each phase_ps long after a settled NULL."""
    vdd = corner["vdd"]
    gate = case.gate
    waves = {pin: [(0, 0)] for pin in gate.pins}
    starts = [0]
    time = LEAD_PS
    for index in range(1, len(case.phases)):
        before, after = case.values(index - 1), case.values(index)
        for pin in gate.pins:
            if before[pin] != after[pin]:
                waves[pin] += [(time - case.edge_ps / 2, before[pin]), (time + case.edge_ps / 2, after[pin])]
        starts.append(time)
        time += phase_ps
    ends = starts[1:] + [time]
    lines = [f"* {case.cell} through {len(case.phases)} phases of {phase_ps:.1f} ps from {case.path.name}",
             *ngspice.corner_lines(corner), *ngspice.OPTIONS, f".include {netlist}", "",
             f"xdut {' '.join(pin.lower() for pin in gate.pins)} z vdd vss {case.cell}",
             "vvdd vdd 0 {vdd}", "vvss vss 0 0", f"cload z 0 {case.load_pf}p"]
    for pin, points in waves.items():
        lines.append(f"v{pin.lower()} {pin.lower()} 0 {ngspice.pwl(points, vdd)}")
    lines += ["", ".control", f"tran 1p {time + TAIL_PS:.3f}p 0 {MAX_STEP_PS}p", "echo load_index = 0"]
    levels = expected_z(case)
    for index in range(1, len(case.phases)):
        # Z may reach its rail after the next phase has begun, until that phase has had its own delay
        until = ends[index + 1] if index + 1 < len(case.phases) else time + TAIL_PS
        extreme = "max" if levels[index] else "min"
        lines += [f"meas tran p{index}_extreme {extreme} v(z) from={starts[index]:.3f}p to={until:.3f}p",
                  f"meas tran p{index}_end find v(z) at={ends[index] - case.edge_ps / 2:.3f}p"]
    lines += ["echo run_complete = 1", "quit", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def run_sequence(case, corner, netlist, phase_ps, folder):
    """Farthest Z toward each phase's rail and Z at each phase end, as shares of VDD, and the phases lost.

    A phase is kept when Z comes within RAIL of its rail before the next phase turns it back, as a
    pulse is judged by the bisection.
    """
    where = f"{case.cell} at {corner['name']}, phases of {phase_ps:.1f} ps"
    deck = sequence_deck(case, corner, netlist, phase_ps)
    try:
        text, log = ngspice.execute(folder, deck, where, timeout=TIMEOUT_S, home=True)
        values = ngspice.parse(text, where, log).get(0, {})
        reached = [ngspice.need(values, f"p{index}_{kind}", where, log) / corner["vdd"]
                   for index in range(1, len(case.phases)) for kind in ("extreme", "end")]
    except CharacteriseError as error:
        raise BenchError(str(error)) from None
    extremes, ends = reached[0::2], reached[1::2]
    levels = expected_z(case)[1:]
    lost = [index + 1 for index, (level, extreme) in enumerate(zip(levels, extremes))
            if abs(extreme - level) > pulse.RAIL]
    return extremes, ends, lost


def shortest_phase(case, corner, netlist, folder):
    """The longest of the shortest pulses of the case's steps at its load and edge, found by bisection."""
    cell = catalog.cell(case.cell)
    trials = [pulse.Trial(entry, case.load_pf) for entry in pulse_cases(case)]
    slew_ns = case.edge_ps * (SLEW_HIGH - SLEW_LOW) / 1000
    try:
        records = pulse.bisect_group(cell, corner, trials, folder, netlist, slew_ns)
    except CharacteriseError as error:
        raise BenchError(str(error)) from None
    return records


def lost_kind(case, lost):
    levels = expected_z(case)
    return sorted({"data" if levels[index] else "null" for index in lost})


def run(case, netlist, out, limits="signoff/erhyst.limits.toml"):
    """Run a case read by read_case; returns the report lines and whether the case behaved as it must."""
    gate_cell(netlist, case.gate.name, [*case.gate.pins, catalog.OUTPUT_PIN, "VDD", "VSS"])
    try:
        corner = corners(limits, [case.corner])[0]
    except CharacteriseError as error:
        raise BenchError(str(error)) from None
    netlist = pathlib.Path(netlist).resolve()
    out = pathlib.Path(out)
    levels = expected_z(case)
    lines = [f"short phase: {case.path}: {case.cell} at {case.corner}, {case.load_pf * 1000:g} fF, "
             f"{case.edge_ps} ps edges, phases {' '.join(phase or '-' for phase in case.phases)}"]

    records = shortest_phase(case, corner, netlist, out / "bisection")
    widest = max(records, key=lambda record: record["width_ns"])
    for record in records:
        high = "".join(name for name, value in record["side"].items() if value) or "none"
        lines.append(f"short phase: {record['pin']} {record['sense']} from Z={record['start_z']} (others high: {high}) "
                     f"needs {record['width_ns'] * 1000:.1f} ps, fails at {record['failed_ns'] * 1000:.1f} ps "
                     f"({record['steps']} bisection steps)")
    margin_ps = widest["width_ns"] * 1000 * (1 + case.margin)

    good = True
    for label, phase_ps in (("short", case.short_ps), ("margin", margin_ps)):
        extremes, ends, lost = run_sequence(case, corner, netlist, phase_ps, out / label)
        for index, (extreme, end) in enumerate(zip(extremes, ends), start=1):
            state = "lost" if index in lost else "kept"
            lines.append(f"short phase: {label} {phase_ps:.1f} ps: phase {index} ({case.phases[index] or 'NULL'}) "
                         f"Z={levels[index]}, reaches {extreme:.3f} of VDD, {end:.3f} at the phase end, {state}")
        kinds = lost_kind(case, lost)
        if label == "short":
            met = case.lost in kinds
            lines.append(f"short phase: at {phase_ps:.1f} ps the phases lost are {kinds or 'none'}; "
                         f"the case must lose a {case.lost.upper()} phase: {'yes' if met else 'no'}")
        else:
            met = not lost
            lines.append(f"short phase: at {phase_ps:.1f} ps ({1 + case.margin:.2f} times the shortest phase) "
                         f"the phases lost are {kinds or 'none'}; none may be lost: {'yes' if met else 'no'}")
        good = good and met
    return lines, good


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m erhyst.bench.short_phase",
                                     description="Run a short-phase case: the phases must be lost at its short "
                                     "phase and kept at the bisected shortest phase plus its margin.")
    parser.add_argument("case", metavar="CASE", help="case file, such as tests/cases/short_phase/NAME.toml")
    parser.add_argument("--netlists", default="build/extracted")
    parser.add_argument("--limits", default="signoff/erhyst.limits.toml")
    parser.add_argument("--out", default="build/bench/short_phase")
    arguments = parser.parse_args(argv)
    try:
        case = read_case(arguments.case)
        netlist = pathlib.Path(arguments.netlists) / f"{case.cell}.spice"
        lines, good = run(case, netlist, pathlib.Path(arguments.out) / case.path.stem, arguments.limits)
    except (BenchError, catalog.CatalogError) as error:
        print(f"short phase: error: {error}", file=sys.stderr, flush=True)
        return 2
    print("\n".join(lines), flush=True)
    return 0 if good else 1


if __name__ == "__main__":
    sys.exit(main())
