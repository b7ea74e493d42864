# Adder stage timing report

import argparse
import dataclasses
import datetime
import os
import pathlib
import re
import shutil
import subprocess
import sys
import time

ROOT = pathlib.Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

from erhyst import catalog  # noqa: E402
from erhyst.views import liberty  # noqa: E402

SCRIPT = "blocks/adder_stage/timing.tcl"
LOGS = ROOT / "build" / "block" / "timing"
COMMAND = "python3 blocks/adder_stage/timing.py"
FLOW_HOME = pathlib.Path(os.environ.get("FLOW_HOME", "/opt/orfs/flow"))
CORNERS = ("typ_1p20V_25C", "slow_1p08V_125C")
TYPICAL = CORNERS[0]
AGREEMENT = 0.20
PERCENT = f"{AGREEMENT * 100:.0f} %"

# path kinds in the order of the report, with their sentence names
KINDS = {
    "register_to_register": "Input register to output register",
    "completion_to_acknowledge": "Output register completion to acknowledge",
    "completion_to_ko": "Input register completion to ko",
}

NUMBER = r"-?\d+\.\d+"
ROW = re.compile(rf"^\s*((?:{NUMBER}\s+){{3,4}})([\^v])\s+(\S+)\s+\((\S+)\)\s*$")
ARRIVAL = re.compile(r"^\s+(\d+\.\d+)\s+data arrival time\s*$")
SECTION = re.compile(r"^timing: begin (\S+)\n(.*?)^timing: end \1$", re.MULTILINE | re.DOTALL)
# the three printed figures of a time sum each round by half a unit of the last digit
ROUNDING = 0.0016


class TimingError(Exception):
    pass


@dataclasses.dataclass
class Row:
    pin: str
    cell: str
    edge: str
    slew: float
    delay: float
    time: float
    cap: float | None = None

    @property
    def instance(self):
        return self.pin.rsplit("/", 1)[0] if "/" in self.pin else None

    @property
    def port(self):
        return self.pin.rsplit("/", 1)[1] if "/" in self.pin else self.pin


@dataclasses.dataclass
class Path:
    start: str
    end: str
    arrival: float
    rows: list

    @property
    def instances(self):
        names = []
        for row in self.rows:
            if row.instance and row.instance not in names:
                names.append(row.instance)
        return names

    @property
    def arcs(self):
        """Input and output row of each cell that the path passes through."""
        return [(self.rows[index - 1], row) for index, row in enumerate(self.rows) if index > 0 and row.cap is not None]


def parse_row(line, number):
    """One pin of a path: cap (on outputs), slew, delay, time, edge, pin and cell."""
    match = ROW.match(line)
    if not match:
        raise TimingError(f"line {number} of the path cannot be parsed: {line.strip()!r}")
    figures = [float(value) for value in match.group(1).split()]
    cap = figures.pop(0) if len(figures) == 4 else None
    slew, delay, arrival = figures
    return Row(match.group(3), match.group(4), match.group(2), slew, delay, arrival, cap)


def parse_path(text):
    """One report_checks path with the fields slew, cap and input_pins."""
    lines = text.splitlines()
    start = re.search(r"^Startpoint: (\S+)", text, re.MULTILINE)
    end = re.search(r"^Endpoint: (\S+)", text, re.MULTILINE)
    if not start or not end:
        raise TimingError("a path has no startpoint or endpoint line")
    name = f"{start.group(1)} to {end.group(1)}"

    # find the table between the header and the data arrival line
    header = next((index for index, line in enumerate(lines) if line.rstrip().endswith("Description")), None)
    if header is None or header + 1 >= len(lines) or not lines[header + 1].startswith("---"):
        raise TimingError(f"path {name}: no column header")
    last = next((index for index, line in enumerate(lines) if ARRIVAL.match(line)), None)
    if last is None or last < header:
        raise TimingError(f"path {name}: no data arrival time line")
    arrival = float(ARRIVAL.match(lines[last]).group(1))
    rows = [parse_row(line, index + 1) for index, line in enumerate(lines[header + 2:last], header + 2)
            if line.strip()]

    # check the ends, the running sum and the arrival
    if not rows:
        raise TimingError(f"path {name}: no rows")
    if rows[0].pin != start.group(1) or rows[-1].pin != end.group(1):
        raise TimingError(f"path {name}: rows run from {rows[0].pin} to {rows[-1].pin}")
    for before, row in zip(rows, rows[1:]):
        if abs(before.time + row.delay - row.time) > ROUNDING:
            raise TimingError(f"path {name}: time at {row.pin} is not the sum of the delays before it")
    if abs(rows[-1].time - arrival) > ROUNDING:
        raise TimingError(f"path {name}: data arrival time {arrival} differs from the last row")
    for before, row in zip(rows, rows[1:]):
        if row.cap is not None and before.instance != row.instance:
            raise TimingError(f"path {name}: output {row.pin} follows no input of its cell")
    return Path(start.group(1), end.group(1), arrival, rows)


