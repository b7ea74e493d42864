# Side-state check: limits, the slowest allowed state at each point, the Liberty it reads, the reading
# between grid points, failures, and one real run

import pathlib

import pytest
from bench_cli import run_bench
from fake_ngspice import fake_ngspice
from test_liberty import record

from erhyst import catalog
from erhyst.bench import side_states
from erhyst.bench.deck import BenchError, Context
from erhyst.characterise import ngspice
from erhyst.views import liberty

ROOT = pathlib.Path(__file__).resolve().parents[1]
NETLIST = ROOT / "tests" / "cases" / "characterise" / "erhyst_th22_separate_1.spice"
TYPICAL = {"name": "typ_1p20V_25C", "process": "tt", "vdd": 1.2, "temp": 25}
CELL = catalog.cell("erhyst_th22_composite_1")
SLOW_POINT = (2.5074, 0.001)
GRID_POINTS = 8 * 7


def entry(value, simulated):
    return side_states.Entry("A", "cell_rise", 0.0966, 0.0234, value, simulated, "A (side inputs high: none)")


# limits: 5 % of the slowest state, or 2 ps where that is more

@pytest.mark.parametrize("value,off", [(0.1049, False), (0.1051, True), (0.0951, False), (0.0949, True)])
def test_five_percent_either_way(value, off):
    assert entry(value, 0.1).off is off


@pytest.mark.parametrize("value,off", [(0.0219, False), (0.0221, True), (0.0181, False), (0.0179, True)])
def test_two_picoseconds_either_way_below_forty(value, off):
    assert entry(value, 0.02).off is off


@pytest.mark.parametrize("value,simulated,off,share", [(-0.0005, -0.002, False, "+75.0 %"),
                                                      (0.0021, 0.0, True, "no share of 0 ps")])
def test_delays_at_or_below_zero_take_the_two_picosecond_floor(value, simulated, off, share):
    """A slow input may pass Z before its own midpoint, so a delay can be zero or negative."""
    found = entry(value, simulated)
    assert found.off is off
    assert found.text().endswith(share)


# the slowest state at each point, and the worst entry

def points(delay, transition=0.05, slew=0.0966, load=0.0234, direction="rise"):
    return [{"direction": direction, "slew": slew, "load": load, "delay_ns": delay, "transition_ns": transition}]


@pytest.mark.parametrize("order", [1, -1])
def test_slowest_state_is_kept_at_each_point_in_either_order(order):
    measured = [("B high", points(0.20, 0.07) + points(0.50, 0.09, slew=2.5074)),
                ("none high", points(0.18, 0.05) + points(0.60, 0.08, slew=2.5074))][::order]
    found = side_states.slowest_points(measured)
    assert found[("rise", 0.0966, 0.0234)][1] == "B high"
    assert found[("rise", 0.0966, 0.0234)][0]["transition_ns"] == 0.07
    assert found[("rise", 2.5074, 0.0234)][1] == "none high"
    assert found[("rise", 2.5074, 0.0234)][0]["transition_ns"] == 0.08


@pytest.mark.parametrize("order", [1, -1])
def test_worst_entry_in_either_order(order):
    near, far = entry(0.104, 0.1), entry(0.090, 0.1)
    assert side_states.worst([near, far][::order]) is far


def test_worst_of_nothing_fails():
    with pytest.raises(BenchError, match="no table entry"):
        side_states.worst([])


# the cell's Liberty against simulated states

def library(cell=CELL, step=0.0):
    """A Liberty whose delays are 1 ns + slew + load + the pin's index (0.5 ns more at a fall)."""
    return liberty.parse(liberty.library_text(TYPICAL, [record(cell, step=step)], {cell.name: 18.144}))


