# DC hold bench of one cell after extraction

import dataclasses
import pathlib
import sys

from erhyst import phases
from erhyst.bench import phase_walk
from erhyst.bench.deck import BenchError, bench_cell, cell_command, execute, fill, wrdata_columns
from erhyst.catalog import OUTPUT_PIN, RESET_PIN
from erhyst.characterise import ngspice

ROOT = pathlib.Path(__file__).resolve().parents[2]
DECK = ROOT / "benches" / "hold.spice"
COARSE_POINTS = 10
FINE_STEP_V = 0.002
MID_STEP_V = 0.03
FINE_WINDOW = (0.35, 0.62)
LOAD = "10f"
STEP_S = phase_walk.STEP_S
EDGE_S = phase_walk.EDGE_S
MAX_STEP = "100p"
TIMEOUT_S = 300
SWEEP = "sweep.txt"
EDGES = "edges.txt"
REPORT = "steps.txt"
PARTIAL = phase_walk.PARTIAL
FIGURES = ("hold_low_max", "hold_high_min", "state_losses", "step_errors",
           "set_threshold_v", "reset_threshold_v", "set_delay_ns", "reset_delay_ns")


@dataclasses.dataclass
class Plan:
    """Input values at every sweep point, the step of each point, and the two measured steps."""
    sequence: phases.Sequence
    points: list
    steps: list
    set_step: int
    reset_step: int
    fine: dict

    def span(self, index):
        return [point for point, step in enumerate(self.steps) if step == index]


@dataclasses.dataclass
class StepResult:
    index: int
    line: int
    phase: str
    kind: str
    z: int
    worst: float
    wrong: bool

    def text(self):
        side = "high" if self.z else "low"
        extreme = "ends at" if self.kind == "threshold" else "lowest" if self.z else "highest"
        fields = [f"step {self.index:>2} (line {self.line:>2}) {self.phase:<12} {self.kind:<9} Z={self.z}",
                  f"Z/VDD {extreme} {self.worst:.4f}"]
        if self.wrong:
            fields.append("not held " + side if self.kind == "hold" else "ends on the wrong side")
        return "  ".join(fields)


# measured steps

def moving(sequence, index):
    before, after = sequence.steps[index - 1], sequence.steps[index]
    return [pin for pin in sequence.gate.pins if after.values[pin] != before.values[pin]]


def measured_steps(sequence):
    """The last step where a data input sets Z and the last where one resets it.

    A gate whose phase file moves Z one way only by RST (TH22n resets, TH22d sets) takes its last RST step
    for that edge.
    """
    last = {}
    for index in range(1, len(sequence.steps)):
        before, after = sequence.steps[index - 1], sequence.steps[index]
        if before.z == after.z:
            continue
        pins = moving(sequence, index)
        if len(pins) != 1:
            raise BenchError(f"{sequence.where(after)}: Z changes with {len(pins)} inputs moving; one is needed")
        last[after.z, pins[0] == RESET_PIN] = index
    found = []
    for z in (1, 0):
        index = last.get((z, False), last.get((z, True)))
        if index is None:
            raise BenchError(f"{sequence.path}: no step where an input {'sets' if z else 'resets'} Z")
        found.append(index)
    return tuple(found)


# sweep plan

def ramp(start, stop, vdd, fine):
    """Voltages after start on the way to stop, in small steps inside the window and coarse ones outside it.

    A coarse step across mid-rail let the operating point jump to the other held state under mismatch.
    """
    low, high = FINE_WINDOW[0] * vdd, FINE_WINDOW[1] * vdd
    count = round((high - low) / (FINE_STEP_V if fine else MID_STEP_V))
    window = [low + (high - low) * point / count for point in range(count + 1)]
    coarse = [vdd * point / COARSE_POINTS for point in range(COARSE_POINTS + 1)]
    outside = [value for value in coarse if not low <= value <= high]
    marks = {value for value in window + outside if min(start, stop) < value < max(start, stop)}
    return sorted(marks | {stop}, reverse=stop < start)


def plan(sequence, vdd):
    set_step, reset_step = measured_steps(sequence)
    first = {pin: sequence.steps[0].values[pin] * vdd for pin in sequence.gate.pins}
    points, steps, fine = [first], [0], {}
    for index in range(1, len(sequence.steps)):
        pins = moving(sequence, index)
        current = dict(points[-1])
        target = {pin: sequence.steps[index].values[pin] * vdd for pin in sequence.gate.pins}
        if not pins:
            points.append(target)
            steps.append(index)
            continue
        measured = index in (set_step, reset_step)
        if measured:
            fine[index] = pins[0]

        # move every changing input together, one sweep point at a time
        ramps = [ramp(current[pin], target[pin], vdd, measured) for pin in pins]
        if len({len(values) for values in ramps}) != 1:
            raise BenchError(f"{sequence.where(sequence.steps[index])}: the moving inputs take unequal ramps")
        for values in zip(*ramps):
            point = dict(current)
            point.update(zip(pins, values))
            points.append(point)
            steps.append(index)
    return Plan(sequence, points, steps, set_step, reset_step, fine)


