# Characteriser: side states, grid, ngspice failures and one real run

import json
import math
import re
import pathlib

import pytest
from fake_ngspice import fake_ngspice

from erhyst import catalog
from erhyst.characterise import arcs, benchmark, ngspice, run
from erhyst.model import next_z

ROOT = pathlib.Path(__file__).resolve().parents[1]
NETLIST = ROOT / "tests" / "cases" / "characterise" / "erhyst_th22_separate_1.spice"
TYPICAL = {"name": "typ_1p20V_25C", "process": "tt", "vdd": 1.2, "temp": 25}
CELL = catalog.cell("erhyst_th22_separate_1")


# side states

def test_side_states_of_th23w2():
    gate = catalog.gate("TH23w2")
    assert arcs.rise_side_states(gate, "A") == [(("B", 0), ("C", 0)), (("B", 0), ("C", 1)), (("B", 1), ("C", 0))]
    assert arcs.rise_side_states(gate, "B") == [(("A", 0), ("C", 1))]


def test_rst_side_states_of_th22n():
    gate = catalog.gate("TH22n")
    release, hold = arcs.reset_side_states(gate)
    assert release == [(("A", 1), ("B", 1))]
    assert hold == [(("A", 0), ("B", 1)), (("A", 1), ("B", 0)), (("A", 1), ("B", 1))]
    found = arcs.arcs(gate)
    assert found["A"] == [arcs.Arc("A", (("B", 1),))]
    assert [arc.sides["fall"] for arc in found["RST"]] == hold
    assert {arc.sides["rise"] for arc in found["RST"]} == set(release)
    assert {arc.sense for arc in found["RST"]} == {"negative_unate"}


def test_rst_side_states_of_th22d():
    gate = catalog.gate("TH22d")
    release, hold = arcs.reset_side_states(gate)
    assert release == [(("A", 0), ("B", 0))]
    assert hold == [(("A", 0), ("B", 0)), (("A", 0), ("B", 1)), (("A", 1), ("B", 0))]
    found = arcs.arcs(gate)["RST"]
    assert [arc.sides["rise"] for arc in found] == hold
    assert {arc.sense for arc in found} == {"positive_unate"}


def test_rst_of_gate_without_reset_fails():
    with pytest.raises(arcs.CharacteriseError, match="TH22: no reset, so no RST arc"):
        arcs.reset_side_states(catalog.gate("TH22"))
    assert "RST" not in arcs.arcs(catalog.gate("TH22"))


def state(label, delays, pin="A", transition=0.05, skip=()):
    """A measured side state: delays maps (direction, slew) to a delay in ns, at the nominal load."""
    load = CELL.grid.nominal[1]
    points = [{"direction": direction, "slew": slew, "load": load, "delay_ns": delay, "transition_ns": transition,
               "energy_pj": transition / 10, "capacitance_pf": 0.002} for (direction, slew), delay in delays.items()
              if (direction, slew) not in skip]
    return {"pin": pin, "sense": "positive_unate", "label": label, "side": {"B": 1}, "fall_side": {"B": 0},
            "points": points}


@pytest.mark.parametrize("order", [1, -1])
def test_slowest_state_is_kept_at_each_point_in_either_order(order):
    """The state from NULL is faster at the nominal slew and slower at the largest, as in TH23w2."""
    nominal, largest = CELL.grid.nominal[0], CELL.grid.slews_ns[-1]
    b_high = state("B high", {("rise", nominal): 0.175, ("rise", largest): 0.327, ("fall", nominal): 0.150},
                   transition=0.104)
    null = state("none high", {("rise", nominal): 0.166, ("rise", largest): 0.397, ("fall", nominal): 0.151},
                 transition=0.087)
    states = [b_high, null][::order]
    merged = run.slowest_states(states)
    by_point = {(point["direction"], point["slew"]): point for point in merged["points"]}
    assert by_point[("rise", nominal)]["delay_ns"] == 0.175
    assert by_point[("rise", largest)]["delay_ns"] == 0.397
    assert by_point[("fall", nominal)]["delay_ns"] == 0.151
    # each point is the slowest state's own, transition and energy too
    assert by_point[("rise", nominal)]["transition_ns"] == 0.104
    assert by_point[("rise", largest)]["transition_ns"] == 0.087
    assert by_point[("rise", largest)]["energy_pj"] == pytest.approx(0.0087)
    assert states[by_point[("rise", largest)]["state"]]["label"] == "none high"
    assert [entry["label"] for entry in merged["states"]] == [entry["label"] for entry in states]
    assert [entry["points"] for entry in merged["states"]] == [entry["points"] for entry in states]
    assert merged["pin"] == "A" and len(merged["points"]) == 3


