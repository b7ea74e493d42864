# Characteriser: side states, grid, ngspice failures and one real run

import math
import os
import pathlib
import stat

import pytest

from erhyst import catalog
from erhyst.characterise import arcs, benchmark, ngspice, run

ROOT = pathlib.Path(__file__).resolve().parents[1]
NETLIST = ROOT / "tests" / "cases" / "characterise" / "erhyst_th22_separate_1.spice"
TYPICAL = {"name": "typ_1p20V_25C", "process": "tt", "vdd": 1.2, "temp": 25}
CELL = catalog.cell("erhyst_th22_separate_1")


# side states

def test_side_states_of_th23w2():
    gate = catalog.gate("TH23w2")
    assert arcs.rise_side_states(gate, "A") == [(("B", 0), ("C", 0)), (("B", 0), ("C", 1)), (("B", 1), ("C", 0))]
    assert arcs.rise_side_states(gate, "B") == [(("A", 0), ("C", 1))]


def test_reset_gates_are_refused():
    with pytest.raises(arcs.CharacteriseError, match="RST are not characterised yet"):
        arcs.arcs(catalog.gate("TH22n"))


@pytest.mark.parametrize("order", ["slow first", "fast first"])
def test_slower_side_state_is_kept(order):
    fast = arcs.Arc("A", (("B", 1), ("C", 0)))
    slow = arcs.Arc("A", (("B", 0), ("C", 1)))
    delays = {slow: 0.251, fast: 0.250} if order == "slow first" else {fast: 0.250, slow: 0.251}
    assert arcs.slowest(delays) == slow


@pytest.mark.parametrize("delay", [0.0, -0.1, math.nan, None])
def test_invalid_side_state_delay_fails(delay):
    with pytest.raises(arcs.CharacteriseError, match="no valid delay"):
        arcs.slowest({arcs.Arc("A", (("B", 1),)): 0.2, arcs.Arc("A", (("C", 1),)): delay})


def test_no_side_state_fails():
    with pytest.raises(arcs.CharacteriseError, match="no side state"):
        arcs.slowest({})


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


# ngspice failures

def fake_ngspice(tmp_path, monkeypatch, body):
    folder = tmp_path / "bin"
    folder.mkdir()
    script = folder / "ngspice"
    script.write_text("#!/bin/sh\n" + body)
    script.chmod(script.stat().st_mode | stat.S_IEXEC)
    monkeypatch.setenv("PATH", f"{folder}{os.pathsep}{os.environ['PATH']}")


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
    jobs = [run.Job(TYPICAL, CELL.name, "arc", ()), run.Job(TYPICAL, CELL.name, "arc", ()),
            run.Job(TYPICAL, CELL.name, "leakage", ())]
    jobs[0].seconds, jobs[1].seconds, jobs[2].seconds = 4.0, 6.0, 1.2
    seconds, arc_seconds, state_seconds = benchmark.extrapolate(jobs, 2, cells=[CELL])
    assert arc_seconds == 5.0
    assert state_seconds == pytest.approx(0.2)
    # TH22: two arc jobs, no search, six leakage states, at two corners on two cores
    assert seconds == pytest.approx((2 * 5.0 + 6 * 0.2) * 2 / 2)


def test_extrapolation_needs_both_kinds():
    with pytest.raises(ValueError):
        benchmark.extrapolate([run.Job(TYPICAL, CELL.name, "arc", (), 1.0)], 2)



def fake_measures(tmp_path, monkeypatch, **rise):
    """A fake ngspice that prints one plausible rise and fall, with the rise's values changed as given."""
    lines = ["load_index = 0"]
    for edge in ("r0", "f0"):
        values = {"delay": "1e-10", "slew": "5e-11", "supply": "-1e-14", "input": "-7e-15",
                  "z": "1.2" if edge == "r0" else "0"}
        if edge == "r0":
            values.update(rise)
        lines += [f"{edge}_{kind} = {value}" for kind, value in values.items()]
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