def measured_from_record(cell=CELL, slower=None, step=0.0):
    """The record's own side states, and where given a second state of A like its first, slower at one point."""
    states = {arc["pin"]: arc["states"] for arc in record(cell, step=step)["arcs"]}
    if slower:
        share, (slew, load) = slower
        first = states["A"][0]
        moved = [{**point, "delay_ns": point["delay_ns"] * share}
                 for point in first["points"] if (point["slew"], point["load"]) == (slew, load)]
        states["A"] = [first, {**first, "label": "from NULL", "points": moved}]
    return states


def test_grid_points():
    assert len(CELL.grid.slews_ns) * len(CELL.grid.loads_pf) == GRID_POINTS


def test_tables_at_the_slowest_state_pass():
    entries = side_states.compare(CELL, side_states.tables_of(library(), CELL, "test"), measured_from_record())
    assert len(entries) == len(CELL.gate.pins) * 4 * GRID_POINTS
    assert not [found for found in entries if found.off]


@pytest.mark.parametrize("share,off", [(1.04, 0), (1.06, 2)])
def test_slower_state_at_one_point_is_found(share, off):
    """A second state of A, slower at the largest slew and smallest load, misses the delay entries there."""
    tables = side_states.tables_of(library(), CELL, "test")
    entries = side_states.compare(CELL, tables, measured_from_record(slower=(share, SLOW_POINT)))
    missed = [found for found in entries if found.off]
    assert len(missed) == off
    for found in missed:
        assert (found.pin, found.slew, found.load, found.state) == ("A", *SLOW_POINT, "from NULL")
        assert found.table in ("cell_rise", "cell_fall")


def test_transition_of_the_slowest_state_is_judged():
    """The slower state's own output transition is what the transition entry must hold."""
    measured = measured_from_record(slower=(1.01, SLOW_POINT))
    for point in measured["A"][1]["points"]:
        point["transition_ns"] *= 1.2
    entries = side_states.compare(CELL, side_states.tables_of(library(), CELL, "test"), measured)
    assert sorted(found.table for found in entries if found.off) == ["fall_transition", "rise_transition"]


# arcs with a when: each is judged against the states that its when allows

TH23 = catalog.cell("erhyst_th23_separate_1")


@pytest.mark.parametrize("step", [0.2, -0.2])
def test_each_arc_holds_the_state_that_its_when_allows(step):
    """A rises from C high and from B high, 200 ps apart, one way and then the other; each arc holds its own."""
    entries = side_states.compare(TH23, side_states.tables_of(library(TH23, step), TH23, "test"),
                                  measured_from_record(TH23, step=step))
    assert len(entries) == 3 * (2 + 2 + 2) * GRID_POINTS
    assert not [found for found in entries if found.off]
    whens = {(found.pin, found.when, found.state) for found in entries if found.table == "cell_rise"}
    assert ("A", "!B&C", "A (side inputs high: C)") in whens and ("A", "B&!C", "A (side inputs high: B)") in whens


def test_arc_without_a_when_takes_the_slowest_of_every_state():
    """The tables of C high alone, written without a when, miss where B high is 200 ps slower."""
    text = liberty.library_text(TYPICAL, [record(TH23, step=0.2)], {TH23.name: 18.144})
    text = text.replace('        when : "!B&C";\n', "", 1)
    start = text.index('        when : "B&!C";')
    start = text.rindex("      timing () {", 0, start)
    text = text[:start] + text[text.index("      timing () {", start + 10):]
    entries = side_states.compare(TH23, side_states.tables_of(liberty.parse(text), TH23, "test"),
                                  measured_from_record(TH23, step=0.2))
    missed = {(found.pin, found.when, found.table, found.state) for found in entries if found.off}
    assert missed == {("A", "", "cell_rise", "A (side inputs high: B)"),
                      ("A", "", "rise_transition", "A (side inputs high: B)")}


def test_state_that_no_arc_allows_fails():
    measured = measured_from_record(TH23)
    first = measured["A"][0]
    measured["A"].append({**first, "label": "A (side inputs high: BC)", "side": {"B": 1, "C": 1}})
    with pytest.raises(BenchError, match=r"no arc from A allows side state A \(side inputs high: BC\) at the Z rise"):
        side_states.compare(TH23, side_states.tables_of(library(TH23), TH23, "test"), measured)


