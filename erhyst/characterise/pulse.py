# Shortest DATA and NULL phase

import collections
import dataclasses
import itertools

from erhyst import catalog
from erhyst.characterise import ngspice
from erhyst.characterise.arcs import (LEAD_PS, SIDE_EDGE_PS, SIDE_HOLD_PS, CharacteriseError, ramp_ps)
from erhyst.model import next_z

SENSES = ("high", "low")
STEPS = 10
PUSH_OUT = 0.01
RAIL = 0.1
SETTLE_PS = 2000
SETTLE_PS_PER_PF = 12000
MAX_STEP_PS = 200

# Pulse runs use the tolerance of signoff's decks: the delays that the push-out criterion compares
# moved by 0.2 ps of 1357 ps against reltol=1e-4, at about half the time points.
OPTIONS = ".option method=gear reltol=1e-3 trtol=0.15"


@dataclasses.dataclass(frozen=True)
class Case:
    """A pulse on pin from the held state of side and start_z; holds tells whether Z keeps its new value after."""

    pin: str
    sense: str
    side: tuple
    start_z: int
    holds: bool

    @property
    def level(self):
        return 1 if self.sense == "high" else 0

    @property
    def end_z(self):
        return 1 - self.start_z

    @property
    def label(self):
        high = "".join(name for name, value in self.side if value) or "none"
        return f"{self.pin} {self.sense} (others high: {high})"


def _values(case, level):
    return {**dict(case.side), case.pin: level}


def cases(gate):
    """Pulses of every pin and sense that move Z, from each held state that allows it.

    After most pulses the inputs return to a partial state, where Z must hold its new value. Where
    the pin alone reaches the threshold (the weight-2 input of TH23w2) or releases RST in DATA,
    the return turns Z back, and the pulse must last until Z has reached its rail.
    """
    found = {}
    for pin, sense in itertools.product(gate.pins, SENSES):
        others = [name for name in gate.pins if name != pin]
        level = 1 if sense == "high" else 0
        candidates = []
        for bits in itertools.product((0, 1), repeat=len(others)):
            side = tuple(zip(others, bits))
            base = {**dict(side), pin: 1 - level}
            pulse = {**dict(side), pin: level}
            for start in (0, 1):
                if next_z(gate, base, start) != start or next_z(gate, pulse, start) == start:
                    continue
                end = 1 - start
                if next_z(gate, pulse, end) != end:
                    continue
                candidates.append(Case(pin, sense, side, start, next_z(gate, base, end) == end))
        if candidates:
            found[(pin, sense)] = candidates
    if not found:
        raise CharacteriseError(f"{gate.name}: no pulse moves Z")
    return found


def initial_values(gate):
    """Inputs at time zero: NULL, with RST asserted where there is one."""
    values = {pin: 0 for pin in gate.pins}
    z = 0
    if gate.reset:
        values[catalog.RESET_PIN] = 1
        z = next_z(gate, values, 0)
    return values, z


def path_to(gate, values, z):
    """The shortest list of single-pin moves from the initial state to values with Z = z."""
    start_values, start_z = initial_values(gate)
    key = lambda vector, state: (tuple(vector[pin] for pin in gate.pins), state)
    start = key(start_values, start_z)
    goal = key(values, z)
    seen = {start: []}
    queue = collections.deque([(start_values, start_z)])
    while queue:
        vector, state = queue.popleft()
        moves = seen[key(vector, state)]
        if key(vector, state) == goal:
            return moves
        for pin in gate.pins:
            after = {**vector, pin: 1 - vector[pin]}
            following = next_z(gate, after, state)
            if key(after, following) not in seen:
                seen[key(after, following)] = moves + [(pin, after[pin])]
                queue.append((after, following))
    raise CharacteriseError(f"{gate.name}: the state {values} with Z={z} is not reached from the start")


def pulse_points(start_ps, width_ps, ramp, base, level):
    """PWL points of one pulse, width at half swing; a pulse shorter than its ramp turns back below full swing."""
    if width_ps >= ramp:
        return [(start_ps, base), (start_ps + ramp, level), (start_ps + width_ps, level),
                (start_ps + width_ps + ramp, base)]
    peak = (ramp + width_ps) / (2 * ramp)
    return [(start_ps, base), (start_ps + (ramp + width_ps) / 2, base + (level - base) * peak),
            (start_ps + width_ps + ramp, base)]


def settle_ps(load_pf):
    return SETTLE_PS + round(SETTLE_PS_PER_PF * load_pf)


@dataclasses.dataclass(frozen=True)
class Trial:
    case: Case
    load_pf: float