def test_equal_delays_keep_the_first_state():
    nominal = CELL.grid.nominal[0]
    merged = run.slowest_states([state("first", {("rise", nominal): 0.2}, transition=0.05),
                                 state("second", {("rise", nominal): 0.2}, transition=0.06)])
    assert merged["points"][0]["state"] == 0 and merged["points"][0]["transition_ns"] == 0.05


@pytest.mark.parametrize("delay", [math.nan, None])
def test_invalid_side_state_delay_fails(delay):
    nominal = CELL.grid.nominal[0]
    with pytest.raises(arcs.CharacteriseError, match="no valid delay"):
        run.slowest_states([state("B high", {("rise", nominal): 0.2}), state("C high", {("rise", nominal): delay})])


def test_state_with_other_points_fails():
    nominal, largest = CELL.grid.nominal[0], CELL.grid.slews_ns[-1]
    delays = {("rise", nominal): 0.2, ("rise", largest): 0.4}
    with pytest.raises(arcs.CharacteriseError, match="points differ"):
        run.slowest_states([state("B high", delays), state("C high", delays, skip=[("rise", largest)])])


def test_state_of_another_pin_fails():
    delays = {("rise", CELL.grid.nominal[0]): 0.2}
    with pytest.raises(arcs.CharacteriseError, match="a side state of A expected"):
        run.slowest_states([state("B high", delays), state("C high", delays, pin="B")])


def test_no_side_state_fails():
    with pytest.raises(arcs.CharacteriseError, match="no side state"):
        run.slowest_states([])


# grid

@pytest.mark.parametrize("drive", [1, 2])
def test_grid_corners_are_accepted(drive):
    grid = catalog.GRIDS[drive]
    for slew in (grid.slews_ns[0], grid.slews_ns[-1]):
        for load in (grid.loads_pf[0], grid.loads_pf[-1]):
            arcs.check_point(grid, slew, load)


@pytest.mark.parametrize("drive", [1, 2])
@pytest.mark.parametrize("which", ["slew above", "slew below", "load above", "load below"])
def test_point_just_past_grid_is_refused(drive, which):
    grid = catalog.GRIDS[drive]
    slew, load = grid.slews_ns[-1], grid.loads_pf[-1]
    if which == "slew above":
        slew = grid.slews_ns[-1] + 0.0001
    elif which == "slew below":
        slew = grid.slews_ns[0] - 0.0001
    elif which == "load above":
        load = grid.loads_pf[-1] + 0.0001
    else:
        load = grid.loads_pf[0] - 0.0001
    with pytest.raises(arcs.CharacteriseError, match="not on the grid"):
        arcs.check_point(grid, slew, load)
    with pytest.raises(arcs.CharacteriseError, match="not on the grid"):
        run.measure_arc(CELL if drive == 1 else catalog.cell("erhyst_th22_separate_2"), TYPICAL,
                        arcs.arcs(CELL.gate)["A"][0], [slew], [load], "unused", NETLIST)


def test_measure_arc_refuses_points_between_the_grid_points():
    """The between-points bench runs off the grid through measure_points, which measure_arc refuses."""
    with pytest.raises(arcs.CharacteriseError, match="not on the grid"):
        run.measure_arc(CELL, TYPICAL, arcs.arcs(CELL.gate)["A"][0], [0.0576], [0.0122], "unused", NETLIST)


