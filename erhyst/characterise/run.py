# Characterise cells in ngspice on their extracted netlists

import argparse
import concurrent.futures
import dataclasses
import itertools
import json
import os
import pathlib
import sys
import time
import tomllib

from erhyst import catalog
from erhyst.characterise import arcs as arcs_module
from erhyst.characterise import ngspice, pulse
from erhyst.characterise.arcs import CharacteriseError, check_point, timeline
from erhyst.model import set_value

LEAKAGE_HOLD_PS = 10_000_000
LEAKAGE_STEP_PS = 20000
SETTLE_PS = 3000
SETTLE_PS_PER_PF = 25000
SETTLED = 0.02


def corners(limits, names=None):
    """Corners of the specification by name, all of them where names is empty."""
    path = pathlib.Path(limits)
    if not path.is_file():
        raise CharacteriseError(f"{path}: limits file not found")
    found = {corner["name"]: corner for corner in tomllib.loads(path.read_text()).get("corner", [])}
    if not found:
        raise CharacteriseError(f"{path}: no [[corner]]")
    names = names or list(found)
    for name in names:
        if name not in found:
            raise CharacteriseError(f"{path}: no corner {name} (known: {' '.join(found)})")
    return [found[name] for name in names]


def settle_ps(grid):
    return SETTLE_PS + round(SETTLE_PS_PER_PF * max(grid.loads_pf))


# one arc run

def measure_arc(cell, corner, arc, slews, loads, folder, netlist, header=None):
    """Delay, output transition, supply and input charge of one side state of an arc at grid points.

    header, where given, replaces the corner's model lines in the deck.
    """
    for slew in slews:
        for load in loads:
            check_point(cell.grid, slew, load)
    return measure_points(cell, corner, arc, slews, loads, folder, netlist, header)


def measure_points(cell, corner, arc, slews, loads, folder, netlist, header=None):
    """measure_arc at any input slews and loads, on the grid or off it, as the between-points bench needs."""
    grid = cell.grid
    vdd = corner["vdd"]
    waves, edges, stop = timeline(arc, slews, settle_ps(grid))
    measures = {index: [line for edge in edges for line in ngspice.edge_measures(edge, vdd)]
                for index in range(len(loads))}
    where = f"{cell.name} at {corner['name']}, arc {arc.label}"
    deck = ngspice.deck_text(where, netlist, cell.name, cell.gate.pins, corner, waves, loads, stop, measures,
                             header=header)
    sections = ngspice.run(folder, deck, where)
    log = pathlib.Path(folder) / "run.log"

    results = []
    for index, load in enumerate(loads):
        values = sections.get(index)
        if values is None:
            raise CharacteriseError(f"{where}: ngspice printed nothing for load {load} pF (log {log})")
        for edge in edges:
            got = {kind: ngspice.need(values, f"{edge.name}_{kind}", where, log) for kind in ngspice.MEASURED}
            rail = vdd if edge.direction == "rise" else 0.0
            if abs(got["z"] - rail) > SETTLED * vdd:
                raise CharacteriseError(
                    f"{where}: Z is {got['z']:.3f} V at the end of edge {edge.name}, load {load} pF (log {log})")
            # a slow input may pass Z before its own midpoint, but never before it starts
            if got["slew"] <= 0 or got["delay"] * 1e12 <= -edge.ramp_ps / 2:
                raise CharacteriseError(
                    f"{where}: edge {edge.name} at load {load} pF gives delay {got['delay']:.3g} s and slew "
                    f"{got['slew']:.3g} s (log {log})")
            results.append({
                "direction": edge.direction,
                "slew": slews[edge.slew_index],
                "load": load,
                "delay_ns": got["delay"] * 1e9,
                "transition_ns": got["slew"] * 1e9,
                "supply_pj": -vdd * got["supply"] * 1e12,
                "window_ns": edge.window_ps / 1000,
                "capacitance_pf": abs(got["input"]) / vdd * 1e12,
            })
    return results


