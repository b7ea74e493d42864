# Phase-walk bench: waveform reader, step analysis and one real run

import pathlib

import pytest

from bench_cli import run_bench
from erhyst import phases
from erhyst.bench import phase_walk
from erhyst.bench.deck import BenchError
from erhyst.bench.phase_walk import EDGE_S, STEP_S

ROOT = pathlib.Path(__file__).resolve().parents[1]
PHASES = ROOT / "tests" / "cases" / "phases"
NETLIST = ROOT / "tests" / "cases" / "characterise" / "erhyst_th22_separate_1.spice"
VDD = 1.2
POINT_S = 5e-12


def sequence(name="th22"):
    return phases.read(PHASES / f"{name}.txt")


def edges(walk, level, delays, default_delay):
    """Level of a column over time as a sum of 50 ps ramps, one for each change between steps."""
    first = level(walk.steps[0])
    changes = [(index * STEP_S + delays.get(index, default_delay), level(step) - level(walk.steps[index - 1]))
               for index, step in enumerate(walk.steps) if index and level(step) != level(walk.steps[index - 1])]

    def at(time):
        return VDD * (first + sum(change * min(1.0, max(0.0, (time - start) / EDGE_S)) for start, change in changes))
    return at


def synthetic(walk, delays=None, bumps=None, default_delay=100e-12):
    """Ideal waveforms of a walk: inputs and Z ramp in 50 ps, Z after its delay; a bump is a peak in a step."""
    delays = delays or {}
    bumps = bumps or {}
    count = round(STEP_S * len(walk.steps) / POINT_S)
    times = [index * POINT_S for index in range(count + 1)]
    waves = {"time": times}
    for pin in walk.gate.pins:
        level = edges(walk, lambda step, pin=pin: step.values[pin], {}, 0.0)
        waves[f"v({pin.lower()})"] = [level(time) for time in times]
    z = edges(walk, lambda step: step.z, delays, default_delay)
    column = []
    for time in times:
        value = z(time)
        index = min(int(time / STEP_S), len(walk.steps) - 1)
        if index in bumps:
            share = max(0.0, 1 - abs(time - (index + 0.5) * STEP_S) / 100e-12)
            value += (1 if walk.steps[index].z == 0 else -1) * bumps[index] * VDD * share
        column.append(value)
    waves["v(z)"] = column
    return waves


def figures(walk, waves):
    return phase_walk.figures(walk, phase_walk.analyse(walk, waves, VDD))


# waveform files

def write_waves(tmp_path, text):
    path = tmp_path / "walk.txt"
    path.write_text(text)
    return path


def test_reads_columns(tmp_path):
    path = write_waves(tmp_path, " time v(z) v(a)\n 0 0 0\n 1e-12 0.1 1.2\n")
    waves = phase_walk.read_waves(path, ["Z", "A"])
    assert waves == {"time": [0.0, 1e-12], "v(z)": [0.0, 0.1], "v(a)": [0.0, 1.2]}


@pytest.mark.parametrize("text, message", [
    ("", "empty waveform file"),
    (" time v(z) v(b)\n 0 0 0\n", ":1: columns time v(z) v(b), expected time v(z) v(a)"),
    (" time v(z) v(a)\n 0 0 0\n 1e-12 0.1\n", ":3: 2 values, expected 3"),
    (" time v(z) v(a)\n 0 0 0\n 1e-12 nan? 1\n", ":3: cannot read"),
    (" time v(z) v(a)\n 2e-12 0 0\n 1e-12 0 0\n", ":3: time runs backwards"),
    (" time v(z) v(a)\n 0 0 0\n", "fewer than two time points"),
])
def test_garbled_waves_fail(tmp_path, text, message):
    path = write_waves(tmp_path, text)
    with pytest.raises(BenchError, match=message.replace("(", r"\(").replace(")", r"\)").replace("?", r"\?")) as caught:
        phase_walk.read_waves(path, ["Z", "A"])
    assert str(path) in str(caught.value)


def test_missing_waves_fail(tmp_path):
    with pytest.raises(BenchError, match="waveform file not found"):
        phase_walk.read_waves(tmp_path / "walk.txt", ["Z"])


# crossings

@pytest.mark.parametrize("direction, expected", [("rise", 1.5), ("fall", 3.5), ("any", 1.5)])
def test_crossing_interpolates(direction, expected):
    times, values = [0, 1, 2, 3, 4], [0, 0, 1, 1, 0]
    assert phase_walk.crossing(times, values, 0.5, 0, 5, direction) == pytest.approx(expected)


def test_crossing_outside_window_is_none():
    times, values = [0, 1, 2, 3, 4], [0, 0, 1, 1, 0]
    assert phase_walk.crossing(times, values, 0.5, 2, 3.4, "any") is None


# analysis of ideal walks

def test_ideal_walk():
    walk = sequence()
    found = figures(walk, synthetic(walk))
    assert found["hold_crossings"] == 0 and found["threshold_misses"] == 0
    assert found["excursion"] == 0
    # the input crosses VDD/2 25 ps into its edge, Z 25 ps into its own
    assert found["set_delay_ns"] == pytest.approx(0.1, abs=1e-4)
    assert found["reset_delay_ns"] == pytest.approx(0.1, abs=1e-4)


@pytest.mark.parametrize("peak, crossings", [(0.49, 0), (0.51, 1)])
def test_bump_just_past_half_vdd_is_a_crossing(peak, crossings):
    walk = sequence()
    found = figures(walk, synthetic(walk, bumps={3: peak}))
    assert found["hold_crossings"] == crossings
    assert found["excursion"] == pytest.approx(peak, abs=0.002)