def test_ramp_is_slew_over_sixty_percent():
    assert arcs.ramp_ps(0.0966) == 161
    assert arcs.ramp_ps(2.5074) == 4179


def test_timeline_starts_at_null_and_reaches_side_state_by_edges():
    arc = arcs.arcs(catalog.gate("TH23"))["A"][1]
    waves, edges, stop = arcs.timeline(arc, [0.0186, 0.0966], 5000)
    assert all(points[0] == (0, 0) for points in waves.values())
    assert [edge.name for edge in edges] == ["r0", "f0", "r1", "f1"]
    rise = edges[0]
    high_b = [time for time, value in waves["B"] if value == 1]
    assert high_b and high_b[0] < rise.start_ps
    assert waves["C"] == [(0, 0)]
    assert stop > edges[-1].start_ps + edges[-1].window_ps


def logic_walk(gate, waves):
    """The start and each input change of waves at its midpoint, with Z from the reference model.

    Each step is (time, pin, values, Z before, Z after); the start has no pin.
    """
    values = {pin: waves[pin][0][1] if pin in waves else 0 for pin in gate.pins}
    assert next_z(gate, values, 0) == next_z(gate, values, 1), "the run starts in a bistable state"
    z = next_z(gate, values, 0)
    changes = sorted((start + (end - start) / 2, pin, new)
                     for pin, points in waves.items()
                     for (start, old), (end, new) in zip(points, points[1:]) if old != new)
    walk = [(0, None, values, z, z)]
    for time, pin, value in changes:
        values = {**values, pin: value}
        before, z = z, next_z(gate, values, z)
        walk.append((time, pin, values, before, z))
    return walk


@pytest.mark.parametrize("name", ["TH22n", "TH22d"])
def test_rst_timeline_moves_z_only_at_measured_edges(name):
    gate = catalog.gate(name)
    for arc in arcs.arcs(gate)["RST"]:
        waves, edges, stop = arcs.timeline(arc, [0.0186, 0.0966], 5000)
        assert waves["RST"][0] == (0, 1) and all(waves[pin][0] == (0, 0) for pin in gate.inputs)
        measured = {edge.start_ps + edge.ramp_ps / 2: edge for edge in edges}
        moves = 0
        for time, pin, values, before, after in logic_walk(gate, waves)[1:]:
            edge = measured.get(time)
            if edge is None or pin != "RST":
                assert before == after, f"{arc.label}: {pin} moves Z at {time} ps"
                continue
            moves += 1
            assert after == int(edge.direction == "rise") and before != after
            assert edge.input_direction == ("rise" if values["RST"] else "fall")
            assert tuple((name, values[name]) for name in gate.inputs) == arc.sides[edge.direction]
        assert moves == len(edges) == 4
        assert stop > edges[-1].start_ps + edges[-1].window_ps


def test_rst_measures_trigger_on_the_input_direction():
    gate = catalog.gate("TH22n")
    _, edges, _ = arcs.timeline(arcs.arcs(gate)["RST"][0], [0.0966], 5000)
    rise, fall = edges
    lines = ngspice.edge_measures(fall, 1.2)
    assert f"trig v(rst) val=0.6 rise=1 td={fall.start_ps}p targ v(z) val=0.6 fall=1" in lines[0]
    assert "trig v(z) val=0.96 fall=1" in lines[1] and "targ v(z) val=0.24 fall=1" in lines[1]
    assert "integ i(vrst)" in lines[3]
    assert "trig v(rst) val=0.6 fall=1" in ngspice.edge_measures(rise, 1.2)[0]
    assert "targ v(z) val=0.6 rise=1" in ngspice.edge_measures(rise, 1.2)[0]
    _, edges, _ = arcs.timeline(arcs.arcs(catalog.gate("TH22d"))["RST"][0], [0.0966], 5000)
    assert [(edge.direction, edge.input_direction) for edge in edges] == [("fall", "fall"), ("rise", "rise")]