def measure_state(cell, corner, arc, folder, netlist, header=None, points=None):
    """One side state of an arc at every grid point, or at points, a pair (slews, loads) off the grid as the
    between-points bench gives them; header, where given, replaces the corner's model lines."""
    grid = cell.grid
    if points is None:
        found = measure_arc(cell, corner, arc, list(grid.slews_ns), list(grid.loads_pf), folder, netlist, header)
    else:
        slews, loads = points
        found = measure_points(cell, corner, arc, list(slews), list(loads), folder, netlist, header)
    return {"pin": arc.pin, "sense": arc.sense, "label": arc.label, "side": dict(arc.sides["rise"]),
            "fall_side": dict(arc.sides["fall"]), "points": found}


def slowest_states(states):
    """One arc from its side states: at each point and Z direction, the point of the state with the longest delay.

    Each merged point is that state's own (delay, transition, energy and input charge alike) and
    names the state by its index; of equal delays the first state's is kept. Every state must hold
    the same points, and the arc keeps the states with their own points.
    """
    if not states:
        raise CharacteriseError("no side state was measured")
    keys = None
    found = {}
    for index, state in enumerate(states):
        if state["pin"] != states[0]["pin"]:
            raise CharacteriseError(f"arc {state['label']}: a side state of {states[0]['pin']} expected")
        own = {}
        for point in state["points"]:
            delay = point["delay_ns"]
            if delay is None or delay != delay:
                raise CharacteriseError(f"arc {state['label']}: no valid delay ({delay})")
            own[(point["direction"], point["slew"], point["load"])] = point
        if keys is None:
            keys = set(own)
        elif set(own) != keys:
            raise CharacteriseError(f"arc {state['label']}: its points differ from those of the other side states")
        for key, point in own.items():
            if key not in found or point["delay_ns"] > found[key]["delay_ns"]:
                found[key] = {**point, "state": index}
    first = states[0]
    return {"pin": first["pin"], "sense": first["sense"],
            "states": [{key: state[key] for key in ("label", "side", "fall_side", "points")} for state in states],
            "points": [found[key] for key in sorted(found)]}


# leakage in every reachable state

def leakage_states(gate):
    """Reachable states as (pins high, Z): every state with RST low, then every data vector under RST."""
    states = []
    for bits in itertools.product((0, 1), repeat=len(gate.inputs)):
        high = [pin for pin, bit in zip(gate.inputs, bits) if bit]
        values = dict(zip(gate.inputs, bits))
        fired = set_value(gate, values)
        if not fired:
            states.append((high, 0))
        if high:
            states.append((high, 1))
    if gate.reset:
        forced = arcs_module.forced_value(gate)
        for bits in itertools.product((0, 1), repeat=len(gate.inputs)):
            states.append(([pin for pin, bit in zip(gate.inputs, bits) if bit] + [catalog.RESET_PIN], forced))
    return states


def leakage_timeline(gate, states):
    """Input waveforms that reach each state by edges, the time each is read, and the stop time.

    A gate with a reset starts with RST asserted, and RST changes only between states, at NULL.
    """
    waves = {pin: [(0, 0)] for pin in gate.inputs}
    if gate.reset:
        waves[catalog.RESET_PIN] = [(0, 1)]
    asserted = bool(gate.reset)
    clock = arcs_module.LEAD_PS
    edge = arcs_module.SIDE_EDGE_PS
    reads = []

    def move(pin, value):
        waves[pin].append((clock, 1 - value))
        waves[pin].append((clock + edge, value))

    for high, z in states:
        # set RST at NULL
        if gate.reset and (catalog.RESET_PIN in high) != asserted:
            asserted = not asserted
            move(catalog.RESET_PIN, int(asserted))
            clock += arcs_module.SIDE_HOLD_PS
        data = [pin for pin in high if pin in gate.inputs]

        # reach Z=1 through DATA, then lower the inputs that are not part of the state
        rise = gate.inputs if z and not asserted else data
        for pin in rise:
            move(pin, 1)
            clock += arcs_module.SIDE_HOLD_PS
        for pin in gate.inputs:
            if pin in rise and pin not in data:
                move(pin, 0)
                clock += arcs_module.SIDE_HOLD_PS
        clock += LEAKAGE_HOLD_PS
        reads.append(clock)
        clock += arcs_module.QUIET_PS
        for pin in data:
            move(pin, 0)
        clock += arcs_module.SIDE_HOLD_PS
    return waves, reads, clock


