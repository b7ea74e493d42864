# Phase walk of one cell after extraction

import dataclasses
import pathlib
import sys

from erhyst import phases
from erhyst.bench.deck import BenchError, bench_cell, cell_command, execute, wrdata_columns
from erhyst.catalog import OUTPUT_PIN
from erhyst.characterise import ngspice

STEP_S = 2e-9
EDGE_S = 50e-12
LOAD = "10f"
MAX_STEP = "5p"
TIMEOUT_S = 600
WAVES = "walk.txt"
REPORT = "steps.txt"
PARTIAL = ("partial_data", "partial_null")
FIGURES = ("excursion", "hold_crossings", "threshold_misses", "set_delay_ns", "reset_delay_ns")


@dataclasses.dataclass
class StepResult:
    index: int
    line: int
    phase: str
    kind: str
    z: int
    pin: str = ""
    peak: float = 0.0
    crossed: bool = False
    delay_s: float = None

    def text(self):
        fields = [f"step {self.index:>2} (line {self.line:>2}) {self.phase:<12} {self.kind:<9} Z={self.z}"]
        if self.kind == "hold":
            fields.append(f"excursion {self.peak:.4f}" + (", on the wrong side of VDD/2" if self.crossed else ""))
        elif self.delay_s is None:
            fields.append(f"{self.pin}: no crossing within the step")
        else:
            fields.append(f"{self.pin}: delay {self.delay_s * 1e12:.1f} ps")
        return "  ".join(fields)


# deck

