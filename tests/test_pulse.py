# Shortest phase: pulse cases, the pass criterion, the widest side state, pipe runs and one real bisection

import pathlib

import pytest
from fake_ngspice import fake_ngspice

from erhyst import catalog
from erhyst.characterise import arcs, ngspice, pulse
from erhyst.model import next_z
from erhyst.views import liberty

ROOT = pathlib.Path(__file__).resolve().parents[1]
NETLIST = ROOT / "tests" / "cases" / "characterise" / "erhyst_th22_separate_1.spice"
SLOW = ROOT / "views" / "lib" / "erhyst_slow_1p08V_125C.lib"
TYPICAL = {"name": "typ_1p20V_25C", "process": "tt", "vdd": 1.2, "temp": 25}


def labels(gate):
    return {key: sorted((case.label, case.start_z, case.holds) for case in found)
            for key, found in pulse.cases(gate).items()}


# pulse cases

def test_th22_pulses_start_from_partial_states_and_hold():
    found = labels(catalog.gate("TH22"))
    assert found[("A", "high")] == [("A high (others high: B)", 0, True)]
    assert found[("A", "low")] == [("A low (others high: none)", 1, True)]
    assert set(found) == {("A", "high"), ("A", "low"), ("B", "high"), ("B", "low")}


def test_weight_two_input_of_th23w2_has_pulses_that_turn_back():
    found = labels(catalog.gate("TH23w2"))
    assert found[("A", "high")] == [("A high (others high: B)", 0, True), ("A high (others high: C)", 0, True),
                                    ("A high (others high: none)", 0, False)]
    assert found[("A", "low")] == [("A low (others high: none)", 1, False)]
    assert found[("B", "high")] == [("B high (others high: C)", 0, True)]


def test_rst_of_th22n_asserts_from_held_one_and_releases_in_data():
    found = labels(catalog.gate("TH22n"))
    assert found[("RST", "high")] == [("RST high (others high: A)", 1, True), ("RST high (others high: AB)", 1, False),
                                      ("RST high (others high: B)", 1, True)]
    assert found[("RST", "low")] == [("RST low (others high: AB)", 0, False)]
    assert all(dict(case.side)["RST"] == 0 for key, cases in pulse.cases(catalog.gate("TH22n")).items()
               if key[0] != "RST" for case in cases)


@pytest.mark.parametrize("name", ["TH22", "TH23", "TH23w2", "TH22n", "TH22d", "THxor0"])
def test_every_case_state_is_reached_by_single_moves(name):
    gate = catalog.gate(name)
    for found in pulse.cases(gate).values():
        for case in found:
            values, z = pulse.initial_values(gate)
            for pin, value in pulse.path_to(gate, {**dict(case.side), case.pin: 1 - case.level}, case.start_z):
                assert values[pin] != value
                values = {**values, pin: value}
                z = next_z(gate, values, z)
            assert (values, z) == ({**dict(case.side), case.pin: 1 - case.level}, case.start_z)


def test_moves_that_switch_z_wait_for_the_load():
    gate = catalog.gate("TH22")
    waits = pulse.move_waits(gate, [("A", 1), ("B", 1), ("B", 0)], 0.3)
    assert waits == [arcs.SIDE_HOLD_PS, pulse.settle_ps(0.3), arcs.SIDE_HOLD_PS]


def test_pulse_width_is_taken_at_half_swing():
    points = pulse.pulse_points(1000, 300, 100, 0, 1)
    assert points == [(1000, 0), (1100, 1), (1300, 1), (1400, 0)]
    # rising edge at 50 % at 1050 ps, falling at 1350 ps
    short = pulse.pulse_points(1000, 40, 100, 1, 0)
    assert short[1] == (1070, pytest.approx(0.3)) and short[-1] == (1140, 1)
    assert pulse.pulse_points(0, 0, 100, 0, 1)[1][1] == pytest.approx(0.5)


# pass criterion

HOLD = pulse.Case("A", "high", (("B", 1),), 0, True)
TURNS = pulse.Case("A", "low", (("B", 0), ("C", 0)), 1, False)


@pytest.mark.parametrize("delay, works", [(101.0, True), (101.02, False), (99.0, True), (None, False)])
def test_push_out_just_past_one_percent_fails(delay, works):
    assert pulse.works(HOLD, pulse.Outcome(delay, 1.0, 1.0), 100.0) is works


@pytest.mark.parametrize("extreme, end, works", [(0.91, 0.91, True), (0.89, 0.95, False), (1.0, 0.89, False)])
def test_held_case_must_reach_and_keep_its_rail(extreme, end, works):
    assert pulse.works(HOLD, pulse.Outcome(100.0, extreme, end), 100.0) is works


@pytest.mark.parametrize("extreme, works", [(0.09, True), (0.11, False)])
def test_case_that_turns_back_must_reach_its_rail(extreme, works):
    assert pulse.works(TURNS, pulse.Outcome(100.0, extreme, 1.0), 100.0) is works