@pytest.mark.parametrize("key,drop,message", [("fall_side", None, "has no fall_side"),
                                               ("side", "C", "gives no value of C")])
def test_garbled_side_state_fails(key, drop, message):
    measured = measured_from_record(TH23)
    state = measured["A"][0]
    if drop:
        state[key] = {name: value for name, value in state[key].items() if name != drop}
    else:
        del state[key]
    with pytest.raises(BenchError, match=message):
        side_states.compare(TH23, side_states.tables_of(library(TH23), TH23, "test"), measured)


@pytest.mark.parametrize("when", ["B|C", "B&!A", "B&D", "B&B", "(B&!C)"])
def test_when_that_cannot_be_read_fails(when):
    text = liberty.library_text(TYPICAL, [record(TH23)], {TH23.name: 18.144}).replace(
        'when : "B&!C"', f'when : "{when}"', 1)
    timings = side_states.tables_of(liberty.parse(text), TH23, "test")
    with pytest.raises(BenchError, match="cannot read when"):
        side_states.compare(TH23, timings, measured_from_record(TH23))


def test_arc_with_only_a_delay_table_fails():
    text = liberty.library_text(TYPICAL, [record(TH23)], {TH23.name: 18.144})
    start = text.index("rise_transition (", text.index('when : "B&!C"'))
    end = text.index("        }\n", start) + len("        }\n")
    with pytest.raises(BenchError, match="arc A when B&!C has only one of cell_rise and rise_transition"):
        side_states.tables_of(liberty.parse(text[:start] + text[end:]), TH23, "test")


# between grid points: STA's bilinear reading against the slowest allowed state at each between point

MIDDLE_SLEWS = [0.0576, 0.1353, 0.2517, 0.4851, 0.9519, 1.4315, 2.0537]
MIDDLE_LOADS = [0.0025, 0.0081, 0.0178, 0.0441, 0.1224, 0.24]


def test_between_points_are_the_middles_and_the_points_off_them():
    assert side_states.middles(catalog.GRIDS[1].slews_ns) == MIDDLE_SLEWS
    assert side_states.middles(catalog.GRIDS[1].loads_pf) == MIDDLE_LOADS
    assert side_states.middles([1.0]) == []
    slews, loads = side_states.between_points(CELL)
    assert slews == sorted(MIDDLE_SLEWS + [0.2, 0.75, 1.9])
    assert loads == sorted(MIDDLE_LOADS + [0.010])
    assert side_states.between_points(catalog.cell("erhyst_th22_composite_2"))[1] == sorted(
        side_states.middles(catalog.GRIDS[2].loads_pf) + [0.020])


@pytest.mark.parametrize("name,values", [("OFF_MIDDLE_SLEWS_NS", (0.2, 0.0966)), ("OFF_MIDDLE_SLEWS_NS", (3.0,)),
                                         ("OFF_MIDDLE_LOADS_PF", (0.0234,)), ("OFF_MIDDLE_LOADS_PF", (0.0005,))])
def test_off_middle_point_on_or_outside_the_grid_fails(monkeypatch, name, values):
    monkeypatch.setattr(side_states, name, values)
    with pytest.raises(BenchError, match="is not between grid points"):
        side_states.between_points(CELL)


def at_middles(cell=CELL, step=0.0, moved=None):
    """The record's side states at the between points, by the record's own formula, which is linear in slew and
    load, so that STA's reading there is exact; moved scales one entry (pin, direction, key, slew, load)."""
    states = measured_from_record(cell, step=step)
    index = {pin: number for number, pin in enumerate(cell.gate.pins)}
    slews, loads = side_states.between_points(cell)
    for pin, found in states.items():
        for number, state in enumerate(found):
            points = []
            for slew in slews:
                for load in loads:
                    for direction in ("rise", "fall"):
                        offset = 0.5 if direction == "fall" else 0.0
                        point = {"direction": direction, "slew": slew, "load": load,
                                 "delay_ns": 1 + slew + load + offset + index[pin] + step * number,
                                 "transition_ns": 0.1 + load + step * number}
                        if moved and moved[:2] == (pin, direction) and moved[3:5] == (slew, load):
                            point[moved[2]] *= moved[5]
                        points.append(point)
            state["points"] = points
    return states