def pwl_points(values):
    """Sweep positions and values of one input, without the points that lie on a straight line."""
    kept = [0]
    for index in range(1, len(values) - 1):
        before, here, after = values[kept[-1]], values[index], values[index + 1]
        slope = (here - before) / (index - kept[-1])
        if abs(before + slope * (index + 1 - kept[-1]) - after) > 1e-9:
            kept.append(index)
    if len(values) > 1:
        kept.append(len(values) - 1)
    return [(index, values[index]) for index in kept]


# transient of one set and one reset edge

def edge_sequence(sequence, set_step, reset_step):
    """Shortest walk from step 0 through the set step and on to the reset step, one input edge at a time.

    It leaves step 0 by releasing RST at NULL, raises the inputs of the state before the set step below
    the threshold, sets Z, then raises in DATA and lowers in partial NULL what the state before the reset
    step needs. Starting from step 0 keeps every offset of the edge sources at zero at time zero.
    """
    if reset_step < set_step:
        raise BenchError(f"{sequence.path}: the last reset step comes before the last set step")
    gate = sequence.gate
    steps = [sequence.steps[0]]

    def move(phase, pin, value, z, line):
        values = dict(steps[-1].values)
        values[pin] = value
        steps.append(phases.Step(line, phase, values, z))

    def arrive(index):
        if steps[-1].values != sequence.steps[index - 1].values:
            raise BenchError(f"{sequence.where(sequence.steps[index])}: the state before this step is not reached "
                             f"by input edges")
        steps.append(sequence.steps[index])
        return len(steps) - 1

    before_set = sequence.steps[set_step - 1]
    if gate.reset and steps[0].values[RESET_PIN] and not before_set.values[RESET_PIN]:
        move("null", RESET_PIN, 0, 0, steps[0].line)
    for pin in gate.inputs:
        if before_set.values[pin] and not steps[-1].values[pin]:
            move("partial_data", pin, 1, 0, before_set.line)
    set_index = arrive(set_step)

    before_reset = sequence.steps[reset_step - 1]
    for pin in gate.inputs:
        if before_reset.values[pin] and not steps[-1].values[pin]:
            move("data", pin, 1, 1, before_reset.line)
    for pin in gate.pins:
        if steps[-1].values[pin] and not before_reset.values[pin]:
            move("partial_null", pin, 0, 1, before_reset.line)
    arrive(reset_step)
    return set_index, phases.Sequence(sequence.path, gate, steps)


def edge_sources(edges, vdd):
    """PWL of each input's offset from step 0, over the steps of the edge sequence."""
    first = edges.steps[0].values
    lines = []
    for pin in edges.gate.pins:
        levels = [(step.values[pin] - first[pin]) * vdd for step in edges.steps]
        body = ["0 0"]
        for index in range(1, len(levels)):
            if levels[index] != levels[index - 1]:
                time = index * STEP_S
                body.append(f"{round(time * 1e12)}p {levels[index - 1]:.4g}")
                body.append(f"{round((time + EDGE_S) * 1e12)}p {levels[index]:.4g}")
        lines.append(f"vt{pin.lower()} t{pin.lower()} 0 PWL({' '.join(body)})")
    return lines


# deck

def deck_text(layout, edges, cell, ports, netlist, header_lines, vdd, template=DECK):
    sources = []
    for pin in layout.sequence.gate.pins:
        pairs = ", ".join(f"{position},{value:.4f}" for position, value in pwl_points([point[pin] for point in layout.points]))
        sources.append(f"b{pin.lower()} {pin.lower()} 0 v=pwl(v(sweep), {pairs}) + v(t{pin.lower()})")
    sources += edge_sources(edges, vdd)
    vectors = " ".join(f"v({pin.lower()})" for pin in (OUTPUT_PIN, *layout.sequence.gate.pins))
    return fill(template, {
        "header": "\n".join(header_lines),
        "options": "\n".join(ngspice.OPTIONS),
        "netlist": str(netlist),
        "pins": " ".join(port.lower() for port in ports),
        "cell": cell,
        "load": LOAD,
        "sources": "\n".join(sources),
        "last_point": str(len(layout.points) - 1),
        "sweep_file": SWEEP,
        "vectors": vectors,
        "stop": f"{round(STEP_S * len(edges.steps) * 1e12)}p",
        "max_step": MAX_STEP,
        "edge_file": EDGES,
    })


# sweep analysis

def read_sweep(path, pins, count):
    """Z and the inputs at every sweep point, checked against the plan's count of points."""
    vectors = [f"v({name.lower()})" for name in (OUTPUT_PIN, *pins)]
    positions, columns = wrdata_columns(path, vectors, "sweep")
    for number, position in enumerate(positions, start=2):
        if round(position) != number - 2:
            raise BenchError(f"{path}:{number}: sweep position {position:g}, expected {number - 2}")
    if len(positions) != count:
        raise BenchError(f"{path}: {len(positions)} sweep points, expected {count}")
    return columns


