# Monte Carlo report and spread check of the hold benches

import argparse
import csv
import dataclasses
import math
import pathlib
import re
import statistics
import sys
import tomllib

from erhyst import catalog, phases
from erhyst.bench import hold
from erhyst.bench.deck import BenchError
from erhyst.catalog import OUTPUT_PIN

CONFIG = "signoff/erhyst.toml"
VALUES = pathlib.Path("spec") / "values.csv"
COLUMNS = ["row", "where", "value", "unit", "netlist"]
SAMPLE = re.compile(r"(\S+) sample (\d+)")
MODELS = "cornerMOSlv.lib"
DEVICES = {"sg13_lv_nmos": "nmos", "sg13_lv_pmos": "pmos"}
PARAMETERS = tuple(f"sg13g2_lv_{kind}_{name}_mm" for kind in ("nmos", "pmos")
                   for name in ("delvto", "factuo", "dw", "dl"))
RAILS = ("VDD", "VSS")
EDGES = ("set", "reset")
STATISTICS = ("set_delay_ns", "reset_delay_ns", "set_threshold_v", "reset_threshold_v")

# Each input device moves the threshold by about half its own shift, as in an inverter whose two
# devices have equal transconductance at the switching point.
SENSITIVITY = 0.5

# The measured sigma must reach this share of the estimate. A 20-sample sigma scatters by about
# 16 %, and the smallest ratio of the clean library (0.93 over 200 samples) lies more than four of
# those above it.
SPREAD_FACTOR = 0.3


class StudyError(Exception):
    pass


@dataclasses.dataclass
class Row:
    name: str
    bench: str
    figure: str
    low: float = None
    high: float = None

    def fails(self, value):
        return (self.low is not None and value < self.low) or (self.high is not None and value > self.high)


@dataclasses.dataclass
class Device:
    name: str
    drain: str
    gate: str
    source: str
    kind: str
    width_um: float
    length_um: float


@dataclasses.dataclass
class Spread:
    bench: str
    edge: str
    devices: list
    estimate_v: float
    sigma_v: float

    @property
    def ratio(self):
        return self.sigma_v / self.estimate_v


# configuration

def read_config(config, root=None):
    """Tables of a configuration and of the files it includes, added up as signoff adds them."""
    path = pathlib.Path(config)
    if not path.is_file():
        raise StudyError(f"{path}: configuration not found")
    try:
        data = tomllib.loads(path.read_text())
    except tomllib.TOMLDecodeError as error:
        raise StudyError(f"{path}: cannot read the configuration ({error})") from None
    included = data.pop("include", [])
    for name in [included] if isinstance(included, str) else included:
        # Include paths are relative to the project's root, as in signoff's configuration.
        found = pathlib.Path(root or pathlib.Path.cwd()) / name
        if not found.is_file():
            raise StudyError(f"{path}: included file {name} not found")
        for key, value in read_config(found, root).items():
            if isinstance(value, list):
                data[key] = data.get(key, []) + value
    return data


def sample_rows(config, root=None):
    """Benches with mismatch rows and those rows, from the project's configuration."""
    path = pathlib.Path(config)
    data = read_config(path, root)
    benches = {bench["name"]: bench.get("cell") for bench in data.get("bench", [])}
    rows = {}
    for spec in data.get("spec", []):
        if not spec.get("samples"):
            continue
        bench, _, figure = spec["figure"].partition(".")
        if bench not in benches or not benches[bench]:
            raise StudyError(f"{path}: row {spec['name']} names bench {bench}, which has no cell")
        rows[spec["name"]] = Row(spec["name"], bench, figure, spec.get("min"), spec.get("max"))
    cells = {row.bench: benches[row.bench] for row in rows.values()}
    if not rows:
        raise StudyError(f"{path}: no row with samples")
    return cells, rows


# values

