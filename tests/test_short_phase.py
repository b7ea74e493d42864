# Short-phase case: its file, the pulses of its steps and its deck

import pathlib
import re

import pytest

from erhyst.bench import short_phase
from erhyst.bench.deck import BenchError

ROOT = pathlib.Path(__file__).resolve().parents[1]
CASE = ROOT / "tests" / "cases" / "short_phase" / "th23w2_separate_lost_null.toml"
CORNER = {"name": "slow_1p08V_125C", "process": "ss", "vdd": 1.08, "temp": 125}


def write(tmp_path, **changes):
    text = CASE.read_text()
    for key, value in changes.items():
        text, count = re.subn(rf"^{key} = .*$", f"{key} = {value}" if value is not None else "", text, flags=re.M)
        if not count:
            text += f"{key} = {value}\n"
    path = tmp_path / "case.toml"
    path.write_text(text)
    return path


def test_committed_case_reads():
    case = short_phase.read_case(CASE)
    assert case.cell == "erhyst_th23w2_separate_1" and case.corner == "slow_1p08V_125C"
    assert case.phases == ("", "A", "", "A", "") and case.short_ps == 500 and case.lost == "null"
    assert short_phase.expected_z(case) == [0, 1, 0, 1, 0]


def test_steps_of_the_case_are_pulses_that_turn_back():
    cases = short_phase.pulse_cases(short_phase.read_case(CASE))
    assert [(case.pin, case.sense, case.start_z, case.holds) for case in cases] == [("A", "high", 0, False),
                                                                                      ("A", "low", 1, False)]


def test_partial_step_holds_and_is_not_a_pulse(tmp_path):
    case = short_phase.read_case(write(tmp_path, phases='["", "B", "BC", "B", ""]'))
    assert short_phase.expected_z(case) == [0, 0, 1, 1, 0]
    cases = short_phase.pulse_cases(case)
    assert [(entry.pin, entry.sense, dict(entry.side), entry.holds) for entry in cases] == [
        ("C", "high", {"A": 0, "B": 1}, True), ("B", "low", {"A": 0, "C": 0}, True)]


@pytest.mark.parametrize("changes, message", [
    ({"margin": None}, "missing keys \\['margin'\\]"),
    ({"width": 3}, "unknown keys \\['width'\\]"),
    ({"load_pf": '"0.1"'}, "load_pf must be a float"),
    ({"short_ps": 0}, "must be positive"),
    ({"lost": '"both"'}, "lost must be null or data"),
    ({"phases": '["A", "", "A"]'}, "must start at NULL"),
    ({"phases": '["", "BC", ""]'}, "not one input away"),
    ({"phases": '["", "D", ""]'}, "not a set of the inputs"),
    ({"cell": '"erhyst_th22n_separate_1"', "phases": '["", "A", ""]'}, "has RST"),
    ({"cell": '"erhyst_nokit_1"'}, "unknown cell"),
    ({"phases": '["", "B", ""]'}, "no step of the phases moves Z"),
])
def test_bad_case_fails(tmp_path, changes, message):
    path = write(tmp_path, **changes)
    with pytest.raises(BenchError, match=message):
        short_phase.pulse_cases(short_phase.read_case(path))


def test_garbled_or_missing_case_fails(tmp_path):
    path = tmp_path / "garbled.toml"
    path.write_text("cell = \n")
    with pytest.raises(BenchError, match="cannot read"):
        short_phase.read_case(path)
    with pytest.raises(BenchError, match="case not found"):
        short_phase.read_case(tmp_path / "missing.toml")


def test_deck_judges_each_phase_until_the_next_has_had_its_time(tmp_path):
    case = short_phase.read_case(CASE)
    deck = short_phase.sequence_deck(case, CORNER, tmp_path / "cell.spice", 500)
    lead = short_phase.LEAD_PS
    assert f"meas tran p1_extreme max v(z) from={lead:.3f}p to={lead + 1000:.3f}p" in deck
    assert f"meas tran p2_extreme min v(z) from={lead + 500:.3f}p to={lead + 1500:.3f}p" in deck
    last = lead + 2000 + short_phase.TAIL_PS
    assert f"meas tran p4_extreme min v(z) from={lead + 1500:.3f}p to={last:.3f}p" in deck
    # A moves by 50 ps edges centred on the phase starts
    assert f"{lead - 25.0}p 0 {lead + 25.0}p 1.08" in deck


@pytest.mark.parametrize("lost, kinds", [([], []), ([2], ["null"]), ([1, 4], ["data", "null"]), ([3], ["data"])])
def test_lost_phases_are_named_by_kind(lost, kinds):
    assert short_phase.lost_kind(short_phase.read_case(CASE), lost) == kinds