def measure_leakage(cell, corner, folder, netlist):
    gate = cell.gate
    vdd = corner["vdd"]
    states = leakage_states(gate)
    waves, reads, clock = leakage_timeline(gate, states)
    lines = []
    for index, read in enumerate(reads):
        lines.append(f"meas tran s{index}_leak find i(vvdd) at={read}p")
        for pin in gate.pins:
            lines.append(f"meas tran s{index}_{pin.lower()} find i(v{pin.lower()}) at={read}p")
        lines.append(f"meas tran s{index}_z find v(z) at={read}p")

    where = f"{cell.name} at {corner['name']}, leakage"
    loads = [cell.grid.loads_pf[0]]
    # Leakage settles over microseconds, so each state is held long, with large steps
    deck = ngspice.deck_text(where, netlist, cell.name, gate.pins, corner, waves, loads, clock, {0: lines},
                             max_step_ps=LEAKAGE_STEP_PS)
    values = ngspice.run(folder, deck, where).get(0, {})
    log = pathlib.Path(folder) / "run.log"

    results = []
    for index, (high, z) in enumerate(states):
        level = ngspice.need(values, f"s{index}_z", where, log)
        if abs(level - z * vdd) > SETTLED * vdd:
            raise CharacteriseError(f"{where}: state {index} should hold Z={z} and reads {level:.3f} V (log {log})")
        # every source counts, inputs too, since a high input feeds gate and junction leakage
        power = -vdd * ngspice.need(values, f"s{index}_leak", where, log)
        for pin in high:
            power -= vdd * ngspice.need(values, f"s{index}_{pin.lower()}", where, log)
        results.append({"when": when_text(gate, high, z), "power_pw": power * 1e12})
    return results


def when_text(gate, high, z):
    terms = [pin if pin in high else f"!{pin}" for pin in gate.pins]
    terms.append(catalog.OUTPUT_PIN if z else f"!{catalog.OUTPUT_PIN}")
    return "&".join(terms)


def states_after(gate, arc):
    """When text of the state after the rise and the fall of Z in an arc record."""
    rise = [name for name, value in arc["side"].items() if value]
    fall = [name for name, value in arc["fall_side"].items() if value]
    if arc["pin"] != catalog.RESET_PIN:
        rise.append(arc["pin"])
    elif arcs_module.forced_value(gate):
        rise.append(catalog.RESET_PIN)
    else:
        fall.append(catalog.RESET_PIN)
    return {"rise": when_text(gate, rise, 1), "fall": when_text(gate, fall, 0)}


def add_energy(gate, vdd, arc, leakage):
    """Internal energy of each edge: supply energy less leakage and, on a rise, the load's C V^2."""
    power = {state["when"]: state["power_pw"] for state in leakage}
    after = states_after(gate, arc)
    for point in arc["points"]:
        state = after[point["direction"]]
        if state not in power:
            raise CharacteriseError(f"{gate.name}: no leakage measured in state {state}")
        energy = point["supply_pj"] - power[state] * 1e-12 * point["window_ns"] * 1e-9 * 1e12
        if point["direction"] == "rise":
            energy -= point["load"] * vdd * vdd
        point["energy_pj"] = energy


# whole cells

@dataclasses.dataclass
class Job:
    corner: dict
    name: str
    kind: str
    call: tuple
    index: int = 0
    seconds: float = 0.0

    def __call__(self):
        started = time.monotonic()
        result = self.call[0](*self.call[1:])
        self.seconds = time.monotonic() - started
        return result


