# Causes of the slow reset edges

import argparse
import dataclasses
import functools
import pathlib
import sys
import time

from erhyst import catalog
from erhyst.bench.deck import BenchError, execute, wrdata_columns
from erhyst.bench.phase_walk import crossing
from erhyst.characterise import ngspice
from erhyst.characterise import run as characterise_run
from erhyst.characterise.arcs import CharacteriseError
from erhyst.study import kit, styles
from erhyst.study.netlist import VALUE, Line, NetlistError, model_kind, parse, render, same

ROOT = pathlib.Path(__file__).resolve().parents[2]
OUT = ROOT / "build" / "study" / "causes"
CORNER = "typ_1p20V_25C"
LOAD = "cap"
REFERENCE = "extracted"
PROBES = "probes.txt"
PROBE_PREFIX = "vprobe_"
DETACHED = "_detached"
SCALED = ("w", "ad", "as", "pd", "ps")
TERMINALS = {"d": 1, "g": 2, "s": 3}


class CauseError(NetlistError):
    pass


# devices by what they connect

@dataclasses.dataclass(frozen=True)
class Device:
    """A transistor named by what it connects, so that an edit survives a new extraction."""
    kind: str
    gate: str
    ends: tuple

    @property
    def label(self):
        return f"{self.kind.upper()} gated by {self.gate} between {self.ends[0]} and {self.ends[1]}"

    def matches(self, line):
        if line.kind != "device" or model_kind(line.fields[5]) != self.kind:
            return False
        if not same(line.fields[2], self.gate):
            return False
        return sorted(net.lower() for net in (line.fields[1], line.fields[3])) == sorted(net.lower() for net in self.ends)


def find(lines, device):
    found = [line for line in lines if device.matches(line)]
    if not found:
        raise CauseError(f"no {device.label} in the netlist")
    if len(found) > 1:
        raise CauseError(f"{len(found)} transistors are a {device.label}: "
                         f"{' '.join(line.name for line in found)}, expected one")
    return found[0]


def nets_used(lines):
    used = set()
    for line in lines:
        if line.kind == "device":
            used.update(net.lower() for net in line.fields[1:5])
        elif line.kind in ("capacitor", "source"):
            used.update(net.lower() for net in line.fields[1:3])
    return used


def fresh(lines, net):
    if net.lower() in nets_used(lines):
        raise CauseError(f"net {net} is already in the netlist")
    return net


def scaled(value, factor, where):
    match = VALUE.match(value)
    if not match:
        raise CauseError(f"{where}: cannot scale {value!r}")
    return f"{float(match.group(1)) * factor:.6g}{match.group(2)}"


# edits

def drop_capacitor(text, first, second):
    """Drop the wiring capacitor between first and second."""
    lines = parse(text)
    pair = sorted((first.lower(), second.lower()))
    found = [line for line in lines
             if line.kind == "capacitor" and sorted(net.lower() for net in line.fields[1:3]) == pair]
    if not found:
        raise CauseError(f"no capacitor between {first} and {second} in the netlist")
    return render([line for line in lines if line not in found])


def drop_capacitors_on(text, net):
    """Drop every capacitor with a plate on net."""
    lines = parse(text)
    found = [line for line in lines
             if line.kind == "capacitor" and any(same(plate, net) for plate in line.fields[1:3])]
    if not found:
        raise CauseError(f"no capacitor on {net} in the netlist")
    return render([line for line in lines if line not in found])


def scale_devices(text, devices, factor):
    """Scale the width, the diffusion areas and the perimeters of each device alike."""
    lines = parse(text)
    for device in devices:
        line = find(lines, device)
        keys = set()
        for index, field in enumerate(line.fields[6:], 6):
            key, value = field.split("=", 1)
            if key.lower() in SCALED:
                line.fields[index] = f"{key}={scaled(value, factor, f'{line.name} {key}')}"
                keys.add(key.lower())
        missing = [key for key in SCALED if key not in keys]
        if missing:
            raise CauseError(f"{line.name} ({device.label}) has no {' '.join(missing)}")
    return render(lines)