def test_between_points_at_the_tables_own_reading_pass():
    entries = side_states.compare(CELL, side_states.tables_of(library(), CELL, "test"), at_middles(), between=True)
    slews, loads = side_states.between_points(CELL)
    assert len(entries) == len(CELL.gate.pins) * 4 * len(slews) * len(loads)
    assert {(found.slew, found.load) for found in entries} == {(slew, load) for slew in slews for load in loads}
    assert not [found for found in entries if found.off]
    assert side_states.figures(entries, True) == {"delays_off": 0, "transitions_off": 0}


@pytest.mark.parametrize("share,off", [(1 / 1.049, 0), (1 / 1.051, 1), (1 / 0.951, 0), (1 / 0.949, 1)])
@pytest.mark.parametrize("slew,load", [(0.9519, 0.24), (0.75, 0.010)])
def test_between_points_transition_just_past_five_percent(share, off, slew, load):
    """A transition at a middle point and at a point off the middles, moved so that the table reads 4.9 % or
    5.1 % off."""
    moved = ("B", "rise", "transition_ns", slew, load, share)
    entries = side_states.compare(CELL, side_states.tables_of(library(), CELL, "test"), at_middles(moved=moved),
                                  between=True)
    assert side_states.figures(entries, True) == {"delays_off": 0, "transitions_off": off}


def test_between_points_counts_delays_and_transitions_apart():
    moved = ("A", "fall", "delay_ns", 0.2517, 0.0081, 1.2)
    entries = side_states.compare(CELL, side_states.tables_of(library(), CELL, "test"), at_middles(moved=moved),
                                  between=True)
    assert side_states.figures(entries, True) == {"delays_off": 1, "transitions_off": 0}
    assert side_states.figures(entries, False) == {"entries_off": 1}


@pytest.mark.parametrize("step", [0.2, -0.2])
def test_between_points_each_arc_against_its_own_state(step):
    entries = side_states.compare(TH23, side_states.tables_of(library(TH23, step), TH23, "test"),
                                  at_middles(TH23, step=step), between=True)
    slews, loads = side_states.between_points(TH23)
    assert len(entries) == 3 * 6 * len(slews) * len(loads) and not [found for found in entries if found.off]


@pytest.mark.parametrize("slew", [2.0537, 0.75])
def test_between_points_without_a_middle_or_off_middle_point_fails(slew):
    states = at_middles()
    states["A"][0]["points"] = [point for point in states["A"][0]["points"] if point["slew"] != slew]
    with pytest.raises(BenchError, match=f"no rise edge simulated at slew {slew} "):
        side_states.compare(CELL, side_states.tables_of(library(), CELL, "test"), states, between=True)


def test_grid_points_are_not_middle_points():
    with pytest.raises(BenchError, match="no rise edge simulated at slew 0.0576"):
        side_states.compare(CELL, side_states.tables_of(library(), CELL, "test"), measured_from_record(),
                            between=True)


def test_pin_without_simulated_state_fails():
    measured = measured_from_record()
    del measured["B"]
    with pytest.raises(BenchError, match="no side state of B"):
        side_states.compare(CELL, side_states.tables_of(library(), CELL, "test"), measured)


def test_point_without_simulated_edge_fails():
    measured = measured_from_record()
    measured["A"][0]["points"] = [point for point in measured["A"][0]["points"] if point["slew"] != 2.5074]
    with pytest.raises(BenchError, match="no rise edge simulated at slew 2.5074"):
        side_states.compare(CELL, side_states.tables_of(library(), CELL, "test"), measured)