def parse_paths(text):
    """Every path of a report; a report that names no path is an error."""
    if "No paths found" in text:
        raise TimingError("sta found no path")
    blocks = [block for block in re.split(r"(?m)^(?=Startpoint: )", text) if block.startswith("Startpoint: ")]
    if not blocks:
        raise TimingError("the report holds no path")
    return [parse_path(block) for block in blocks]


def longest(paths):
    """The path with the latest data arrival."""
    if not paths:
        raise TimingError("no path to choose from")
    return max(paths, key=lambda path: path.arrival)


def sections(log):
    """The report of each path kind in an sta log, by kind."""
    found = {match.group(1): match.group(2) for match in SECTION.finditer(log)}
    for kind in KINDS:
        if kind not in found:
            raise TimingError(f"the log has no report for {kind}")
    return found


def parse_log(log):
    """The longest path of each kind in an sta log."""
    return {kind: longest(parse_paths(text)) for kind, text in sections(log).items() if kind in KINDS}


def run_sta(corner):
    """Run the Tcl script at one corner and return its log."""
    LOGS.mkdir(parents=True, exist_ok=True)
    log = LOGS / f"sta_{corner}.log"
    print(f"timing: sta at {corner}, log {log.relative_to(ROOT)}", flush=True)
    began = time.monotonic()

    # run sta, keeping its own init file out
    command = ["sta", "-no_init", "-no_splash", "-exit", SCRIPT]
    done = subprocess.run(command, cwd=ROOT, env={**os.environ, "CORNER": corner}, capture_output=True, text=True)
    text = done.stdout + done.stderr
    log.write_text(text)

    # check that the script ran to its end
    if done.returncode != 0 or "timing: done" not in text:
        tail = "\n".join(text.splitlines()[-10:])
        raise TimingError(f"sta failed at {corner} (exit code {done.returncode}), see {log}:\n{tail}")
    print(f"timing: sta at {corner} finished in {time.monotonic() - began:.1f} s", flush=True)
    return text


# Liberty


def nominal_sum(path):
    """Delay of each arc of a path from the typical Liberty at its nominal point of input slew and load."""
    libraries = {"erhyst": ROOT / "views" / "lib" / f"erhyst_{TYPICAL}.lib",
                 "sg13g2": FLOW_HOME / "platforms" / "ihp-sg13g2" / "lib" / f"sg13g2_stdcell_{TYPICAL}.lib"}
    texts = {}
    slew, load = catalog.GRIDS[1].nominal
    rows = []
    for entering, leaving in path.arcs:
        source = libraries.get(leaving.cell.split("_")[0])
        if source is None:
            raise TimingError(f"no Liberty for {leaving.cell}")
        if source not in texts:
            if not source.is_file():
                raise TimingError(f"{source}: Liberty file not found")
            texts[source] = source.read_text()
        kind = "cell_rise" if leaving.edge == "^" else "cell_fall"
        where = f"{source}: {leaving.cell} arc {entering.port} to {leaving.port} {kind}"
        try:
            pins = liberty.cell_group(texts[source], leaving.cell, source).find("pin", leaving.port)
            if len(pins) != 1:
                raise TimingError(f"{where}: {len(pins)} pins named {leaving.port}")
            # arcs that differ only in their when: STA takes the slowest
            value = liberty.worst_value(pins[0], entering.port, kind, slew, load, where)
        except liberty.LibertyError as error:
            raise TimingError(str(error)) from None
        rows.append({"instance": leaving.instance, "cell": leaving.cell, "related": entering.port,
                     "output": leaving.port, "edge": "rise" if leaving.edge == "^" else "fall",
                     "slew": entering.slew, "load": leaving.cap, "sta": leaving.delay, "liberty": value})
    return rows


# Report


def provenance(out):
    """Short commit, and whether the work tree has local changes other than the report."""
    def git(*arguments):
        return subprocess.run(["git", *arguments], cwd=ROOT, capture_output=True, text=True).stdout.strip()
    commit = git("rev-parse", "--short", "HEAD") or "unknown"
    if git("status", "--porcelain", "--", ".", f":!{out}"):
        commit += " with local changes"
    return commit


def instance_table(path):
    """One row per instance or port of a path, with the pins that the path enters and leaves by."""
    entries = []
    for row in path.rows:
        name = row.instance or row.pin
        if not entries or entries[-1]["name"] != name:
            cell = row.cell if row.instance else "output port"
            entries.append({"name": name, "cell": cell, "in": "", "out": ""})
        if row.instance:
            entries[-1]["out" if row.cap is not None else "in"] = row.port
        entries[-1]["arrival"] = row.time
    lines = ["| Instance | Cell | In | Out | Arrival (ns) |", "|---|---|---|---|---|"]
    for entry in entries:
        lines.append(f"| {entry['name']} | {entry['cell']} | {entry['in']} | {entry['out']} | {entry['arrival']:.3f} |")
    return "\n".join(lines)