def test_z_stuck_on_the_wrong_side_counts():
    walk = sequence()
    waves = synthetic(walk)
    step = round(STEP_S / POINT_S)
    waves["v(z)"] = [VDD] * step + waves["v(z)"][step:]
    found = figures(walk, waves)
    assert found["hold_crossings"] == 1
    assert found["threshold_misses"] == 0


def test_excursion_counts_partial_phases_only():
    walk = sequence()
    assert walk.steps[0].phase == "null" and walk.steps[1].phase == "partial_data"
    found = figures(walk, synthetic(walk, bumps={0: 0.3, 1: 0.05}))
    assert found["excursion"] == pytest.approx(0.05, abs=0.002)


@pytest.mark.parametrize("delay, misses", [(1.9e-9, 0), (1.98e-9, 1)])
def test_threshold_just_past_the_step_is_a_miss(delay, misses):
    walk = sequence()
    found = figures(walk, synthetic(walk, delays={2: delay}))
    assert found["threshold_misses"] == misses


@pytest.mark.parametrize("first, second", [(150e-12, 250e-12), (250e-12, 150e-12)])
def test_largest_delay_in_both_orders(first, second):
    walk = sequence()
    rises = [index for index, step in enumerate(walk.steps) if index and step.z > walk.steps[index - 1].z]
    falls = [index for index, step in enumerate(walk.steps) if index and step.z < walk.steps[index - 1].z]
    assert len(rises) == 2 and len(falls) == 2
    delays = {rises[0]: first, rises[1]: second, falls[0]: second, falls[1]: first}
    found = figures(walk, synthetic(walk, delays=delays))
    assert found["set_delay_ns"] == pytest.approx(0.25, abs=1e-4)
    assert found["reset_delay_ns"] == pytest.approx(0.25, abs=1e-4)


def test_rst_moves_z_in_the_reset_walk():
    walk = sequence("th22n")
    results = phase_walk.analyse(walk, synthetic(walk), VDD)
    moved = {result.pin for result in results if result.kind == "threshold"}
    assert moved == {"A", "B", "RST"}
    assert figures(walk, synthetic(walk))["threshold_misses"] == 0


def test_two_inputs_at_a_threshold_fail(tmp_path):
    text = (PHASES / "th22.txt").read_text()
    old = "partial_data  1 0  0\ndata          1 1  1"
    assert old in text
    path = tmp_path / "th22.txt"
    path.write_text(text.replace(old, "data          1 1  1", 1))
    walk = phases.read(path)
    with pytest.raises(BenchError, match=rf"{path}:6: Z changes with 2 inputs moving"):
        phase_walk.analyse(walk, synthetic(walk), VDD)


def test_short_waves_fail():
    walk = sequence()
    waves = synthetic(walk)
    waves = {name: column[:len(column) // 2] for name, column in waves.items()}
    with pytest.raises(BenchError, match="before the last step"):
        phase_walk.analyse(walk, waves, VDD)


# command line

def run(*arguments):
    return run_bench("erhyst.bench.phase_walk", *arguments)


def test_without_signoff_or_corner_fails():
    done = run("erhyst_th22_separate_1")
    assert done.returncode == 2
    assert "SIGNOFF_HEADER and SIGNOFF_VDD not set" in done.stderr


def test_unknown_cell_fails(tmp_path):
    done = run("nokit", "--corner", "typ_1p20V_25C", "--netlist", NETLIST, "--out", tmp_path)
    assert done.returncode == 2
    assert "unknown cell nokit" in done.stderr


def test_missing_phase_file_fails(tmp_path):
    done = run("erhyst_th22_separate_1", "--corner", "typ_1p20V_25C", "--netlist", NETLIST, "--out", tmp_path,
               "--phases", tmp_path)
    assert done.returncode == 2
    assert f"{tmp_path / 'th22.txt'}: phase file not found" in done.stderr


def test_garbled_and_nokit_phase_files_fail(tmp_path):
    for folder, message in (("phases_garbled", "th22.txt:8: expected 3 values"), ("phases_nokit", "th22.txt:2: unknown gate nokit")):
        done = run("erhyst_th22_separate_1", "--corner", "typ_1p20V_25C", "--netlist", NETLIST, "--out", tmp_path,
                   "--phases", ROOT / "tests" / "cases" / folder)
        assert done.returncode == 2
        assert message in done.stderr


def test_netlist_of_another_cell_fails(tmp_path):
    done = run("erhyst_th22_composite_1", "--corner", "typ_1p20V_25C", "--netlist", NETLIST, "--out", tmp_path)
    assert done.returncode == 2
    assert "holds erhyst_th22_separate_1, not erhyst_th22_composite_1" in done.stderr


def test_real_walk_on_the_schematic(tmp_path):
    done = run("erhyst_th22_separate_1", "--corner", "typ_1p20V_25C", "--netlist", NETLIST, "--out", tmp_path)
    assert done.returncode == 0
    found = dict(line.split(" = ") for line in done.stdout.splitlines())
    assert list(found) == list(phase_walk.FIGURES)
    assert found["hold_crossings"] == "0" and found["threshold_misses"] == "0"
    assert 0 < float(found["excursion"]) < 0.1
    assert 0.03 < float(found["set_delay_ns"]) < 1 and 0.03 < float(found["reset_delay_ns"]) < 1
    assert (tmp_path / phase_walk.REPORT).read_text().count("\n") == 9