def characterise(names, corner_list, out, netlists, workers):
    """Characterise every cell at every corner; returns the result files and the timed jobs."""
    out = pathlib.Path(out)
    jobs = []
    for corner in corner_list:
        for name in names:
            cell = catalog.cell(name)
            netlist = pathlib.Path(netlists) / f"{name}.spice"
            if not netlist.is_file():
                raise CharacteriseError(f"{name}: extracted netlist {netlist} not found (run signoff extract)")
            netlist = netlist.resolve()
            folder = out / corner["name"] / name
            for pin, candidates in arcs_module.arcs(cell.gate).items():
                for index, arc in enumerate(candidates):
                    jobs.append(Job(corner, name, "arc", (measure_state, cell, corner, arc,
                                                          folder / f"arc_{pin}_{index}", netlist), index))
            jobs.append(Job(corner, name, "leakage", (measure_leakage, cell, corner, folder / "leakage", netlist)))
            slew = cell.grid.nominal[0]
            for (load, start), trials in pulse.groups(cell).items():
                jobs.append(Job(corner, name, "pulse", (pulse.bisect_group, cell, corner, trials,
                                                        folder / f"pulse_{load}_z{start}", netlist, slew)))

    collected = {}
    with concurrent.futures.ThreadPoolExecutor(max_workers=workers) as pool:
        futures = {pool.submit(job): job for job in jobs}
        for future in concurrent.futures.as_completed(futures):
            job = futures[future]
            result = future.result()
            entry = collected.setdefault((job.corner["name"], job.name), {"states": {}, "leakage": None, "pulses": []})
            if job.kind == "arc":
                entry["states"].setdefault(result["pin"], {})[job.index] = result
                label = f"arc {result['label']}"
            elif job.kind == "pulse":
                entry["pulses"] += result
                label = f"pulses at {result[0]['load']} pF from Z={result[0]['start_z']}"
            else:
                entry["leakage"] = result
                label = "leakage"
            print(f"characterise: {job.name} at {job.corner['name']}: {label} in {job.seconds:.1f} s", flush=True)

    paths = []
    for corner in corner_list:
        for name in names:
            entry = collected[(corner["name"], name)]
            entry["pulses"].sort(key=lambda record: (record["pin"], record["sense"], record["load"],
                                                     sorted(record["side"].items())))
            arcs = []
            for pin in sorted(entry["states"]):
                states = [entry["states"][pin][index] for index in sorted(entry["states"][pin])]
                for state in states:
                    add_energy(catalog.cell(name).gate, corner["vdd"], state, entry["leakage"])
                arcs.append(slowest_states(states))
            record = {"cell": name, "corner": corner, "arcs": arcs, "leakage": entry["leakage"],
                      "pulses": entry["pulses"]}
            path = out / corner["name"] / f"{name}.json"
            path.parent.mkdir(parents=True, exist_ok=True)
            path.write_text(json.dumps(record, indent=1, sort_keys=True) + "\n")
            paths.append(path)
    return paths, jobs


def drawn_cells():
    from erhyst.pcells.build import cell_names
    return cell_names()


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m erhyst.characterise",
                                     description="Characterise cells in ngspice on their extracted netlists.")
    parser.add_argument("cells", nargs="*", metavar="CELL", help="default: every drawn cell")
    parser.add_argument("--corners", nargs="+", metavar="CORNER", help="default: every corner of the limits file")
    parser.add_argument("--limits", default="signoff/erhyst.limits.toml")
    parser.add_argument("--netlists", default="build/extracted")
    parser.add_argument("--out", default="build/characterise")
    arguments = parser.parse_args(argv)

    started = time.monotonic()
    workers = len(os.sched_getaffinity(0))
    names = arguments.cells or drawn_cells()
    try:
        for name in names:
            catalog.cell(name)
        corner_list = corners(arguments.limits, arguments.corners)
        paths, jobs = characterise(names, corner_list, arguments.out, arguments.netlists, workers)
    except (CharacteriseError, catalog.CatalogError) as error:
        print(f"characterise: error: {error}", file=sys.stderr, flush=True)
        return 2
    elapsed = time.monotonic() - started
    print(f"characterise: {len(names)} cells, {len(corner_list)} corners, {len(jobs)} jobs "
          f"in {elapsed:.1f} s on {workers} cores", flush=True)
    for path in paths:
        print(f"characterise: wrote {path}", flush=True)
    return 0
