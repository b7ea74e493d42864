# Phase sequences and their PWL sources

import itertools
import os
import pathlib
import re
import subprocess
import sys

import pytest

from erhyst import catalog, model, phases

ROOT = pathlib.Path(__file__).resolve().parents[1]
FOLDER = ROOT / "tests" / "cases" / "phases"
GARBLED = ROOT / "tests" / "cases" / "phases_garbled" / "th22.txt"
NOKIT = ROOT / "tests" / "cases" / "phases_nokit" / "th22.txt"
GATES = list(catalog.GATES)


def subsets(pins):
    return [frozenset(chosen) for size in range(1, len(pins) + 1) for chosen in itertools.combinations(pins, size)]


def high(gate, step):
    return frozenset(pin for pin in gate.inputs if step.values[pin])


def run(*arguments):
    command = [sys.executable, "-m", "erhyst.phases", *map(str, arguments)]
    print("running", " ".join(command[3:]))
    done = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    print(done.stdout + done.stderr)
    return done


def variant(tmp_path, name, old, new, count=1):
    text = (FOLDER / f"{name}.txt").read_text()
    assert old in text
    path = tmp_path / f"{name}.txt"
    path.write_text(text.replace(old, new, count))
    return path


# committed files

@pytest.mark.parametrize("name", GATES)
def test_committed_file_is_generated(name):
    assert (FOLDER / f"{name}.txt").read_text() == phases.write_text(catalog.GATES[name])


def test_no_other_files():
    assert sorted(path.name for path in FOLDER.iterdir()) == sorted(f"{name}.txt" for name in GATES)


@pytest.mark.parametrize("name", GATES)
def test_walk_covers_every_partial_state(name):
    gate = catalog.GATES[name]
    sequence = phases.read(FOLDER / f"{name}.txt")
    fires = {subset for subset in subsets(gate.inputs) if any(set(term) <= subset for term in gate.set_terms)}
    below = set(subsets(gate.inputs)) - fires

    up = {high(gate, step) for step in sequence.steps if step.phase == "partial_data"}
    down = {high(gate, step) for step in sequence.steps if step.phase == "partial_null"}
    assert up == below
    assert down | {frozenset(gate.inputs)} == set(subsets(gate.inputs))
    assert {high(gate, step) for step in sequence.steps if step.phase == "data"} <= fires
    print(f"phases: {gate.name}: {len(sequence.steps)} steps, {len(up)} partial DATA and {len(down)} partial NULL states")


@pytest.mark.parametrize("name", GATES)
def test_model_follows_every_file(name):
    sequence = phases.read(FOLDER / f"{name}.txt")
    gate = sequence.gate
    first = sequence.steps[0]
    assert {model.next_z(gate, first.values, z) for z in (0, 1)} == {first.z}
    for before, after in itertools.pairwise(sequence.steps):
        assert model.next_z(gate, after.values, before.z) == after.z, sequence.where(after)


@pytest.mark.parametrize("name", ["th22n", "th22d"])
def test_reset_in_every_phase(name):
    sequence = phases.read(FOLDER / f"{name}.txt")
    assert sequence.steps[0].values["RST"] == 1
    for phase in phases.PHASES:
        asserted = [index for index, step in enumerate(sequence.steps) if step.phase == phase and step.values["RST"]]
        assert asserted, f"{name}: RST never asserted in {phase}"
        assert all(sequence.steps[index + 1].values["RST"] == 0 for index in asserted)


# files that must fail

def test_garbled_line_names_file_and_line():
    with pytest.raises(phases.PhaseError, match=re.escape(f"{GARBLED}:8: expected 3 values")):
        phases.read(GARBLED)
    done = run("pwl", GARBLED, "--out", "build/test_phases")
    assert done.returncode == 2
    assert f"{GARBLED}:8:" in done.stderr


def test_unknown_gate_names_file_and_line():
    with pytest.raises(phases.PhaseError, match=re.escape(f"{NOKIT}:2: unknown gate nokit")):
        phases.read(NOKIT)
    done = run("pwl", NOKIT, "--out", "build/test_phases")
    assert done.returncode == 2
    assert f"{NOKIT}:2: unknown gate nokit" in done.stderr
    done = run("write", "nokit", "--out", "build/test_phases")
    assert done.returncode == 2
    assert "unknown gate nokit" in done.stderr


def test_missing_file_fails(tmp_path):
    with pytest.raises(phases.PhaseError, match="phase file not found"):
        phases.read(tmp_path / "th22.txt")