def read_values(folder, rows):
    """Figures of the samples that signoff's values file holds, as {bench: {sample: {figure: value}}}."""
    path = pathlib.Path(folder) / VALUES
    if not path.is_file():
        raise StudyError(f"{path}: values not found (run signoff first)")
    found = {}
    with path.open(newline="") as handle:
        reader = csv.reader(handle)
        header = next(reader, None)
        if header != COLUMNS:
            raise StudyError(f"{path}:1: columns {header}, expected {','.join(COLUMNS)}")
        for line_number, fields in enumerate(reader, start=2):
            if len(fields) != len(COLUMNS):
                raise StudyError(f"{path}:{line_number}: {len(fields)} fields, expected {len(COLUMNS)}")
            name, where, value = fields[:3]
            if name not in rows:
                continue
            match = SAMPLE.fullmatch(where)
            if not match:
                raise StudyError(f"{path}:{line_number}: row {name} at {where!r}, not at a sample")
            row = rows[name]
            sample = found.setdefault(row.bench, {}).setdefault(int(match.group(2)), {})
            sample[row.figure] = number(value, f"{path}:{line_number}")
    return found


def number(text, where):
    try:
        value = float(text)
    except ValueError:
        raise StudyError(f"{where}: cannot read the value {text!r}") from None
    if not math.isfinite(value):
        raise StudyError(f"{where}: value {text}")
    return value


def sample_runs(folder, bench):
    """Kept run folders of the samples of bench, by sample number, and their corner."""
    runs, corner_names = {}, set()
    for run in pathlib.Path(folder, "spec", bench).glob("*_sample_*"):
        corner, _, sample = run.name.rpartition("_sample_")
        if not sample.isdigit():
            raise StudyError(f"{run}: cannot read the sample number")
        runs[int(sample)] = run
        corner_names.add(corner)
    if not runs:
        raise StudyError(f"{pathlib.Path(folder, 'spec', bench)}: no sample runs kept")
    if len(corner_names) != 1:
        raise StudyError(f"{bench}: samples at {len(corner_names)} corners, expected one")
    return dict(sorted(runs.items())), corner_names.pop()


def read_log(run, figures):
    """Figures that the bench printed in one kept sample run."""
    path = run / "command.log"
    if not path.is_file():
        raise StudyError(f"{path}: log not found")
    found = {}
    for line_number, line in enumerate(path.read_text().splitlines(), start=1):
        match = re.fullmatch(r"(\w+) = (\S+)", line.strip())
        if match and match.group(1) in figures:
            found[match.group(1)] = number(match.group(2), f"{path}:{line_number}")
    missing = sorted(set(figures) - set(found))
    if missing:
        raise StudyError(f"{path}: the bench printed no {' '.join(missing)}")
    return found


def sample_values(folder, cells, rows):
    """Figures of every sample by bench from the kept run logs, checked against signoff's values file.

    signoff leaves a row out of its values file when every sample gave the same figure, so the logs are
    read for every sample and the values file must agree wherever it holds one.
    """
    listed = read_values(folder, rows)
    values, runs, corners, notes = {}, {}, set(), []
    for bench in cells:
        figures = sorted({row.figure for row in rows.values() if row.bench == bench})
        runs[bench], corner = sample_runs(folder, bench)
        corners.add(corner)
        values[bench] = {sample: read_log(run, figures) for sample, run in runs[bench].items()}
        for sample, found in listed.get(bench, {}).items():
            if sample not in values[bench]:
                raise StudyError(f"{bench}: the values file holds sample {sample}, which has no kept run")
            for figure, value in found.items():
                logged = values[bench][sample][figure]
                if not math.isclose(value, logged, rel_tol=1e-5, abs_tol=1e-9):
                    raise StudyError(f"{bench} sample {sample}: {figure} is {value:g} in the values file and "
                                     f"{logged:g} in the run log")
        absent = [figure for figure in figures
                  if not any(figure in found for found in listed.get(bench, {}).values())]
        if absent:
            notes.append(f"{bench}: the values file holds no sample of {' '.join(absent)}")
    if len(corners) != 1:
        raise StudyError(f"samples at {len(corners)} corners, expected one")
    return values, runs, corners.pop(), notes