def move_waits(gate, moves, load_pf):
    """Wait after each move: the settling window where the move switches Z, SIDE_HOLD_PS elsewhere."""
    values, z = initial_values(gate)
    waits = []
    for pin, value in moves:
        values = {**values, pin: value}
        following = next_z(gate, values, z)
        waits.append(settle_ps(load_pf) if following != z else SIDE_HOLD_PS)
        z = following
    return waits


def _moves(gate, case):
    return path_to(gate, _values(case, 1 - case.level), case.start_z)


def lead_ps(gate, trials):
    """Time of the pulses of a group: the longest lead of its trials."""
    return LEAD_PS + max(sum(move_waits(gate, _moves(gate, trial.case), trial.load_pf)) for trial in trials)


def path_waves(gate, trial, pulse_ps):
    """Input points that reach the held state of a trial by pulse_ps, as (ps, share of VDD) by pin.

    The moves are placed so that the wait after the last one ends at pulse_ps.
    """
    start_values, _ = initial_values(gate)
    moves = _moves(gate, trial.case)
    waits = move_waits(gate, moves, trial.load_pf)
    time = pulse_ps - sum(waits)
    waves = {pin: [(0, start_values[pin])] for pin in gate.pins}
    for (pin, value), wait in zip(moves, waits):
        waves[pin] += [(time, 1 - value), (time + SIDE_EDGE_PS, value)]
        time += wait
    return waves


def _vector(points, vdd):
    return "[ " + " ".join(f"{time * 1e-12:.6e} {level * vdd:.6g}" for time, level in points) + " ]"


def deck_text(title, netlist, cell, gate, corner, trials, waves):
    """The circuit of one group, an instance per trial with its own inputs and load, and no analysis."""
    vdd = corner["vdd"]
    lines = [f"* {title}", *ngspice.corner_lines(corner), OPTIONS, f".include {netlist}", "",
             "vvdd vdd 0 {vdd}", "vvss vss 0 0"]
    for index, trial in enumerate(trials):
        pins = [f"{pin.lower()}_{index}" for pin in gate.pins]
        lines.append(f"x{index} {' '.join(pins)} z_{index} vdd vss {cell}")
        lines.append(f"c{index} z_{index} 0 {trial.load_pf}p")
        for pin, points in waves[index].items():
            lines.append(f"v{pin.lower()}_{index} {pin.lower()}_{index} 0 {ngspice.pwl(points, vdd)}")
    return "\n".join(lines + [".end"]) + "\n"


def round_commands(trials, widths, waves, slew_ns, pulse_ps, vdd):
    """alter, tran and meas commands of one round, each trial with its own width."""
    ramp = ramp_ps(slew_ns)
    alters, measures = [], []
    stop = 0
    for index, (trial, width) in enumerate(zip(trials, widths)):
        case = trial.case
        points = waves[index][case.pin] + pulse_points(pulse_ps, width, ramp, 1 - case.level, case.level)
        alters.append(f"alter @v{case.pin.lower()}_{index}[pwl] = {_vector(points, vdd)}")
        end = pulse_ps + width + ramp + settle_ps(trial.load_pf)
        stop = max(stop, end)
        edge = "rise" if case.level else "fall"
        turn = "rise" if case.end_z else "fall"
        extreme = "max" if case.end_z else "min"
        z = f"z_{index}"
        measures += [
            f"meas tran t{index}_delay trig v({case.pin.lower()}_{index}) val={vdd / 2} {edge}=1 td={pulse_ps}p "
            f"targ v({z}) val={vdd / 2} {turn}=1 td={pulse_ps}p",
            f"meas tran t{index}_extreme {extreme} v({z}) from={pulse_ps}p to={end:.3f}p",
            f"meas tran t{index}_end find v({z}) at={end:.3f}p",
        ]
    return ["destroy all", *alters, f"tran 10p {stop:.3f}p 0 {MAX_STEP_PS}p", *measures]


@dataclasses.dataclass
class Outcome:
    delay_ps: float
    extreme: float
    end: float


def outcomes(values, count, vdd, where, log):
    """Delay, extreme and end level of Z in each trial, the levels as shares of VDD."""
    found = []
    for index in range(count):
        extreme = ngspice.need(values, f"t{index}_extreme", where, log) / vdd
        end = ngspice.need(values, f"t{index}_end", where, log) / vdd
        delay = values.get(f"t{index}_delay")
        found.append(Outcome(None if delay is None else delay * 1e12, extreme, end))
    return found