def test_data_arcs_of_reset_gate_hold_rst_low():
    cell = catalog.cell("erhyst_th22n_separate_1")
    waves, _, stop = arcs.timeline(arcs.arcs(cell.gate)["A"][0], [0.0966], 5000)
    assert "RST" not in waves
    deck = ngspice.deck_text("test", NETLIST, cell.name, cell.gate.pins, TYPICAL, waves, [0.0234], stop, {0: []})
    assert "xdut a b rst z vdd vss erhyst_th22n_separate_1" in deck
    assert "vrst rst 0 0" in deck


@pytest.mark.parametrize("order", [1, -1])
def test_characterise_keeps_each_points_slowest_state_with_its_own_energy(tmp_path, monkeypatch, order):
    """TH22n's RST falls slowest from the hold state A at the nominal slew and from AB at the largest.

    Each state's energy is taken less the leakage of its own state after the edge, before the merge.
    """
    cell = catalog.cell("erhyst_th22n_separate_1")
    nominal, largest = cell.grid.nominal[0], cell.grid.slews_ns[-1]
    slower = {(("A", 1), ("B", 0)): nominal, (("A", 1), ("B", 1)): largest}
    candidates = arcs.arcs(cell.gate)["RST"][::order]
    monkeypatch.setattr(arcs, "arcs", lambda gate: {"A": [], "B": [], "RST": candidates})

    def fake_measure(cell, corner, arc, slews, loads, folder, netlist, header=None):
        found = []
        for slew in slews:
            for load in loads:
                for direction in ("rise", "fall"):
                    late = direction == "fall" and slower.get(arc.sides["fall"]) == slew
                    found.append({"direction": direction, "slew": slew, "load": load,
                                  "delay_ns": 0.3 if late else 0.2, "transition_ns": 0.05, "supply_pj": 0.05,
                                  "window_ns": 10.0, "capacitance_pf": 0.002})
        return found

    power = {text: 100.0 * (index + 1) for index, text in
             enumerate(run.when_text(cell.gate, high, z) for high, z in run.leakage_states(cell.gate))}
    monkeypatch.setattr(run, "measure_arc", fake_measure)
    monkeypatch.setattr(run, "measure_leakage", lambda *args: [{"when": when, "power_pw": value}
                                                                for when, value in power.items()])
    monkeypatch.setattr(run.pulse, "groups", lambda cell: {})
    netlists = tmp_path / "netlists"
    netlists.mkdir()
    (netlists / f"{cell.name}.spice").write_text("* netlist\n")
    paths, _ = run.characterise([cell.name], [TYPICAL], tmp_path / "out", netlists, 2)
    (arc,) = json.loads(paths[0].read_text())["arcs"]
    assert arc["pin"] == "RST" and len(arc["states"]) == 3
    falls = {point["slew"]: point for point in arc["points"] if point["direction"] == "fall"}
    for slew, hold in ((nominal, "A&!B&RST&!Z"), (largest, "A&B&RST&!Z")):
        point = falls[slew]
        assert point["delay_ns"] == 0.3
        assert arc["states"][point["state"]]["fall_side"] == {"A": 1, "B": int(hold.startswith("A&B"))}
        assert point["energy_pj"] == pytest.approx(0.05 - power[hold] * 1e-12 * 10e-9 * 1e12)


# leakage states

@pytest.mark.parametrize("name,forced", [("TH22n", 0), ("TH22d", 1)])
def test_leakage_states_add_every_vector_under_rst(name, forced):
    gate = catalog.gate(name)
    texts = [run.when_text(gate, high, z) for high, z in run.leakage_states(gate)]
    z = "Z" if forced else "!Z"
    assert texts == ["!A&!B&!RST&!Z", "!A&B&!RST&!Z", "!A&B&!RST&Z", "A&!B&!RST&!Z", "A&!B&!RST&Z", "A&B&!RST&Z",
                     f"!A&!B&RST&{z}", f"!A&B&RST&{z}", f"A&!B&RST&{z}", f"A&B&RST&{z}"]
    assert run.when_text(catalog.gate("TH22"), ["A", "B"], 1) == "A&B&Z"


