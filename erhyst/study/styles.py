# Style study: separate, composite and the kit composition after extraction

import argparse
import concurrent.futures
import dataclasses
import itertools
import json
import os
import pathlib
import statistics
import sys
import time

from erhyst import catalog
from erhyst.bench.deck import BenchError, execute, gate_cell, wrdata_columns
from erhyst.bench.phase_walk import crossing
from erhyst.catalog import OUTPUT_PIN, RESET_PIN
from erhyst.characterise import ngspice
from erhyst.characterise import run as characterise_run
from erhyst.characterise.arcs import CharacteriseError
from erhyst.model import next_z
from erhyst.study import kit
from erhyst.views.liberty import LibertyError, lef_areas

ROOT = pathlib.Path(__file__).resolve().parents[2]
LIMITS = ROOT / "signoff" / "erhyst.limits.toml"
LEF = ROOT / "views" / "lef" / "erhyst.lef"
OUT = ROOT / "build" / "study" / "styles"
GATES = ("TH22", "TH22n", "TH23", "TH23w2")
CORNERS = ("typ_1p20V_25C", "slow_1p08V_125C")
STYLES = ("separate", "composite")
KIT = "kit"
KIT_WIRED = "kit_wired"
KINDS = (*STYLES, KIT, KIT_WIRED)

EDGE_S = 50e-12
STEP_S = 1e-9
LEAD_S = 1e-9
LOAD_F = 10e-15
LOAD_CELL = "sg13g2_inv_1"
LOAD_INVERTERS = 4
LOADS = ("cap", "inv")
LOAD_NAMES = {"cap": "10 fF", "inv": f"{LOAD_INVERTERS} x {LOAD_CELL}"}
SETTLED = 0.02
TIMEOUT_S = 900

# The step cap of the phase walk and the set and reset bench: a tenth of an input edge
MAX_STEP = "5p"
WAVES = "waves.txt"


class StudyError(Exception):
    pass


@dataclasses.dataclass(frozen=True)
class Subject:
    gate: str
    kind: str
    cell: str
    netlist: str

    @property
    def label(self):
        return f"{self.gate} {self.kind}"


@dataclasses.dataclass(frozen=True)
class Step:
    cycle: int
    pin: str
    value: int
    start_s: float
    z_before: int
    z_after: int


@dataclasses.dataclass
class Cycle:
    arrive: tuple
    leave: tuple

    @property
    def label(self):
        return f"arrive {' '.join(self.arrive)}, leave {' '.join(self.leave)}"


# orders and stimulus

def orders(gate):
    """Every NULL-DATA-NULL cycle: each order of arrival with each order of leaving."""
    return [Cycle(arrive, leave) for arrive in itertools.permutations(gate.inputs)
            for leave in itertools.permutations(gate.inputs)]


def timeline(gate, cycles, step_s=STEP_S, lead_s=LEAD_S):
    """The input steps of the cycles from NULL, with the Z before and after each, and the stop time.

    A gate with a reset pin keeps it low through the cycles. After them it pulses RST once at DATA,
    where both of its edges move Z, for its input charge.
    """
    values = {pin: 0 for pin in gate.pins}
    z, clock, steps = 0, lead_s, []
    for index, cycle in enumerate(cycles):
        for pin, value in [(pin, 1) for pin in cycle.arrive] + [(pin, 0) for pin in cycle.leave]:
            values[pin] = value
            after = next_z(gate, values, z)
            steps.append(Step(index, pin, value, clock, z, after))
            z, clock = after, clock + step_s
    if gate.reset:
        moves = [(pin, 1) for pin in gate.inputs] + [(RESET_PIN, 1), (RESET_PIN, 0)] + [(pin, 0) for pin in gate.inputs]
        for pin, value in moves:
            values[pin] = value
            after = next_z(gate, values, z)
            steps.append(Step(-1, pin, value, clock, z, after))
            z, clock = after, clock + step_s
    return steps, clock


def waves(gate, steps, vdd, edge_s=EDGE_S):
    """PWL points of every pin, each edge a linear ramp over edge_s."""
    points = {pin: [(0.0, 0.0)] for pin in gate.pins}
    for step in steps:
        before = (1 - step.value) * vdd
        points[step.pin] += [(step.start_s, before), (step.start_s + edge_s, step.value * vdd)]
    return points