def works(case, outcome, reference_ps):
    """Whether Z switched with no more than PUSH_OUT of delay push-out, and held where the case holds."""
    target = case.end_z
    if outcome.delay_ps is None:
        return False
    if outcome.delay_ps > reference_ps * (1 + PUSH_OUT):
        return False
    if abs(outcome.extreme - target) > RAIL:
        return False
    return not case.holds or abs(outcome.end - target) <= RAIL


def check_crossings(trials, widths, results, where, log):
    """A missing delay stands only where Z never passed VDD/2 toward its new value."""
    for trial, width, outcome in zip(trials, widths, results):
        passed = outcome.extreme >= 0.5 if trial.case.end_z else outcome.extreme <= 0.5
        if passed and outcome.delay_ps is None:
            raise CharacteriseError(f"{where}: {trial.case.label} at {width:.2f} ps passes VDD/2 "
                                    f"with no delay measured (log {log})")


def bisect_group(cell, corner, trials, folder, netlist, slew_ns, steps=STEPS):
    """Shortest working pulse of each trial of a group, by a fixed count of bisection steps.

    Round 0 runs a pulse as long as the settling window. Its delay is the reference, and it must
    switch Z and hold. The search then runs between zero width and that pulse.
    """
    gate = cell.gate
    vdd = corner["vdd"]
    pulse_ps = lead_ps(gate, trials)
    waves = [path_waves(gate, trial, pulse_ps) for trial in trials]
    where = f"{cell.name} at {corner['name']}, pulses at {pulse_ps} ps"
    session = ngspice.Session(folder, deck_text(where, netlist, cell.name, gate, corner, trials, waves), where)

    def simulate(widths):
        values = session.measures(round_commands(trials, widths, waves, slew_ns, pulse_ps, vdd))
        results = outcomes(values, len(trials), vdd, where, session.log)
        check_crossings(trials, widths, results, where, session.log)
        return results

    try:
        low = [0.0] * len(trials)
        high = [float(settle_ps(trial.load_pf)) for trial in trials]
        reference = simulate(high)
        for trial, width, got in zip(trials, high, reference):
            if got.delay_ps is None or not works(trial.case, got, got.delay_ps):
                raise CharacteriseError(f"{where}: {trial.case.label} at {trial.load_pf} pF does not switch and "
                                        f"hold with a pulse of {width:.0f} ps (log {session.log})")
        for _ in range(steps):
            middle = [(first + last) / 2 for first, last in zip(low, high)]
            for index, got in enumerate(simulate(middle)):
                if works(trials[index].case, got, reference[index].delay_ps):
                    high[index] = middle[index]
                else:
                    low[index] = middle[index]
    finally:
        session.close()

    for trial, first in zip(trials, low):
        if first == 0.0:
            raise CharacteriseError(f"{where}: {trial.case.label} at {trial.load_pf} pF worked at every width "
                                    f"tried (log {session.log})")
    return [{
        "pin": trial.case.pin,
        "sense": trial.case.sense,
        "side": dict(trial.case.side),
        "start_z": trial.case.start_z,
        "holds": trial.case.holds,
        "load": trial.load_pf,
        "slew": slew_ns,
        "width_ns": last / 1000,
        "failed_ns": first / 1000,
        "reference_delay_ns": got.delay_ps / 1000,
        "steps": steps,
    } for trial, first, last, got in zip(trials, low, high, reference)]


def loads(grid):
    """Loads of the pulse tables: the nominal load and the largest of the grid."""
    return (grid.nominal[1], grid.loads_pf[-1])


def groups(cell, loads_pf=None):
    """Trials of a cell by load and starting Z, since the trials of a group share one lead."""
    loads_pf = loads(cell.grid) if loads_pf is None else loads_pf
    found = {}
    for load in loads_pf:
        for found_cases in cases(cell.gate).values():
            for case in found_cases:
                found.setdefault((load, case.start_z), []).append(Trial(case, load))
    return found


def widest(records, pin, sense, load):
    """The longest shortest pulse over the side states of one pin, sense and load."""
    found = [record for record in records
             if record["pin"] == pin and record["sense"] == sense and record["load"] == load]
    if not found:
        raise CharacteriseError(f"no pulse of {pin} {sense} at {load} pF was measured")
    for record in found:
        width = record.get("width_ns")
        if not isinstance(width, (int, float)) or width != width or width <= 0:
            raise CharacteriseError(f"pulse of {pin} {sense} at {load} pF has no valid width ({width!r})")
    return max(found, key=lambda record: (record["width_ns"], sorted(record["side"].items())))
