# Arcs, side states and the stimulus timeline

import dataclasses
import itertools

from erhyst import catalog
from erhyst.model import set_value

SLEW_LOW = 0.2
SLEW_HIGH = 0.8
SIDE_EDGE_PS = 31
SIDE_HOLD_PS = 2000
LEAD_PS = 1000
QUIET_PS = 200


class CharacteriseError(Exception):
    pass


@dataclasses.dataclass(frozen=True)
class Arc:
    pin: str
    side: tuple

    @property
    def label(self):
        high = "".join(name for name, value in self.side if value) or "none"
        return f"{self.pin} (side inputs high: {high})"


@dataclasses.dataclass(frozen=True)
class Edge:
    name: str
    pin: str
    direction: str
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


def arcs(gate):
    if gate.reset:
        raise CharacteriseError(f"{gate.name}: arcs of {catalog.RESET_PIN} are not characterised yet")
    return {pin: [Arc(pin, side) for side in rise_side_states(gate, pin)] for pin in gate.inputs}


def slowest(delays):
    """The arc with the longest delay from a mapping of arc to delay."""
    if not delays:
        raise CharacteriseError("no side state was measured")
    for arc, delay in delays.items():
        if delay is None or delay != delay or delay <= 0:
            raise CharacteriseError(f"arc {arc.label}: no valid delay ({delay})")
    return max(delays, key=lambda arc: (delays[arc], arc.side))


def check_point(grid, slew_ns, load_pf):
    if slew_ns not in grid.slews_ns:
        raise CharacteriseError(f"input slew {slew_ns} ns is not on the grid {list(grid.slews_ns)}")
    if load_pf not in grid.loads_pf:
        raise CharacteriseError(f"load {load_pf} pF is not on the grid {list(grid.loads_pf)}")


def ramp_ps(slew_ns):
    """Full time of a straight ramp whose 20 % to 80 % time is slew_ns."""
    return round(slew_ns * 1000 / (SLEW_HIGH - SLEW_LOW))


def timeline(arc, slews_ns, settle_ps):
    """Input waveforms and measured edges of one run: a NULL-DATA-NULL cycle per slew.

    Each cycle raises the side inputs, raises pin (Z rises), lowers the side inputs so that
    only pin holds Z high, then lowers pin (Z falls).
    """
    side = [name for name, value in arc.side if value]
    waves = {arc.pin: [(0, 0)], **{name: [(0, 0)] for name, _ in arc.side}}
    edges = []
    time = LEAD_PS

    def move(name, value, start, ramp):
        waves[name].append((start, 1 - value))
        waves[name].append((start + ramp, value))

    for index, slew in enumerate(slews_ns):
        ramp = ramp_ps(slew)
        window = ramp + settle_ps
        for name in side:
            move(name, 1, time, SIDE_EDGE_PS)
        time += SIDE_HOLD_PS
        move(arc.pin, 1, time, ramp)
        edges.append(Edge(f"r{index}", arc.pin, "rise", time, ramp, window, index))
        time += window + QUIET_PS
        for name in side:
            move(name, 0, time, SIDE_EDGE_PS)
        time += SIDE_HOLD_PS
        move(arc.pin, 0, time, ramp)
        edges.append(Edge(f"f{index}", arc.pin, "fall", time, ramp, window, index))
        time += window + QUIET_PS
    return waves, edges, time