def swap_gates(text, first, second):
    """Swap the gate nets of two devices."""
    lines = parse(text)
    one, other = find(lines, first), find(lines, second)
    one.fields[2], other.fields[2] = other.fields[2], one.fields[2]
    return render(lines)


def detach(text, devices, net):
    """Move the terminal on net of each device to a new net of their own.

    The hung node keeps its other devices and wiring, and the devices keep their own junction on the new net.
    """
    lines = parse(text)
    cut = fresh(lines, f"{net}{DETACHED}")
    for device in devices:
        line = find(lines, device)
        ends = [index for index in (1, 3) if same(line.fields[index], net)]
        if not ends:
            raise CauseError(f"{line.name} ({device.label}) has no terminal on {net}")
        for index in ends:
            line.fields[index] = cut
    return render(lines)


def drop_diffusion(text, devices, net):
    """Zero the diffusion area and perimeter of each device on net, so its junction there is gone."""
    lines = parse(text)
    for device in devices:
        line = find(lines, device)
        keys = [key for index, key in ((1, "ad"), (1, "pd"), (3, "as"), (3, "ps")) if same(line.fields[index], net)]
        if not keys:
            raise CauseError(f"{line.name} ({device.label}) has no terminal on {net}")
        for key in keys:
            found = [index for index, field in enumerate(line.fields[6:], 6) if field.split("=", 1)[0].lower() == key]
            if not found:
                raise CauseError(f"{line.name} ({device.label}) has no {key}")
            line.fields[found[0]] = f"{key}=0"
    return render(lines)


def probe_net(text, net):
    """Put a 0 V source in series with every drain, source and gate on net.

    Each source runs from net to the device, so its current is the current that the device draws from net.
    """
    lines = parse(text)
    used = nets_used(lines)
    probes = []
    for line in lines:
        if line.kind != "device":
            continue
        for terminal, index in TERMINALS.items():
            if not same(line.fields[index], net):
                continue
            side = f"{net}_{line.name}_{terminal}".lower()
            if side in used:
                raise CauseError(f"net {side} is already in the netlist")
            line.fields[index] = side
            probes.append(Line("", "source", [f"{PROBE_PREFIX}{line.name}_{terminal}".lower(), net, side, "0"]))
    if not probes:
        raise CauseError(f"no transistor terminal on {net} in the netlist")
    position = next((index for index, line in enumerate(lines) if line.text.strip().lower().startswith(".ends")),
                    len(lines))
    return render(lines[:position] + probes + lines[position:])


def probe_devices(text):
    """The probe sources of a netlist and the device, terminal and other nets of each."""
    lines = parse(text)
    devices = {line.name.lower(): line for line in lines if line.kind == "device"}
    found = {}
    for line in lines:
        if line.kind != "source" or not line.name.lower().startswith(PROBE_PREFIX):
            continue
        device_name, _, terminal = line.name.lower()[len(PROBE_PREFIX):].rpartition("_")
        device = devices.get(device_name)
        if device is None or terminal not in TERMINALS:
            raise CauseError(f"probe {line.name} names no device terminal of the netlist")
        others = [device.fields[index] for index in (1, 3) if not same(device.fields[index], line.fields[2])]
        found[line.name.lower()] = {"device": device.name, "terminal": terminal,
                                    "kind": model_kind(device.fields[5]), "gate": device.fields[2],
                                    "to": others[0] if terminal != "g" else device.fields[1]}
    return found


# experiments

@dataclasses.dataclass(frozen=True)
class Experiment:
    name: str
    description: str
    edit: object = None


@dataclasses.dataclass(frozen=True)
class Case:
    gate: str
    style: str
    arrive: tuple
    leave: tuple
    experiments: tuple

    @property
    def cell(self):
        return catalog.Cell(catalog.gate(self.gate), self.style, 1).name

    @property
    def cycle(self):
        return styles.Cycle(self.arrive, self.leave)


