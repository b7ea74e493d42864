# Arcs, side states and the stimulus timeline

import dataclasses
import itertools

from erhyst import catalog
from erhyst.model import next_z, set_value

SLEW_LOW = 0.2
SLEW_HIGH = 0.8
SIDE_EDGE_PS = 31
SIDE_HOLD_PS = 2000
LEAD_PS = 1000
QUIET_PS = 200
SENSES = {"": "positive_unate", "n": "negative_unate", "d": "positive_unate"}


class CharacteriseError(Exception):
    pass


@dataclasses.dataclass(frozen=True)
class Arc:
    """One pin's arc to Z: side gives the other data inputs at the Z rise, fall_side at the Z fall.

    A data input falls with every other input low, so its fall_side stays empty. The RST arc
    carries the reset kind and a state of its own at each edge.
    """

    pin: str
    side: tuple
    fall_side: tuple = ()
    reset: str = ""

    @property
    def sides(self):
        fall = self.fall_side or tuple((name, 0) for name, _ in self.side)
        return {"rise": self.side, "fall": fall}

    @property
    def sense(self):
        return SENSES[self.reset]

    @property
    def label(self):
        if self.reset:
            rise, fall = (_high_text(self.sides[direction]) for direction in ("rise", "fall"))
            return f"{self.pin} (data inputs high at Z rise: {rise}, at Z fall: {fall})"
        return f"{self.pin} (side inputs high: {_high_text(self.side)})"


def _high_text(side):
    return "".join(name for name, value in side if value) or "none"


@dataclasses.dataclass(frozen=True)
class Edge:
    """One measured input edge; direction is that of Z, input_direction that of the pin."""

    name: str
    pin: str
    direction: str
    input_direction: str
    start_ps: int
    ramp_ps: int
    window_ps: int
    slew_index: int


def rise_side_states(gate, pin):
    """Values of the other data inputs at which pin alone takes Z from 0 to 1."""
    others = [name for name in gate.inputs if name != pin]
    states = []
    for bits in itertools.product((0, 1), repeat=len(others)):
        values = dict(zip(others, bits))
        if gate.reset:
            values[catalog.RESET_PIN] = 0
        if not set_value(gate, {**values, pin: 0}) and set_value(gate, {**values, pin: 1}):
            states.append(tuple(zip(others, bits)))
    if not states:
        raise CharacteriseError(f"{gate.name}: input {pin} never switches Z alone")
    return states


def forced_value(gate):
    """Z while RST is high."""
    if gate.reset not in ("n", "d"):
        raise CharacteriseError(f"{gate.name}: no reset, so no {catalog.RESET_PIN} arc")
    return 0 if gate.reset == "n" else 1


def reset_side_states(gate):
    """Data-input states with RST low where releasing RST moves Z, and where asserting it does."""
    forced = forced_value(gate)
    release, hold = [], []
    for bits in itertools.product((0, 1), repeat=len(gate.inputs)):
        values = {**dict(zip(gate.inputs, bits)), catalog.RESET_PIN: 0}
        state = tuple(zip(gate.inputs, bits))
        if next_z(gate, values, forced) != forced:
            release.append(state)
        if next_z(gate, values, 1 - forced) == 1 - forced:
            hold.append(state)
    if not release or not hold:
        raise CharacteriseError(f"{gate.name}: {catalog.RESET_PIN} never moves Z both ways")
    return release, hold


def _holds_between(gate, release, hold):
    """Whether Z keeps its released value in every state between release and hold."""
    forced = forced_value(gate)
    start, end = dict(release), dict(hold)
    moving = [name for name in gate.inputs if start[name] != end[name]]
    for bits in itertools.product((0, 1), repeat=len(moving)):
        values = {**start, **dict(zip(moving, bits)), catalog.RESET_PIN: 0}
        if next_z(gate, values, 1 - forced) != 1 - forced:
            return False
    return True


def reset_arcs(gate):
    """RST arcs, one for each hold state that its release state reaches by input edges."""
    release_states, hold_states = reset_side_states(gate)
    found = []
    for release in release_states:
        for hold in hold_states:
            if not _holds_between(gate, release, hold):
                continue
            rise, fall = (release, hold) if gate.reset == "n" else (hold, release)
            found.append(Arc(catalog.RESET_PIN, rise, fall, gate.reset))
    if not found:
        raise CharacteriseError(f"{gate.name}: no hold state of {catalog.RESET_PIN} is reached from a release state")
    return found