def check_complete(values):
    """Every bench has the same samples, at least two."""
    counts = {tuple(samples) for samples in values.values()}
    if len(counts) != 1:
        raise StudyError("the benches have different samples")
    count = len(counts.pop())
    if count < 2:
        raise StudyError(f"{count} sample, at least 2 are needed for a spread")
    return count


# models that the decks loaded

def deck_libraries(run_folder):
    """Seed and (model file, section) pairs of the deck that signoff kept in run_folder."""
    deck = pathlib.Path(run_folder) / "run.sp"
    if not deck.is_file():
        raise StudyError(f"{deck}: deck not found")
    seed, libraries = None, []
    files = [deck]
    while files:
        path = files.pop(0)
        for line in path.read_text().splitlines():
            words = line.split()
            if not words:
                continue
            keyword = words[0].lower()
            if keyword == ".include" and len(words) == 2 and words[1].endswith("header.spice"):
                header = pathlib.Path(words[1])
                header = header if header.is_absolute() else path.parent / header
                if not header.is_file():
                    raise StudyError(f"{path}: header {header} not found")
                files.append(header)
            elif keyword == ".lib" and len(words) == 3:
                libraries.append((pathlib.Path(words[1]), words[2]))
            elif keyword == ".option":
                for word in words[1:]:
                    if word.lower().startswith("seed="):
                        seed = int(word.split("=", 1)[1])
    return seed, libraries


def section_parameters(library, section):
    """Mismatch parameters that the section of a model library defines through its includes."""
    if not library.is_file():
        raise StudyError(f"{library}: model library not found")
    lines = library.read_text().splitlines()
    start = next((index for index, line in enumerate(lines)
                  if line.split()[:2] and line.split()[0].lower() == ".lib" and line.split()[1:2] == [section]), None)
    if start is None:
        raise StudyError(f"{library}: no section {section}")
    found = {}
    for line in lines[start + 1:]:
        words = line.split()
        if not words:
            continue
        if words[0].lower() == ".endl":
            break
        if words[0].lower() == ".include" and len(words) == 2:
            included = library.parent / words[1].strip("'\"")
            if not included.is_file():
                raise StudyError(f"{library}: section {section} includes {included}, which is missing")
            for text in included.read_text().splitlines():
                match = re.match(r"\s*\.param\s+(sg13g2_lv_\w+_mm)\s*=\s*(\S+)", text, re.IGNORECASE)
                if match:
                    found[match.group(1).lower()] = (phases.spice_number(match.group(2), included), included)
    return found


def models(runs):
    """The model file, section and mismatch parameters that every kept sample deck loaded, and the seeds.

    runs holds the kept run folders by bench and sample.
    """
    chosen, seeds = set(), {}
    for bench, kept in runs.items():
        for sample, run in kept.items():
            seed, libraries = deck_libraries(run)
            if seed is None:
                raise StudyError(f"{run}: the deck sets no seed")
            seeds.setdefault(bench, {})[sample] = seed
            picked = [(path, section) for path, section in libraries if path.name == MODELS]
            if len(picked) != 1:
                raise StudyError(f"{run}: the deck loads {len(picked)} sections of {MODELS}, expected one")
            chosen.add(picked[0])
    if len(chosen) != 1:
        raise StudyError(f"the sample decks load {len(chosen)} different model sections")
    library, section = chosen.pop()
    parameters = section_parameters(library, section)
    absent = [name for name in PARAMETERS if name not in parameters]
    if absent:
        raise StudyError(f"{library} section {section}: no mismatch parameter {' '.join(absent)}")
    return library, section, parameters, seeds


# devices that set an edge

