# Adder stage timing: parser of sta reports

import importlib.util
import pathlib
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
CASE = ROOT / "tests" / "cases" / "block" / "timing_typ.txt"


def load_timing():
    """blocks/adder_stage/timing.py, which is a script and no package module."""
    spec = importlib.util.spec_from_file_location("adder_stage_timing", ROOT / "blocks" / "adder_stage" / "timing.py")
    module = importlib.util.module_from_spec(spec)
    sys.modules[spec.name] = module
    spec.loader.exec_module(module)
    return module


timing = load_timing()


@pytest.fixture
def log():
    return CASE.read_text()


@pytest.mark.parametrize("kind, start, end, arrival, instances, cells", [
    ("register_to_register", "r1_a0_f/Z", "r2_s3_t/A", 1.031, 7, 5),
    ("completion_to_acknowledge", "r2_s2_t/Z", "r1_b0_t/B", 0.685, 8, 6),
    ("completion_to_ko", "r1_a0_t/Z", "ko", 0.673, 7, 6),
])
def test_captured_report(log, kind, start, end, arrival, instances, cells):
    path = timing.parse_log(log)[kind]
    assert (path.start, path.end, path.arrival) == (start, end, arrival)
    assert len(path.instances) == instances
    assert len(path.arcs) == cells


def cut_line(text):
    lines = text.splitlines(keepends=True)
    index = next(index for index, line in enumerate(lines) if "fa1_cf/Z" in line)
    lines[index] = lines[index][:len(lines[index]) // 2] + "\n"
    return "".join(lines)


def drop_arrival(text):
    return "".join(line for line in text.splitlines(keepends=True) if not timing.ARRIVAL.match(line))


@pytest.mark.parametrize("garble, message", [
    (cut_line, "cannot be parsed"),
    (drop_arrival, "no data arrival time"),
])
def test_garbled_report(log, garble, message):
    text = timing.sections(log)["register_to_register"]
    with pytest.raises(timing.TimingError, match=message):
        timing.parse_paths(garble(text))


def test_longest_in_both_orders(log):
    found = timing.sections(log)
    data, ko = found["register_to_register"], found["completion_to_ko"]
    for text in (data + ko, ko + data):
        paths = timing.parse_paths(text)
        assert sorted(path.arrival for path in paths) == [0.673, 1.031]
        assert timing.longest(paths).end == "r2_s3_t/A"


def test_missing_report(log):
    with pytest.raises(timing.TimingError, match="completion_to_ko"):
        timing.sections(log.replace("timing: begin completion_to_ko", ""))
    with pytest.raises(timing.TimingError, match="no path"):
        timing.parse_paths("No paths found.\n")


def test_missing_sta(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("PATH", str(tmp_path))
    assert timing.main(["--out", str(tmp_path / "timing.md")]) == 2
    assert "sta" in capsys.readouterr().err


def test_nominal_sum_reads_both_libraries(log):
    path = timing.parse_log(log)["register_to_register"]
    rows = timing.nominal_sum(path)
    assert [row["cell"] for row in rows] == ["erhyst_th23_composite_1", "erhyst_th23_separate_1",
                                             "erhyst_th23_composite_1", "erhyst_th22_separate_1", "sg13g2_or2_1"]
    assert [row["edge"] for row in rows] == ["fall"] * 5
    # TH23 composite A falling at the nominal point, as in the README's table
    assert rows[0]["liberty"] == pytest.approx(0.2341, abs=5e-4)
    assert 0.05 < rows[-1]["liberty"] < 0.2


def test_nominal_sum_of_an_unknown_cell_fails(log):
    path = timing.parse_log(log)["register_to_register"]
    path.rows[2].cell = "erhyst_nokit_separate_1"
    with pytest.raises(timing.TimingError, match="no cell erhyst_nokit_separate_1"):
        timing.nominal_sum(path)
    path.rows[2].cell = "nokit_or2_1"
    with pytest.raises(timing.TimingError, match="no Liberty for nokit_or2_1"):
        timing.nominal_sum(path)


def test_nominal_sum_of_a_pin_without_arc_fails(log):
    path = timing.parse_log(log)["register_to_register"]
    entering, _ = path.arcs[1]
    entering.pin = entering.pin.rsplit("/", 1)[0] + "/Q"
    with pytest.raises(timing.TimingError, match="no cell_fall table in the arcs from Q"):
        timing.nominal_sum(path)


@pytest.mark.parametrize("scale, agrees", [(1 / 0.81, True), (1 / 0.79, False), (1 / 1.19, True), (1 / 1.21, False)])
def test_agreement_just_inside_and_past_the_limit(log, scale, agrees):
    paths = timing.parse_log(log)
    data = paths["register_to_register"]
    rows = [{"instance": "x", "cell": "c", "related": "A", "output": "Z", "edge": "fall", "slew": 0.1,
             "load": 0.01, "sta": data.arrival, "liberty": data.arrival * scale}]
    text, ratio, found = timing.report({corner: paths for corner in timing.CORNERS}, rows, "report.md")
    assert found is agrees
    assert ("within the 20 %" in text) is agrees