def pwl(points):
    return "PWL(" + " ".join(f"{time * 1e12:.3f}p {value:.4f}" for time, value in points) + ")"


# deck

def subject_ports(subject):
    """Ports of the subject's subcircuit, in its netlist's order."""
    gate = catalog.gate(subject.gate)
    needed = [*gate.pins, OUTPUT_PIN, "VDD", "VSS"]
    if subject.kind in STYLES:
        try:
            name, ports = gate_cell(subject.netlist, gate.name, needed)
        except BenchError as error:
            raise StudyError(str(error)) from None
        if name != subject.cell:
            raise StudyError(f"{subject.netlist}: holds {name}, not {subject.cell}")
        return [port.upper() for port in ports]
    return needed


def deck_text(subject, corner_lines, vdd, steps, stop_s, load_netlist, edge_s=EDGE_S, load_f=LOAD_F, saved=None):
    """Two copies of the subject on the same stimulus, one with load_f and one with the kit inverters,
    each with its own supply and input sources.

    saved, where given, is a file name and the further vectors to write into it.
    """
    gate = catalog.gate(subject.gate)
    ports = subject_ports(subject)
    lines = [f"* style study: {subject.label} ({subject.cell})", *corner_lines, *ngspice.OPTIONS,
             f".include {pathlib.Path(subject.netlist).resolve()}",
             f".include {pathlib.Path(load_netlist).resolve()}", "", "vvss vss 0 0", "vload vdd_load 0 {vdd}"]
    points = waves(gate, steps, vdd, edge_s)
    for load in LOADS:
        nodes = {pin: f"{pin.lower()}_{load}" for pin in gate.pins}
        nodes.update({OUTPUT_PIN: f"z_{load}", "VDD": f"vdd_{load}", "VSS": "vss"})
        lines.append(f"x{load} {' '.join(nodes[port] for port in ports)} {subject.cell}")
        lines.append(f"vvdd_{load} vdd_{load} 0 {{vdd}}")
        for pin in gate.pins:
            lines.append(f"v{pin.lower()}_{load} {nodes[pin]} 0 {pwl(points[pin])}")
    lines.append(f"cload z_cap 0 {load_f * 1e15:.4g}f")
    for index in range(LOAD_INVERTERS):
        lines.append(f"xload{index} load{index} z_inv vdd_load vss {LOAD_CELL}")
    vectors = vector_names(gate)
    lines += [
        "", ".control", "set wr_singlescale", "set wr_vecnames",
        f"tran 1p {stop_s * 1e12:.0f}p 0 {MAX_STEP}",
        f"wrdata {WAVES} {' '.join(vectors)}",
        *([f"wrdata {saved[0]} {' '.join(saved[1])}"] if saved else []),
        "echo run_complete = 1", "quit", ".endc", ".end",
    ]
    return "\n".join(lines) + "\n"


def vector_names(gate):
    vectors = []
    for load in LOADS:
        vectors += [f"v(z_{load})", f"i(vvdd_{load})"]
        for pin in gate.pins:
            vectors += [f"v({pin.lower()}_{load})", f"i(v{pin.lower()}_{load})"]
    return vectors


# analysis

def integral(times, values, start, stop):
    """Trapezoidal integral of values over [start, stop], with the end points interpolated."""
    total = 0.0
    for index in range(1, len(times)):
        left, right = max(times[index - 1], start), min(times[index], stop)
        if right <= left:
            continue
        span = times[index] - times[index - 1]

        def at(time):
            return values[index - 1] + (values[index] - values[index - 1]) * (time - times[index - 1]) / span

        total += (at(left) + at(right)) / 2 * (right - left)
    return total


def level_at(times, values, when):
    """Value at the last time point before when."""
    found = None
    for time, value in zip(times, values):
        if time > when:
            break
        found = value
    if found is None:
        raise StudyError(f"no time point before {when:.4g} s")
    return found