def read_devices(netlist, cell):
    path = pathlib.Path(netlist)
    if not path.is_file():
        raise StudyError(f"{path}: netlist not found")
    lines = []
    for line in path.read_text().splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    inside, devices = False, []
    for line in lines:
        words = line.split()
        if not words:
            continue
        if words[0].lower() == ".subckt":
            inside = len(words) > 1 and words[1].lower() == cell
            continue
        if words[0].lower() == ".ends":
            inside = False
            continue
        if not inside or not words[0].upper().startswith("X") or len(words) < 6:
            continue
        kind = DEVICES.get(words[5].lower())
        if kind is None:
            continue
        sizes = dict(word.split("=", 1) for word in words[6:] if "=" in word)
        if "w" not in sizes or "l" not in sizes:
            raise StudyError(f"{path}: device {words[0]} has no w or l")
        devices.append(Device(words[0], words[1], words[2], words[3], kind,
                              phases.spice_number(sizes["w"], path) * 1e6, phases.spice_number(sizes["l"], path) * 1e6))
    if not devices:
        raise StudyError(f"{path}: no MOS device in subcircuit {cell}")
    return devices


def node_levels(devices, gate, before):
    """Logic level of every gate net in the state before a step.

    Inputs and Z come from the phase file and the node that drives Z is its complement. Any other gate
    net (the inverted RST of a reset gate) takes the one rail that on devices connect it to.
    """
    levels = {pin: before.values[pin] for pin in gate.pins}
    levels[OUTPUT_PIN] = before.z
    drivers = {device.gate for device in devices if OUTPUT_PIN in (device.drain, device.source)} - set(gate.pins)
    if len(drivers) != 1:
        raise StudyError(f"Z is driven by devices gated by {len(drivers)} inner nets, expected one")
    levels[drivers.pop()] = 1 - before.z
    levels.update({"VDD": 1, "VSS": 0})

    unknown = {device.gate for device in devices} - set(levels)
    while unknown:
        settled = {}
        for net in unknown:
            rails = {rail for rail in RAILS if connects(devices, levels, net, rail)}
            if len(rails) == 1:
                settled[net] = 1 if rails == {"VDD"} else 0
        if not settled:
            raise StudyError(f"the level of {' '.join(sorted(unknown))} is not known in the state before the step")
        levels.update(settled)
        unknown -= set(settled)
    return levels


def conducts(device, levels, pin=None):
    if device.gate == pin:
        return True
    if device.gate not in levels:
        return False
    return levels[device.gate] == (1 if device.kind == "nmos" else 0)


def connects(devices, levels, net, rail):
    """Whether on devices connect net to rail, through nets that are not rails."""
    seen, frontier = {net}, [net]
    while frontier:
        here = frontier.pop()
        for device in devices:
            if here not in (device.drain, device.source) or not conducts(device, levels):
                continue
            far = device.source if device.drain == here else device.drain
            if far == rail:
                return True
            if far not in seen and far not in RAILS:
                seen.add(far)
                frontier.append(far)
    return False


def setting_devices(devices, gate, before, pin):
    """Devices gated by pin on a conducting path between a rail and a net that gates a device."""
    levels = node_levels(devices, gate, before)
    stage_outputs = {device.gate for device in devices} - set(gate.pins) - set(RAILS)

    def reaches(net, targets, used):
        if net in targets:
            return True
        if net in RAILS or net in stage_outputs:
            return False
        for other in devices:
            if other.name in used or not conducts(other, levels, pin) or net not in (other.drain, other.source):
                continue
            far = other.source if other.drain == net else other.drain
            if reaches(far, targets, used | {other.name}):
                return True
        return False

    chosen = []
    for device in devices:
        if device.gate != pin:
            continue
        ends = (device.drain, device.source)
        if any(reaches(near, set(RAILS), {device.name}) and reaches(far, stage_outputs, {device.name})
               for near, far in (ends, ends[::-1])):
            chosen.append(device)
    if not chosen:
        raise StudyError(f"no device gated by {pin} conducts between a rail and a stage output")
    return chosen


def delvto_sigma(kind, area_um2, parameters):
    return parameters[f"sg13g2_lv_{kind}_delvto_mm"][0] / math.sqrt(area_um2)


