# ngspice decks, runs and measurements

import os
import pathlib
import queue
import re
import subprocess
import threading

from erhyst.characterise.arcs import SLEW_HIGH, SLEW_LOW, CharacteriseError

OSDI = ("psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi")
SECTIONS = {"tt": "mos_tt", "ss": "mos_ss", "ff": "mos_ff", "sf": "mos_sf", "fs": "mos_fs"}
TIMEOUT_S = 600
MAX_STEP_PS = 100

# Gear integration with a tight relative tolerance. On the TH22 arc table at tt this stays within
# 0.8 % of a run at a 2 ps step, where the trapezoidal rule at a 30 ps step erred by 17 % on a
# 40 ps output slew.
OPTIONS = (".option method=gear reltol=1e-4 trtol=0.15",)
MEASURE = re.compile(r"^\s*([a-z]\w*)\s*=\s*(\S+)", re.MULTILINE)
NUMBER = re.compile(r"[-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?")


def pdk_root():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise CharacteriseError("PDK_ROOT is not set")
    kit = pathlib.Path(root, "ihp-sg13g2")
    if not kit.is_dir():
        raise CharacteriseError(f"{kit}: kit not found")
    return kit


def spinit_text():
    """The run folder's own spinit: OSDI models from PDK_ROOT and one thread."""
    folder = pdk_root() / "libs.tech" / "ngspice" / "osdi"
    lines = ["* spinit of one characterisation run", "set num_threads=1", "set ng_nomodcheck", "set numdgt=10"]
    for name in OSDI:
        path = folder / name
        if not path.is_file():
            raise CharacteriseError(f"{path}: OSDI model not found")
        lines.append(f"osdi {path}")
    return "\n".join(lines) + "\n"


def corner_lines(corner):
    section = SECTIONS.get(corner["process"])
    if section is None:
        raise CharacteriseError(f"corner {corner['name']}: unknown process {corner['process']}")
    models = pdk_root() / "libs.tech" / "ngspice" / "models" / "cornerMOSlv.lib"
    return [
        f".lib {models} {section}",
        f".temp {corner['temp']}",
        f".param vdd={corner['vdd']}",
    ]


def pwl(points, vdd):
    """PWL source text of (time in ps, share of VDD) points."""
    body = " ".join(f"{time}p {value * vdd:.6g}" for time, value in points)
    return f"PWL({body})"


def edge_measures(edge, vdd, prefix=""):
    """Measure lines of one input edge: delay, output slew, supply charge, input charge, settled levels.

    The delay triggers on the input's own direction, so a negative-unate edge runs from an input
    rise to a Z fall.
    """
    sense = edge.direction
    name = f"{prefix}{edge.name}"
    start, stop = edge.start_ps, edge.start_ps + edge.window_ps
    first, second = (SLEW_LOW, SLEW_HIGH) if sense == "rise" else (SLEW_HIGH, SLEW_LOW)
    pin = edge.pin.lower()
    return [
        f"meas tran {name}_delay trig v({pin}) val={vdd / 2} {edge.input_direction}=1 td={start}p "
        f"targ v(z) val={vdd / 2} {sense}=1 td={start}p",
        f"meas tran {name}_slew trig v(z) val={first * vdd} {sense}=1 td={start}p "
        f"targ v(z) val={second * vdd} {sense}=1 td={start}p",
        f"meas tran {name}_supply integ i(vvdd) from={start}p to={stop}p",
        f"meas tran {name}_input integ i(v{pin}) from={start}p to={stop}p",
        f"meas tran {name}_z find v(z) at={stop}p",
    ]


MEASURED = ("delay", "slew", "supply", "input", "z")


