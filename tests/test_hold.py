# DC hold bench: sweep plan, step analysis, thresholds and one real run against a second simulation

import pathlib

import pytest

from bench_cli import run_bench
from erhyst import phases
from erhyst.bench import hold, phase_walk
from erhyst.bench.deck import BenchError, execute, gate_cell
from erhyst.characterise import ngspice

ROOT = pathlib.Path(__file__).resolve().parents[1]
PHASES = ROOT / "tests" / "cases" / "phases"
NETLIST = ROOT / "tests" / "cases" / "characterise" / "erhyst_th22_separate_1.spice"
CELL = "erhyst_th22_separate_1"
VDD = 1.2
TYPICAL = {"name": "typ_1p20V_25C", "process": "tt", "vdd": VDD, "temp": 25}


def sequence(name="th22"):
    return phases.read(PHASES / f"{name}.txt")


def ideal_sweep(layout, edges=None, vdd=VDD):
    """Sweep columns of a gate that switches exactly at VDD/2 of the moving input; edges moves Z per point."""
    edges = edges or {}
    z, previous = [], layout.sequence.steps[0].z
    for point, step_index in enumerate(layout.steps):
        step = layout.sequence.steps[step_index]
        if step.z != previous:
            pin = hold.moving(layout.sequence, step_index)[0]
            value = layout.points[point][pin]
            reached = value >= vdd / 2 if layout.sequence.steps[step_index].values[pin] else value <= vdd / 2
            level = step.z if reached else previous
        else:
            level = step.z
        if point == len(layout.steps) - 1 or layout.steps[point + 1] != step_index:
            previous = step.z
        z.append(edges.get(point, level * vdd))
    columns = {"v(z)": z}
    for pin in layout.sequence.gate.pins:
        columns[f"v({pin.lower()})"] = [values[pin] for values in layout.points]
    return columns


def figures(layout, columns):
    results = hold.analyse(layout, columns, VDD)
    return results, hold.sweep_figures(layout, results, columns, VDD)


# measured steps and the sweep plan

@pytest.mark.parametrize("name, expected", [("th22", (6, 8)), ("th22n", (17, 21)), ("th23", (14, 18)),
                                            ("th23w2", None)])
def test_measured_steps(name, expected):
    walk = sequence(name)
    set_step, reset_step = hold.measured_steps(walk)
    if expected:
        assert (set_step, reset_step) == expected
    assert walk.steps[set_step].z == 1 and walk.steps[set_step - 1].z == 0
    assert walk.steps[reset_step].z == 0 and walk.steps[reset_step - 1].z == 1


def test_th22n_resets_by_rst():
    walk = sequence("th22n")
    _, reset_step = hold.measured_steps(walk)
    assert hold.moving(walk, reset_step) == ["RST"]


@pytest.mark.parametrize("start, stop", [(0.0, VDD), (VDD, 0.0)])
def test_ramp_steps(start, stop):
    coarse = hold.ramp(start, stop, VDD, False)
    fine = hold.ramp(start, stop, VDD, True)
    for values in (coarse, fine):
        assert values[-1] == stop and start not in values
        assert values == sorted(values, reverse=stop < start)
    low, high = (limit * VDD for limit in hold.FINE_WINDOW)
    inside = [value for value in fine if low <= value <= high]
    steps = [abs(after - before) for before, after in zip(inside, inside[1:])]
    assert max(steps) == pytest.approx(hold.FINE_STEP_V, rel=0.02)
    outside = [abs(after - before) for before, after in zip([start, *coarse], coarse)]
    assert max(outside) <= VDD / hold.COARSE_POINTS + 1e-9
    assert len(fine) > len(coarse)


def test_plan_covers_every_step():
    walk = sequence("th22n")
    layout = hold.plan(walk, VDD)
    assert layout.steps[0] == 0 and layout.steps == sorted(layout.steps)
    assert set(layout.steps) == set(range(len(walk.steps)))
    for index, step in enumerate(walk.steps):
        last = layout.span(index)[-1]
        assert all(layout.points[last][pin] == step.values[pin] * VDD for pin in walk.gate.pins)
    assert set(layout.fine) == {layout.set_step, layout.reset_step}


def test_pwl_points_keep_the_bends():
    values = [0, 1, 2, 3, 3, 3, 2.5, 2]
    kept = hold.pwl_points(values)
    assert kept == [(0, 0), (3, 3), (5, 3), (7, 2)]
    assert hold.pwl_points([1.0]) == [(0, 1.0)]