def pmos(gate, first, second):
    return Device("pmos", gate, (first, second))


def nmos(gate, first, second):
    return Device("nmos", gate, (first, second))


def case(gate, style, arrive, leave, stack, changes_hold, extra=()):
    """A cell in one order, with the experiments of every cell and its own.

    The common experiments probe zb, drop wiring on zb, widen the reset stack and move the last input's PMOS.
    """
    last = leave[-1]
    moved = [device for device in stack if same(device.gate, last)]
    if len(moved) != 1 or moved[0] == stack[-1]:
        raise CauseError(f"{last} must gate one reset PMOS away from zb")
    hold = ("The hold0 network shares nodes with this stack, so the swap changes the hold function and is a "
            "what-if for the reset edge alone." if changes_hold else
            "The stack is a plain series of three, so the swap keeps the function.")
    experiments = (
        Experiment(REFERENCE, "The netlist as extracted."),
        Experiment("probe_zb", "A 0 V source in series with every drain, source and gate on zb, to measure the "
                   "charge that each device moves on the reset edge.", functools.partial(probe_net, net="zb")),
        Experiment("no_cw_z_zb", "Drop the wiring capacitor between Z and zb.",
                   functools.partial(drop_capacitor, first="Z", second="zb")),
        Experiment(f"no_cw_{last.lower()}_zb", f"Drop the wiring capacitor between {last}, the last input to leave, "
                   "and zb.", functools.partial(drop_capacitor, first=last, second="zb")),
        Experiment("no_cw_on_zb", "Drop every wiring capacitor on zb.", functools.partial(drop_capacitors_on, net="zb")),
        Experiment("wide_reset", "Double the three series reset PMOS, with their diffusion areas and perimeters.",
                   functools.partial(scale_devices, devices=stack, factor=2)),
        Experiment(f"{last.lower()}_next_to_zb", f"Swap the gates of the reset PMOS of {last} and of the one next to "
                   f"zb, so that the last input to leave drives the device next to zb. {hold}",
                   functools.partial(swap_gates, first=moved[0], second=stack[-1])),
    )
    return Case(gate, style, arrive, leave, experiments + extra)


def cases():
    """The four cells, the worst reset order of each from the style study, and the experiments on it.

    Each reset stack runs from VDD to zb.
    """
    what_if = "A detached device changes the hold function, so this is a what-if for the reset edge alone."
    hold0_q2 = (pmos("A", "zb", "q2"), pmos("B", "zb", "q2"))
    th23_composite = (
        Experiment("detach_m1", "Move the m1 terminal of MN3 (gated by Z, from zb) to a new net, so that the reset "
                   f"no longer charges m1, its wiring and the five other devices on it. {what_if}",
                   functools.partial(detach, devices=(nmos("Z", "zb", "m1"),), net="m1")),
        Experiment("detach_q2", "Move the q2 terminals of the hold0 PMOS of A and B, which join q2 to zb, to a new "
                   "net, so that the reset no longer charges the wiring of q2 and the Z PMOS on it. The q2 diffusion "
                   f"of the two PMOS still hangs on zb. {what_if}",
                   functools.partial(detach, devices=hold0_q2, net="q2")),
        Experiment("no_q2_diffusion", "Zero the q2 diffusion of the hold0 PMOS of A and B, the part of q2 that "
                   "detach_q2 leaves on zb. The hold function is kept.",
                   functools.partial(drop_diffusion, devices=hold0_q2, net="q2")),
        Experiment("detach_q2_branch", "Move the zb terminals of the hold0 PMOS of A and B to a new net, so that q2 "
                   "leaves zb with both PMOS. Their own diffusion on zb and the overlap of A on zb leave too, so this "
                   f"bounds the cost of q2 from above. {what_if}",
                   functools.partial(detach, devices=hold0_q2, net="zb")),
    )
    th23w2_composite = (
        Experiment("detach_n2", "Move the n2 terminal of MN5 (gated by Z, from zb) to a new net, so that the reset "
                   f"no longer charges n2. {what_if}",
                   functools.partial(detach, devices=(nmos("Z", "zb", "n2"),), net="n2")),
        Experiment("detach_p3", "Move the p3 terminal of MP2 (gated by C, from the stack node p2) to a new net, so "
                   f"that the reset no longer charges p3. {what_if}",
                   functools.partial(detach, devices=(pmos("C", "p2", "p3"),), net="p3")),
    )
    return (
        case("TH23", "separate", ("B", "C", "A"), ("A", "B", "C"),
             (pmos("C", "VDD", "p1"), pmos("B", "p1", "p3"), pmos("A", "p3", "zb")), False),
        case("TH23", "composite", ("C", "A", "B"), ("C", "B", "A"),
             (pmos("B", "VDD", "q3"), pmos("A", "q3", "q4"), pmos("C", "q4", "zb")), True, th23_composite),
        case("TH23w2", "separate", ("C", "B", "A"), ("A", "C", "B"),
             (pmos("B", "VDD", "p1"), pmos("C", "p1", "p2"), pmos("A", "p2", "zb")), False),
        case("TH23w2", "composite", ("C", "B", "A"), ("B", "A", "C"),
             (pmos("C", "VDD", "p1"), pmos("B", "p1", "p2"), pmos("A", "p2", "zb")), True, th23w2_composite),
    )