@pytest.mark.parametrize("name", ["TH22", "TH22n", "TH22d"])
def test_leakage_timeline_reaches_each_state_by_edges(name):
    gate = catalog.gate(name)
    states = run.leakage_states(gate)
    waves, reads, stop = run.leakage_timeline(gate, states)
    if gate.reset:
        assert waves["RST"][0] == (0, 1)
    walk = logic_walk(gate, waves)
    assert len(reads) == len(states) and stop > reads[-1]
    for (high, z), read in zip(states, reads):
        _, _, values, _, now = [step for step in walk if step[0] < read][-1]
        assert {pin for pin, value in values.items() if value} == set(high)
        assert now == z


@pytest.mark.parametrize("reset,rise,fall", [("n", "A&B&!RST&Z", "A&!B&RST&!Z"), ("d", "A&!B&RST&Z", "!A&!B&!RST&!Z")])
def test_rst_energy_takes_the_state_after_each_edge(reset, rise, fall):
    gate = catalog.gate(f"TH22{reset}")
    side, fall_side = ({"A": 1, "B": 1}, {"A": 1, "B": 0}) if reset == "n" else ({"A": 1, "B": 0}, {"A": 0, "B": 0})
    points = [{"direction": direction, "load": 0.0234, "supply_pj": 0.02, "window_ns": 10.0}
              for direction in ("rise", "fall")]
    arc = {"pin": "RST", "side": side, "fall_side": fall_side, "points": points}
    leakage = [{"when": rise, "power_pw": 100.0}, {"when": fall, "power_pw": 300.0}]
    run.add_energy(gate, 1.2, arc, leakage)
    assert points[0]["energy_pj"] == pytest.approx(0.02 - 100e-12 * 10e-9 * 1e12 - 0.0234 * 1.44)
    assert points[1]["energy_pj"] == pytest.approx(0.02 - 300e-12 * 10e-9 * 1e12)
    with pytest.raises(arcs.CharacteriseError, match=f"no leakage measured in state {re.escape(fall)}"):
        run.add_energy(gate, 1.2, arc, leakage[:1])


# ngspice failures

@pytest.mark.parametrize(
    "body,message",
    [
        ("echo 'fatal error' >&2\nexit 1\n", "ngspice failed with exit code 1"),
        ("echo 'load_index = 0'\necho 'run_complete = 1'\n", "printed no measurement r0_delay"),
        ("echo 'load_index = 0'\necho 'r0_delay = garbage'\necho 'run_complete = 1'\n",
         "measurement r0_delay cannot be parsed"),
        ("echo 'load_index = 0'\necho 'r0_delay = 1e-10'\n", "stopped before the end of the run"),
        ("echo 'run_complete = 1'\n", "printed nothing for load"),
    ],
    ids=["exit", "no measurement", "garbled", "cut short", "no load"],
)
def test_bad_ngspice_run_stops_with_cell_arc_and_log(tmp_path, monkeypatch, body, message):
    fake_ngspice(tmp_path, monkeypatch, body)
    arc = arcs.arcs(CELL.gate)["A"][0]
    slew, load = CELL.grid.nominal
    folder = tmp_path / "run"
    with pytest.raises(arcs.CharacteriseError) as caught:
        run.measure_arc(CELL, TYPICAL, arc, [slew], [load], folder, NETLIST)
    text = str(caught.value)
    print(text)
    assert message in text
    assert CELL.name in text and "arc A" in text
    assert str(folder / "run.log") in text


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(arcs.CharacteriseError, match="extracted netlist .* not found"):
        run.characterise([CELL.name], [TYPICAL], tmp_path / "out", tmp_path, 1)


