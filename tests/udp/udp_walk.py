# UDP walks against the reference model

import os
import pathlib
import random

import cocotb
from cocotb.triggers import Timer

from erhyst import catalog, model, phases

STEP_NS = 1
RANDOM_STEPS = 2000
SEED = "erhyst-udp-walk"
REPORT_LIMIT = 20


def start_z(gate, values):
    outcomes = {model.next_z(gate, values, z) for z in (0, 1)}
    if len(outcomes) != 1:
        raise ValueError(f"{gate.name}: a walk must start at NULL or with RST asserted, not at {values}")
    return outcomes.pop()


def random_steps(gate, rng, count):
    """Legal steps: data inputs rise towards DATA and fall towards NULL; RST changes alone."""
    values = {pin: 0 for pin in gate.pins}
    rising = True
    for _ in range(count):
        if gate.reset and (values[catalog.RESET_PIN] or rng.random() < 0.08):
            values[catalog.RESET_PIN] ^= 1
            yield dict(values)
            continue

        high = [pin for pin in gate.inputs if values[pin]]
        low = [pin for pin in gate.inputs if not values[pin]]
        if rising and (not low or (high and rng.random() < 0.3)):
            rising = False
        elif not rising and not high:
            rising = True
        candidates = low if rising else high
        size = 1 if rng.random() < 0.7 else rng.randint(1, len(candidates))
        for pin in rng.sample(candidates, size):
            values[pin] = int(rising)
        yield dict(values)


def level(signal):
    text = str(signal.value)
    return int(text) if text in ("0", "1") else text


async def walk(dut, cell, sequence, failures, visits):
    gate = cell.gate
    drive = {pin: getattr(dut, f"{cell.name}_{pin}") for pin in gate.pins}
    output = getattr(dut, f"{cell.name}_{catalog.OUTPUT_PIN}")

    async def apply(values, before, z, where, expected=None):
        for pin, value in values.items():
            drive[pin].value = value
        await Timer(STEP_NS, "ns")
        got = level(output)
        if expected is not None and expected != z:
            failures.append(f"{cell.name} {where}: phase file says Z={expected}, model says Z={z}")
        if got != z:
            failures.append(f"{cell.name} {where}: UDP gives Z={got}, model says Z={z} at {values}")
        if before is not None:
            visits.add((tuple(values[pin] for pin in gate.pins), before))

    # phase file
    z = None
    for step in sequence.steps:
        before = z
        z = start_z(gate, step.values) if before is None else model.next_z(gate, step.values, before)
        await apply(step.values, before, z, sequence.where(step), step.z)

    # random legal steps from NULL
    rng = random.Random(f"{SEED}:{cell.name}")
    for index, values in enumerate(random_steps(gate, rng, RANDOM_STEPS), start=1):
        before, z = z, model.next_z(gate, values, z)
        await apply(values, before, z, f"random step {index}")


@cocotb.test()
async def cells_follow_model(dut):
    folder = pathlib.Path(os.environ["ERHYST_PHASES"])
    names = os.environ["ERHYST_CELLS"].split()
    sequences = {name: phases.read(folder / f"{catalog.cell(name).gate.key}.txt") for name in names}

    failures, tasks, visits = [], [], {}
    for name in names:
        visits[name] = set()
        tasks.append(cocotb.start_soon(walk(dut, catalog.cell(name), sequences[name], failures, visits[name])))
    for task in tasks:
        await task

    for name in names:
        gate = catalog.cell(name).gate
        pairs = 2 ** len(gate.pins) * 2
        dut._log.info(
            "%s: %d phase steps, %d random steps, %d of %d vector and state pairs visited",
            name, len(sequences[name].steps), RANDOM_STEPS, len(visits[name]), pairs,
        )
    for message in failures[:REPORT_LIMIT]:
        dut._log.error("%s", message)
    assert not failures, f"{len(failures)} steps disagree with the reference model"