# runs

def reset_step(gate, cycle):
    """The step of the cycle whose input moves Z from 1 to 0, and the steps of the run."""
    steps, stop = styles.timeline(gate, [cycle])
    for step in steps:
        if step.cycle == 0 and step.z_before == 1 and step.z_after == 0:
            return step, steps, stop
    raise CauseError(f"{cycle.label}: no step resets Z")


def charges(times, columns, probes, start, crossed, stop):
    """Charge that each device draws from zb up to the Z crossing and over the whole reset step, in fC."""
    found = {}
    for name, probe in probes.items():
        current = columns[f"i(v.x{LOAD}.{name})"]
        found[name] = {**probe, "edge_fc": styles.integral(times, current, start, crossed) * 1e15,
                       "step_fc": styles.integral(times, current, start, stop) * 1e15}
    return found


def simulate(subject, corner, folder, load_netlist, cycle, probes):
    """Reset and set delay of one cycle at 10 fF, and the charge through each probe on the reset step."""
    gate = catalog.gate(subject.gate)
    step, steps, stop = reset_step(gate, cycle)
    vdd = corner["vdd"]
    where = f"{subject.cell} at {corner['name']}"

    # save the probe currents of the 10 fF copy
    vectors = [f"i(v.x{LOAD}.{name})" for name in probes]
    deck = styles.deck_text(subject, ngspice.corner_lines(corner), vdd, steps, stop, load_netlist,
                            saved=(PROBES, vectors))
    try:
        text, log = execute(folder, deck, where, styles.TIMEOUT_S)
        if "run_complete = 1" not in text:
            raise CauseError(f"{where}: ngspice stopped before the end of the run (log {log})")
        times, columns = wrdata_columns(pathlib.Path(folder) / styles.WAVES, styles.vector_names(gate), "waveform", "time")
        probe_times, probe_columns = wrdata_columns(pathlib.Path(folder) / PROBES, vectors, "probe", "time")
    except (BenchError, styles.StudyError) as error:
        raise CauseError(str(error)) from None
    results, _ = styles.analyse(gate, [cycle], steps, columns, times, vdd, LOAD, where, every_pin=False)

    # integrate the probes from the step start
    end = step.start_s + styles.STEP_S
    crossed = crossing(times, columns[f"v(z_{LOAD})"], vdd / 2, step.start_s, end, "fall")
    return results[0], charges(probe_times, probe_columns, probes, step.start_s, crossed, end)


