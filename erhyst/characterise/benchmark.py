# Characterisation time and its extrapolation to the whole library

import os
import sys
import time

from erhyst import catalog
from erhyst.characterise import arcs, pulse
from erhyst.characterise.run import characterise, corners, drawn_cells, leakage_states

BUDGET_S = 15 * 60
BUDGET_CORES = 2
SEARCH_SHARE = 0.1


def planned_jobs(gate):
    """Arc jobs, one-point search runs and leakage states that characterising gate takes."""
    arc_jobs = searches = 0
    for candidates in arcs.arcs(gate).values():
        arc_jobs += 1
        searches += len(candidates) if len(candidates) > 1 else 0
    return arc_jobs, searches, len(leakage_states(gate))


def planned_trials(gate):
    """Pulse trials of gate: each case of each pin and sense at each load of the pulse tables."""
    return sum(len(found) for found in pulse.cases(gate).values()) * 2


def extrapolate(jobs, corner_count, cells=None):
    """Seconds on BUDGET_CORES cores for every cell of the catalog, from the measured jobs.

    A pulse job bisects the trials of one group together, so its time is shared out by trials.
    """
    arc_times = [job.seconds for job in jobs if job.kind == "arc"]
    leakage = [(job.seconds, len(leakage_states(catalog.cell(job.name).gate))) for job in jobs if job.kind == "leakage"]
    pulses = [(job.seconds, len(job.call[3])) for job in jobs if job.kind == "pulse"]
    if not arc_times or not leakage or not pulses:
        raise ValueError("the benchmark needs at least one arc job, one leakage job and one pulse job")
    arc_seconds = sum(arc_times) / len(arc_times)
    state_seconds = sum(seconds for seconds, _ in leakage) / sum(states for _, states in leakage)
    trial_seconds = sum(seconds for seconds, _ in pulses) / sum(trials for _, trials in pulses)

    total = 0.0
    for cell in (cells or catalog.CELLS.values()):
        arc_jobs, searches, states = planned_jobs(cell.gate)
        total += arc_jobs * arc_seconds + searches * SEARCH_SHARE * arc_seconds + states * state_seconds
        total += planned_trials(cell.gate) * trial_seconds
    return total * corner_count / BUDGET_CORES, arc_seconds, state_seconds, trial_seconds


def main():
    workers = len(os.sched_getaffinity(0))
    names = drawn_cells()
    corner_list = corners("signoff/erhyst.limits.toml")
    print(f"benchmark: {len(names)} cells at {len(corner_list)} corners on {workers} cores", flush=True)

    started = time.monotonic()
    _, jobs = characterise(names, corner_list, "build/benchmark", "build/extracted", workers)
    wall = time.monotonic() - started
    busy = sum(job.seconds for job in jobs)

    seconds, arc_seconds, state_seconds, trial_seconds = extrapolate(jobs, len(corner_list))
    print(f"benchmark: {wall:.1f} s wall, {busy:.1f} s of ngspice jobs ({len(jobs)} jobs)", flush=True)
    print(f"benchmark: {arc_seconds:.2f} s an arc job (5 slews x 5 loads), {state_seconds:.2f} s a leakage state, "
          f"{trial_seconds:.2f} s a pulse trial ({pulse.STEPS} bisection steps)", flush=True)
    print(f"benchmark: {len(catalog.CELLS)} cells at {len(corner_list)} corners would take {seconds / 60:.1f} min "
          f"on {BUDGET_CORES} cores, against a budget of {BUDGET_S / 60:.0f} min "
          f"(search runs counted as {SEARCH_SHARE:.0%} of an arc job each, RST as an arc with its own search)",
          flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