def estimate(devices, parameters):
    """Pelgrom estimate of a threshold's sigma from the devices that set its edge.

    Devices of one type act as one device of their summed gate area, the types add in quadrature, and
    each moves the threshold by SENSITIVITY of its own shift.
    """
    sigmas = []
    for kind in ("nmos", "pmos"):
        area = sum(device.width_um * device.length_um for device in devices if device.kind == kind)
        if area:
            sigmas.append(delvto_sigma(kind, area, parameters))
    return SENSITIVITY * math.sqrt(sum(sigma ** 2 for sigma in sigmas))


def spread_estimates(cell_name, netlist, parameters, phase_folder):
    """Pelgrom estimate of each threshold's sigma, with the devices that set its edge."""
    cell = catalog.cell(cell_name)
    sequence = phases.read(pathlib.Path(phase_folder) / f"{cell.gate.key}.txt")
    devices = read_devices(netlist, cell.name)
    set_step, reset_step = hold.measured_steps(sequence)
    found = {}
    for edge, index in zip(EDGES, (set_step, reset_step)):
        before = sequence.steps[index - 1]
        pin = hold.moving(sequence, index)[0]
        chosen = setting_devices(devices, cell.gate, before, pin)
        found[edge] = (chosen, estimate(chosen, parameters))
    return found


# report

def summary(values):
    table = {}
    for figure in STATISTICS:
        series = [sample[figure] for sample in values.values()]
        table[figure] = (statistics.fmean(series), statistics.stdev(series))
    table["hold_low_max"] = max(sample["hold_low_max"] for sample in values.values())
    table["hold_high_min"] = min(sample["hold_high_min"] for sample in values.values())
    return table


def failing_samples(values, rows, bench, seeds):
    failed = []
    for sample, found in sorted(values.items()):
        broken = [f"{row.figure} {found[row.figure]:g}" for row in rows.values()
                  if row.bench == bench and row.fails(found[row.figure])]
        if broken:
            failed.append((seeds.get(sample, sample), broken))
    return failed


def spread_check(spreads, factor=SPREAD_FACTOR):
    """Spreads whose measured sigma falls below factor times the estimate, and the smallest ratio."""
    if not spreads:
        raise StudyError("no threshold spread to check")
    low = [spread for spread in spreads if spread.ratio < factor]
    return low, min(spreads, key=lambda spread: spread.ratio)


def table_text(cells, tables, spreads, failures, count, corner, library, section, source):
    lines = [
        f".. Generated by python3 -m erhyst.study.montecarlo from {source}; do not edit.",
        "",
        f"{count} samples a cell at {corner}, models {library.name} section {section}.",
        "",
        ".. list-table::",
        "   :header-rows: 1",
        "",
        "   * - Cell",
        "     - Set delay (ps)",
        "     - Reset delay (ps)",
        "     - Set threshold (mV)",
        "     - Reset threshold (mV)",
        "     - Estimate set, reset (mV)",
        "     - Worst held Z low, high (VDD)",
        "     - Failing samples",
    ]
    by_edge = {(spread.bench, spread.edge): spread for spread in spreads}
    for bench, cell in cells.items():
        table = tables[bench]

        def stat(figure, scale):
            mean, sigma = table[figure]
            return f"{mean * scale:.1f} ± {sigma * scale:.2f}"
        failed = failures[bench]
        lines += [
            f"   * - {cell}",
            f"     - {stat('set_delay_ns', 1e3)}",
            f"     - {stat('reset_delay_ns', 1e3)}",
            f"     - {stat('set_threshold_v', 1e3)}",
            f"     - {stat('reset_threshold_v', 1e3)}",
            f"     - {by_edge[bench, 'set'].estimate_v * 1e3:.1f}, {by_edge[bench, 'reset'].estimate_v * 1e3:.1f}",
            f"     - {table['hold_low_max']:.2g}, {table['hold_high_min']:.6f}",
            f"     - {', '.join(f'seed {seed}' for seed, _ in failed) if failed else 'none'}",
        ]
    return "\n".join(lines) + "\n"