def job(case, experiment, corner, folder, load_netlist):
    started = time.monotonic()
    folder = pathlib.Path(folder)
    netlist = folder / f"{case.cell}.spice"
    subject = styles.Subject(case.gate, case.style, case.cell, str(netlist))
    probes = probe_devices(netlist.read_text())
    try:
        if probes:
            result, moved = simulate(subject, corner, folder, load_netlist, case.cycle, probes)
        else:
            figures = styles.measure(subject, corner, folder, load_netlist, cycles=[case.cycle])
            result, moved = figures[LOAD]["orders"][0], {}
    except styles.StudyError as error:
        raise CauseError(str(error)) from None
    return {"reset_ps": result["reset_ps"], "set_ps": result["set_ps"], "charges": moved,
            "seconds": time.monotonic() - started}


def prepare(chosen, extracted, out):
    """Apply every edit and write each netlist into its run folder; an edit that misses stops all runs."""
    jobs = []
    for case in chosen:
        source = pathlib.Path(extracted) / f"{case.cell}.spice"
        if not source.is_file():
            raise CauseError(f"{source}: netlist not found (run signoff extract)")
        text = source.read_text()
        for experiment in case.experiments:
            try:
                edited = experiment.edit(text) if experiment.edit else text
            except NetlistError as error:
                raise CauseError(f"{case.cell}, {experiment.name}: {error}") from None
            folder = pathlib.Path(out) / case.cell / experiment.name
            folder.mkdir(parents=True, exist_ok=True)
            (folder / f"{case.cell}.spice").write_text(edited)
            jobs.append((case, experiment, folder))
    return jobs


# report

def change(results, case, experiment):
    return results[case.cell][experiment.name]["reset_ps"] - results[case.cell][REFERENCE]["reset_ps"]


def delivered(moved, key):
    """Charge delivered to zb: the sum over the devices that deliver more than they draw."""
    return -sum(entry[key] for entry in moved.values() if entry[key] < 0)


def delivered_text(moved):
    return (f"{delivered(moved, 'edge_fc'):.2f} fC delivered to zb by the Z crossing, "
            f"{delivered(moved, 'step_fc'):.2f} fC over the step")


def charge_rows(moved):
    """Label and charges of each probe, the delivering device first, then the balance left on the wiring."""
    rows = []
    for entry in sorted(moved.values(), key=lambda entry: entry["step_fc"]):
        if entry["terminal"] == "g":
            label = f"{entry['device']} gate ({entry['kind'].upper()} driving {entry['to']})"
        else:
            label = f"{entry['device']} ({entry['kind'].upper()} {entry['gate']}, to {entry['to']})"
        rows.append((label, entry["edge_fc"], entry["step_fc"]))
    rows.append(("Wiring capacitors on zb (the balance)", -sum(row[1] for row in rows), -sum(row[2] for row in rows)))
    return rows


def text_report(chosen, results):
    lines = [f"{'Cell':<28}{'Experiment':<18}{'Reset (ps)':>12}{'Change (ps)':>13}"]
    for case in chosen:
        for experiment in case.experiments:
            lines.append(f"{case.cell:<28}{experiment.name:<18}{results[case.cell][experiment.name]['reset_ps']:>12.1f}"
                         f"{change(results, case, experiment):>+13.1f}")
    for case in chosen:
        for experiment in case.experiments:
            moved = results[case.cell][experiment.name]["charges"]
            if not moved:
                continue
            lines += ["", f"{case.cell}, {experiment.name}: charge drawn from zb on the reset step, "
                      f"{delivered_text(moved)}",
                      f"  {'Device':<48}{'To the Z crossing (fC)':>24}{'Whole step (fC)':>18}"]
            for label, edge, step in charge_rows(moved):
                lines.append(f"  {label:<48}{edge:>24.2f}{step:>18.2f}")
    return "\n".join(lines) + "\n"