def analyse(gate, cycles, steps, columns, times, vdd, load, where, step_s=STEP_S, every_pin=True):
    """Set and reset delay and energy of every cycle, and the input capacitance of every pin, for one load.

    A pin's capacitance is its charge over the edges where it moves Z, as the Liberty's is, over VDD.

    A Z that is not at its expected level at the end of any step stops the analysis.
    """
    z = columns[f"v(z_{load})"]
    supply = columns[f"i(vvdd_{load})"]
    half = vdd / 2
    if times[-1] < steps[-1].start_s + step_s * (1 - 1e-6):
        raise StudyError(f"{where}: the waveforms end at {times[-1]:.4g} s, before the last step")
    results = [{"order": cycle.label, "set_ps": None, "reset_ps": None, "energy_fj": None} for cycle in cycles]
    charges = {pin: [] for pin in gate.pins}
    bounds = {}
    for step in steps:
        stop = step.start_s + step_s
        pin_wave = columns[f"v({step.pin.lower()}_{load})"]
        sense = "rise" if step.value else "fall"
        what = f"{where}, {results[step.cycle]['order'] if step.cycle >= 0 else 'reset pulse at DATA'}, {step.pin} {sense}"

        # Z settled at the end of the step
        level = level_at(times, z, stop)
        if abs(level - step.z_after * vdd) > SETTLED * vdd:
            if step.z_after != step.z_before:
                raise StudyError(f"{what}: Z never switches ({level:.3f} V at the end of the step, "
                                 f"expected {step.z_after * vdd:.2f} V)")
            raise StudyError(f"{what}: Z is {level:.3f} V at the end of the step, where it should hold "
                             f"{step.z_after * vdd:.2f} V")

        # delay and input charge of a step that moves Z
        if step.z_after != step.z_before:
            charge = integral(times, columns[f"i(v{step.pin.lower()}_{load})"], step.start_s, stop)
            charges[step.pin].append(abs(charge))
            trigger = crossing(times, pin_wave, half, step.start_s, stop, sense)
            if trigger is None:
                raise StudyError(f"{what}: the input does not cross VDD/2 within the step")
            target = crossing(times, z, half, step.start_s, stop, "rise" if step.z_after else "fall")
            if target is None:
                raise StudyError(f"{what}: Z never crosses VDD/2 within the step")
            if step.cycle >= 0:
                results[step.cycle]["set_ps" if step.z_after else "reset_ps"] = (target - trigger) * 1e12
        if step.cycle >= 0:
            first, last = bounds.get(step.cycle, (step.start_s, stop))
            bounds[step.cycle] = (min(first, step.start_s), max(last, stop))

    # supply energy of each cycle: a source that delivers current reads a negative current
    for index, (start, stop) in bounds.items():
        results[index]["energy_fj"] = -vdd * integral(times, supply, start, stop) * 1e15
    for result in results:
        for name in ("set_ps", "reset_ps"):
            if result[name] is None:
                raise StudyError(f"{where}, {result['order']}: Z never moves on a {name[:-3]} edge")
    capacitance = {pin: statistics.mean(values) / vdd * 1e15 for pin, values in charges.items() if values}
    missing = [pin for pin in gate.pins if pin not in capacitance]
    if missing and every_pin:
        raise StudyError(f"{where}: no edge of {' '.join(missing)} moves Z")
    return results, capacitance


def worst(results, name):
    """The cycle with the largest figure name; the first such cycle wins a tie."""
    if not results:
        raise StudyError(f"no cycle to pick the worst {name} from")
    for result in results:
        if result[name] is None:
            raise StudyError(f"{result['order']}: no {name}")
    chosen = results[0]
    for result in results[1:]:
        if result[name] > chosen[name]:
            chosen = result
    return chosen


def summary(results, capacitance):
    worst_set, worst_reset = worst(results, "set_ps"), worst(results, "reset_ps")
    energies = [result["energy_fj"] for result in results]
    return {
        "set_ps": worst_set["set_ps"], "set_order": worst_set["order"],
        "reset_ps": worst_reset["reset_ps"], "reset_order": worst_reset["order"],
        "edge_ps": max(worst_set["set_ps"], worst_reset["reset_ps"]),
        "energy_fj": statistics.mean(energies), "energy_low_fj": min(energies), "energy_high_fj": max(energies),
        "capacitance_ff": capacitance,
        "orders": results,
    }