def test_edge_sequence_starts_from_null():
    walk = sequence("th22")
    set_index, edges = hold.edge_sequence(walk, 6, 8)
    assert [(tuple(step.values.values()), step.z) for step in edges.steps] == [
        ((0, 0), 0), ((0, 1), 0), ((1, 1), 1), ((1, 0), 1), ((0, 0), 0)]
    assert edges.steps[set_index] is walk.steps[6] and edges.steps[-1] is walk.steps[8]


def test_edge_sequence_of_a_reset_gate_leads_with_rst():
    walk = sequence("th22n")
    set_index, edges = hold.edge_sequence(walk, 17, 21)
    assert edges.steps[0] is walk.steps[0] and edges.steps[0].values["RST"] == 1
    assert edges.steps[1].values == {"A": 0, "B": 0, "RST": 0}
    assert edges.steps[set_index] is walk.steps[17]
    assert edges.steps[-1] is walk.steps[21]
    assert len(edges.steps) == 6
    lines = hold.edge_sources(edges, VDD)
    assert all(line.split("PWL(")[1].startswith("0 0 ") for line in lines)


@pytest.mark.parametrize("name", ["th23", "th23w2", "th33", "th34w2", "th44", "thand0", "thxor0", "th22d"])
def test_edge_sequence_moves_one_input_a_step(name):
    walk = sequence(name)
    set_index, edges = hold.edge_sequence(walk, *hold.measured_steps(walk))
    for before, after in zip(edges.steps, edges.steps[1:]):
        assert sum(before.values[pin] != after.values[pin] for pin in walk.gate.pins) == 1
    assert edges.steps[set_index].z == 1 and edges.steps[set_index - 1].z == 0
    assert edges.steps[-1].z == 0 and edges.steps[-2].z == 1


def test_edge_sequence_out_of_order_fails():
    with pytest.raises(BenchError, match="comes before"):
        hold.edge_sequence(sequence("th22"), 8, 6)


# sweep analysis

def test_ideal_sweep_holds():
    layout = hold.plan(sequence(), VDD)
    results, found = figures(layout, ideal_sweep(layout))
    assert found["state_losses"] == 0 and found["step_errors"] == 0
    assert found["hold_low_max"] == 0 and found["hold_high_min"] == 1
    assert found["set_threshold_v"] == pytest.approx(VDD / 2, abs=hold.FINE_STEP_V)
    assert found["reset_threshold_v"] == pytest.approx(VDD / 2, abs=hold.FINE_STEP_V)
    assert [result.kind for result in results].count("threshold") == 4


@pytest.mark.parametrize("level, losses", [(0.499, 0), (0.501, 1)])
def test_held_low_just_past_half_vdd_is_a_loss(level, losses):
    layout = hold.plan(sequence(), VDD)
    point = layout.span(1)[2]
    _, found = figures(layout, ideal_sweep(layout, {point: level * VDD}))
    assert found["state_losses"] == losses
    assert found["hold_low_max"] == pytest.approx(level)


@pytest.mark.parametrize("level, losses", [(0.501, 0), (0.499, 1)])
def test_held_high_just_past_half_vdd_is_a_loss(level, losses):
    layout = hold.plan(sequence(), VDD)
    point = layout.span(3)[1]
    _, found = figures(layout, ideal_sweep(layout, {point: level * VDD}))
    assert found["state_losses"] == losses
    assert found["hold_high_min"] == pytest.approx(level)


@pytest.mark.parametrize("first, second", [(0.02, 0.05), (0.05, 0.02)])
def test_worst_low_in_both_orders(first, second):
    layout = hold.plan(sequence(), VDD)
    edges = {layout.span(1)[0]: first * VDD, layout.span(5)[0]: second * VDD}
    _, found = figures(layout, ideal_sweep(layout, edges))
    assert found["hold_low_max"] == pytest.approx(0.05)


@pytest.mark.parametrize("first, second", [(0.97, 0.93), (0.93, 0.97)])
def test_worst_high_in_both_orders(first, second):
    layout = hold.plan(sequence(), VDD)
    edges = {layout.span(3)[0]: first * VDD, layout.span(7)[0]: second * VDD}
    _, found = figures(layout, ideal_sweep(layout, edges))
    assert found["hold_high_min"] == pytest.approx(0.93)


def test_threshold_step_on_the_wrong_side_is_an_error():
    layout = hold.plan(sequence(), VDD)
    point = layout.span(2)[-1]
    columns = ideal_sweep(layout, {point: 0.1 * VDD})
    results = hold.analyse(layout, columns, VDD)
    assert sum(result.wrong for result in results if result.kind == "threshold") == 1