def arcs(gate):
    found = {pin: [Arc(pin, side) for side in rise_side_states(gate, pin)] for pin in gate.inputs}
    if gate.reset:
        found[catalog.RESET_PIN] = reset_arcs(gate)
    return found


def timing_sense(gate, pin):
    return SENSES[gate.reset if pin == catalog.RESET_PIN else ""]


def check_point(grid, slew_ns, load_pf):
    if slew_ns not in grid.slews_ns:
        raise CharacteriseError(f"input slew {slew_ns} ns is not on the grid {list(grid.slews_ns)}")
    if load_pf not in grid.loads_pf:
        raise CharacteriseError(f"load {load_pf} pF is not on the grid {list(grid.loads_pf)}")


def ramp_ps(slew_ns):
    """Full time of a straight ramp whose 20 % to 80 % time is slew_ns."""
    return round(slew_ns * 1000 / (SLEW_HIGH - SLEW_LOW))


def _mover(waves):
    """A function that adds an edge of one input to waves: name, new value, start and ramp in ps."""
    def move(name, value, start, ramp):
        waves[name].append((start, 1 - value))
        waves[name].append((start + ramp, value))
    return move


def timeline(arc, slews_ns, settle_ps):
    """Input waveforms and measured edges of one run: a NULL-DATA-NULL cycle per slew.

    Each cycle raises the side inputs, raises pin (Z rises), lowers the side inputs so that
    only pin holds Z high, then lowers pin (Z falls). The RST arc has a timeline of its own.
    """
    if arc.reset:
        return reset_timeline(arc, slews_ns, settle_ps)
    side = [name for name, value in arc.side if value]
    waves = {arc.pin: [(0, 0)], **{name: [(0, 0)] for name, _ in arc.side}}
    move = _mover(waves)
    edges = []
    time = LEAD_PS

    for index, slew in enumerate(slews_ns):
        ramp = ramp_ps(slew)
        window = ramp + settle_ps
        for name in side:
            move(name, 1, time, SIDE_EDGE_PS)
        time += SIDE_HOLD_PS
        move(arc.pin, 1, time, ramp)
        edges.append(Edge(f"r{index}", arc.pin, "rise", "rise", time, ramp, window, index))
        time += window + QUIET_PS
        for name in side:
            move(name, 0, time, SIDE_EDGE_PS)
        time += SIDE_HOLD_PS
        move(arc.pin, 0, time, ramp)
        edges.append(Edge(f"f{index}", arc.pin, "fall", "fall", time, ramp, window, index))
        time += window + QUIET_PS
    return waves, edges, time


def reset_timeline(arc, slews_ns, settle_ps):
    """Input waveforms and measured edges of the RST arc: one cycle per slew from RST asserted.

    Each cycle raises the data inputs of the release state, lowers RST (Z leaves its forced
    value), moves the data inputs to the hold state (Z holds), raises RST (Z returns) and
    lowers every data input.
    """
    released, asserted = ("rise", "fall") if arc.reset == "n" else ("fall", "rise")
    release, hold = dict(arc.sides[released]), dict(arc.sides[asserted])
    waves = {arc.pin: [(0, 1)], **{name: [(0, 0)] for name in release}}
    move = _mover(waves)
    edges = []
    time = LEAD_PS

    for index, slew in enumerate(slews_ns):
        ramp = ramp_ps(slew)
        window = ramp + settle_ps

        # release RST in the release state
        for name, value in release.items():
            if value:
                move(name, 1, time, SIDE_EDGE_PS)
        time += SIDE_HOLD_PS
        move(arc.pin, 0, time, ramp)
        edges.append(Edge(f"{released[0]}{index}", arc.pin, released, "fall", time, ramp, window, index))
        time += window + QUIET_PS

        # assert RST in the hold state
        for name, value in hold.items():
            if value != release[name]:
                move(name, value, time, SIDE_EDGE_PS)
        time += SIDE_HOLD_PS
        move(arc.pin, 1, time, ramp)
        edges.append(Edge(f"{asserted[0]}{index}", arc.pin, asserted, "rise", time, ramp, window, index))
        time += window + QUIET_PS

        # return to NULL under RST
        for name, value in hold.items():
            if value:
                move(name, 0, time, SIDE_EDGE_PS)
        time += SIDE_HOLD_PS
    return waves, edges, time