# one subject at one corner

class LeakageCell:
    """The name, gate and grid that the characteriser's leakage run asks of a cell."""

    def __init__(self, name, gate):
        self.name, self.gate, self.grid = name, gate, catalog.GRIDS[1]


def leakage_pw(subject, corner, folder):
    gate = catalog.gate(subject.gate)
    try:
        states = characterise_run.measure_leakage(LeakageCell(subject.cell, gate), corner, folder,
                                                  str(pathlib.Path(subject.netlist).resolve()))
    except CharacteriseError as error:
        raise StudyError(f"{subject.label}: {error}") from None
    return statistics.mean(state["power_pw"] for state in states)


def measure(subject, corner, folder, load_netlist, edge_s=EDGE_S, load_f=LOAD_F, cycles=None):
    """Figures of one subject at one corner for both loads, from one transient in folder.

    Given cycles, a pin that moves Z in none of them has no capacitance.
    """
    gate = catalog.gate(subject.gate)
    chosen = orders(gate) if cycles is None else cycles
    steps, stop = timeline(gate, chosen)
    vdd = corner["vdd"]
    where = f"{subject.label} at {corner['name']}"
    deck = deck_text(subject, ngspice.corner_lines(corner), vdd, steps, stop, load_netlist, edge_s, load_f)
    try:
        text, log = execute(folder, deck, where, TIMEOUT_S)
    except BenchError as error:
        raise StudyError(str(error)) from None
    if "run_complete = 1" not in text:
        raise StudyError(f"{where}: ngspice stopped before the end of the run (log {log})")
    try:
        times, columns = wrdata_columns(pathlib.Path(folder) / WAVES, vector_names(gate), "waveform", "time")
    except BenchError as error:
        raise StudyError(f"{where}: {error}") from None
    figures = {}
    for load in LOADS:
        results, capacitance = analyse(gate, chosen, steps, columns, times, vdd, load, f"{where}, {LOAD_NAMES[load]}",
                                       every_pin=cycles is None)
        figures[load] = summary(results, capacitance)
    return figures


def job(subject, corner, folder, load_netlist, with_leakage=True):
    started = time.monotonic()
    folder = pathlib.Path(folder)
    figures = measure(subject, corner, folder / "cycles", load_netlist)
    if with_leakage:
        figures["leakage_pw"] = leakage_pw(subject, corner, folder / "leakage")
    figures["seconds"] = time.monotonic() - started
    return figures


# subjects

def subjects(gate_name, extracted=kit.EXTRACTED, out=OUT, compositions=kit.COMPOSITIONS, kit_folder=None):
    """Both styles at X1 and the kit composition without and with its wiring estimate, and the
    composition's placement and area."""
    gate = catalog.gate(gate_name)
    found = []
    for style in STYLES:
        cell = catalog.Cell(gate, style, 1).name
        found.append(Subject(gate.name, style, cell, str(pathlib.Path(extracted) / f"{cell}.spice")))
    composition = kit.read_composition(gate.name, compositions)
    macros, per_um = kit.kit_layout([composition], kit_folder)
    placement = kit.place(composition, macros, per_um)
    folder = pathlib.Path(out) / "kit"
    folder.mkdir(parents=True, exist_ok=True)
    for kind, wiring in ((KIT, []), (KIT_WIRED, placement.wires)):
        name = f"{composition.module}_{'wired' if wiring else 'bare'}"
        path = folder / f"{name}.spice"
        path.write_text(kit.subcircuit_text(composition, wiring, name, extracted))
        found.append(Subject(gate.name, kind, name, str(path)))
    layout = {"order": list(placement.order), "area_um2": kit.area_um2(composition, macros),
              "cells": [instance.cell for instance in composition.instances],
              "per_um_ff": per_um,
              "wires": [dataclasses.asdict(wire) for wire in placement.wires],
              "wiring_ff": placement.capacitance_ff}
    return found, layout


def cell_areas(lef=LEF):
    try:
        return lef_areas(lef)
    except LibertyError as error:
        raise StudyError(str(error)) from None


# report

def with_ratio(value, reference, digits):
    return f"{value:.{digits}f} ({value / reference:.2f})"