def test_threshold_without_a_crossing_fails():
    layout = hold.plan(sequence(), VDD)
    columns = ideal_sweep(layout, {point: 0.0 for point in layout.span(layout.set_step)})
    with pytest.raises(BenchError, match="does not cross VDD/2 as A moves"):
        hold.threshold(layout, columns, layout.set_step, VDD)


def test_threshold_outside_the_window_fails():
    layout = hold.plan(sequence(), VDD)
    span = layout.span(layout.set_step)
    driven = [layout.points[point]["A"] for point in span]
    early = next(point for point, value in zip(span, driven) if value > 0)
    columns = ideal_sweep(layout, {point: VDD for point in span if point >= early})
    with pytest.raises(BenchError, match="outside the 2 mV window"):
        hold.threshold(layout, columns, layout.set_step, VDD)


def test_threshold_interpolates():
    layout = hold.plan(sequence(), VDD)
    span = layout.span(layout.set_step)
    driven = [layout.points[point]["A"] for point in span]
    after = next(index for index, value in enumerate(driven) if value >= 0.6)
    edges = {span[after - 1]: 0.25 * VDD, **{point: VDD for point in span[after:]}}
    columns = ideal_sweep(layout, edges)
    expected = driven[after - 1] + (0.5 - 0.25) / (1 - 0.25) * (driven[after] - driven[after - 1])
    assert hold.threshold(layout, columns, layout.set_step, VDD) == pytest.approx(expected)


# sweep files

def write_sweep(tmp_path, text):
    path = tmp_path / hold.SWEEP
    path.write_text(text)
    return path


def test_reads_sweep(tmp_path):
    path = write_sweep(tmp_path, "v-sweep v(z) v(a) v(b)\n0 0 0 0\n1 0 0.6 0\n")
    columns = hold.read_sweep(path, ["A", "B"], 2)
    assert columns["v(a)"] == [0.0, 0.6]


@pytest.mark.parametrize("text, message", [
    ("", "empty sweep file"),
    ("v-sweep v(z) v(b) v(a)\n0 0 0 0\n", "columns"),
    ("v-sweep v(z) v(a) v(b)\n0 0 0\n", "3 values, expected 4"),
    ("v-sweep v(z) v(a) v(b)\n0 0 x 0\n", "cannot read"),
    ("v-sweep v(z) v(a) v(b)\n0 0 0 0\n2 0 0 0\n", "sweep position 2, expected 1"),
    ("v-sweep v(z) v(a) v(b)\n0 0 0 0\n", "1 sweep points, expected 2"),
])
def test_garbled_sweep_fails(tmp_path, text, message):
    with pytest.raises(BenchError, match=message):
        hold.read_sweep(write_sweep(tmp_path, text), ["A", "B"], 2)


def test_missing_sweep_fails(tmp_path):
    with pytest.raises(BenchError, match="sweep file not found"):
        hold.read_sweep(tmp_path / hold.SWEEP, ["A", "B"], 2)


def test_partial_steps_on_one_side_only_fail():
    walk = sequence()
    walk.steps = [step for step in walk.steps if step.phase != "partial_null"]
    layout = hold.Plan(walk, [], [], 0, 0, {})
    results = [hold.StepResult(index, step.line, step.phase, "hold", step.z, 0.0, False)
               for index, step in enumerate(walk.steps)]
    with pytest.raises(BenchError, match="must hold Z low and high"):
        hold.sweep_figures(layout, results, {}, VDD)


def test_edge_without_a_crossing_fails():
    walk = sequence()
    set_index, edges = hold.edge_sequence(walk, 6, 8)
    count = round(hold.STEP_S * len(edges.steps) / 5e-12)
    times = [index * 5e-12 for index in range(count + 1)]
    waves = {"time": times, "v(z)": [0.0] * len(times)}
    for pin in walk.gate.pins:
        levels = [step.values[pin] for step in edges.steps]
        waves[f"v({pin.lower()})"] = [levels[min(int(time / hold.STEP_S), len(levels) - 1)] * VDD for time in times]
    with pytest.raises(BenchError, match="does not cross VDD/2 within 2 ns"):
        hold.edge_delays(edges, waves, VDD, set_index)


# command line

def run(*arguments):
    return run_bench("erhyst.bench.hold", *arguments)


def test_without_signoff_or_corner_fails():
    done = run(CELL)
    assert done.returncode == 2
    assert "SIGNOFF_HEADER and SIGNOFF_VDD not set" in done.stderr