def test_crossing_without_delay_fails():
    trials = [pulse.Trial(HOLD, 0.0234)]
    with pytest.raises(arcs.CharacteriseError, match="passes VDD/2 with no delay"):
        pulse.check_crossings(trials, [50.0], [pulse.Outcome(None, 0.6, 0.6)], "here", "log")
    pulse.check_crossings(trials, [50.0], [pulse.Outcome(None, 0.4, 0.0)], "here", "log")


def test_missing_level_measurement_fails():
    with pytest.raises(arcs.CharacteriseError, match="no measurement t0_end"):
        pulse.outcomes({"t0_extreme": 1.2, "t0_delay": 1e-10}, 1, 1.2, "here", "log")


# widest side state

def entry(width, side, pin="A", sense="high", load=0.3):
    return {"pin": pin, "sense": sense, "load": load, "side": side, "width_ns": width}


@pytest.mark.parametrize("order", [1, -1])
def test_widest_side_state_is_kept(order):
    records = [entry(0.8, {"B": 1, "C": 0}), entry(1.2, {"B": 0, "C": 1})][::order]
    assert pulse.widest(records, "A", "high", 0.3)["side"] == {"B": 0, "C": 1}


@pytest.mark.parametrize("width", [None, float("nan"), 0.0, -0.1, "0.8"])
def test_garbled_width_fails(width):
    with pytest.raises(arcs.CharacteriseError, match="no valid width"):
        pulse.widest([entry(1.0, {"B": 1}), entry(width, {"B": 0})], "A", "high", 0.3)


def test_missing_pulse_fails():
    with pytest.raises(arcs.CharacteriseError, match="no pulse of A low at 0.3 pF"):
        pulse.widest([entry(1.0, {"B": 1})], "A", "low", 0.3)


# pipe runs

ECHO = 'while read line; do case "$line" in "echo "*) echo "${line#echo }";; quit) exit 0;; esac; done\n'


def test_session_answers_each_call_up_to_its_tag(tmp_path, monkeypatch):
    fake_ngspice(tmp_path, monkeypatch, ECHO)
    session = ngspice.Session(tmp_path / "run", "* deck\n.end\n", "cell")
    assert session.measures(["echo t0_end = 1.2e+00"]) == {"t0_end": 1.2}
    assert session.measures(["echo t0_end = 0.5"]) == {"t0_end": 0.5}
    session.close()
    assert "call_done_2" in (tmp_path / "run" / "run.log").read_text()


@pytest.mark.parametrize("body, message", [
    ("exit 3\n", "ngspice stopped"),
    (ECHO.replace('echo "${line#echo }"', 'echo "t0_end = garbled"; echo "${line#echo }"'), "cannot be parsed"),
])
def test_bad_session_fails_with_log(tmp_path, monkeypatch, body, message):
    fake_ngspice(tmp_path, monkeypatch, body)
    session = ngspice.Session(tmp_path / "run", "* deck\n.end\n", "cell")
    with pytest.raises(arcs.CharacteriseError, match=message):
        session.measures(["echo ready"])
    session.process.kill()
    session.process.wait()


# one real bisection

def test_bisection_of_th22_at_the_nominal_point(tmp_path, monkeypatch):
    monkeypatch.setenv("HOME", str(tmp_path))
    cell = catalog.cell("erhyst_th22_separate_1")
    trials = [pulse.Trial(case, 0.0234) for case in pulse.cases(cell.gate)[("A", "high")]]
    steps = 6
    records = pulse.bisect_group(cell, TYPICAL, trials, tmp_path / "run", NETLIST.resolve(), 0.0966, steps)
    [record] = records
    assert record["width_ns"] - record["failed_ns"] == pytest.approx(pulse.settle_ps(0.0234) / 2 ** steps / 1000)
    # the input must stay for most of the delay, since Z only holds once it has passed the hold devices' threshold
    assert 0.4 < record["width_ns"] / record["reference_delay_ns"] < 1.5


# hand estimate of a pulse that turns back

def test_low_pulse_of_th23w2_outlasts_delay_and_most_of_the_slew():
    """A NULL pulse on A with B and C low must last until Z has fallen to 10 % of VDD.

    From the slow Liberty at 96.6 ps and 300 fF: the fall delay to 50 %, plus the time of a straight
    edge from 50 % to 10 %, which is 0.4 / 0.6 of the 20 % to 80 % transition.
    """
    text = SLOW.read_text()
    group = liberty.cell_group(text, "erhyst_th23w2_separate_1", SLOW)
    [z] = group.find("pin", "Z")
    # Z falls from A only with B and C low, so one arc from A holds the fall tables
    delay = liberty.worst_value(z, "A", "cell_fall", 0.0966, 0.3, "cell_fall")
    transition = liberty.worst_value(z, "A", "fall_transition", 0.0966, 0.3, "fall_transition")
    assert len(liberty.arc_tables(z, "A", "cell_fall", "A")) == 1
    [a] = group.find("pin", "A")
    [width_group] = [entry for entry in a.find("timing") if entry.attributes["timing_type"] == "min_pulse_width"]
    constraint = width_group.find("fall_constraint")[0].attributes
    assert constraint["index_2"] == ["0.0234, 0.3"]
    width = float(constraint["values"][0].split(",")[1])
    estimate = delay + 0.4 / 0.6 * transition
    assert 0.8 < width / estimate < 1.25, (width, estimate)