def report(results, comparison, out_name):
    """The Markdown report, the ratio of path delay to Liberty sum, and whether it agrees."""
    today = datetime.date.today().isoformat()
    data = results[TYPICAL]["register_to_register"]
    liberty_total = sum(row["liberty"] for row in comparison)
    sta_cells = sum(row["sta"] for row in comparison)
    ratio = data.arrival / liberty_total
    agrees = abs(ratio - 1) <= AGREEMENT
    lines = [
        "# Adder stage timing",
        "",
        f"Generated by `{COMMAND} --out {out_name}` on {today} at commit {provenance(out_name)}.",
        "Run the command again rather than editing this file.",
        "",
        "This report gives the longest path of each kind through the routed adder stage at both corners. "
        f"OpenSTA runs `{SCRIPT}` on build/block/6_final.v with the flow's parasitics from build/block/6_final.spef, "
        "and you find its full reports in build/block/timing/sta_CORNER.log.",
        "",
        "The handshake closes a loop through the B pins of the input register. Left to itself, OpenSTA breaks the "
        "loop at arcs of its own choosing in the carry chain and the completion tree, and times no path through "
        "them. The script instead cuts the loop at pins that a path does not pass. It disconnects the B pins of the "
        "input register for the data path and the path to ko, and the A pins of the output register for the "
        "acknowledge path.",
        "",
        "A delay runs from the start pin to the end pin and includes the wires. "
        "The cell count takes the cells that a path enters by an input and leaves by the output, so the rail that "
        "it starts from and the rail that it ends on are not counted.",
        "",
        "| Path | Corner | Start | End | Cells | Delay (ns) |",
        "|---|---|---|---|---|---|",
    ]
    for kind, title in KINDS.items():
        for corner in CORNERS:
            path = results[corner][kind]
            lines.append(f"| {title} | {corner} | {path.start} | {path.end} | {len(path.arcs)} "
                         f"| {path.arrival:.3f} |")
    lines += ["", "## Paths at typ", "",
              "Each table lists the instances of a path at typ in order, with the pins by which the path enters and "
              "leaves each one and the arrival at the last of them.", ""]
    for kind, title in KINDS.items():
        lines += [f"### {title}", "", instance_table(results[TYPICAL][kind]), ""]
    lines += [
        "## Nominal delays along the data path at typ",
        "",
        "This section compares the longest path from the input register to the output register at typ with a sum "
        "of the typical Liberty's nominal delays along it. For each cell on the path the table gives the delay of "
        "its arc, rise or fall as on the path, at the nominal point of the Liberty (0.0966 ns input slew and "
        "0.0234 pF load), beside the input slew and the net load (pins and wire) that sta reports for it and the "
        "delay that sta interpolates there. The path delay adds the wires between the cells. It must agree with "
        f"the sum of the nominal delays within {PERCENT}.",
        "",
        "| Instance | Cell | Arc | Slew on the path (ns) | Load on the path (pF) | Nominal delay (ns) "
        "| sta delay (ns) |",
        "|---|---|---|---|---|---|---|",
    ]
    for row in comparison:
        lines.append(f"| {row['instance']} | {row['cell']} | {row['related']} to {row['output']}, {row['edge']} "
                     f"| {row['slew']:.3f} | {row['load']:.3f} | {row['liberty']:.3f} | {row['sta']:.3f} |")
    lines += [
        "",
        "| Total | Delay (ns) |",
        "|---|---|",
        f"| Sum of the nominal delays | {liberty_total:.3f} |",
        f"| sta cell delays | {sta_cells:.3f} |",
        f"| sta path delay, with wires | {data.arrival:.3f} |",
        "",
        f"The sta path delay is {ratio:.3f} times the sum of the nominal delays, "
        + (f"within the {PERCENT} that it must agree to." if agrees
           else f"outside the {PERCENT} that it must agree to."),
        "",
    ]
    return "\n".join(lines), ratio, agrees


def main(argv=None):
    parser = argparse.ArgumentParser(description="Time the adder stage at both corners and write a Markdown report.")
    parser.add_argument("--out", required=True, help="Markdown report to write")
    arguments = parser.parse_args(argv)

    # check for sta
    if shutil.which("sta") is None:
        print("timing: sta (OpenSTA) is not on PATH", file=sys.stderr)
        return 2
    try:
        # run sta at each corner and parse its paths
        results = {}
        for corner in CORNERS:
            results[corner] = parse_log(run_sta(corner))
            for kind in KINDS:
                path = results[corner][kind]
                print(f"timing: {corner} {kind}: {path.start} to {path.end}, {len(path.arcs)} cells, "
                      f"{path.arrival:.3f} ns", flush=True)

        # compare the data path at typ with the Liberty's nominal delays
        comparison = nominal_sum(results[TYPICAL]["register_to_register"])
    except TimingError as error:
        print(f"timing: {error}", file=sys.stderr)
        return 2

    # write the report
    out = pathlib.Path(arguments.out)
    text, ratio, agrees = report(results, comparison, arguments.out)
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(text)
    print(f"timing: path delay over the sum of nominal delays {ratio:.3f}, {'within' if agrees else 'outside'} "
          f"{PERCENT}", flush=True)
    print(f"timing: wrote {out}", flush=True)
    return 0 if agrees else 1


if __name__ == "__main__":
    sys.exit(main())