def table_text(chosen, results, corner_name, run_name):
    lines = [".. Generated by python3 -m erhyst.study.causes; do not edit.", "",
             f"Figures from {run_name}, at {corner_name} with 10 fF on Z, each cell in its worst reset order.", "",
             ".. list-table::", "   :header-rows: 1", "",
             "   * - Cell", "     - Order", "     - Experiment", "     - Edit", "     - Reset (ps)", "     - Change (ps)"]
    for case in chosen:
        for experiment in case.experiments:
            lines += [f"   * - {case.cell}", f"     - {case.cycle.label}", f"     - {experiment.name}",
                      f"     - {experiment.description}",
                      f"     - {results[case.cell][experiment.name]['reset_ps']:.1f}",
                      f"     - {change(results, case, experiment):+.1f}"]
    lines.append("")
    for case in chosen:
        for experiment in case.experiments:
            moved = results[case.cell][experiment.name]["charges"]
            if not moved:
                continue
            lines += [f"**{case.cell}, charge drawn from zb on the reset step** ({delivered_text(moved)}; "
                      "a negative charge is delivered to zb)", "",
                      ".. list-table::", "   :header-rows: 1", "",
                      "   * - Device", "     - To the Z crossing (fC)", "     - Whole step (fC)"]
            for label, edge, step in charge_rows(moved):
                lines += [f"   * - {label}", f"     - {edge:.2f}", f"     - {step:.2f}"]
            lines.append("")
    return "\n".join(lines)


# command line

def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="python3 -m erhyst.study.causes",
        description="Run the worst reset order of each slow cell with one netlist edit at a time, and report "
                    "the reset delay and its change against the netlist as extracted.")
    parser.add_argument("--cells", nargs="+", help="default: every cell of the study")
    parser.add_argument("--limits", default=str(styles.LIMITS))
    parser.add_argument("--extracted", default=str(kit.EXTRACTED))
    parser.add_argument("--out", default=str(OUT))
    parser.add_argument("--table", help="write the reStructuredText table here too")
    parser.add_argument("--run-name", default="python3 -m erhyst.study.causes", help="the run that the table names")
    arguments = parser.parse_args(argv)

    # select the cells
    out = pathlib.Path(arguments.out)
    every = cases()
    chosen = every
    if arguments.cells:
        names = {case.cell: case for case in every}
        unknown = [name for name in arguments.cells if name not in names]
        if unknown:
            print(f"causes: error: not a cell of the study: {' '.join(unknown)}", file=sys.stderr, flush=True)
            return 2
        chosen = [names[name] for name in arguments.cells]

    # apply every edit before any run
    try:
        corner = characterise_run.corners(arguments.limits, [CORNER])[0]
        load_netlist = kit.kit_ports(styles.LOAD_CELL, arguments.extracted)[0]
        jobs = prepare(chosen, arguments.extracted, out)
    except (NetlistError, kit.KitError, CharacteriseError) as error:
        print(f"causes: error: {error}", file=sys.stderr, flush=True)
        return 2

    # run one ngspice per worker
    print(f"causes: run folders in {out}", flush=True)
    calls = [((case.cell, experiment.name), f"{case.cell} {experiment.name}", job,
              (case, experiment, corner, folder, load_netlist)) for case, experiment, folder in jobs]
    found = styles.run_pool(calls, "causes", NetlistError,
                            lambda figures: f"reset {figures['reset_ps']:.1f} ps ({figures['seconds']:.1f} s)")
    if found is None:
        return 1
    results = {}
    for (cell, name), figures in found.items():
        results.setdefault(cell, {})[name] = figures

    # write the tables
    report = text_report(chosen, results)
    print(report, end="", flush=True)
    (out / "report.txt").write_text(report)
    table = table_text(chosen, results, corner["name"], arguments.run_name)
    (out / "table.rst").write_text(table)
    if arguments.table:
        pathlib.Path(arguments.table).write_text(table)
    print(f"causes: table in {out / 'table.rst'}", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