def test_table_off_the_grid_fails():
    text = liberty.library_text(TYPICAL, [record()], {CELL.name: 18.144})
    at = text.index("0.3294", text.index("cell_rise ("))
    text = text[:at] + "0.33" + text[at + len("0.3294"):]
    tables = side_states.tables_of(liberty.parse(text), CELL, "test")
    with pytest.raises(BenchError, match="not indexed by the grid"):
        side_states.compare(CELL, tables, measured_from_record())


# a missing or garbled Liberty

def test_cell_missing_from_liberty_fails():
    with pytest.raises(BenchError, match="0 such cells"):
        side_states.tables_of(library(), catalog.cell("erhyst_th22_separate_1"), "test")


def test_missing_table_fails():
    text = liberty.library_text(TYPICAL, [record()], {CELL.name: 18.144})
    text = text.replace("cell_fall (", "cell_full (", 1).replace("fall_transition (", "fall_transitions (", 1)
    with pytest.raises(BenchError, match="no cell_fall table in the arcs from A"):
        side_states.tables_of(liberty.parse(text), CELL, "test")


def test_table_written_twice_fails():
    text = liberty.library_text(TYPICAL, [record()], {CELL.name: 18.144})
    start = text.index("        cell_fall (")
    end = text.index("        }\n", start) + len("        }\n")
    text = text[:end] + text[start:end] + text[end:]
    with pytest.raises(BenchError, match="arc A has 2 cell_fall tables"):
        side_states.tables_of(liberty.parse(text), CELL, "test")


@pytest.mark.parametrize("old,new,message", [
    ('"1.0196, ', '"x1.0196, ', "cannot read the table"),
    ('"1.0196, 1.0226, 1.0308, 1.042, 1.0834, 1.1986, 1.3186", \\\n', '', "7 rows for 8 slews"),
])
def test_garbled_table_fails(old, new, message):
    text = liberty.library_text(TYPICAL, [record()], {CELL.name: 18.144})
    assert old in text
    with pytest.raises(BenchError, match=message):
        side_states.tables_of(liberty.parse(text.replace(old, new, 1)), CELL, "test")


def test_arc_missing_from_liberty_fails():
    text = liberty.library_text(TYPICAL, [record()], {CELL.name: 18.144})
    start = text.index("      timing () {", text.index('related_pin : "B"') - 40)
    end = text.index("      internal_power () {")
    with pytest.raises(BenchError, match=r"combinational arcs from \['A'\], pins are \['A', 'B'\]"):
        side_states.tables_of(liberty.parse(text[:start] + text[end:]), CELL, "test")


def test_arc_written_twice_fails():
    text = liberty.library_text(TYPICAL, [record()], {CELL.name: 18.144})
    text = text.replace('related_pin : "B";\n        timing_sense', 'related_pin : "A";\n        timing_sense', 1)
    with pytest.raises(BenchError, match="two combinational arcs from A"):
        side_states.tables_of(liberty.parse(text), CELL, "test")
    text = liberty.library_text(TYPICAL, [record(TH23)], {TH23.name: 18.144}).replace('"!B&C"', '"B&!C"', 1)
    with pytest.raises(BenchError, match="two combinational arcs from A when B&!C"):
        side_states.tables_of(liberty.parse(text), TH23, "test")


# the command

def test_missing_liberty_fails(tmp_path):
    done = run_bench("erhyst.bench.side_states", CELL.name, "--corner", "typ_1p20V_25C", "--netlist", NETLIST,
                     "--out", tmp_path, "--liberty", tmp_path / "none_{corner}.lib")
    assert done.returncode == 2
    assert "none_typ_1p20V_25C.lib: Liberty file not found" in done.stderr


def test_outside_signoff_needs_a_corner(tmp_path):
    done = run_bench("erhyst.bench.side_states", CELL.name, "--netlist", NETLIST, "--out", tmp_path)
    assert done.returncode == 2
    assert "SIGNOFF_HEADER and SIGNOFF_VDD not set" in done.stderr