def analyse(layout, columns, vdd):
    sequence = layout.sequence
    z = columns[f"v({OUTPUT_PIN.lower()})"]
    results = []
    for index, step in enumerate(sequence.steps):
        span = layout.span(index)
        if not span:
            raise BenchError(f"{sequence.where(step)}: no sweep point in this step")
        values = [z[point] / vdd for point in span]
        worst = min(values) if step.z else max(values)
        previous = sequence.steps[index - 1] if index else None
        if previous is None or previous.z == step.z:
            wrong = any((value > 0.5) != bool(step.z) for value in values)
            results.append(StepResult(index, step.line, step.phase, "hold", step.z, worst, wrong))
        else:
            wrong = (values[-1] > 0.5) != bool(step.z)
            results.append(StepResult(index, step.line, step.phase, "threshold", step.z, values[-1], wrong))
    return results


def threshold(layout, columns, index, vdd):
    """Input voltage at which Z first crosses VDD/2 in the measured step, inside the fine window."""
    sequence = layout.sequence
    step = sequence.steps[index]
    pin = layout.fine[index]
    z = columns[f"v({OUTPUT_PIN.lower()})"]
    driven = columns[f"v({pin.lower()})"]
    half = vdd / 2
    span = layout.span(index)
    for before, after in zip([span[0] - 1, *span[:-1]], span):
        if (z[before] < half <= z[after]) if step.z else (z[before] > half >= z[after]):
            low, high = sorted((driven[before], driven[after]))
            if high - low > FINE_STEP_V * 1.01 or low < FINE_WINDOW[0] * vdd - 1e-6 or high > FINE_WINDOW[1] * vdd + 1e-6:
                raise BenchError(f"{sequence.where(step)}: Z crosses VDD/2 with {pin} between {low:.3f} V and "
                                 f"{high:.3f} V, outside the 2 mV window of {FINE_WINDOW[0]} to {FINE_WINDOW[1]} of VDD")
            share = (half - z[before]) / (z[after] - z[before])
            return driven[before] + share * (driven[after] - driven[before])
    raise BenchError(f"{sequence.where(step)}: Z does not cross VDD/2 as {pin} moves")


def sweep_figures(layout, results, columns, vdd):
    partial = [result for result in results if result.kind == "hold" and result.phase in PARTIAL]
    low = [result.worst for result in partial if not result.z]
    high = [result.worst for result in partial if result.z]
    if not low or not high:
        raise BenchError(f"{layout.sequence.path}: partial steps must hold Z low and high")
    others = [result for result in results if result not in partial]
    return {
        "hold_low_max": max(low),
        "hold_high_min": min(high),
        "state_losses": sum(result.wrong for result in partial),
        "step_errors": sum(result.wrong for result in others),
        "set_threshold_v": threshold(layout, columns, layout.set_step, vdd),
        "reset_threshold_v": threshold(layout, columns, layout.reset_step, vdd),
    }


# edge analysis

def edge_delays(edges, waves, vdd, set_index):
    """Set delay at step set_index of the edge sequence and reset delay at its last step, in ns."""
    results = phase_walk.analyse(edges, waves, vdd)
    delays = {}
    for name, result in (("set_delay_ns", results[set_index]), ("reset_delay_ns", results[-1])):
        if result.kind != "threshold":
            raise BenchError(f"{edges.path}:{result.line}: not a threshold step")
        if result.delay_s is None:
            raise BenchError(f"{edges.path}:{result.line}: Z does not cross VDD/2 within {STEP_S * 1e9:g} ns "
                             f"of {result.pin}")
        delays[name] = result.delay_s * 1e9
    return delays


# run

def run(cell_name, netlist, folder, header_lines, vdd, phase_folder=phases.DEFAULT_FOLDER):
    cell, sequence, ports = bench_cell(cell_name, netlist, phase_folder)

    # write and run the deck
    layout = plan(sequence, vdd)
    set_index, edges = edge_sequence(sequence, layout.set_step, layout.reset_step)
    folder = pathlib.Path(folder)
    deck = deck_text(layout, edges, cell.name, ports, pathlib.Path(netlist).resolve(), header_lines, vdd)
    text, log = execute(folder, deck, cell.name, TIMEOUT_S)
    if "run_complete = 1" not in text:
        raise BenchError(f"{cell.name}: ngspice stopped before the end of the run (log {log})")

    # judge the sweep and time the edges
    pins = cell.gate.pins
    columns = read_sweep(folder / SWEEP, pins, len(layout.points))
    results = analyse(layout, columns, vdd)
    (folder / REPORT).write_text("\n".join(result.text() for result in results) + "\n")
    found = sweep_figures(layout, results, columns, vdd)
    waves = phase_walk.read_waves(folder / EDGES, [OUTPUT_PIN, *pins])
    found.update(edge_delays(edges, waves, vdd, set_index))
    return found


def figure_lines(found):
    return [f"{name} = {found[name]}" if isinstance(found[name], int) else f"{name} = {found[name]:.6g}"
            for name in FIGURES]


def main(argv=None):
    description = ("DC hold bench of one cell after extraction: worst held Z in the partial steps, state losses, "
                   "set and reset thresholds, and one set and one reset delay.")
    return cell_command("python3 -m erhyst.bench.hold", description, "hold bench", run, figure_lines, argv)


if __name__ == "__main__":
    sys.exit(main())