@pytest.mark.parametrize(
    "old,new,message",
    [
        ("columns A B Z", "columns B A Z", r"th22.txt:4: columns B A Z, expected A B Z"),
        ("partial_data  1 0  0", "partly_data  1 0  0", r"th22.txt:6: unknown phase 'partly_data'"),
        ("null          0 0  0\npartial_data", "null          0 1  0\npartial_data", r"th22.txt:5: a sequence must start"),
        ("partial_null  0 1  1", "partial_data  0 1  1", r"th22.txt:8: A falls in phase partial_data"),
        ("data          1 1  1", "partial_null  1 1  1", r"th22.txt:7: B rises in phase partial_null"),
        ("gate TH22\n", "", r"th22.txt:3: 'columns' must follow"),
        ("gate TH22", "gate TH23", r"th22.txt:3: gate TH23 in a file named th22.txt"),
    ],
)
def test_bad_lines_fail(tmp_path, old, new, message):
    path = variant(tmp_path, "th22", old, new)
    with pytest.raises(phases.PhaseError, match=message):
        phases.read(path)


def test_null_with_data_high_fails(tmp_path):
    path = variant(tmp_path, "th22", "partial_null  0 1  1\nnull          0 0  0", "partial_null  0 1  1\nnull          0 1  1")
    with pytest.raises(phases.PhaseError, match="phase null with a data input high"):
        phases.read(path)


def test_file_without_steps_fails(tmp_path):
    path = tmp_path / "th22.txt"
    path.write_text("gate TH22\ncolumns A B Z\n")
    with pytest.raises(phases.PhaseError, match="no steps"):
        phases.read(path)


# PWL sources

def test_edge_must_be_shorter_than_step():
    sequence = phases.read(FOLDER / "th22.txt")
    with pytest.raises(phases.PhaseError, match="edge"):
        phases.pwl_text(sequence, 2e-9, 2e-9, "vdd")
    assert "PWL(" in phases.pwl_text(sequence, 2e-9, 1.999e-9, "vdd")


@pytest.mark.parametrize("text,seconds", [("2n", 2e-9), ("50p", 50e-12), ("1.5ns", 1.5e-9), ("3e-9", 3e-9)])
def test_spice_numbers(text, seconds):
    assert phases.spice_number(text, "test") == pytest.approx(seconds)


@pytest.mark.parametrize("text", ["", "2x", "n", "-1n", "2 n"])
def test_garbled_time_fails(text):
    with pytest.raises(phases.PhaseError, match="cannot read the time"):
        phases.spice_number(text, "--step")


@pytest.mark.parametrize("name", ["th23w2", "th22n"])
def test_pwl_levels_in_ngspice(tmp_path, name):
    # ngspice reads the sources and reports each input at the middle of every step
    done = run("pwl", FOLDER / f"{name}.txt", "--out", tmp_path, "--step", "2n", "--edge", "50p", "--vdd", "vdd")
    assert done.returncode == 0
    sequence = phases.read(FOLDER / f"{name}.txt")
    pins = sequence.gate.pins
    lines = [f"* PWL level test of {name}", ".param vdd=1.2", f".include {tmp_path / (name + '.sp')}"]
    lines += [f"R{pin} {pin} 0 1meg" for pin in pins]
    lines += [".control", "set num_threads=1", f"tran 10p {2 * len(sequence.steps)}n"]
    for index in range(len(sequence.steps)):
        for pin in pins:
            lines.append(f"meas tran {pin.lower()}_{index} find v({pin}) at={(2 * index + 1) * 1e-9:.3e}")
    lines += [".endc", ".end"]
    deck = tmp_path / "levels.sp"
    deck.write_text("\n".join(lines) + "\n")

    env = dict(os.environ, HOME=str(tmp_path))
    result = subprocess.run(["ngspice", "-b", str(deck)], cwd=tmp_path, capture_output=True, text=True, env=env,
                            timeout=120)
    assert result.returncode == 0, result.stdout + result.stderr
    found = dict(re.findall(r"^(\w+_\d+)\s*=\s*(\S+)", result.stdout, re.MULTILINE))
    for index, step in enumerate(sequence.steps):
        for pin in pins:
            key = f"{pin.lower()}_{index}"
            assert key in found, f"ngspice printed no {key}"
            assert float(found[key]) == pytest.approx(1.2 * step.values[pin], abs=1e-3), sequence.where(step)
    print(f"phases: {name}: ngspice read {len(sequence.steps)} steps of {len(pins)} sources")