def test_unknown_corner_fails(tmp_path):
    with pytest.raises(arcs.CharacteriseError, match="no corner nokit"):
        run.corners(ROOT / "signoff" / "erhyst.limits.toml", ["nokit"])
    with pytest.raises(arcs.CharacteriseError, match="limits file not found"):
        run.corners(tmp_path / "missing.toml")


# one real run

def test_deck_runs_with_empty_home_from_its_own_spinit(tmp_path, monkeypatch):
    home = tmp_path / "home"
    home.mkdir()
    monkeypatch.setenv("HOME", str(home))
    arc = arcs.arcs(CELL.gate)["A"][0]
    slew, load = CELL.grid.nominal
    folder = tmp_path / "run"
    points = run.measure_arc(CELL, TYPICAL, arc, [slew], [load], folder, NETLIST)

    spinit = (folder / ".spiceinit").read_text()
    assert "num_threads=1" in spinit and str(ngspice.pdk_root()) in spinit
    assert not any(home.iterdir())
    by_edge = {point["direction"]: point for point in points}
    print(by_edge)
    assert set(by_edge) == {"rise", "fall"}
    for point in by_edge.values():
        assert 0.05 < point["delay_ns"] < 1.0
        assert 0.02 < point["transition_ns"] < 1.0
        assert 0.001 < point["capacitance_pf"] < 0.02


# benchmark arithmetic

def test_extrapolation_scales_with_jobs():
    trials = [object()] * 4
    jobs = [run.Job(TYPICAL, CELL.name, "arc", ()), run.Job(TYPICAL, CELL.name, "arc", ()),
            run.Job(TYPICAL, CELL.name, "leakage", ()),
            run.Job(TYPICAL, CELL.name, "pulse", (None, None, None, trials[:1])),
            run.Job(TYPICAL, CELL.name, "pulse", (None, None, None, trials))]
    for job, seconds in zip(jobs, (4.0, 6.0, 1.2, 1.0, 4.0)):
        job.seconds = seconds
    seconds, arc_seconds, state_seconds, trial_seconds = benchmark.extrapolate(jobs, 2, cells=[CELL])
    assert arc_seconds == 5.0
    assert state_seconds == pytest.approx(0.2)
    assert trial_seconds == pytest.approx(1.0)
    # TH22: two arc jobs (one side state each), six leakage states and four pulse cases at two loads,
    # at two corners on two cores
    assert seconds == pytest.approx((2 * 5.0 + 6 * 0.2 + 8 * 1.0) * 2 / 2)


@pytest.mark.parametrize("name", ["TH22n", "TH22d"])
def test_benchmark_counts_every_side_state(name):
    # A and B with one side state each and RST with three; six states with RST low and four with RST high
    assert benchmark.planned_jobs(catalog.gate(name)) == (5, 10)
    assert benchmark.planned_jobs(catalog.gate("TH22")) == (2, 6)
    # TH23w2: A from NULL, from B and from C, and B and C with one each
    assert benchmark.planned_jobs(catalog.gate("TH23w2"))[0] == 5


@pytest.mark.parametrize("kinds", [("arc",), ("arc", "leakage"), ("leakage", "pulse"), ("arc", "pulse")])
def test_extrapolation_needs_every_kind(kinds):
    jobs = [run.Job(TYPICAL, CELL.name, kind, (None, None, None, [None]), 1.0) for kind in kinds]
    with pytest.raises(ValueError):
        benchmark.extrapolate(jobs, 2)


@pytest.mark.parametrize("name, trials", [("TH22", 8), ("TH23w2", 16), ("TH22n", 16)])
def test_benchmark_counts_pulse_trials(name, trials):
    assert benchmark.planned_trials(catalog.gate(name)) == trials