def circuit_name(kind, layout):
    return {KIT: "kit, no wiring", KIT_WIRED: f"kit, {layout['wiring_ff']:.2f} fF wiring"}.get(kind, kind)


def list_table(title, header, rows):
    """A reStructuredText list-table under a bold title, with a header row."""
    lines = [f"**{title}**", "", ".. list-table::", "   :header-rows: 1", ""]
    for row in [header, *rows]:
        lines += [f"   {'*' if index == 0 else ' '} - {value}" for index, value in enumerate(row)]
    return lines + [""]


def pins_text(capacitance):
    return ", ".join(f"{pin} {value:.2f}" for pin, value in capacitance.items())


def table_text(results, layouts, areas, run_name):
    """The study's tables in reStructuredText, one per corner and load. Each figure carries its ratio
    to the kit composition with its wiring estimate; the input capacitance gives that of its largest pin."""
    lines = [".. Generated by python3 -m erhyst.study.styles; do not edit.", "",
             f"Figures from {run_name}.", ""]
    header = ["Gate", "Circuit", "Worst set (ps)", "Worst reset (ps)", "Worst edge (ps)", "Energy (fJ)",
              "Input capacitance (fF)", "Leakage (pW)", "Area (um2)"]
    for corner_name in results:
        for load in LOADS:
            rows = []
            for gate_name, kinds in results[corner_name].items():
                layout = layouts[gate_name]
                reference = kinds[KIT_WIRED]
                largest = max(reference[load]["capacitance_ff"].values())
                for kind in KINDS:
                    figures, loaded = kinds[kind], kinds[kind][load]
                    area = layout["area_um2"] if kind in (KIT, KIT_WIRED) else areas[kind_cell(gate_name, kind)]
                    pins = loaded["capacitance_ff"]
                    rows.append([gate_name, circuit_name(kind, layout),
                                 with_ratio(loaded["set_ps"], reference[load]["set_ps"], 1),
                                 with_ratio(loaded["reset_ps"], reference[load]["reset_ps"], 1),
                                 with_ratio(loaded["edge_ps"], reference[load]["edge_ps"], 1),
                                 with_ratio(loaded["energy_fj"], reference[load]["energy_fj"], 1),
                                 f"{pins_text(pins)} ({max(pins.values()) / largest:.2f})",
                                 with_ratio(figures["leakage_pw"], reference["leakage_pw"], 0),
                                 with_ratio(area, layout["area_um2"], 2)])
            lines += list_table(f"{corner_name}, {LOAD_NAMES[load]} on Z", header, rows)

    # worst orders at 10 fF
    lines += ["**Worst orders, 10 fF on Z**", "", ".. list-table::", "   :header-rows: 1", "",
              "   * - Corner", "     - Gate", "     - Circuit", "     - Worst set", "     - Worst reset"]
    for corner_name, gates in results.items():
        for gate_name, kinds in gates.items():
            for kind in KINDS:
                loaded = kinds[kind]["cap"]
                lines += [f"   * - {corner_name}", f"     - {gate_name}", f"     - {circuit_name(kind, layouts[gate_name])}",
                          f"     - {loaded['set_order']}", f"     - {loaded['reset_order']}"]
    lines.append("")
    return "\n".join(lines)


def kind_cell(gate_name, kind):
    return catalog.Cell(catalog.gate(gate_name), kind, 1).name


def orders_text(results):
    lines = []
    for corner_name, gates in results.items():
        for gate_name, kinds in gates.items():
            for kind, figures in kinds.items():
                for load in LOADS:
                    lines.append(f"{gate_name} {kind} at {corner_name}, {LOAD_NAMES[load]}")
                    for order in figures[load]["orders"]:
                        lines.append(f"  {order['order']:<28} set {order['set_ps']:7.1f} ps  "
                                     f"reset {order['reset_ps']:7.1f} ps  energy {order['energy_fj']:6.2f} fJ")
    return "\n".join(lines) + "\n"


# runs

