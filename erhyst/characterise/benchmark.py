# Characterisation time and its extrapolation to the whole library

import os
import sys
import time

from erhyst import catalog
from erhyst.characterise import arcs, pulse
from erhyst.characterise.run import characterise, corners, drawn_cells, leakage_states

BUDGET_S = 15 * 60
BUDGET_CORES = 2


def planned_jobs(gate):
    """Arc jobs (one for each side state of each arc, over the whole grid) and leakage states of gate."""
    return sum(len(candidates) for candidates in arcs.arcs(gate).values()), len(leakage_states(gate))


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
        arc_jobs, states = planned_jobs(cell.gate)
        total += arc_jobs * arc_seconds + states * state_seconds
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
    grid = catalog.GRIDS[1]
    print(f"benchmark: {arc_seconds:.2f} s an arc job (one side state, {len(grid.slews_ns)} slews x "
          f"{len(grid.loads_pf)} loads), "
          f"{state_seconds:.2f} s a leakage state, "
          f"{trial_seconds:.2f} s a pulse trial ({pulse.STEPS} bisection steps)", flush=True)
    print(f"benchmark: {len(catalog.CELLS)} cells at {len(corner_list)} corners would take {seconds / 60:.1f} min "
          f"on {BUDGET_CORES} cores, against a budget of {BUDGET_S / 60:.0f} min", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