def fake_measures(tmp_path, monkeypatch, edge="r0", base=None, **changed):
    """A fake ngspice that prints one plausible rise and fall: base changes both edges, changed one of them."""
    lines = ["load_index = 0"]
    for name in ("r0", "f0"):
        values = {"delay": "1e-10", "slew": "5e-11", "supply": "-1e-14", "input": "-7e-15",
                  "z": "1.2" if name == "r0" else "0", **(base or {})}
        if name == edge:
            values.update(changed)
        lines += [f"{name}_{kind} = {value}" for kind, value in values.items()]
    lines.append("run_complete = 1")
    fake_ngspice(tmp_path, monkeypatch, "".join(f"echo '{line}'\n" for line in lines))


def measure_nominal(tmp_path):
    slew, load = CELL.grid.nominal
    return run.measure_arc(CELL, TYPICAL, arcs.arcs(CELL.gate)["A"][0], [slew], [load], tmp_path / "run", NETLIST)


@pytest.mark.parametrize("delay,fails", [("-8.0e-11", False), ("-8.1e-11", True)], ids=["inside", "past"])
def test_delay_before_input_start_fails(tmp_path, monkeypatch, delay, fails):
    # the nominal ramp is 161 ps, so a delay below -80.5 ps puts Z before the input's start
    fake_measures(tmp_path, monkeypatch, delay=delay)
    if fails:
        with pytest.raises(arcs.CharacteriseError, match="edge r0 at load 0.0234 pF gives delay"):
            measure_nominal(tmp_path)
    else:
        assert measure_nominal(tmp_path)[0]["delay_ns"] == pytest.approx(-0.08)


@pytest.mark.parametrize("level,fails", [("1.1772", False), ("1.1748", True)], ids=["inside", "past"])
def test_unsettled_output_fails(tmp_path, monkeypatch, level, fails):
    # Z must end within 2 % of VDD (24 mV at 1.2 V) of its rail
    fake_measures(tmp_path, monkeypatch, z=level)
    if fails:
        with pytest.raises(arcs.CharacteriseError, match="Z is 1.175 V at the end of edge r0"):
            measure_nominal(tmp_path)
    else:
        assert len(measure_nominal(tmp_path)) == 2


def fake_rst_measures(tmp_path, monkeypatch, **fall):
    """A fake ngspice for the TH22n RST arc, with the values of the Z fall changed as given."""
    fake_measures(tmp_path, monkeypatch, edge="f0", base={"delay": "1.5e-10", "input": "-2e-15"}, **fall)


def measure_rst(tmp_path):
    cell = catalog.cell("erhyst_th22n_separate_1")
    slew, load = cell.grid.nominal
    arc = arcs.arcs(cell.gate)["RST"][0]
    return run.measure_arc(cell, TYPICAL, arc, [slew], [load], tmp_path / "run", NETLIST)


@pytest.mark.parametrize("level,fails", [("0.0228", False), ("0.0252", True)], ids=["inside", "past"])
def test_unsettled_output_after_rst_fails(tmp_path, monkeypatch, level, fails):
    # RST rising must leave Z within 24 mV of VSS
    fake_rst_measures(tmp_path, monkeypatch, z=level)
    if fails:
        with pytest.raises(arcs.CharacteriseError, match="arc RST .*Z is 0.025 V at the end of edge f0"):
            measure_rst(tmp_path)
    else:
        assert [point["direction"] for point in measure_rst(tmp_path)] == ["rise", "fall"]


@pytest.mark.parametrize("fall,message", [({"delay": "garbage"}, "measurement f0_delay cannot be parsed"),
                                          ({"delay": "-8.1e-11"}, "edge f0 at load 0.0234 pF gives delay")],
                         ids=["garbled", "before start"])
def test_bad_rst_measure_fails(tmp_path, monkeypatch, fall, message):
    fake_rst_measures(tmp_path, monkeypatch, **fall)
    with pytest.raises(arcs.CharacteriseError) as caught:
        measure_rst(tmp_path)
    assert message in str(caught.value) and "erhyst_th22n_separate_1" in str(caught.value)
    assert str(tmp_path / "run" / "run.log") in str(caught.value)