def run_pool(calls, prefix, failures, progress):
    """Run each call (key, label, function, arguments) in a process pool as wide as the cores.

    Returns the results by key, or None when any call raised one of failures, which are printed
    with their labels. progress(result) gives the text printed as each call ends.
    """
    workers = len(os.sched_getaffinity(0))
    print(f"{prefix}: {len(calls)} runs on {workers} workers", flush=True)
    results, failed = {}, 0
    with concurrent.futures.ProcessPoolExecutor(max_workers=workers) as pool:
        futures = {pool.submit(function, *arguments): (key, label) for key, label, function, arguments in calls}
        for done, future in enumerate(concurrent.futures.as_completed(futures), 1):
            key, label = futures[future]
            try:
                results[key] = future.result()
            except failures as error:
                print(f"{prefix}: error: {label}: {error}", file=sys.stderr, flush=True)
                failed += 1
                continue
            print(f"{prefix}: [{done}/{len(calls)}] {label}: {progress(results[key])}", flush=True)
    return None if failed else results


def progress(figures):
    loaded = figures["cap"]
    return (f"worst set {loaded['set_ps']:.1f} ps, worst reset {loaded['reset_ps']:.1f} ps, "
            f"energy {loaded['energy_fj']:.2f} fJ at 10 fF ({figures['seconds']:.1f} s)")


# command line

def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="python3 -m erhyst.study.styles",
        description="Drive both styles of each gate at X1 and its kit composition through every NULL-DATA-NULL "
                    "order after extraction, and write the study's tables.")
    parser.add_argument("--gates", nargs="+", default=list(GATES))
    parser.add_argument("--corners", nargs="+", default=list(CORNERS))
    parser.add_argument("--limits", default=str(LIMITS))
    parser.add_argument("--extracted", default=str(kit.EXTRACTED))
    parser.add_argument("--out", default=str(OUT))
    parser.add_argument("--table", help="write the tables here too")
    parser.add_argument("--run-name", default="python3 -m erhyst.study.styles",
                        help="the run that the tables name")
    arguments = parser.parse_args(argv)

    out = pathlib.Path(arguments.out)
    try:
        corners = characterise_run.corners(arguments.limits, arguments.corners)
        arguments.gates = [catalog.gate(name).name for name in arguments.gates]
        areas = cell_areas()
        load_netlist = kit.kit_ports(LOAD_CELL, arguments.extracted)[0]
        jobs, layouts = [], {}
        for gate_name in arguments.gates:
            found, layouts[gate_name] = subjects(gate_name, arguments.extracted, out)
            for corner in corners:
                for subject in found:
                    jobs.append((subject, corner))
        for subject, _ in jobs:
            subject_ports(subject)
    except (StudyError, kit.KitError, CharacteriseError, catalog.CatalogError) as error:
        print(f"styles: error: {error}", file=sys.stderr, flush=True)
        return 2

    calls = []
    for subject, corner in jobs:
        folder = out / corner["name"] / f"{subject.gate.lower()}_{subject.kind}"
        calls.append(((corner["name"], subject.gate, subject.kind), f"{subject.label} at {corner['name']}",
                      job, (subject, corner, folder, load_netlist, subject.kind != KIT_WIRED)))
    print(f"styles: run folders in {out}", flush=True)
    found = run_pool(calls, "styles", StudyError, progress)
    if found is None:
        return 1
    results = {}
    for (corner_name, gate_name, kind), figures in found.items():
        results.setdefault(corner_name, {}).setdefault(gate_name, {})[kind] = figures

    # order the results and take the wired composition's leakage from the bare one
    ordered = {}
    for corner in corners:
        ordered[corner["name"]] = {}
        for gate_name in arguments.gates:
            kinds = results[corner["name"]][gate_name]
            kinds[KIT_WIRED]["leakage_pw"] = kinds[KIT]["leakage_pw"]
            ordered[corner["name"]][gate_name] = {kind: kinds[kind] for kind in KINDS}
    (out / "results.json").write_text(json.dumps({"layouts": layouts, "results": ordered}, indent=1) + "\n")
    (out / "orders.txt").write_text(orders_text(ordered))
    text = table_text(ordered, layouts, areas, arguments.run_name)
    (out / "table.rst").write_text(text)
    if arguments.table:
        pathlib.Path(arguments.table).write_text(text)
    print(f"styles: tables in {out / 'table.rst'}, every order in {out / 'orders.txt'}", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