def deck_text(title, netlist, cell, pins, corner, waves, loads_pf, stop_ps, measures, max_step_ps=MAX_STEP_PS,
              header=None):
    """A deck that runs one transient per load in one ngspice process, so the models load once.

    measures maps a load index to its measure lines. header, where given, replaces the model lines
    of the corner (signoff's header of a corner, say).
    """
    vdd = corner["vdd"]
    lines = [f"* {title}", *(header or corner_lines(corner)), *OPTIONS, f".include {netlist}", ""]
    lines.append(f"xdut {' '.join(pin.lower() for pin in pins)} z vdd vss {cell}")
    lines += ["vvdd vdd 0 {vdd}", "vvss vss 0 0", f"cload z 0 {loads_pf[0]}p"]
    for pin, points in waves.items():
        lines.append(f"v{pin.lower()} {pin.lower()} 0 {pwl(points, vdd)}")
    for pin in pins:
        if pin not in waves:
            lines.append(f"v{pin.lower()} {pin.lower()} 0 0")
    lines += ["", ".control"]
    for index, load in enumerate(loads_pf):
        lines += [f"alter cload = {load}p", f"tran 10p {stop_ps}p 0 {max_step_ps}p", f"echo load_index = {index}", *measures[index],
                  "destroy all"]
    lines += ["echo run_complete = 1", "quit", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def prepare(folder, deck):
    """A run folder with its own spinit and the deck as run.sp; returns the folder and its log path."""
    folder = pathlib.Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(spinit_text())
    (folder / "run.sp").write_text(deck)
    return folder, folder / "run.log"


def execute(folder, deck, where, timeout=TIMEOUT_S, home=False):
    """Run ngspice on deck in folder with the folder's own spinit, and return its output and log path.

    home also makes the folder HOME, so that no .spiceinit of the user is read.
    """
    folder, log = prepare(folder, deck)
    environment = {**os.environ, "HOME": str(folder.resolve())} if home else None
    try:
        done = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, env=environment, capture_output=True,
                              text=True, timeout=timeout)
    except FileNotFoundError:
        raise CharacteriseError(f"{where}: ngspice not found") from None
    except subprocess.TimeoutExpired:
        log.write_text(f"ngspice stopped after {timeout} s\n")
        raise CharacteriseError(f"{where}: ngspice ran past {timeout} s (log {log})") from None
    log.write_text(done.stdout + done.stderr)
    if done.returncode != 0:
        raise CharacteriseError(f"{where}: ngspice failed with exit code {done.returncode} (log {log})")
    return done.stdout, log


def run(folder, deck, where):
    """Run ngspice on deck in folder and return its measures by load."""
    text, log = execute(folder, deck, where)
    return parse(text, where, log)


def parse(text, where, log):
    sections = {}
    current = None
    for name, value in MEASURE.findall(text):
        if name == "load_index":
            current = sections.setdefault(int(float(value)), {})
            continue
        if name == "run_complete" or current is None:
            continue
        current[name] = measured(name, value, where, log)
    if "run_complete = 1" not in text:
        raise CharacteriseError(f"{where}: ngspice stopped before the end of the run (log {log})")
    return sections


def measured(name, value, where, log):
    if not NUMBER.fullmatch(value):
        raise CharacteriseError(f"{where}: measurement {name} cannot be parsed ({value!r}, log {log})")
    return float(value)


def need(values, name, where, log):
    if name not in values:
        raise CharacteriseError(f"{where}: ngspice printed no measurement {name} (log {log})")
    return values[name]


class Session:
    """ngspice in pipe mode: the circuit and models load once, and each call runs commands on them.

    Every call ends with an echo of its own tag, and its output is read up to that tag, so the
    measurements of one call never mix with those of the next.
    """

    def __init__(self, folder, deck, where, timeout=TIMEOUT_S):
        self.folder, self.log = prepare(folder, deck)
        self.where = where
        self.timeout = timeout
        self.calls = 0
        self.lines = queue.Queue()
        self.text = []
        try:
            self.process = subprocess.Popen(["ngspice", "-p", "run.sp"], cwd=self.folder, stdin=subprocess.PIPE,
                                            stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
        except FileNotFoundError:
            raise CharacteriseError(f"{where}: ngspice not found") from None
        threading.Thread(target=self._read, daemon=True).start()

    def _read(self):
        for line in self.process.stdout:
            self.lines.put(line)
        self.lines.put(None)

    def _fail(self, message):
        self.log.write_text("".join(self.text))
        self.process.kill()
        self.process.wait()
        raise CharacteriseError(f"{self.where}: {message} (log {self.log})")

    def call(self, commands):
        """Run commands and return what ngspice printed for them."""
        self.calls += 1
        tag = f"call_done_{self.calls}"
        try:
            self.process.stdin.write("\n".join([*commands, f"echo {tag}"]) + "\n")
            self.process.stdin.flush()
        except BrokenPipeError:
            self._fail("ngspice stopped")
        printed = []
        while True:
            try:
                line = self.lines.get(timeout=self.timeout)
            except queue.Empty:
                self._fail(f"ngspice gave no answer within {self.timeout} s")
            if line is None:
                self._fail("ngspice stopped before the end of a call")
            self.text.append(line)
            if line.strip() == tag:
                break
            printed.append(line)
        self.log.write_text("".join(self.text))
        return "".join(printed)

    def measures(self, commands):
        """Run commands and return the measurements that they printed, by name."""
        text = self.call(commands)
        return {name: measured(name, value, self.where, self.log) for name, value in MEASURE.findall(text)}

    def close(self):
        try:
            self.process.stdin.write("quit\n")
            self.process.stdin.close()
        except BrokenPipeError:
            pass
        try:
            self.process.wait(timeout=self.timeout)
        except subprocess.TimeoutExpired:
            self._fail("ngspice did not quit")
        self.log.write_text("".join(self.text))