def study(folder, config=CONFIG, phase_folder=phases.DEFAULT_FOLDER, out=None, factor=SPREAD_FACTOR, benches=None):
    """Report of a Monte Carlo run and its spread check; returns the number of problems found."""
    folder = pathlib.Path(folder)
    cells, rows = sample_rows(config)
    if benches:
        unknown = sorted(set(benches) - set(cells))
        if unknown:
            raise StudyError(f"{config}: no mismatch row of bench {unknown[0]}")
        cells = {bench: cells[bench] for bench in benches}
        rows = {name: row for name, row in rows.items() if row.bench in cells}
    print(f"montecarlo: {len(rows)} mismatch rows of {len(cells)} benches in {config}", flush=True)
    values, runs, corner, notes = sample_values(folder, cells, rows)
    count = check_complete(values)
    for note in notes:
        print(f"montecarlo: note: {note}", flush=True)
    library, section, parameters, seeds = models(runs)
    print(f"montecarlo: {count} samples a bench at {corner}; the decks loaded {library} section {section}", flush=True)
    for name in PARAMETERS:
        value, source = parameters[name]
        print(f"montecarlo:   {name} = {value:g} ({source.name})", flush=True)

    tables, failures, spreads = {}, {}, []
    for bench, cell in cells.items():
        netlist = next(iter(runs[bench].values())) / "cells.spice"
        estimates = spread_estimates(cell, netlist, parameters, phase_folder)
        tables[bench] = summary(values[bench])
        failures[bench] = failing_samples(values[bench], rows, bench, seeds[bench])
        for edge in EDGES:
            chosen, value = estimates[edge]
            spread = Spread(bench, edge, chosen, value, tables[bench][f"{edge}_threshold_v"][1])
            spreads.append(spread)
            names = " ".join(f"{device.name}({device.kind} {device.width_um:g}/{device.length_um:g})" for device in chosen)
            print(f"montecarlo: {cell} {edge}: sigma {spread.sigma_v * 1e3:.2f} mV, estimate {value * 1e3:.2f} mV "
                  f"from {names}, ratio {spread.ratio:.2f}", flush=True)
        for seed, broken in failures[bench]:
            print(f"montecarlo: {cell} seed {seed} fails: {', '.join(broken)}", flush=True)

    low, smallest = spread_check(spreads, factor)
    if out:
        path = pathlib.Path(out)
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text(table_text(cells, tables, spreads, failures, count, corner, library, section, folder))
        print(f"montecarlo: wrote {path}", flush=True)
    for spread in low:
        print(f"montecarlo: spread missing: {cells[spread.bench]} {spread.edge} threshold sigma "
              f"{spread.sigma_v * 1e3:.2f} mV is below {factor} of the estimate {spread.estimate_v * 1e3:.2f} mV",
              flush=True)
    print(f"montecarlo: smallest sigma over estimate {smallest.ratio:.2f} ({cells[smallest.bench]} {smallest.edge}), "
          f"bound {factor}", flush=True)
    failed = sum(len(found) for found in failures.values())
    return len(low) + failed


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="python3 -m erhyst.study.montecarlo",
        description="Report the Monte Carlo samples of the hold benches from signoff's values and kept decks, and "
                    "compare each threshold's sigma with a Pelgrom estimate.",
    )
    parser.add_argument("folder", nargs="?", default="build/signoff/erhyst",
                        help="signoff's output folder (default build/signoff/erhyst)")
    parser.add_argument("--config", default=CONFIG)
    parser.add_argument("--phases", default=str(phases.DEFAULT_FOLDER), help="folder of the phase files")
    parser.add_argument("--bench", action="append", help="only this bench (repeat for more); default: every bench "
                                                        "with a mismatch row")
    parser.add_argument("--out", help="write the table as reStructuredText")
    arguments = parser.parse_args(argv)
    try:
        problems = study(arguments.folder, arguments.config, arguments.phases, arguments.out, benches=arguments.bench)
    except (StudyError, BenchError, phases.PhaseError, catalog.CatalogError, OSError) as error:
        print(f"montecarlo: error: {error}", file=sys.stderr, flush=True)
        return 2
    if problems:
        print(f"montecarlo: {problems} problems", flush=True)
        return 1
    print("montecarlo: pass", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