def deck_text(sequence, cell, ports, netlist, header_lines):
    pins = " ".join(port.lower() for port in ports)
    vectors = " ".join(f"v({pin.lower()})" for pin in (OUTPUT_PIN, *sequence.gate.pins))
    lines = [
        f"* phase walk of {cell} from {sequence.path}",
        *header_lines,
        *ngspice.OPTIONS,
        f".include {netlist}",
        "",
        f"xdut {pins} {cell}",
        "vvdd vdd 0 {vdd}",
        "vvss vss 0 0",
        f"cload z 0 {LOAD}",
        phases.pwl_text(sequence, STEP_S, EDGE_S, "vdd"),
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        # Cap the step at a tenth of an input edge, as the set and reset bench does.
        f"tran 1p {round(STEP_S * len(sequence.steps) * 1e12)}p 0 {MAX_STEP}",
        f"wrdata {WAVES} {vectors}",
        "echo run_complete = 1",
        "quit",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


# waveforms

def read_waves(path, names):
    """Columns of an ngspice wrdata file with one time column, by lower-case vector name."""
    vectors = [f"v({name.lower()})" for name in names]
    times, columns = wrdata_columns(path, vectors, "waveform", "time")
    for number, (before, after) in enumerate(zip(times, times[1:]), start=3):
        if after < before:
            raise BenchError(f"{path}:{number}: time runs backwards")
    if len(times) < 2:
        raise BenchError(f"{path}: fewer than two time points")
    return {"time": times, **columns}


def crossing(times, values, level, start, stop, direction):
    """First time in [start, stop) at which values cross level in direction, or None."""
    for index in range(1, len(times)):
        if times[index] < start:
            continue
        if times[index - 1] >= stop:
            break
        before, after = values[index - 1], values[index]
        rising = before < level <= after
        falling = before > level >= after
        if (direction == "rise" and rising) or (direction == "fall" and falling) or (direction == "any" and (rising or falling)):
            span = after - before
            time = times[index - 1] + (level - before) / span * (times[index] - times[index - 1])
            if start <= time < stop:
                return time
    return None


def window(times, values, start, stop):
    chosen = [value for time, value in zip(times, values) if start <= time < stop]
    if not chosen:
        raise BenchError(f"no time point between {start:.4g} s and {stop:.4g} s")
    return chosen


# analysis

def analyse(sequence, waves, vdd):
    """Result of each step: holds are judged for excursion and crossings, thresholds for delay."""
    times = waves["time"]
    z = waves[f"v({OUTPUT_PIN.lower()})"]
    if times[-1] < STEP_S * len(sequence.steps) * (1 - 1e-6):
        raise BenchError(f"{sequence.path}: the waveforms end at {times[-1]:.4g} s, before the last step")
    half = vdd / 2
    results = []
    for index, step in enumerate(sequence.steps):
        where = sequence.where(step)
        start, stop = index * STEP_S, (index + 1) * STEP_S
        previous = sequence.steps[index - 1] if index else None
        if previous is None or previous.z == step.z:
            held = step.z * vdd
            values = window(times, z, start, stop)
            peak = max(abs(value - held) for value in values) / vdd

            # Count a Z that starts on the wrong side too: it never crosses within the step.
            wrong = any((value > half) != bool(step.z) for value in values)
            crossed = wrong or crossing(times, z, half, start, stop, "any") is not None
            results.append(StepResult(index, step.line, step.phase, "hold", step.z, peak=peak, crossed=crossed))
            continue

        # threshold step: exactly one input moves Z
        moved = [pin for pin in sequence.gate.pins if step.values[pin] != previous.values[pin]]
        if len(moved) != 1:
            raise BenchError(f"{where}: Z changes with {len(moved)} inputs moving; one is needed to time it")
        pin = moved[0]
        edge = "rise" if step.values[pin] else "fall"
        trigger = crossing(times, waves[f"v({pin.lower()})"], half, start, stop, edge)
        if trigger is None:
            raise BenchError(f"{where}: input {pin} does not cross VDD/2 within the step")
        target = crossing(times, z, half, start, stop, "rise" if step.z else "fall")
        delay = None if target is None else target - trigger
        results.append(StepResult(index, step.line, step.phase, "threshold", step.z, pin=pin, delay_s=delay))
    return results


def figures(sequence, results):
    """Figures of the walk: excursion over partial phases, counts, and the largest delays in ns."""
    holds = [result for result in results if result.kind == "hold"]
    partial = [result.peak for result in holds if result.phase in PARTIAL]
    thresholds = [result for result in results if result.kind == "threshold"]
    timed = [result for result in thresholds if result.delay_s is not None]
    if not partial:
        raise BenchError(f"{sequence.path}: no partial phase where Z holds")

    def largest(chosen, what):
        if not chosen:
            raise BenchError(f"{sequence.path}: no timed threshold step where Z {what}")
        return max(result.delay_s for result in chosen) * 1e9

    return {
        "excursion": max(partial),
        "hold_crossings": sum(result.crossed for result in holds),
        "threshold_misses": len(thresholds) - len(timed),
        "set_delay_ns": largest([result for result in timed if result.z], "rises"),
        "reset_delay_ns": largest([result for result in timed if not result.z], "falls"),
    }


def figure_lines(found):
    lines = []
    for name, value in found.items():
        text = str(value) if isinstance(value, int) else f"{value:.6f}"
        lines.append(f"{name} = {text}")
    return lines


# run

def walk_steps(cell_name, netlist, folder, header_lines, vdd, phase_folder=phases.DEFAULT_FOLDER):
    """The phase sequence of the cell and the result of each of its steps, also written to steps.txt."""
    cell, sequence, ports = bench_cell(cell_name, netlist, phase_folder)

    folder = pathlib.Path(folder)
    deck = deck_text(sequence, cell.name, ports, pathlib.Path(netlist).resolve(), header_lines)
    text, log = execute(folder, deck, cell.name, TIMEOUT_S)
    if "run_complete = 1" not in text:
        raise BenchError(f"{cell.name}: ngspice stopped before the end of the run (log {log})")
    waves = read_waves(folder / WAVES, [OUTPUT_PIN, *cell.gate.pins])
    results = analyse(sequence, waves, vdd)
    (folder / REPORT).write_text("\n".join(result.text() for result in results) + "\n")
    return sequence, results


def walk(cell_name, netlist, folder, header_lines, vdd, phase_folder=phases.DEFAULT_FOLDER):
    return figures(*walk_steps(cell_name, netlist, folder, header_lines, vdd, phase_folder))


def main(argv=None):
    return cell_command("python3 -m erhyst.bench.phase_walk",
                        "Walk one cell through its phase file after extraction and print the phase-walk figures.",
                        "phase walk", walk, figure_lines, argv)


if __name__ == "__main__":
    sys.exit(main())