def test_netlist_of_another_cell_fails(tmp_path):
    done = run("erhyst_th22_composite_1", "--corner", "typ_1p20V_25C", "--netlist", NETLIST, "--out", tmp_path)
    assert done.returncode == 2
    assert "holds erhyst_th22_separate_1, not erhyst_th22_composite_1" in done.stderr


def test_garbled_phase_file_fails(tmp_path):
    done = run(CELL, "--corner", "typ_1p20V_25C", "--netlist", NETLIST, "--out", tmp_path,
               "--phases", ROOT / "tests" / "cases" / "phases_garbled")
    assert done.returncode == 2
    assert "th22.txt:8: expected 3 values" in done.stderr


@pytest.fixture(scope="module")
def nominal(tmp_path_factory):
    folder = tmp_path_factory.mktemp("hold")
    done = run(CELL, "--corner", "typ_1p20V_25C", "--netlist", NETLIST, "--out", folder)
    assert done.returncode == 0
    found = dict(line.split(" = ") for line in done.stdout.splitlines())
    assert list(found) == list(hold.FIGURES)
    return {name: float(value) for name, value in found.items()}


def test_real_run_holds(nominal):
    assert nominal["state_losses"] == 0 and nominal["step_errors"] == 0
    assert nominal["hold_low_max"] < 0.01 and nominal["hold_high_min"] > 0.99


def ramp_threshold(folder, set_edge):
    """Voltage of A at which Z crosses VDD/2 while A moves by VDD in 10 us, a slow transient ramp."""
    if set_edge:
        sources = ["vb b 0 PWL(0 0 1n 0 1.05n {vdd})", "va a 0 PWL(0 0 3n 0 10003n {vdd})"]
        edge = "rise"
    else:
        sources = ["va a 0 PWL(0 0 1n 0 1.05n {vdd} 7n {vdd} 10007n 0)",
                   "vb b 0 PWL(0 0 3n 0 3.05n {vdd} 5n {vdd} 5.05n 0)"]
        edge = "fall"
    lines = ["* slow ramp of A", *ngspice.corner_lines(TYPICAL), *ngspice.OPTIONS, f".include {NETLIST}",
             f"xdut a b z vdd vss {CELL}", "vvdd vdd 0 {vdd}", "vvss vss 0 0", f"cload z 0 {hold.LOAD}", *sources,
             f".meas tran threshold find v(a) when v(z)={{vdd/2}} {edge}=1",
             ".control", "tran 100p 10010n 0 1n", "echo run_complete = 1", "quit", ".endc", ".end"]
    text, _ = execute(folder, "\n".join(lines) + "\n", CELL, 300)
    values = dict(ngspice.MEASURE.findall(text))
    return float(values["threshold"])


def test_thresholds_agree_with_a_slow_ramp(nominal, tmp_path):
    # The sweep's last set step raises A with B high, and its last reset step lowers A with B low. A
    # 1 us ramp still read 6 mV above the sweep, 10 us reads within 2 mV and 50 us within 1 mV.
    assert nominal["set_threshold_v"] == pytest.approx(ramp_threshold(tmp_path / "set", True), abs=0.003)
    assert nominal["reset_threshold_v"] == pytest.approx(ramp_threshold(tmp_path / "reset", False), abs=0.003)


def test_delays_agree_with_the_phase_walk(nominal, tmp_path):
    walk = sequence()
    _, ports = gate_cell(NETLIST, "TH22")
    deck = phase_walk.deck_text(walk, CELL, ports, NETLIST, ngspice.corner_lines(TYPICAL))
    execute(tmp_path, deck, CELL, 300)
    results = phase_walk.analyse(walk, phase_walk.read_waves(tmp_path / phase_walk.WAVES, ["Z", "A", "B"]), VDD)
    set_step, reset_step = hold.measured_steps(walk)
    assert nominal["set_delay_ns"] == pytest.approx(results[set_step].delay_s * 1e9, rel=0.02)
    assert nominal["reset_delay_ns"] == pytest.approx(results[reset_step].delay_s * 1e9, rel=0.02)


def test_missing_hold_branch_loses_state(tmp_path):
    planted = ROOT / "tests" / "cases" / "bench" / "th22_no_hold1.spice"
    done = run(CELL, "--corner", "typ_1p20V_25C", "--netlist", planted, "--out", tmp_path)
    assert done.returncode == 2
    lost = [line for line in (tmp_path / hold.REPORT).read_text().splitlines() if "not held" in line]
    assert lost and "(line 12) partial_null" in lost[0]