def test_signoff_run_without_corner_name_fails(tmp_path):
    context = Context("", ["* header"], 1.2, str(NETLIST), str(tmp_path))
    with pytest.raises(BenchError, match="no corner"):
        side_states.run(CELL.name, "views/lib/erhyst_{corner}.lib", context)


def test_missing_netlist_fails(tmp_path):
    path = tmp_path / "erhyst_typ_1p20V_25C.lib"
    path.write_text(liberty.library_text(TYPICAL, [record()], {CELL.name: 18.144}))
    context = Context("typ_1p20V_25C", ["* header"], 1.2, str(tmp_path / "none.spice"), str(tmp_path))
    with pytest.raises(BenchError, match="none.spice: netlist not found"):
        side_states.run(CELL.name, str(tmp_path / "erhyst_{corner}.lib"), context)


@pytest.mark.parametrize("between", [[], ["--between"]])
def test_failed_ngspice_fails(tmp_path, monkeypatch, between):
    fake_ngspice(tmp_path, monkeypatch, "echo broken\nexit 1\n")
    path = tmp_path / "erhyst_typ_1p20V_25C.lib"
    cell = catalog.cell("erhyst_th22_separate_1")
    path.write_text(liberty.library_text(TYPICAL, [record(cell)], {cell.name: 18.144}))
    done = run_bench("erhyst.bench.side_states", cell.name, "--corner", "typ_1p20V_25C", "--netlist", NETLIST,
                     "--out", tmp_path / "run", "--liberty", tmp_path / "erhyst_{corner}.lib", *between)
    assert done.returncode == 2
    assert "ngspice failed with exit code 1" in done.stderr
    assert "_off" not in done.stdout


# one real run: TH22 separate on the test netlist, against a Liberty written from its own points

def test_real_run_passes_its_own_tables_and_finds_a_moved_entry(tmp_path):
    cell = catalog.cell("erhyst_th22_separate_1")
    measured = side_states.simulate(cell, TYPICAL, NETLIST, tmp_path, ngspice.corner_lines(TYPICAL))
    assert sorted(measured) == ["A", "B"]
    assert [state["label"] for state in measured["A"]] == ["A (side inputs high: B)"]
    own = {"cell": cell.name, "corner": TYPICAL, "leakage": record(cell)["leakage"], "pulses": record(cell)["pulses"],
           "arcs": [{"pin": pin, "points": [{**point, "energy_pj": 0.01, "capacitance_pf": 0.002}
                                            for point in measured[pin][0]["points"]],
                     "states": measured[pin]} for pin in ("A", "B")]}
    text = liberty.library_text(TYPICAL, [own], {cell.name: 18.144})
    entries = side_states.compare(cell, side_states.tables_of(liberty.parse(text), cell, "test"), measured)
    assert len(entries) == 2 * 4 * GRID_POINTS and not [found for found in entries if found.off]

    # the nominal cell_rise entry of A, 10 % longer
    nominal = next(found for found in entries if (found.pin, found.table, found.slew, found.load)
                   == ("A", "cell_rise", *cell.grid.nominal))
    longer = liberty.number(nominal.value * 1.1)
    row = text.index(liberty.number(nominal.value), text.index('related_pin : "A"'))
    moved = text[:row] + longer + text[row + len(liberty.number(nominal.value)):]
    entries = side_states.compare(cell, side_states.tables_of(liberty.parse(moved), cell, "test"), measured)
    assert [(found.pin, found.table) for found in entries if found.off] == [("A", "cell_rise")]


@pytest.mark.parametrize("pattern", ["views/lib/erhyst_{corner.lib}", "views/lib/erhyst_{kit}.lib", "erhyst_{0}.lib"])
def test_liberty_path_with_other_fields_fails(tmp_path, pattern):
    context = Context("typ_1p20V_25C", ["* header"], 1.2, str(NETLIST), str(tmp_path))
    with pytest.raises(BenchError, match="only {corner} may be filled in"):
        side_states.run(CELL.name, pattern, context)
